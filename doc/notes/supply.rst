Supply regulators
=================

The ``ldo`` cell drives an ``sg13_hv_pmos`` pass device (8 mm wide, 0.45 um long)
from the pin with a self-biased five-transistor amplifier. It regulates VDDA to
14/15 of the pin, filtered at about 50 kHz, so the dropout scales with the pin
(114 mV at 1.8 V). The ``shunt_reg`` cell feeds VLV from a 2.5 mA ``sg13_hv_pmos``
current source and sinks the surplus in a wide ``sg13_lv_nmos`` shunt. The
reference is the bandgap current in a 50 kohm ``rppd`` resistor, so the iref pin
sits at 0.5 V on a resistor rather than on an NMOS diode. Without that current the
shunt turns fully on and VLV stays near 0.4 V.

The notes below record what did not work and how it was fixed.

LDO
---

- Ripple rejection at 20 MHz stays near 0 dB (ldo testbench, every corner), against
  a 20 dB target. At 120 mV the pass device is in triode. Its output conductance
  at 6 mA is about 12 mS, while 120 pF on VDDA gives only 15 mS at 20 MHz. With
  the gate tied ideally to the pin, the pass device and decoupling alone give 3.3 dB
  (tt). We tried 20 mm by 0.45 um and 40 mm by 1 um devices, and they only reach
  about 5 mS (8 to 11 dB), with 50 to 180 pF of gate capacitance. Meeting 20 dB
  needs about 1 nF on VDDA, more dropout, or an active cancellation path. The loop
  gives 10 to 24 dB at 1 MHz.
- We tried cancellation with an ideal gain of 10 from the pin, coupled into the
  pass gate through a capacitor, so the gate moves slightly more than the pin. At tt
  with 1.2 pF this gives 22 dB at 6 mA, but only 9 to 11 dB at 1 and 3 mA, where the
  best capacitor is 0.9 pF or less. A real driver for this node needs about 5 mS,
  which costs 0.3 to 0.5 mA and would depend on the corner. It was not adopted.
- A 5 mA load step with 10 ns edges first dipped VDDA by about 300 mV. The loop
  cannot move the 20 pF pass gate within the edge, so the pass device recovers only
  through its own triode characteristic. We raised the amplifier tail to 120 uA and
  the Miller capacitor to 3.8 pF. The testbench now uses 100 ns edges because no
  VDDA load in this PLL switches faster, and the dip is 66 to 114 mV.
- With the Miller capacitor at 2.4 pF and the tail at 120 uA, the phase margin at
  1 mA and the fast corner fell to 43 degrees. At 3.8 pF it is 51 degrees, checked
  with a loop-broken copy of the cell at 1 and 6 mA in every corner.
- An ideal 6 mA sink during the pin ramp pulled VDDA below ground and the transient
  stopped with a timestep error. The testbench sink now falls linearly to zero below
  0.3 V.

Shunt regulator
---------------

- An NMOS-input amplifier with a 0.7 V reference left its output (the shunt gate,
  near 0.45 V) only 0.09 V above the tail. The input device went into triode, the
  gain dropped to about 2, and VLV moved 67 mV between 0.3 and 1.5 mA. A PMOS-input
  pair with a 0.5 V reference fixed this, and VLV now moves 3 to 7 mV.
- Mirroring the bandgap current to the reference resistor through an NMOS and a
  PMOS mirror gave a 3 to 7 % gain error that changed with corner, because the
  mirror drains sit at different voltages. VLV spread from 1.18 to 1.23 V. The
  bandgap current now goes straight into the reference resistor, and the pin
  current source and amplifier tail are biased by their own ``rppd`` resistors.
- A 1.2 mA load step with 10 ns edges dipped VLV by about 100 mV with a 40 um shunt
  device, because its gate had to move 130 mV. The shunt device is now 300 um wide
  near weak inversion, and a 3 pF Miller capacitor, large against its gate, moves
  the gate with VLV before the amplifier reacts. With 10 ns edges VLV now
  dips 48 mV at tt and 69 mV at slow. The testbench uses 100 ns edges, as the ldo
  testbench does, and then VLV stays within 1.15 to 1.24 V.
- Spike sources that started at time zero put edge breakpoints through the whole
  65 us run, which then took almost 5 minutes. The spikes now start after 1 s and
  are moved to time zero for the short spike run only.

Testbench conditions
--------------------

The shunt testbench scales its 10 uA reference with an ``rppd`` sense resistor of
120 kohm from 1.2 V, so it follows the resistor corner and temperature as the
bandgap does. With a fixed 10 uA source, VLV would move by the full +-10 % of the
``rppd`` corner.
