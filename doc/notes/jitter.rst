Random jitter budget
====================

``model/jitter.py`` estimates the random jitter of the 3.125 GHz output, integrated
from 10 kHz to 78 MHz, at one corner. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate built from simulated
sensitivities and device noise on the schematic. It is never the jitter of a
transient run.

Method
------

We first find the lock point on the transistors.

- The bias deck holds ``ldo`` from the pin, ``bgr``, ``idac``, ``ring_bias``,
  ``ring_core``, ``lf_int`` and ``lf_prop``, wired by port name as in the top level,
  with the control voltage held by a noiseless 1 kohm (which stands for Cint and the
  loop). Its operating point at a band gives isum and the ring's bias lines.
- ``ring_core`` alone, with vtail, vload and VDDA held at those values through 1 kohm,
  100 ohm and 1 ohm, gives the frequency of that band at vc = 0.8 V. Starting from
  bands 0 and 31, the secant method on the code finds the band nearest 3.125 GHz.
- A DC sweep of the control voltage at that band, out both ways from 0.8 V, gives the
  bias lines against vc, and ``ring_core`` is run at points of the sweep until it is
  within 1% of 3.125 GHz (secant method).

Then three kinds of source are found and shaped by the loop.

- Bias and summing node. In the bias deck a sense output holds the fractional
  frequency change, ``Kt v(vtail) + Kl v(vload) + Kd v(vdda)``. Kt, Kl and Kd come
  from four short transients of ``ring_core`` with its bias lines held at the lock
  values and stepped by 5, 5 and 10 mV. One ``.noise`` run of that output gives the
  fractional frequency noise of every device of the LDO, BGR, DAC, ring bias and both
  loop-filter blocks. This phase noise, ``(f0/f)^2 Sy``, is high-passed by ``|1 - H|^2``.
- Ring. Forty-eight charge kicks of 0.1 fC, of alternating sign, on o1p, o1n and the
  first stage's tail at sixteen phases of the cycle, three cycles apart, in one
  transient give the impulse sensitivity of each node. The step each kick leaves is
  taken from a least-squares fit of every edge (a slow drift, a rising-to-falling
  offset and one step per kick), leaving out the three half periods after a kick.
  The first stage's devices are then frozen at sixteen points of the cycle, each
  copy with its terminals held at the transient's voltages, and one ``.noise`` run
  of the ISF-weighted sum of the held currents gives each device's weighted noise.
  The white part is the cycle mean, the flicker part takes the upper bound
  (mean of the amplitude squared), and the sum is multiplied by the four stages.
  The ring's phase noise is high-passed by ``|1 - H|^2``.
- Pumps. Both pumps are simulated in a deck of their own, with their outputs held at
  the lock voltages and their bias sinks at the lock currents. The noise current into
  each output with both sides on is weighted by the in-lock duty (200 ps in 6.4 ns)
  and referred to the detector by the pump's own current. The integral pump passes
  ``N^2 |wn^2 / D|^2`` and the proportional pump ``N^2 |2 zeta wn s / D|^2``. The
  leakage noise of the integral pump while off is added for the rest of the cycle.

The loop is second-order type II, ``H = (2 zeta wn s + wn^2) / D`` with
``D = s^2 + 2 zeta wn s + wn^2``, N = 20, and fn found from the -3 dB bandwidth.
Each source's phase noise is integrated from 10 kHz to 78 MHz, and the total is the
root sum of squares.

Interface
---------

=====================================================================  ==========================================
Call                                                                   Returns
=====================================================================  ==========================================
``estimate(header_text, netlist_text, folder, vdd, vlv, zeta,``        dict: ``rj_ps``, ``sources`` (name to ps),
``bandwidth_hz)``                                                      ``groups`` (budget rows), ``band``, ``vc_v``,
                                                                       ``isum_ua``, ``f_ring_ghz``, ``gains_per_v``,
                                                                       ``icpi_ua``, ``icpp_ua``, ``fn_hz``, ``cpu_s``
``python3 model/jitter.py [--corner tt|slow|fast] [--zeta Z]``         ``rj_ps``, ``rj_<source>_ps``,
``[--bandwidth HZ]``                                                   ``rj_group_<row>_ps``, ``cpu_s``
=====================================================================  ==========================================

The command reads ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, ``$SIGNOFF_VDD``,
``$SIGNOFF_VLV`` and ``$SIGNOFF_DIR`` when they are set. The header must define the
parameters ``vdd`` and ``vlv``. Defaults are zeta 1.07 and 3 MHz. Any failed
simulation or unread output raises ``JitterError``, and the command then exits
with 1. A block that gains a port fails the wiring until the deck is updated.

Results
-------

The figures below are estimates on the schematic at 3.125 GHz, zeta 1.07 and
3 MHz. Each comes from ``python3 model/jitter.py --corner C --folder build/h_jitter/C``
on the netlists in ``spice/`` as they stood at 01:20 UTC on 21 December 2026 (sha1 of
the eight cells joined, baa68a6aec3c, printed by the command).

======================================  ========  ========  ========  ========
Source (ps unless noted)                Budget    tt        slow      fast
======================================  ========  ========  ========  ========
summing node, with ring_bias            2.8       6.33      5.77      6.81
- idac                                            2.39      2.15      2.56
- bgr                                             0.60      0.50      0.67
- lf_int                                          3.18      2.63      3.76
- lf_prop                                         3.31      3.00      3.49
- ring_bias summing diode                         1.77      1.57      1.94
- ring_bias replica                               2.48      2.16      2.56
- ring_bias amplifier                             1.38      1.68      1.27
- ring_bias swing reference                       0.22      0.22      0.26
- ring_bias cascode bias                          1.31      1.59      1.07
- ring_bias settle bypass                         < 0.01    < 0.01    < 0.01
ring                                    2.0       7.48      7.69      7.41
- pairs                                           4.34      4.95      4.08
- loads                                           4.71      4.82      4.49
- tails and cascodes                              3.86      3.37      4.26
pumps                                   1.0       0.95      0.92      0.97
- integral                                        0.35      0.33      0.36
- proportional                                    0.89      0.86      0.90
LDO                                     1.0       0.23      0.10      0.12
dividers, detector, reference buffer    1.0       not est.  not est.  not est.
total, root sum of squares              3.9       9.85      9.66      10.11
band at the lock                                  15        21        10
vc at the lock (V)                                0.793     0.800     0.842
isum at the lock (uA)                             250       282       227
CPU time, ngspice (s)                             99        124       156
======================================  ========  ========  ========  ========

The worst corner is fast, at 10.1 ps against the specification's 6 ps. The ring and
the summing node each exceed the whole limit. The summing-node row holds the DAC, the
BGR, both loop-filter blocks and every section of ``ring_bias``. Dividers, the
detector and the reference buffer are not estimated (next section), so the total
leaves out the 1.0 ps that the plan budgets for them.

The model bench (``model/bench.py``) calls the same estimate with the damping and
bandwidth of the measured loop on the middle band at N = 20, 7.4 MHz at tt, 9.2 MHz at
slow and 6.4 MHz at fast, and gives 6.41, 5.84 and 7.10 ps (clean-clone CI run). The
wider loop suppresses more of the ring's noise than the plan's 3 MHz, and slow meets the
6 ps row while tt and fast do not (listed).

With the earlier ``ring_bias``, whose swing reference was the tap of a 71 / 109 kohm
divider with a capacitor to VDDA, the same script gave 1.7 ps (tt) and 3.1 ps (slow)
for the swing reference alone. Filtered at 6 kHz it gives 0.22 to 0.26 ps.

The white part of the ring's noise is the cycle mean, so it depends on the impulse
sensitivity's shape. In a tt run on the previous ``ring_core`` the o1n sensitivity
matched o1p half a period later within about 20 rad/pC of a 130 rad/pC peak, which
bounds the error of the extraction, and dropping the flicker bound lowered the
ring's share by under 2%.

What the estimate leaves out
----------------------------

- The dividers, the detector and the reference buffer. Their jitter needs the noise
  at each switching threshold over the slew there, which this script does not
  simulate yet. Their budget row stays open.
- Base current noise of the ring pairs into the previous stage. It is under 1/beta
  of the collector noise. Base resistance noise is included, as collector current.
- The cascode bias line inside ``ring_core`` (vcas) is not a port, so the frequency
  sense does not see it and the noise of its generator is not counted. It is held at
  its transient value in the ring's own noise.
- Kickback between the ring and its bias lines is left to the bias deck, where the
  ring sits at its balanced operating point.
- The pump bias lines are driven by noiseless sinks in the pump deck. Their noise,
  from the pump-bias mirrors of ``ring_bias``, reaches the pumps only while they
  conduct.
- The pump pulse is the longest measured in lock (about 200 ps at slow, from the
  detector notes), so the pump share is on the high side at tt and fast.

Problems met
------------

- The bias deck's operating point did not converge from scratch (gmin and source
  stepping both failed, over 3 minutes of CPU). It now starts from a point solved
  with VDDA from a source, kept as a nodeset.
- A nodeset from another band did not converge either, so the starting point is
  solved at the chosen band.
- With the settle bypass off, ngspice's fallback transient ended long before the
  25 us gate filters settled and returned a false point (isum 258 uA at band 31,
  against 541 uA). The starting point is solved with the bypass on, which leaves
  only the gate leakage drop out, and the lock point is then solved with it off.
- After a change to ``bgr`` the control sweep with the bypass off failed at tt in the
  BGR core's HBT on its first point, 0.37 V from the starting point. The sweep now runs
  with the bypass on and starts at the starting point's vc, and at the lock the bypass
  is turned off by a DC sweep of its control. The bypass only shorts resistors that
  carry gate leakage, so the sweep's isum moves by well under 1%.
- With both pumps in the bias deck the operating point did not converge at the fast
  corner, and an operating point with the pumps on took over 2 minutes at slow. The
  pumps now have a deck of their own.
- In that deck the operating point still failed at fast, with both sides off and, at
  some lock points, with both on (it is very sensitive to the bias current and vc). A
  2 us transient from zero with both sides on now reaches it (0.8 s of CPU), its last
  point is kept as a nodeset, and the off state is reached by a DC sweep of the
  detector outputs down to 0 V.
- The band was first interpolated between bands 0 and 31. At fast the replica loop
  saturates at low isum (vload within 10 mV of VDDA at band 0, 2.61 GHz), so the
  interpolation landed five bands low and the lock vc fell outside the sweep. The band
  is now found by the secant method on the code.
- ``.noise`` without its summary count stores no device parts, so every noise line
  ends in 1. Each file is checked: the device totals must add up to the output
  noise within 2%.
- The kit's HBT ties its thermal node to ground through 1 Gohm, which ngspice gives
  thermal noise. Those resistors are left out.
- The lock point was first searched with ``ring_bias`` and ``ring_core`` together and
  isum from a source. That ring drifts by about 0.1% for 10 ns after the start (the
  replica loop), so each run needed 15 ns and 14 s of CPU. Once the swing reference
  was filtered, their operating point failed in the swing reference's HBT at some
  currents, with the filter bypass on or off. The search now runs ``ring_core`` alone
  with bias lines held at the values of the bias deck's sweep. It settles within 2 ns,
  so each run takes 8 ns.
- The filtered swing reference also needs ``.option rshunt=1e10`` for the bias
  deck's operating points. ngspice adds the shunt to the matrix only, so it brings no
  noise (the device parts still add up to the total).
