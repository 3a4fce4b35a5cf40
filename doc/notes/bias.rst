Bias reference and band DAC
===========================

Design
------

``bgr`` sums a PTAT current (VT ln 8 across XR0) and a VBE/R current (XR1a,
XR1b) in a cascoded PMOS mirror of 10 uA per branch, trimmed for zero slope at
tt. The cascodes and their bias diode are thick-oxide, because their gate
line pc sits about 0.15 V above vss. Four outputs (ib1 to ib4) copy that flat
current for the shunt regulator, the divider, the converter and the buffer. A unit npn on the core diode (XQp)
carries the PTAT part alone into its own cascoded PMOS diode, and ib0, the band
DAC reference, adds a copy of it to one flat unit. ib0 therefore rises with
temperature and cancels the ring's drift at fixed current, while the other
lines stay flat. Both gate lines are RC-filtered near 6 kHz, and settle shorts
both filter resistors during start-up.

``idac`` mirrors ib0 into two reference cells that set the gate line of the DAC
cells (filtered near 6 kHz, shorted by settle). Each cell is a 15.6 kohm rppd, a
short thin-oxide PMOS (5 um by 0.3 um) and a small cascode (2 um by 0.5 um), and
carries 16 uA at 27 C with 0.25 V of degeneration. The band current is an
offset of 24 cells plus binary groups of 4, 8, 16, 32 and 64 cells, each steered
either to isum or to a dump diode so that no cell ever changes state. A quarter
copy of every group feeds a cascoded NMOS sink whose output is the pre-bias
ipre of the proportional mirror, 0.0084 of the band current. The pumps take
their bias from ``ring_bias``, which copies them from the tail current.

Ripple on vdda reaches isum through every junction and resistor body that does
not follow vdda. Every DAC resistor lies over an n-well tied to vdda (rppd's
third terminal is its body), the cell wells are tied to vdda, the cascode gate
line pcas is held to vdda by 30 pF, and the cascodes, whose drains sit on
isum, are small and carry their wells on their own sources. The coupling from
vdda into the band current at 20 MHz is then 23 to 25 uA/V (Results), against
about 225 uA/V for the first DAC.

The DAC currents are about ten times the first DAC's, five for the ring's
current factor and two for a wider band range. The pumps keep their first
currents, and lf_int and lf_prop carry the ring's factor in gmi and Kmir
instead (loop filter note). The pre-bias ratio is therefore divided by the same
factor (0.052 before), so ipre stays at its first absolute value for the same
band frequency.

The PTAT share of ib0 is set by the width-to-length ratios of XM0 (flat) and XP0
(PTAT). It was sized to the ring measured on the schematic at the time (see
Range below): a ring that drifts -0.14 %/K at fixed current needed about
+0.2 %/K of isum, the second ring about +0.065 %/K, and the present ring, which
drifts about -0.11 %/K at its middle and top currents, about +0.13 %/K.

Ports
-----

=====  ======  ==========================================================
Block  Port    Use
=====  ======  ==========================================================
bgr    settle  1.2 V logic, shorts the gate-line filters while high
bgr    ib0     band DAC reference, 13 uA at 27 C, +0.10 %/K
bgr    ib1-4   flat 10 uA lines (shunt_reg, cml_div4, cml2cmos, cml_buf)
idac   iref    ib0 from bgr
idac   settle  1.2 V logic, shorts the reference filter while high
idac   b4-b0   1.2 V band code
idac   isum    band current sourced into the summing node of ring_bias
idac   ipre    pre-bias sunk from the proportional mirror input
=====  ======  ==========================================================

Results
-------

Figures come from the schematic with estimated wire loads, run with
``make bench DECK=benches/bgr.spice`` and ``benches/idac.spice`` at each
corner. ib0 of bgr is measured into an NMOS diode; idac is fed by the real
bgr and loaded by the summing node of ``ring_bias`` and the pre-bias input of
``lf_prop``.

=========================================  =========  =========  =========
Figure                                     tt         slow       fast
=========================================  =========  =========  =========
ib1 to ib4 (uA)                            10.02      8.93       11.36
flat-line drift, -40 to 105 C (%)          0.17       0.13       1.20
ib0 (uA)                                   13.05      12.32      14.09
ib0 coefficient, -40 to 105 C (%/K)        0.105      0.101      0.125
bgr core current (uA)                      36.0       32.2       41.2
bgr ib0 at 90 % after a 5 us ramp (us)     7.8        8.7        6.9
band current, code 0 (mA)                  0.393      0.368      0.424
band current, code 16 (mA)                 1.441      1.348      1.555
band current, code 31 (mA)                 2.421      2.265      2.614
band step (uA)                             65.4       61.2       70.6
ipre over band current                     0.0084     0.0084     0.0084
isum node at code 31 (V)                   0.689      0.712      0.664
room to vdda at code 31 (V)                0.984      0.872      1.099
code 7 to 24, within 1 % (ns)              29         50         246
vdda to band current, 20 MHz (uA/V)        20.1       21.5       20.3
start-up error at 20 us, settle high (%)   not rerun  -0.62      not rerun
bgr testbench CPU (s)                      3.4        3.3        3.1
idac testbench CPU (s)                     12         15         21
=========================================  =========  =========  =========

The bgr rows come from ``python3 benches/run.py benches/bgr.spice`` at each
corner with the thick-oxide cascodes (schematic). Against the thin-oxide
cascodes they move by under 1 %, except the flat-line drift at fast (1.08 to
1.20 %) and the core current, which lost 3 to 4 uA in the longer pc diode. The
idac rows were not rerun, since ib0 moved by 0.1 to 0.8 %.

Drift is the half spread of the current over -40 to 105 C against its value at
27 C, and the coefficient of ib0 is its change from -40 to 105 C over 145 K.
The start-up row comes from ``benches/bias_startup.spice`` (bgr and idac at
code 11 from a 2 us ramp of VDDA, settle high for 10 us). With settle held low
the DAC is still off at 20 us at every corner.

The coupling row is an AC run at code 16 with 1 V on the testbench's supply
source, which feeds the bgr, the DAC, ``lf_prop`` and ``ring_bias`` alike, and
reads the current from the DAC into the summing node. The first DAC gave about
225 uA/V there (review of the corners, C5). The start-up row comes from
``benches/bias_startup.spice`` at slow (-0.37 % for the first DAC). The bgr
times are wall clock, with one ngspice at a time, and the idac times are CPU.

The idac rows come from runs with the 24-cell offset and the scaled
``lf_prop`` (Kmir of 21). The bgr rows and the start-up row were not rerun,
since neither change reaches them. The summing node sits about 40 mV higher
at code 31 than with the 4 Ipre of the first mirror, because ``lf_prop`` now
adds 21 Ipre. The band change at fast settles in 246 ns against 176 ns before,
and we have not traced which path slowed.

With an earlier ``ring_bias`` the same testbench showed its replica loop,
loaded there without the ring core, swinging vload between 0.24 and 1.23 V at
fast. A ring core attached without a start kick starts to oscillate, and the
transient then stops on the time step, so the testbench loads the DAC with
``ring_bias`` and ``lf_prop`` alone. The present replica loop is stable
without the ring core (ring note).

Range
-----

The ``range`` bench (``benches/range.py``) sweeps the operating point of bgr,
idac, ``lf_int`` with its clamps, ``lf_prop`` and ``ring_bias`` over the band
codes with the control clamped at Vl and at Vh, and reads isum at each point.
It then times the ring (``ring_bias`` and ``ring_core``, with the real
``cml_buf`` on o1 and ``cml_div4`` on o3) at five currents spanning the sweep,
fits a cubic f(isum) and finds the lowest band at Vl, the highest band at Vh
and the least overlap of adjacent bands as a share of the band step. The
sweep holds both ends and both sides of the carries into bits 3 and 4
(codes 0, 1, 7, 8, 15, 16, 23, 24, 30 and 31). VDDA is held at the pin less
120 mV, the LDO dropout budget. The ring is timed from a current source with
1 Mohm in parallel on the summing node, since the sweep has already given the
isum of every code through the real bias chain.

The bench holds one ``lf_int`` and one ``lf_prop``, both scaled by the ring's
current factor (loop filter note). The sweep is retried with a 1 Tohm and then
a 10 Gohm shunt on every node when it fails, because at fast and -40 C it lost
the bandgap's state at code 23 with the high clamp.

The fixed-code drift compares codes 0, 16 and 31, with the control midway
between the clamps, from direct ring runs at -40 and at 105 C. Each end runs
its own sweep for the isum of those codes and then the ring at exactly that
current, and a run that lands more than 0.3 % off its current fails the
bench. No fit enters the drift. The figure is half the change from cold to hot
over the mean, with its sign, and both temperature runs of a corner print the
same value.

Each row below is one run of ``signoff sim`` with the bench, on the schematic
with estimated wire loads, at the corner and temperature named. The lowest
band at Vl must stay at or below 2.4 GHz and the highest band at Vh at or
above 3.3 GHz. The schematic's top band aims at 4.7 GHz at slow and 105 C, so
that a drawn ring at 0.7 of the schematic still reaches 3.3 GHz.

=========  ======  ======  =======  =====  =====  =====  =====  =====
Run        f_low   f_high  overlap  span   drift  drift  drift  CPU
           (GHz)   (GHz)   (%)      steps  low    mid    top    (s)
=========  ======  ======  =======  =====  =====  =====  =====  =====
tt, -40    1.496   7.676   91.2     1.93   5.03   -3.24  -5.22  266
tt, 105    1.690   6.870   56.8     1.58   5.03   -3.24  -5.22  255
slow, -40  1.211   6.116   84.1     1.89   4.97   -3.84  -6.08  276
slow, 105  1.353   5.424   55.6     1.56   4.97   -3.84  -6.08  241
fast, -40  1.887   9.579   93.5     1.95   5.48   -2.02  -3.56  515
fast, 105  2.163   8.858   53.2     1.54   5.48   -2.02  -3.56  301
=========  ======  ======  =======  =====  =====  =====  =====  =====

With the thick-oxide bgr cascodes, the cascoded ``ring_bias`` copies and the
``cml_div4`` switches in their own wells, the fast corner (``signoff sim
signoff/pll.toml range --corner fast``, 208 and 185 CPU s at -40 and 105 C)
gave 2.162 GHz, 8.856 GHz, 53.2 % and drifts of 5.52, -1.98 and -3.53 %,
against 2.163 GHz, 8.858 GHz, 53.2 % and 5.48, -2.02 and -3.56 % in the table.
The other corners were not rerun.

The runs hold the DAC with its 24-cell offset and the scaled loop filter,
with the ripple capacitor of ``lf_prop`` at 75 fF. Its present 135 fF does not
move the DC currents. The
fast run at -40 C includes a failed sweep and its retry. Every corner and both
temperature ends hold the range rows: the lowest band at Vl reaches 2.16 GHz
at worst (fast, 105 C), the highest band at Vh 5.42 GHz at worst (slow,
105 C), above the 4.7 GHz aim, and adjacent bands overlap by at least 53 % of
a step (the clamps span at least 1.54 band steps). Before the loop filter was
scaled (five ``lf_int`` copies, Kmir of 4, 28-cell offset) the same bench gave
2.19 GHz, 5.16 GHz and 69 %.

The drift rows are missed on every band. The middle and top bands fall by
2.0 to 6.1 % and the lowest band rises by 5.0 to 5.5 %, against -1.6 to -5.6 %
and +5.3 to +5.7 % before. The fixed codes now sit at other currents (smaller
offset, 21 Ipre), and we have not separated that from the other changes.

The PTAT share of ib0 gives +0.10 to +0.12 %/K, which raises isum on every band
by 11 to 15 % from -40 to 105 C. The ring's own frequency at fixed current falls by about
2 % over that range at the lowest band's current and by 14 to 17 % at the
middle and top currents (ring note), so the lowest band is overcompensated
and the upper bands are not compensated enough. No single coefficient on the
reference holds all three, and the next step is in the ring's loads.

Taking the corner's own end from ring runs as well, at exactly the current that the
sweep gives there, makes both temperature runs of a corner print the same drift:
-4.03, -0.91 and -1.62 % at tt and -5.14, -1.40 and -2.49 % at slow (lowest, middle
and top band, hand ``signoff sim`` runs of ``range``; 250 to 273 CPU s a run against
137 to 153). At fast and -40 C the ring run at the lowest band's current stopped in
its first time point with all three solver options, an npn's self-heating node at
NaN (``trouble with xrbias.xqr``), so the bench keeps the fit at its own end.

Thin-oxide devices
------------------

Every thin-oxide device is held to 1.32 V (the 1.2 V nominal plus 10 %) across
any two terminals, in lock, with the pumps off and through power-up (stress
note). At fast the bgr cascodes saw 1.37 V from bulk to drain in lock (vdda
less the consumer diode on ib) and 1.45 V at power-up, and XMcb saw vdda less
pc across its gate. Every cascode (XMac, XMbc, XMpdc, XM0c to XM4c) and XMcb are
now thick-oxide. With the same 0.45 V of pc the thick cascodes would leave the
mirrors 0.2 V of Vsd, so they are 8 um by 0.45 um and XMcb, of the same size as
before, now puts pc near 0.15 V. The mirrors then keep 0.50 to 0.58 V of Vsd.
The PTAT copy into ib0 moved with the new Vsd, so XM0 and XP0 were trimmed back
to the same ib0 and coefficient at tt (Results).

For the present DAC the operating points with every bit high and every bit low
at fast (solved by hand with ``ring_bias`` and ``ring_core`` attached) gave
1.41 V from drain to bulk on XNhc, whose drain was the off level pch at 0.36 V
below vdda. A thick-oxide NMOS with its gate on vdda (XNhk) now sits between
them and holds XNhc's drain at 0.93 V. Every other idac device stayed at 1.16 V
or less in those points. The pin ramps show more (stress note).

In ``ring_bias`` the copies xnr, xnci and xncp saw 1.40 to 1.43 V from drain to
bulk at power-up at tt (1.47 to 1.71 V at fast), while isum is still low and
their drains follow vdda or vcp. Thick-oxide NMOS cascodes with their gates on
vdda (xkr, xkci, xkcp) now hold those drains under vdda less a threshold. The
cascodes took 0.15 to 0.2 V of Vds from the copies, which lowered their
currents by 1.6 to 3.5 %, so the copies were widened until the pump currents and
the swing reference matched the former ones within 0.1 % at 1.5 mA and tt
(operating point of ``ring_bias`` with the pump diodes of the ring testbench).

================================  ===========  ===========  ===========
Ring testbench, tt                900 uA       1500 uA      2650 uA
================================  ===========  ===========  ===========
icpi over isum, before            0.00917      0.00885      0.00861
icpi over isum, cascoded          0.00888      0.00865      0.00846
icpp over isum, before            0.00542      0.00532      0.00524
icpp over isum, cascoded          0.00523      0.00519      0.00515
replica drop (mV), before         411.5        420.1        429.8
replica drop (mV), cascoded       411.1        419.8        429.5
================================  ===========  ===========  ===========

With the widened copies the ring testbench (``python3 benches/run.py
benches/ring.spice``, schematic) gives the pump copies within -1.6 to +0.4 %
of the former ones at every corner:

================================  ===========  ===========  ===========
Ring testbench                    900 uA       1500 uA      2650 uA
================================  ===========  ===========  ===========
tt, icpi over isum, now           0.00914      0.00884      0.00861
tt, icpp over isum, now           0.00540      0.00531      0.00524
slow, icpi over isum, before      0.00905      0.00871      0.00845
slow, icpi over isum, now         0.00892      0.00863      0.00840
slow, icpp over isum, before      0.00538      0.00525      0.00515
slow, icpp over isum, now         0.00529      0.00520      0.00513
fast, icpi over isum, before      0.00934      0.00904      0.00879
fast, icpi over isum, now         0.00938      0.00908      0.00883
fast, icpp over isum, before      0.00550      0.00542      0.00535
fast, icpp over isum, now         0.00552      0.00544      0.00537
================================  ===========  ===========  ===========

The replica drop moved by 0.4 mV or less, and the ring's frequencies at tt by
0.01 MHz.

The stress bench lists what remains over the rating in these blocks:

- XPb, the bgr amplifier's output-side input device, reaches 1.34 V from bulk
  to drain at fast while vdda overshoots to 1.82 to 1.85 V after the LDO's late
  start in the pin ramps, and is not beyond the rating in lock. Tying the
  pair's well to its tail raised the flat-line drift at fast from 1.2 % to
  4.5 %, and longer NMOS loads lowered every output current by 4 to 10 %, so
  neither is kept.
- With the gate lines held at 0 V while the pin is up (the grounded ramp), the
  bgr output mirrors XM0 to XM4 and XP0 and the settle switches XSw and XSp see
  the full vdda (1.80 V at fast). The lines follow vdda through their filter
  capacitors, so this needs the start-up to hold pg low for several times the
  27 us filter constant. Only a thick-oxide mirror would stand it, and its
  threshold leaves no room for the cascodes at slow.

The start-up devices that see the full supply (XSu, XSc, XSk, XLn, XLp) are
thick-oxide.

Noise into the summing node
---------------------------

The DAC's share of the random jitter estimate is 1.82, 1.68 and 1.90 ps at tt, slow
and fast (``python3 model/jitter.py --corner CORNER`` with the parameters of the model
runs at each corner, bands 8, 12 and 5). The device shares at tt come from the bias
deck's ``.noise`` run of that estimate, at the same lock point and sense gains.

==========================================  ================  ========================
Device                                      ps, tt            Mechanism
==========================================  ================  ========================
XNe, pre-bias sink                          1.36              channel thermal noise
XM3, XMo, cell PMOS of the groups on        0.58, 0.51        flicker (0.47, 0.41)
XR3, XRo, cell resistors of the groups on   0.53, 0.46        thermal
XNr, input diode                            0.40              channel thermal noise
XNq, pre-bias diode                         0.25              channel thermal noise
XNb, XRf, XMb                               0.18, 0.17, 0.17  thermal and flicker
==========================================  ================  ========================

XNe sinks 7.7 uA at code 8 (tt) with a gm/Id of 7 /V, and its noise reaches isum
multiplied by Kmir (21) in ``lf_prop``. Its drain sits 0.30 V above ground under the
cascode, and at code 31 it already runs in triode (q at 0.68 V), so neither a longer
device nor degeneration gives it the voltage that would lower its noise. A
degeneration drop that scales with the band current is limited to about 0.25 V at
code 31 by the quarter cells' headroom at q, which leaves about 0.1 V at the middle
bands. The cell resistors add 4kT/R for every conducting cell, set by the 0.25 V of
degeneration. Without XNe the DAC would still give 1.21 ps, so the 0.8 ps aimed at
needs a different pre-bias path as well as more degeneration in the cells, and no
change to ``idac`` is kept.

Attempts, each run as the bias deck's ``.noise`` at the tt lock point with the one
cell changed:

- Cell PMOS of 10 um by 0.6 um in place of 5 um by 0.3 um (every cell, the reference
  cells and the dump) cut their flicker by 3.5 in power and gave 1.73 ps. The DAC
  testbench then gave band currents 0.2 to 0.35 % lower and the band change from
  code 7 to 24 took 28 ns at tt (10 ns before) and did not settle within 1 % in
  5 us at fast (217 ns before). We did not trace the slow path, and the fourfold
  gate charge on the filtered gate line is the likely one.
- XNq and XNe at 32 um instead of 8 um gave 1.66 ps (XNe 1.06 ps), but q rose from
  0.48 to 0.78 V at code 8 and from 0.68 to 1.37 V at code 31 (tt), past the
  quarter cells' headroom, and XNe left saturation at code 8.
- XNq and XNe without their cascodes, each degenerated by rppd (413 ohm and
  12.4 kohm, about 0.1 V at code 8), gave 1.66 ps, with XNe at 0.81 ps and its
  resistor at 0.82 ps. The pre-bias ratio then moved by up to 2.6 % (slow, code 31)
  and 1.35 % (fast, code 16), because the drain of XNe at ipre no longer matches that
  of XNq at q, and through Kmir that moves the band current by up to 0.45 %.
- The same resistors under the cascoded sinks also gave 1.66 ps, but at code 31 the
  degeneration put both sinks deep in triode and the pre-bias ratio fell by 20 to
  25 %.
- An RC filter on the gates of XNqc and XNec (200 kohm, 1.35 pF) left the share at
  1.82 ps, so the input diode's noise does not reach isum through those gates.

The DAC testbench on the unchanged cell gives 393.2, 1440.6 and 2421.2 uA at codes 0,
16 and 31 at tt, 371.7, 1361.9 and 2288.2 uA at slow and 424.2, 1554.2 and 2612.0 uA
at fast, with the band change settled in 10, 51 and 217 ns.

Design failures
---------------

The DAC for the wider ring:

- The first DAC at ten times the current kept 16 um cascodes, whose gate
  charge lifted pcas by 0.3 V on a band change while 12 uA pulled it back, so
  the band current took 4.4 us at slow to settle within 1 % (DAC testbench).
  The cascode bias now carries 48 uA and the off level four times its current,
  and the cascodes are 2 um. The band change settles in 10 to 50 ns.
- With the resistor bodies on vss that DAC coupled 168 uA/V from vdda into the
  band current at 20 MHz, and with the bodies on vdda 188 uA/V (tt, code 16,
  coupling deck of the DAC testbench). The resistors were not the main path.
  pcas followed vdda only 0.73 of the way, so the cell drains moved against
  their sources, and the 16 um cascode drains put about 2.7 pF of junction on
  isum. Tying the cascode wells to vdda raised it to 295 to 340 uA/V (slow,
  code 31), and 4 um cascodes with the wells on vdda to 328 uA/V, with the
  cells pushed into triode. With 2 um cascodes on their own wells, pcas held
  to vdda by 30 pF and the cell wells on vdda it is 49 uA/V at slow and code
  31, and 23 to 25 uA/V at code 16.
- An offset of 36 cells put the lowest band at its low clamp at 2.63 GHz at
  fast and 105 C (range testbench), above 2.4 GHz, because the PTAT share of
  ib0 raises the lowest band's current by 11 to 15 % from -40 to 105 C. The offset
  is now 28 cells.
- With Kmir of 21 the pre-bias adds 21 Ipre to isum instead of 4 Ipre, and the
  28-cell offset put the lowest band at its low clamp at 2.416 GHz at fast and
  105 C (range testbench). The offset is now 24 cells, which gives 2.163 GHz.
- The range sweep at fast and -40 C stopped on the time step at code 23 with
  the high clamp, in the bandgap's HBT. It is retried with a node shunt, as the
  ring points already were.
- The operating point at code 16 in the DAC testbench failed at tt and left
  161 uA in the log. The testbench now puts a 10 Gohm shunt on every node.

The DAC for the first rings:

- The first bgr mirror was 1 um wide and 4 um long. At 10 uA it needed a Vsg of
  about 1.3 V, so the gate line sat near 0.3 V and the core settled slowly. A
  square 1 um device brings the Vsg to about 0.8 V.
- With the cascode bias of bgr set higher than about 0.5 V, the mirror devices
  ran out of Vsd at the temperature extremes and the drift grew from 0.1% to
  2.5%. The bias diode is now long enough to hold pc near 0.45 V.
- Plain NMOS mirrors in idac ran in deep weak inversion. Drain-induced barrier
  lowering then gave 4% to 14% errors between a diode at 0.3 V and outputs at
  0.7 V to 1.1 V, even with 20 um long devices. Every NMOS mirror is now
  cascoded. The cascode gates come from the top of the input diode, which a
  small rppd resistor lifts by 0.2 V.
- Thin-oxide gate leakage of the DAC cells flows through the reference
  filter resistor. With 2 Mohm and larger cells the drop reached 40 mV. It
  also depended on the code, because a cell that is switched off leaks about
  ten times more than one that conducts. The bypass removes this drop, so
  after settle fell the current drifted by 0.7% with the filter time constant.
  We reduced the cell gate to 1 um by 0.5 um, lowered the resistor to 850 kohm
  with 30 pF, and keep every cell conducting (next point), so the drop is
  small and constant.
- Turning cells off by pulling their cascode gates to vdda moved the channel
  charge of the cell devices onto the filtered gate line. After a band change
  the current was 4% off and recovered with the 20 us filter time constant.
  The DAC now steers each cell either to isum or to a dump diode, so the cell
  devices never change state.
- A high-voltage NMOS alone could not pass the cascode bias quickly because of
  its body effect, and the fast pull-up turned one side off before the other
  side was on, which pulled the cell drains to vdda. The off level (pch) now
  sits about 0.4 V below vdda, the on level is passed by a high-voltage NMOS in
  parallel with a thin-oxide PMOS whose well is tied to the switched node, and
  the pull-up to pch is weak, so the new side conducts first.
- A thin-oxide NMOS pass device was tried for the on level, but with its gate
  at 0 V it would hold 1.4 V across the oxide at the fast corner.
- At code 31 the dump diode carried no current and fell to 25 mV, so the off
  dump cascodes held 1.4 V across their oxide at the fast corner. Four cells
  that always feed the dump keep it near 0.2 V.
- At slow with vdda at 1.56 V, the body effect of the DAC cascodes left no
  headroom at isum of 1.0 V. The cell devices and the cascodes now have their
  wells tied to their sources.
- With settle held low, the DAC is still fully off at 20 us rather than 28%
  short. The filter capacitors return to vdda, so the cell gates start at vdda
  and the cells only conduct once the gate line is within about 0.4 V of its
  final value. This is intended, because the ring then starts from its lowest
  current.
- The first band plan (offset of 100 cells, groups of 8 to 128, flat
  reference) put the lowest band near 2.6 GHz at fast and -40 C, and the ring
  drifted about 10 % either way over temperature at a fixed code. The
  reference now carries a PTAT part, and the offset and step were lowered.
- With a PTAT share of 0.7 (+0.22 %/K) the reference overcompensated the
  second ring, whose own drift is smaller: the middle and top bands ran 11 %
  and 8 % faster at 105 C than at -40 C (range bench, slow, schematic). A
  share of about 0.2 (+0.063 %/K) matches it.
