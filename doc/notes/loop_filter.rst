Loop filter blocks
==================

Design
------

``lf_int`` holds the integral capacitor (10.5 pF cap_cmim) and turns its voltage into
a current for the summing node. An amplifier with a matched lv NMOS input pair forces
the top of Ri (633 ohm rppd) to follow vc, and a wide lv PMOS supplies the current
that Ri needs. A fixed current I0 of about 0.54 mA from a PMOS mirror also flows into
Ri, so the feedback PMOS carries (vc - V0)/Ri with V0 = I0 x Ri, about 0.35 V. A PMOS
of a third its width copies a third of that current out of iout, so gmi is 1/(3 Ri),
the 1/(1.9 kohm) of the loop. I0 comes from a PMOS diode loaded by an rppd resistor,
so V0 follows the rppd corner and moves only with VDDA and the PMOS threshold.

The stage is sized for the current noise it puts into isum. The noise of Ri, I0 and
the feedback PMOS reaches iout divided by three, and only the output PMOS and the
amplifier's input noise (across Ri) reach it in full. The amplifier runs at 100 uA.
The gate of I0 is filtered (200 kohm and 20 pF to vdda, about 40 kHz), so the noise of
its reference stays out of the band in which the loop passes the summing node's noise.
The reference itself runs at 100 uA with ten diode units, so it still follows the
supply ramp while a thick-oxide switch (xsu, gate on the top of Ri) shorts the filter
resistor at power-up. The switch conducts only while the top of Ri sits far below vc's
range in lock.

The clamp levels Vl and Vh come from an rhigh divider of about 3 uA placed at 0.41 and
0.56 of VDDA. A unity-gain buffer drives vc to the selected tap. It runs only while
clamp_lo or clamp_hi is asserted, and two series PMOS switches then hold its mirror
gate at vdda, so vc floats with only junction leakage. The buffer input sees the low
tap whenever clamp_hi is low, and its input device sits under an hv cascode, so
neither its gate nor its drain follows vdda while the buffer is off. The 1.2 V clamp
bits are shifted by a ratioed hv stage (strong NMOS against a PMOS of under 1 uA)
because no 1.2 V rail enters the block.

``lf_prop`` is a PMOS mirror. The diode takes the pre-bias current through a short rppd
strap from ipre plus whatever the proportional pump sinks or sources at iin. 21
output units, each equal to the diode, copy the filtered gate voltage. Rp (7.8 kohm)
and Cp (135 fF to vdda) between the diode gate and the output gates set the ripple
pole together with the diode 1/gm. All mirror devices are hv, which keeps the diode
and output drain voltages close and the gain near 21.

Both cells carry about 5.25 times the first ring's loop-filter gains, which is the
ring's current factor X (5.16 to 5.29 over the corners, ring note). The ring now
needs X times the summing current for one hertz, so gmi and Kmir grow by X while the
pumps, Cint and Ipre keep their values, and the loop gain in Hz per volt of vc and in
Hz per amp of proportional pump current stays where the first ring had it. The
ripple pole sits a little lower than the first mirror's, because the wider ring
lags less and the loop needs that phase back to hold its damping at slow (Design
failures). gmi is set by Ri
alone, so Ri was divided by 5.25 (the same length at 5.25 times the width), and I0,
the feedback and output PMOS and the whole amplifier were widened by the same factor
at unchanged current densities, which keeps V0, the headroom and the step response.

Ports
-----

========  =========  =====================================================
Block     Port       Use
========  =========  =====================================================
lf_int    vdda       analog supply (1.56 to 1.77 V)
lf_int    vss        ground
lf_int    vc         integral capacitor node, driven by the integral pump
lf_int    iout       gmi x (vc - V0) sourced into isum, gmi = 1/Ri
lf_int    clamp_lo   1.2 V logic, pulls vc to Vl
lf_int    clamp_hi   1.2 V logic, pulls vc to Vh
lf_prop   vdda       analog supply
lf_prop   vss        ground
lf_prop   iin        mirror input, driven by the proportional pump
lf_prop   iout       21 x diode current sourced into isum
lf_prop   ipre       pre-bias current sunk by the band DAC
========  =========  =====================================================

Results
-------

Figures come from the schematic, simulated with the lf_int and lf_prop testbenches
(``make bench DECK=benches/lf_int.spice`` and ``benches/lf_prop.spice``, one corner a
run) on the scaled cells. The gm window is the range of vc where gm stays within
10 % of its value at vc = 0.8 V. The absolute window is 472 to 578 uS, the first
window of 90 to 110 uS times 5.25.

==================================  ======  ======  ======
lf_int                              tt      slow    fast
==================================  ======  ======  ======
gm at vc = 0.4 V (uS)               517.2   464.1   579.0
gm at vc = 0.8 V (uS)               533.4   477.6   598.2
gm at vc = 1.2 V (uS)               561.5   455.8   629.3
V0 (V)                              0.352   0.319   0.390
gm window (V)                       1.01    0.92    1.105
range within 472 to 578 uS (V)      1.02    0.525   none
Vl (V)                              0.683   0.644   0.722
Vh (V)                              0.934   0.877   0.988
iout(Vh) - iout(Vl) (uA)            134.7   112.0   161.0
window left below Vl (V)            0.336   0.327   0.334
window left above Vh (V)            0.424   0.360   0.504
clamp settling to 2.5 mV (ns)       530     834     345
step overshoot, 0.1 V of vc (%)     0.1     0.1     3.7
step reached at 10 ns (%)           75      53      98
leakage at vc = 0.8 V (nA)          0.010   0.07    0.03
vdda current at vc = 0.8 V (uA)     1682    1506    1887
==================================  ======  ======  ======

The table is the lf_int testbench on the present cell (``python3 benches/run.py
benches/lf_int.spice --corner CORNER``, schematic). Against the cell with the 1:1
output, run on the same testbench just before, gm moved by 0.01 % at 0.8 V at every
corner and by at most 0.7 % anywhere from 0.4 to 1.3 V (at 0.4 V at fast), V0 by
0.14 % or less and iout at vc = 0.8 V by 0.10 % or less, so the loop gain, the lock
point and the reach beyond the clamps stay. The same testbench with iout held at
0.3 V and 0.8 V instead of 0.9 V, at slow and fast, shows the same figures, so the
output keeps its compliance over every band. The clamp settling row is the rising step
(the falling one takes 582, 900 and 373 ns), and it did not move. The step of vc now
arrives with less overshoot and a little later (75, 53 and 98 % at 10 ns against 78,
54 and 104 %), since the wider feedback PMOS loads the amplifier's output.
iout(Vh) - iout(Vl) is read 2.8 us after each clamp step and is 0.5 to 1.0 % above
the 1:1 cell's, because the step of the top of Ri reaches the filtered gate of I0
through the gate-drain capacitance of xi0 and dies away with the 4 us of the filter.
In DC the span is unchanged.

The vdda current includes the 239 uA (tt) that leaves through iout, so the cell draws
about 1.44 mA of its own at tt against 0.48 mA with the 1:1 output, which adds about
1.7 mW at the pin. Each run takes about 15 s of CPU.

==================================  ======  ======  ======
lf_prop                             tt      slow    fast
==================================  ======  ======  ======
iout over diode current at DC       20.92   20.82   21.03
small-signal gain                   20.80   20.66   20.90
ripple pole (MHz)                   20.5    17.6    23.6
iin at 11.25 uA (V)                 0.812   0.716   0.928
vdda current (uA)                   246.6   245.4   247.8
least diode current, 7.5 uA (uA)    5.65    5.96    5.39
least diode current, 12 uA (uA)     8.31    8.75    7.94
==================================  ======  ======  ======

The two last rows come from pulses of 1 ns and 10 ns of both signs, at 7.5 uA on an
11.25 uA pre-bias and at 12 uA on the 18 uA pre-bias of the largest band. The 10 ns
pulses change iout by -104.2 and +115.5 uA at tt, and the 1 ns pulses by about
17 uA, against 22 and 4 uA of 4 x 7.5 uA for the first mirror. With a steady 7.5 uA
sourced into iin the diode keeps 3.75 uA at every corner. The diode is denser than
before, so iin sits 0.15 to 0.18 V lower, inside the pump's compliance of 0.35 to
1.3 V. Each run takes about 2 s of CPU.

The pole above is the mirror's own. The model fits the pole of the whole path from a
step of the proportional pump, which adds the pump's edge. It found 18.5, 15.0 and
22.9 MHz at tt, slow and fast for the first mirror, and finds 18.8 and 15.7 MHz at
tt and slow for the present one (model bench, Loop model below).

Control range
-------------

The clamp points and the reach of the control beyond them set how far the ring
can drift after calibration. The span between the clamps is counted in band
steps by the ``range`` bench (the least over the adjacent bands it checks), and
the reach beyond each clamp is the gm of ``lf_int`` times the room left to the
edge of its gm window or of the pump compliance (0.35 to 1.3 V), whichever is
nearer. It is given in uA and as a share of isum at 3.125 GHz, read from the ring
fit of the ``range`` bench.

====================================  ======  ======  ======
Figure                                tt      slow    fast
====================================  ======  ======  ======
clamp span, least (band steps)        1.58    1.56    1.54
reach below Vl (uA)                   177.6   140.4   199.8
reach above Vh (uA)                   195.2   171.9   186.6
isum at 3.125 GHz, largest (uA)       1306.5  1427.9  1193.3
reach below Vl, share of isum (%)     13.6    9.8     16.7
reach above Vh, share of isum (%)     14.9    12.0    15.6
====================================  ======  ======  ======

The clamp span is the least of the ``range`` runs at -40 and 105 C of each
corner, which is the 105 C run because the band step grows with the PTAT part
of the DAC reference while the span (Vh - Vl)/Ri does not. isum at 3.125 GHz is
the larger of the two temperature ends. The reach comes from the lf_int
testbench at the corner's own temperature. All figures are from the schematic,
with the scaled cells and the ``range`` runs of the bias note.

The clamp span is 1.54 to 1.58 band steps, against 1.70 to 1.74 with the five
copies of the first ``lf_int`` that the ``range`` bench held before and 2.55 to
2.60 for the first ring. The ``range`` runs had Kmir of 21, so the band step
carried 21 Ipre on top of the DAC cells (about 14 % more), while the span in
current grew only from 5 to 5.25 times the first. The span is below the 1.8
steps that the plan aims at, although the least overlap of adjacent bands,
53 %, holds the 25 % row.

The reach below Vl at slow is just under the 10 % of isum (7 % of the
frequency) that the plan asks for, and it shrinks further as the gm falls with
the rppd corner, so the compliance margin that the model reports there is the
one to watch. The offset of the gm stage (I0 x Ri) is flat with temperature, so
it does not carry the coefficient of the DAC reference. At the lowest band it
is about a third of isum, which weakens the temperature compensation there.

Loop model
----------

The model bench (``signoff sim signoff/pll.toml model --corner tt|slow``, one
corner a run) fits the blocks on the schematic with the present cells and runs the
loop model and the jitter estimate.

====================================  ==============  ==============
Figure                                tt              slow
====================================  ==============  ==============
bandwidth (MHz)                       7.70 to 7.76    9.43 to 9.57
damping (closed loop)                 1.029 to 1.148  0.881 to 1.255
damping, plan's formula               1.261 to 1.305  1.561 to 1.607
phase margin (deg)                    61.4            55.3
Kmir (fit)                            21.56           21.37
Cint (pF)                             10.76           11.78
ripple pole of the path (MHz)         18.8            15.7
ring lag / delay (ns)                 1.49 / 2.46     2.94 / 2.89
bands chosen, N = 16 / N = 20         3 / 6           6 / 10
lock time (us)                        44.1            51.5
compliance margin (% of isum)         12.5            8.2
ripple deviation (ppm)                170             225
ripple jitter (ps p-p)                3.20            4.24
random jitter estimate (ps)           16.19           7.29
CPU of the bench (s)                  656             641
====================================  ==============  ==============

Every damping row holds at both corners, and the loop stands near the first ring's
bandwidth (7.06 to 7.36 MHz at tt, 9.06 to 9.17 MHz at slow). The bandwidth row (2.5
to 3.5 MHz) fails as it did for the first ring, on the detector's gain across zero
(pending list). The random jitter row fails at both corners.

At fast the bench stops in the fit. Its first ring run (0.97 mA on the full core
deck) reaches no operating point with any of the three solver options, the HBTs
of the bandgap, the ring and the divider each holding up the step in one of
them. The same deck by hand at 1.3 mA, and without the nodeset on vtail and
vload, fails alike. That deck holds none of the blocks changed here, so the
fast column is missing and the reason lies in the fit's start-up of the core at
-40 C.

==========================================  ========  ========
Random jitter source (ps)                   tt        slow
==========================================  ========  ========
ring pairs                                  13.86     5.12
ring tails and cascodes                     5.03      2.28
ring loads                                  4.66      2.56
ring_bias replica                           2.41      1.84
lf_prop                                     2.15      1.80
lf_int                                      1.92      1.34
idac                                        1.62      1.31
ring_bias cascode bias                      1.23      1.02
proportional pump                           1.14      1.11
ring_bias summing diode                     1.09      0.87
dividers, detector, buffer (budget)         1.00      1.00
ring_bias amplifier                         1.00      0.97
integral pump                               0.30      0.24
ring cascode bias line                      0.30      0.20
bgr                                         0.21      0.15
LDO                                         0.10      0.04
swing reference                             0.08      0.06
total, root sum of squares                  16.19     7.29
==========================================  ========  ========

The summing node as a whole comes to about 4.5 ps at tt against 6.26 ps for the
first ring, and lf_int and lf_prop give 1.92 and 2.15 ps against 2.91 and
3.11 ps. The ring's share at tt is most likely overstated by the impulse
sensitivity runs (ring note, Open items). A copy of the estimate with kicks of
0.5 fC instead of 0.1 fC, run by hand on the parameters of an earlier tt fit
(ripple capacitor at 75 fF), gave 6.74 ps in all, 3.68 ps from the ring pairs.

Summing-node noise
------------------

The random jitter estimate (``python3 model/jitter.py --corner CORNER --params P``,
P from the model run at the same corner, schematic) gives the shares below. The 1:1
columns are the cell before this change (netlist sha1 9e19a7aeea63), the other
columns the present cells (26b573f216a4). The lock point did not move (band 8, 12
and 5, vc within 1 mV).

=================================  ========  ========  ========  ========  ========  ========
Source (ps)                        tt, 1:1   tt        slow 1:1  slow      fast 1:1  fast
=================================  ========  ========  ========  ========  ========  ========
lf_int                             2.90      1.27      2.37      1.09      3.42      1.47
idac                               1.82      1.82      1.69      1.68      1.90      1.90
lf_prop                            2.14      2.14      2.01      2.01      2.22      2.21
ring_bias summing diode            1.46      1.46      1.28      1.28      1.61      1.61
bgr                                0.66      0.64      0.63      0.61      0.59      0.57
LDO                                0.31      0.13      0.18      0.07      0.06      0.23
total                              7.57      7.09      7.30      6.99      7.68      7.03
=================================  ========  ========  ========  ========  ========  ========

gmi at vc = 0.8 V is 533.4, 477.6 and 598.2 uS at tt, slow and fast, as before
(Results). The LDO's share moves with the regulator's load, which the wider stage
raises by about 1 mA.

The 1:1 cell's share at tt came mostly from the reference of I0: xbp 2.27 ps and xrb
0.69 ps, copied 21 times, then xm3 0.94, xm2 0.93 and xi0 0.65 ps. In the present
cell xm3 gives 0.94 ps, xm2 0.53, xi0 0.37, each amplifier device about 0.23, the
filter resistor 0.23, Ri 0.20 and xbp 0.10 ps at tt, and at fast xm3 alone gives
1.11 ps. The output PMOS runs at a gm/Id of 11 /V with 0.17 V of saturation voltage,
and its shape must follow the feedback PMOS, which has only 0.29 V at vc = 1.3 V at
slow. We found no way to cut the output PMOS's noise without moving the top of the
gm window, so the share stays above the 1.2 ps aimed at for fast.

The range bench at tt (``python3 benches/range.py --corner tt``, schematic) gives the
same bands with either cell: 1.5231 and 6.9973 GHz at the ends (1.5233 and
6.9975 GHz with the 1:1 cell), a least overlap of 84.8 % (84.9 %) and a clamp span of
1.86 band steps.

Design failures
---------------

Noise into the summing node (device shares from the bias deck's ``.noise`` run at the
tt lock point of the jitter estimate, with the one cell changed):

- The gate filter alone, on the first 21:1 mirror, brought the cell from 2.90 to
  1.68 ps. Ri, I0 and the feedback PMOS at twice the output current gave 1.42 ps,
  the amplifier at 100 uA 1.38 ps and the threefold ratio 1.27 ps. The amplifier at
  200 uA gave 1.25 ps and was not kept for 0.02 ps.
- The feedback and output PMOS at 1 um instead of 2 um (same W/L) gave 1.46 ps
  against 1.38 ps. Their flicker doubled and their gate noise did not fall.
- The twofold ratio with the 100 uA amplifier overshot a 0.1 V step of vc by 17.6 %
  at fast (14.5 % before) with a 2.7 pF Miller capacitor, and by 15.8 % with 5.4 pF
  and 1.7 kohm. The threefold ratio needs 3.75 pF and 3.3 kohm.
- With a 10 uA reference and a 2 um switch, the stress bench at fast put xcn at
  1.73 V and xi0 and xm2 at 1.64 V during the pin ramps, because pb then carried the
  filter capacitor and lagged the supply. Its settled ramp stopped on the time step
  in the ring_bias HBT while vdda sagged after the LDO's start. The 100 uA reference
  and the 10 um switch give 1.59 V on xi0 and xm2 and keep xcn under the rating.
- Ri at exactly three times the first width put gm 0.07 % low, which moved the
  472 uS crossing at slow by one 5 mV step. The width is now 31.52 um. The ten-unit
  reference resistor at 236 um gave V0 1.7 % low and at 240 um 3.0 % low. It is now
  230.4 um.

Scaling by the ring's current factor:

- Ri, I0 and the feedback and output PMOS scaled by 5.25 with the first amplifier
  left as it was put five times the gate capacitance on g2, and only 16 % of a step
  of vc reached iout within 10 ns at tt (67 % before). A 60 uA tail on the same
  input pair and cascodes restored the speed but cut the gm window at slow to
  0.73 V, because the pair's larger Vgs and the cascodes' larger Vgs left the pair
  out of saturation at high vc. The whole amplifier is now 5.25 times wider at its
  first current densities (tail 50 uA), which gives back the window and the step.
- Clamp buffer off, the cascode under xca (xkc) still lets its drain float to
  1.32 V at fast (operating point by hand, vc = 0.8 V, VDDA 1.77 V, -40 C), because
  only leakage flows. A 4 um device holds it at 1.31 V, a 10 um one at 1.32 V.
- Kmir of 21 from 21 units of the first 20 um device put the ripple pole at
  10.6 MHz at tt, since the output gates grew fivefold while the diode 1/gm did not
  fall. With 5 um units the diode runs in moderate inversion and the output gates
  carry about the first mirror's capacitance, so Cp of 75 fF brought the pole to
  21 to 28 MHz at the three corners.
- With that Cp the model gave a damping of 0.98 to 1.34 at slow, over the 1.3
  row on the peaking reading (0.84 dB of peaking), against 1.02 to 1.17 for the
  first ring. The wider ring lags 2.9 ns at slow against 4.0 ns, and the path's
  pole sat at 17.9 MHz against 15.0 MHz, so the loop peaked less. Kmir of 20
  instead of 21 only brought it to 1.32 (model bench at slow). Cp is now 135 fF,
  which puts the mirror's pole at 17.6 MHz at slow.
- With Kmir of 21 the pre-bias puts 21 Ipre into isum instead of 4 Ipre, about 14 %
  more current on every code. The lowest band at its low clamp then ran at
  2.416 GHz at fast and 105 C (range bench), against the 2.4 GHz row. The DAC offset
  went from 28 to 24 cells (bias note), which gives 2.163 GHz there.

The first cells:

- A plain NMOS follower with Ri in its source gave only 82 uS at tt and 71 uS at the
  slow corner. The body effect scales the follower gain to about 0.8 and the follower
  1/gm adds to Ri at low current. We moved to the amplifier loop, where both input
  devices see the same source voltage and the body effect cancels.
- The top of Ri reaches 1.3 V, so an hv PMOS cannot deliver 90 uA into it from a
  1.56 V supply. The feedback and output devices are lv PMOS instead. I0 keeps the top
  of Ri at V0 or above, so their Vsd stays under 1.39 V even at the 1.89 V pin.
- A 20 uA amplifier tail gave 31 % overshoot on a 0.1 V step of vc. We use 10 uA with
  a 1.35 pF Miller capacitor and a 5 kohm zero resistor. The overshoot is now 1.5 % at
  tt and 15 % at the fast corner, and 67 % of a step arrives within 10 ns at tt.
- Switching the divider taps straight onto vc would not settle. The rhigh divider has
  about 150 kohm behind each tap, which makes 1.9 us on 12.5 pF. The buffer replaced
  the direct switches.
- With narrow hv loads the buffer settled 50 mV below Vh because its input device left
  saturation at that common mode. Wider loads lower their Vsg and bring the offset to
  about 11 mV.
- With vc below V0 the amplifier output rises to vdda and the lv input pair saw
  1.66 V drain to source. hv NMOS cascodes with their gates at vdda now hold the pair
  under 1.2 V. They are made wide, because a narrow cascode cut the gm window at the
  slow corner to 0.85 V.
- The first ``lf_prop`` sizing put the pole at 9.7 MHz because the diode 1/gm, about
  10 kohm at 11 uA, adds to Rp. Wider and shorter units near weak inversion and a
  smaller Cp brought it to 16 MHz.
- With Cp at 0.49 pF the loop's damping at slow fell to 0.74 (model, 0.8 needed). The
  pole of the whole path, 10.7 MHz there, sat just above the 8.8 MHz bandwidth and
  took the phase together with the ring's lag. We cut Cp to 0.25 pF, which moves the
  path's pole to 15.0 MHz at slow, and took Cint from 12.5 to 10.5 pF, so the damping
  that the higher pole adds at tt stays under 1.3.

Limitations
-----------

- gmi is 1/Ri, so it follows the rppd corner (about 478 uS slow and 598 uS fast at
  vc = 0.8 V). The 472 to 578 uS window therefore fails at fast and holds over only
  0.53 V at slow, while the linearity holds.
- Two thin-oxide groups of ``lf_int`` still exceed 1.32 V (the 1.2 V nominal plus
  10 %) at the fast corner (VDDA 1.77 V, -40 C). xi0 and xm2 see about 1.39 V source
  to drain when vc sits at V0 (0.35 V), as before the scaling, and the input pair
  xma and xmb see 1.30 V gate to bulk at vc = 1.3 V. Moving xi0 and xm2 to sg13_hv
  costs the headroom at vc = 1.3 V described above, and raising V0 to 0.45 V would
  keep them under 1.32 V at the price of 0.1 V of control range. xca, which saw 1.69 V
  drain to bulk in lock at tt (stress bench), now has its gate on the low tap and its
  drain at 1.31 V at fast with the buffer off (operating point by hand). The stress
  bench at tt (``python3 benches/stress.py --corner tt``, 282 s of CPU, band 7,
  vc 0.767 V) puts the worst ``lf_int`` device in lock at 1.243 V (xm3 source to
  drain) and xca at 1.229 V drain to bulk. The stress bench was not run at fast.
- The stress bench at fast (``python3 benches/stress.py --corner fast``, band 5,
  vc 0.780 V, 363 s of CPU) puts xm3 at 1.370 V source to drain in lock, as with the
  1:1 cell. In the pin ramps xi0 and xm2 reach 1.59 V source to drain (1.44 V for the
  1:1 cell), because the filtered gate of I0 lags the LDO's fast start for a moment
  and the top of Ri stays lower, and xm3 reaches 1.72 V gate to drain (1.74 V before).
  Every other thin-oxide device of the cell, new or resized, stays under 1.32 V in
  lock and in the ramps. The regulator's output sags to about 0.9 V after its start in the settled
  ramp with either cell, so the ramps themselves need the LDO's start-up looked at.
- Asserting both clamps together selects the high tap, since the low tap is taken
  only while clamp_hi is low. Both tail switches are then on, which is harmless.
