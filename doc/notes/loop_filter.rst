Loop filter blocks
==================

Design
------

``lf_int`` holds the integral capacitor (10.5 pF cap_cmim) and turns its voltage into
a current for the summing node. An amplifier with a matched lv NMOS input pair forces
the top of Ri (10 kohm rppd) to follow vc, and a wide lv PMOS supplies the current
that Ri needs. A fixed current I0 of 40 uA from a PMOS mirror also flows into Ri, so
the feedback PMOS carries (vc - V0)/Ri with V0 = I0 x Ri, about 0.35 V. An equal PMOS
copies that current out of iout. I0 comes from a PMOS diode loaded by an rppd resistor,
so V0 follows the rppd corner and moves only with VDDA and the PMOS threshold.

The clamp levels Vl and Vh come from an rhigh divider of about 3 uA placed at 0.41 and
0.56 of VDDA. A unity-gain buffer drives vc to the selected tap. It runs only while
clamp_lo or clamp_hi is asserted, and two series PMOS switches then hold its mirror
gate at vdda, so vc floats with only junction leakage. The 1.2 V clamp bits are shifted
by a ratioed hv stage (strong NMOS against a PMOS of under 1 uA) because no 1.2 V rail
enters the block.

``lf_prop`` is a PMOS mirror. The diode takes the pre-bias current through a short rppd
strap from ipre plus whatever the proportional pump sinks or sources at iin. Four
output units, each equal to the diode, copy the filtered gate voltage. Rp (7.8 kohm)
and Cp (0.25 pF to vdda) between the diode gate and the output gates set the ripple
pole together with the diode 1/gm. All mirror devices are hv, which keeps the diode
and output drain voltages close and the gain near 4.0.

Ports
-----

========  =========  =====================================================
Block     Port       Use
========  =========  =====================================================
lf_int    vdda       analog supply (1.56 to 1.77 V)
lf_int    vss        ground
lf_int    vc         integral capacitor node, driven by the integral pump
lf_int    iout       gmi x (vc - V0) sourced into isum
lf_int    clamp_lo   1.2 V logic, pulls vc to Vl
lf_int    clamp_hi   1.2 V logic, pulls vc to Vh
lf_prop   vdda       analog supply
lf_prop   vss        ground
lf_prop   iin        mirror input, driven by the proportional pump
lf_prop   iout       4 x diode current sourced into isum
lf_prop   ipre       pre-bias current sunk by the band DAC
========  =========  =====================================================

Results
-------

Figures come from the schematic, simulated with the lf_int and lf_prop testbenches
(``benches/lf_int.spice`` and ``benches/lf_prop.spice``) at the corners named in each
column. The gm window is the range of vc where gm stays within
10 % of its value at vc = 0.8 V.

==================================  ======  ======  ======
lf_int                              tt      slow    fast
==================================  ======  ======  ======
gm at vc = 0.4 V (uS)               99.0    88.8    110.2
gm at vc = 0.8 V (uS)               102.1   91.4    114.5
gm at vc = 1.2 V (uS)               107.4   87.0    120.4
V0 (V)                              0.350   0.317   0.388
gm window (V)                       1.005   0.915   1.095
range within 90 to 110 uS (V)       1.015   0.58    none
Vl (V)                              0.690   0.655   0.726
Vh (V)                              0.942   0.892   0.994
iout(Vh) - iout(Vl) (uA)            25.8    21.7    30.8
window left below Vl (V)            0.342   0.337   0.338
window left above Vh (V)            0.410   0.341   0.489
clamp settling to 2.5 mV (ns)       240     380     149
leakage at vc = 0.8 V (nA)          0.19    1.8     0.01
vdda current at vc = 0.8 V (uA)     155     140     173
==================================  ======  ======  ======

The vdda current includes the 46 uA that leaves through iout. The clamp buffer adds
30 uA while a clamp is asserted.

==================================  ======  ======  ======
lf_prop                             tt      slow    fast
==================================  ======  ======  ======
iout over diode current at DC       4.01    4.00    4.04
small-signal gain                   3.99    3.98    4.01
ripple pole (MHz)                   24.5    20.4    29.1
iin at 11.25 uA (V)                 0.963   0.893   1.059
vdda current (uA)                   56.4    56.2    56.7
least diode current, 7.5 uA (uA)    5.09    5.42    4.82
least diode current, 12 uA (uA)     7.52    7.93    7.17
==================================  ======  ======  ======

The two last rows come from pulses of 1 ns and 10 ns of both signs, at 7.5 uA on an
11.25 uA pre-bias and at 12 uA on the 18 uA pre-bias of the largest band. The 10 ns
pulses change iout by -22.0 and +23.9 uA at tt, and the 1 ns pulses by about 3.9 uA.
With a steady 7.5 uA sourced into iin the diode keeps 3.75 uA at every corner.

The pole above is the mirror's own. The model fits the pole of the whole path from a
step of the proportional pump, which adds the pump's edge, and finds 18.5, 15.0 and
22.9 MHz at tt, slow and fast (model bench).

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
clamp span, least (band steps)        2.60    2.57    2.55
reach below Vl (uA)                   34.0    27.5    37.9
reach above Vh (uA)                   37.6    30.0    36.1
isum at 3.125 GHz, largest (uA)       249.5   272.7   228.0
reach below Vl, share of isum (%)     13.6    10.1    16.6
reach above Vh, share of isum (%)     15.1    11.0    15.8
====================================  ======  ======  ======

The clamp span is the least of the ``range`` runs at -40 and 105 C of each
corner, which is the 105 C run because the band step grows with the PTAT part
of the DAC reference while the span (Vh - Vl)/Ri does not. isum at 3.125 GHz is
the larger of the two temperature ends. The reach comes from the lf_int
testbench at the corner's own temperature. All figures are from the schematic
with the ring of the final ``range`` runs (see the bias notes).

The reach at the slow corner is just above the 10 % of isum (7 % of the
frequency) that the plan asks for, and it shrinks further as the gm falls with
the rppd corner, so the compliance margin that the model reports there is the
one to watch. The offset of the gm stage (I0 x Ri) is flat with temperature, so
it does not carry the coefficient of the DAC reference. At the lowest band it is
about a third of isum, which weakens the temperature compensation there.

Design failures
---------------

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

- gmi is 1/Ri, so it follows the rppd corner (about 91 uS slow and 114 uS fast at
  vc = 0.8 V). The 90 to 110 uS window therefore fails at both outer corners, while
  the linearity holds.
- Three thin-oxide groups of ``lf_int`` exceed 1.32 V (the 1.2 V nominal plus 10 %) at
  the fast corner (VDDA 1.77 V, -40 C). xi0 and xm2 see 1.39 V source to drain when vc
  sits at V0 (0.35 V). xca, the clamp buffer input, sees 1.67 to 1.72 V gate to bulk
  while neither clamp is asserted, because the select switches leave vref floating near
  vdda. The input pair xma and xmb see 1.30 V gate to bulk at vc = 1.3 V. Moving xi0 and
  xm2 to sg13_hv costs the headroom at vc = 1.3 V described above, and raising V0 to
  0.45 V would keep them under 1.32 V at the price of 0.1 V of control range.
- Asserting both clamps together shorts the two taps through the select switches and
  leaves vc between Vl and Vh. The logic must never assert both.
