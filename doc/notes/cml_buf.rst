Output buffer design notes
==========================

- The first mirror used long hv NMOS units (2 um by 1 um) at about 0.2 V
  overdrive, so the two tails came to nearly 0.4 pF of drain capacitance. With
  a sine input the common emitter of each pair ripples at twice the clock, and
  that capacitance turned the ripple into collector current. The pre-driver
  collectors then swung about 0.49 V instead of 0.32 V and the input pair saw
  0.45 V forward across base and collector. We now build the mirror from
  short, narrow units (0.3 um by 0.45 um) at about 0.33 V saturation voltage,
  which cuts the tail capacitance about five times and brings the pre-driver
  swing close to its DC value.

- The dense units then served as the input diode too, which put the ibias pin
  at 1.06 V (1.17 V at the slow corner). The bandgap outputs are cascoded PMOS
  from VDDA and lose about 13 % of their current at 1.17 V when VDDA is
  1.56 V. The input is now a long, wide hv diode near 0.74 V in every corner.
  A 1:2 copy through an hv PMOS mirror on vdd18 feeds 20 uA into a separate
  dense diode that drives the tail gates. This costs 40 uA.

- The tails sit about 0.35 V lower in Vds than the diode, so each one delivers
  about 8 % less than its unit count suggests. The counts (54 and 260) are
  raised to make up for it.

- The output pair is driven straight from the pre-driver collectors, and its
  bases would sit at the pin with its collectors 0.4 V lower. A common
  resistor above both pre-driver loads drops the common mode by 0.13 V, which
  holds the forward base-collector voltage of both pairs near 0.3 V in every
  corner. A larger drop would push the input pair into saturation, because the
  ring high level is only 0.12 V under the pin.

- The rppd model prints "greater than specified by vmax" during the Newton
  iterations of the operating point. These come from trial voltages only and
  never appear at the converged point or in the transient.

- The testbench now drives each input with 200 mV peak to peak from 2 kohm,
  which is what the ring gives near 3.125 GHz at the slow corner, in place of
  300 mV from 1 kohm. The input presents about 6.5 fF at balance, and the ring
  core's dummy loads on o2 and o4 are sized to match (7 fF). At 3.125 GHz into
  200 fF the buffer gives the following swing per side (``make bench
  DECK=benches/cml_buf.spice``, schematic).

  ======  ============  ===========  ==============
  Corner  outp (mV pp)  outn (mV pp) pin current
  ======  ============  ===========  ==============
  tt      398           398          3.01 mA
  slow    395           395          2.86 mA
  fast    395           395          3.20 mA
  ======  ============  ===========  ==============
