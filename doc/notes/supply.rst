Supply regulators
=================

The ``ldo`` cell regulates VDDA to 14/15 of the pin, filtered at about 50 kHz, so
the dropout follows the pin (110 to 120 mV at 6.5 mA). The pass device is an
``sg13_hv_pmos`` of 32 mm by 0.45 um that runs near the edge of saturation. Above
the loop bandwidth its gate is held on the pin by 500 pF of MIM capacitance, so the
pin reaches VDDA only through the drain conductance (3 to 11 mS), against 3 nF of
hv MOS decoupling (380 mS at 20 MHz). No capacitor is placed from the gate to VDDA.

The loop is compensated at the gate. A degenerated NMOS pair with a PMOS mirror
referenced to the pin drives the gate, and its pole sits below the output pole at
every load. A 5.2 kohm resistor in series with 300 pF of the gate capacitance adds
a zero near the output pole at light load. A 0.3 mA bleed holds that pole up when
the core draws almost nothing during start-up. The amplifier biases itself from the
pin through an ``rhigh`` resistor, so the LDO starts before the BGR. While VDDA is
more than a threshold below the pin, a detector pulls the pass gate down beside the
amplifier.

The ``shunt_reg`` cell feeds VLV from a 2.5 mA ``sg13_hv_pmos`` current source and
sinks the surplus in a wide ``sg13_lv_nmos`` shunt. The reference is the bandgap
current in a 50 kohm ``rppd`` resistor, so the iref pin sits at 0.5 V on a resistor
rather than on an NMOS diode. Without that current the shunt turns fully on and VLV
stays near 0.4 V.

LDO figures
-----------

Schematic, from the ``ldo`` testbench (``signoff sim`` on a configuration that
holds the ``ldo`` bench, one corner at a time). Full load is 6.5 mA and light load
4.5 mA, drawn by an hv NMOS mirror. The phase margin comes from the loop broken at
the amplifier's feedback input with a 1 F capacitor to an AC source, times the
divider ratio measured in the closed loop.

======================================  ======  ======  ======
Figure                                  tt      slow    fast
======================================  ======  ======  ======
dropout at 6.5 mA (mV)                  114.6   110.3   118.1
rejection at 20 MHz, 6.5 mA (dB)        29.9    27.2    31.8
rejection at 20 MHz, 4.5 mA (dB)        33.3    30.8    35.0
phase margin, 4.5 mA (deg)              94.8    99.2    87.8
phase margin, 6.5 mA (deg)              97.0    99.5    92.9
crossover, 6.5 mA (kHz)                 46      36      68
DC loop gain, 6.5 mA (dB)               32.6    30.4    35.9
quiescent current, bleed included (uA)  392     334     468
start-up from the pin ramp (us)         26.0    29.2    21.8
dip, 4.5 to 6.5 mA in 100 ns (mV)       237     227     234
CPU (s)                                 2.7     2.3     3.0
======================================  ======  ======  ======

Start-up is the time from the start of a 10 us pin ramp until VDDA stays within
10 mV of its final value, with 6.5 mA of load. It is set by the 50 kHz reference
filter, which VDDA follows without overshoot.

Outside the rows we checked the phase margin with almost no external load (0.1 mA
plus the bleed). It is 51 degrees at tt and 44 degrees at fast. At the temperature
crossings the testbench gives 111.7 mV, 30.9 dB and at least 94.6 degrees (slow at
-40 C), and 106.7 mV, 26.9 dB and at least 97.2 degrees (fast at 105 C and 1.71 V).

Every device in the cell is thick-oxide or passive, so no thin-oxide limit applies.

Ripple figures
--------------

The ``ripple`` testbench drives a 20 MHz sine on the pin through the package
(0.2 ohm, 0.5 nH), with the ``ldo``, ``ring_bias`` and ``ring_core`` on VDDA. The band
current comes from an hv PMOS mirror on VDDA. Short runs search it for 3.125 GHz,
and an hv NMOS mirror then tops the LDO load up to 6.5 mA. The deviation is read
from the ring's zero crossings between 30 and 190 ns (3.2 ripple periods). A fit
of each cycle's frequency to a drift and three ripple harmonics takes out the
LDO settling after the ring starts. A ring with too few edges to cover three
ripple periods gives no figure, so the run fails.

Schematic, with the ring blocks of the supply-sensitivity rework (``ring_bias``
with its ``settle`` port), from ``signoff sim`` one corner at a time.

==================================  ======  ======  ======
Figure                              tt      slow    fast
==================================  ======  ======  ======
VDDA at 20 MHz, 20 mV on pin (mV)   0.73    0.99    0.57
deviation, 20 mV (ppm)              128     276     72
VDDA at 20 MHz, 50 mV on pin (mV)   1.99    2.61    1.60
deviation, 50 mV (ppm)              401     756     235
ring current at 3.125 GHz (mA)      1.58    1.82    1.38
CPU a run (s)                       110     89      117
==================================  ======  ======  ======

At 20 MHz the ring moves 125 to 280 ppm per mV of VDDA, more than its DC
sensitivity. With the ring blocks before the rework (91 ppm/mV at DC) the same
testbench gave 160, 200 and 230 ppm at 20 mV and 467, 574 and 533 ppm at 50 mV
(tt, slow, fast). The 50 mV stretch row is met at fast only.

With the wider ring and the scaled loop filter, the model bench runs the same
deck at the band current for 3.125 GHz from its fit and gives 170 ppm at 20 mV
and 3.22 ps of ripple jitter at tt (against 142 ppm and 2.63 ps with the first
ring). The ``ripple`` testbench itself was not rerun.

LDO design notes
----------------

- The first LDO rejected 0.2 dB at 20 MHz. Its pass device was in triode at about
  12 mS, a 3.8 pF Miller capacitor tied the gate to VDDA, and 100 pF of
  decoupling gave only 15 mS at 20 MHz. We moved the compensation to the gate
  (capacitance to the pin only), made the pass device wide enough to sit near
  saturation, and raised the decoupling until its admittance was about 35 times
  the worst drain conductance.
- A 1.5 nF MOS capacitor written as one instance with 7200 fingers gave only
  0.43 nF at 10 MHz, and the 32 mm pass device written with 3200 fingers had
  27 ohm in series with its gate. The kit model adds a fixed gate resistance to
  each instance whatever its finger count. Both are now written with m=, which
  divides that resistance, and the MOS capacitor reaches its full value at
  20 MHz.
- With a 10 um by 2 um mirror load the mirror diode sat at 1.17 V of Vsg, while
  the gate output sat at 0.64 V. The offset put VDDA 15 mV high and pushed the
  pass device deeper into triode (13.6 mS of gds against 9.2 mS). The mirror is
  now 160 um wide, with a Vsg close to the pass device's.
- With the gate capacitance alone and 50 kohm of degeneration, the phase margin
  fell to 15 degrees at 0.1 mA and 32 degrees at 1 mA (fast), because the output
  pole follows the pass device's drain conductance down with the load. 200 kohm
  raised it to 22 degrees at 0.1 mA. The series zero and the 0.3 mA bleed bring
  it to 44 degrees. A larger zero resistor (20 kohm) gave 51 degrees but slowed
  start-up to 40 to 50 us through a pole-zero doublet.
- Held on the pin by its capacitance, the pass gate waited on the amplifier's
  slew at start-up, and VDDA then overshot by 45 to 85 mV before the loop pulled
  it back. The start-up detector removes the overshoot.
- A 2 mA load step with 100 ns edges dips VDDA by about 230 mV. Above the loop
  bandwidth the pass device carries the step only through its drain
  conductance, which is what keeps the pin out of VDDA. The analog load in this
  PLL changes by tens of microamps on a band step and ramps slowly at
  start-up, so we accept this. The first LDO dipped 66 to 114 mV on a 5 mA step.
- A 1 nF decoupling capacitor, as first planned, gives 21 dB at slow and 6.5 mA
  with an ideal gate. With 2 nF the ripple row failed at slow (335 ppm, ring
  blocks before the rework), because the ring is about twice as sensitive at
  20 MHz as at DC. The decoupling is now 3 nF.
- An ideal 6 mA sink during the pin ramp pulled VDDA below ground and the
  transient stopped with a timestep error. The testbench load is an NMOS mirror,
  which leaves saturation by itself while VDDA ramps up.

Shunt regulator notes
---------------------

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
- The thin-oxide devices sit between VLV and ground, so none sees more than VLV.
  That is 1.22 V at the fast corner, during start-up (shunt_reg testbench, fast).

Testbench conditions
--------------------

The shunt testbench feeds the pin through the package (0.2 ohm, 0.5 nH) as the other
testbenches do. Its 10 uA reference is drawn from the pin after the package and is
scaled with an ``rppd`` sense resistor of 120 kohm from 1.2 V, so it follows the
resistor corner and temperature as the bandgap does. With a fixed 10 uA source,
VLV would move by the full +-10 % of the ``rppd`` corner.

The ``ldo`` and ``ripple`` testbenches are signoff decks. They take their models,
corner and cells from signoff, so they are run with ``signoff sim`` rather than
``make bench``, and print their CPU time from ngspice's own process status.
