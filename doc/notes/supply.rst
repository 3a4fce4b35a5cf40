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
(0.2 ohm, 0.5 nH) and holds every block that sets the ring's frequency on its own
supply, wired by port as in ``pll_core``:

- ``ldo`` feeds VDDA to ``bgr``, ``idac``, ``lf_int``, ``lf_prop``, ``ring_bias`` and
  ``ring_core``, and ``shunt_reg`` feeds the detector's 1.2 V rail from the pin.
- ``pfd`` and both ``cp`` pumps sit on VCP behind the core's filter (100 ohm, 40 pF).
- The ring's o1 carries the pre-driver's input (7 fF) and o3 the divider's input
  (8.6 fF, against 8.3 to 9.1 fF in the divider testbench), both as MIM capacitors.
- An hv NMOS mirror takes the rest of the analog load (the dividers), set after the
  search so that the LDO carries 15 mA, the top of the load, where its rejection is
  lowest.

The loop is open and held at no error. Both pumps are enabled, and ref and fb are
held low, so the detector's outputs sit at their idle levels on VCP, as between the
reset pulses in lock. The control node keeps lf_int's own Cint to ground. At 20 MHz,
far above the 3 MHz loop bandwidth, that is what the closed loop presents to it.

The deck finds its own lock point at each corner. Short runs at vc 0.82 V on bands 8
and 16 give a line of frequency against band code, and the band nearest 3.125 GHz on
that line is taken, as the core's benches preset it. Three more short runs take
secant steps on vc, which the operating point sets, and the last one measures the
blocks' current for the sink. The deviation is read from the ring's zero crossings
between 30 and 190 ns (3.2 ripple periods). A fit of each cycle's frequency to a
drift and three ripple harmonics takes out the LDO settling after the ring starts.
The run fails when the ring has too few edges to cover three ripple periods, or
when it runs more than 0.5% from 3.125 GHz. Zero-volt sources in the outputs of
``idac``, ``lf_int`` and ``lf_prop`` give each block's ripple current into the summing
node, printed per volt of VDDA ripple.

Schematic, from ``signoff sim signoff/pll.toml ripple`` at each corner (both rows of
each corner in one run, ``-j 3``). Each run holds the search and the ripple run. The
band, vc, frequency and load rows are those of the 20 mV run, and the 50 mV run
found the same band and vc within 0.3 mV.

==========================================  ======  ======  ======
Figure                                      tt      slow    fast
==========================================  ======  ======  ======
band                                        7       11      4
vc (V)                                      0.865   0.866   0.917
ring over the 20 mV run (GHz)               3.1211  3.1225  3.1179
VDDA load, blocks and sink (mA)             14.94   14.95   14.93
VDDA at 20 MHz, 20 mV on pin (mV)           0.62    0.85    0.49
deviation, 20 mV (ppm)                      175.7   209.2   138.6
VDDA at 20 MHz, 50 mV on pin (mV)           1.70    2.27    1.36
deviation, 50 mV (ppm)                      587.8   625.2   505.8
isum from VDDA, all (uA/V)                  163     226     98
isum from VDDA, idac (uA/V)                 21      21      22
isum from VDDA, lf_int (uA/V)               117     106     131
isum from VDDA, lf_prop (uA/V)              120     123     161
CPU a run, 20 mV (s)                        454     454     517
CPU a run, 50 mV (s)                        441     431     539
==========================================  ======  ======  ======

The 20 mV row is met at every corner, with 111 ppm to spare at slow. The 50 mV
stretch row is missed at every corner. There the deviation grows 3.3 to 3.6 times
for 2.5 times the ripple, and the fitted drift rises from 750 to 1010 ppm/us to 3440
to 5250 ppm/us, so the response is no longer linear at 50 mV. The DAC now
adds only about 21 uA/V, since its resistor bodies and cell wells sit on VDDA.
Most of the coupling comes through ``lf_int`` and ``lf_prop``, whose parts are of
similar size and partly cancel, so the total is less than their sum. The slow corner
has the most VDDA ripple (the LDO rejects least there) and the least cancellation.

The previous testbench, with the band current from an hv PMOS mirror on an ideal
reference in place of ``bgr``, ``idac``, ``lf_int`` and ``lf_prop`` and with no pumps, read
148, 198 and 139 ppm at 20 mV and 453, 568 and 443 ppm at 50 mV (tt, slow, fast).
It left out the coupling through ``lf_int`` and ``lf_prop`` and the pumps on VCP.

The model bench's ripple jitter runs this deck too. It replaces the band search by
the fit's lock point at N = 20 (the middle choosable band and its control voltage)
and keeps the deck's secant steps on vc, so the ring runs at 3.125 GHz there as well.
Run by hand at tt through the model's own header and netlist, with band 7 and 0.80 V
put in place of a fit's lock point, it settled on vc 0.865 V and read 175.9 ppm in
368 CPU s. It has not yet been run inside the model bench with a fit.

Ripple testbench notes
----------------------

- The earlier deck with the whole supply path (the divider included) read 56.3 and
  121.3 ppm at tt and slow (187.6 and 376.7 ppm at 50 mV), with ``lf_int``'s I0 gate
  filtered and ``lf_prop``'s input behind a common-gate NMOS. Those circuit changes
  are not in the netlist. Its operating point failed at fast, and the deck was lost.
- At fast the first operating point failed in four of five tries (bands 8 and 24,
  vc 0.82 V), depending on small changes to the deck. The first Newton
  step takes the npns' self-heating nodes to NaN, and gmin and source stepping then
  fail too. Nodesets of every self-heating node at zero rise did not help. ngspice's
  transient operating point (``optran``) converged, but to a state with VDDA at
  1.04 V. Skipping the first Newton step (``noopiter``), so that the solver starts
  with gmin stepping, converged at every band and corner tried. Every run above
  used it.
- ``alterparam`` takes only the first assignment on its line. With all five band
  bits on one line the second band run used band 24 instead of 16, and slow landed
  on band 10 at vc 1.30 V. Each bit now has its own line.
- The secant steps aim the short runs at 3.125 GHz, but the ripple run reads 0.1 to
  0.2% below it. The ripple run's own frequency is therefore checked against the 0.5%
  tolerance.
- Two hand runs of this deck at 20 mV (tt and slow, ngspice on the same cells) tried
  where the coupling comes from. With a 10 pF MIM capacitor from ``lf_int``'s bias
  gate (pb, the gate of I0) to VDDA in a scratch copy of the cells, ``lf_int``'s part
  fell from 117 to 72 uA/V at tt and from 106 to 81 uA/V at slow, and the deviation
  from 175.7 to 152.5 ppm and from 209.2 to 193.4 ppm. With both pumps disabled,
  ``lf_prop``'s part fell from 120 to 88 uA/V and from 123 to 100 uA/V, and the
  deviation to 167.7 and 204.7 ppm. Most of ``lf_prop``'s part is therefore its own
  mirror's, not the pumps' on VCP. Neither change is in the netlist.
- A run costs 7.2 to 9.0 CPU minutes. The dividers are capacitors and a sink rather
  than transistors, which keeps each run within 10 CPU minutes. The bench's six runs
  took 47 CPU minutes in all. The testbench with the mirror took 1.7 CPU minutes for
  its two runs at tt, so CI's CPU time grows by about 40 minutes.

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
