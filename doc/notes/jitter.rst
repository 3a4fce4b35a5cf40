Random jitter budget
====================

``model/jitter.py`` estimates the random jitter of the 3.125 GHz output, integrated
from 10 kHz to 78 MHz, at one corner. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate built from simulated
sensitivities and device noise on the schematic. It is never the jitter of a
transient run. Every source is shaped by the model's own closed loop, the same open
loop that gives the model's damping and bandwidth (detector gain, ring lag and delay,
ripple pole), on the middle band at N = 20.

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
  within 1% of 3.125 GHz (secant method). In this sweep, and in the sweep that turns
  the filter bypass off at the lock, VDDA comes from a source through 0.1 ohm at the
  regulator's own output: ``ldo`` alone from the pin, loaded by the bias deck's current
  at the starting point, gives that output and its node voltages, which lead the later
  decks that hold the regulator (its noise run among them).

Then each kind of source is simulated.

- Bias and summing node. In the bias deck a sense output holds the fractional
  frequency change, ``Kt v(vtail) + Kl v(vload) + Kd v(vdda) + Kc v(vcas)``. The gains
  come from short transients of ``ring_core`` with its bias lines held at the lock
  values, vtail and vload stepped by 5 mV and VDDA by 10 mV. One ``.noise`` run of that
  output gives the fractional frequency noise of every device of the LDO, BGR, DAC,
  ring bias and both loop-filter blocks.
- Ring cascode bias. A net of ``ring_core`` that reaches the first stage only through
  a gate (vcas today) is a bias line. The probe copy of ``ring_core`` brings it out as
  a port, and the sections that drive it are its generator. A current of 0.2% of isum
  into the line moves it by about 12 mV at tt and gives Kc. The line follows vtail and
  VDDA through its generator, so its share is taken out of Kt and Kd, and the sense
  adds it back through the line. The generator's devices are the source
  ``ring_cascode_bias``. A ring without such a net has no bias line and no source.
- Ring. Forty-eight charge kicks of alternating sign, each 2 % of the charge that
  isum moves in half a cycle (4.0 fC at tt), on o1p, o1n and the
  first stage's tail at sixteen phases of the cycle, three cycles apart, in one
  transient give the impulse sensitivity of each node. The step each kick leaves is
  taken from a least-squares fit of every edge (a slow drift, a rising-to-falling
  offset and one step per kick), leaving out the three half periods after a kick.
  The first stage's devices are then frozen at sixteen points of the cycle, each
  copy with its terminals held at the transient's voltages, and one ``.noise`` run
  of the ISF-weighted sum of the held currents gives each device's weighted noise.
  The white part is the cycle mean, the flicker part takes the upper bound
  (mean of the amplitude squared), and the sum is multiplied by the four stages.
- Pumps. Both pumps are simulated in a deck of their own, with their outputs held at
  the lock voltages and their bias sinks at the lock currents. The noise current into
  each output with both sides on is weighted by the in-lock duty, and the leakage
  noise of the integral pump while off is added for the rest of the cycle.
- Pump bias lines. The source and sink gate lines of ``cp`` are made inside the pump
  from its bias current, so their devices are in the pump's own share. The bias
  current itself comes from ``ring_bias``. The bias deck senses the current of each
  pump bias line (``icpi``, ``icpp``) through 1 V/A, and its ``.noise`` gives the
  line's noise from every block. In the pump deck two more ``.noise`` runs refer the same output to the
  bias sink and to a current into the output, and the ratio of their gains is the
  share of the bias current that reaches the output with both sides on. The source
  and sink share their bias, so that share of the noise power is 2e-8 to 2e-7 at
  10 kHz and about 1e-2 at 100 MHz at tt. It is weighted by the in-lock duty.
- Detector pulse. The detector drives both pumps at the lock point with reference
  and feedback edges together (1.2 V through 50 ohm, 50 ps edges), and the mean width
  of up and dn at half of VCP in the second cycle sets the duty. The estimate fails on
  a pulse outside 20 ps to 2 ns.

Each source is shaped by the model's loop. G is the open loop of
``behaviour.open_loop`` with the gains of ``behaviour.gains``, and s = j 2 pi f.

=============================================  =================================================
Source                                         Output phase noise
=============================================  =================================================
ring, summing node, ring bias, LDO, cascode    free-running phase noise times ``|1 / (1 + G)|^2``
integral pump, its bias line                   ``Si |2 pi K ring gm / (Cint s^2) / (1 + G)|^2``
proportional pump, its bias line               ``Si |2 pi K ring Kmir / (s (1 + s tau_p)) / (1 + G)|^2``
dividers, detector, reference buffer           held at the 1.0 ps budget (no noise runs yet)
=============================================  =================================================

K is the ring's gain in Hz/A, ring is the ring's lag and delay
``exp(-s td) / (1 + s tau)``, and Si the duty-weighted current density into the pump's
output. The ring's lag is left out of the summing-node path because the bias deck's
``.noise`` already carries the bias network's own response. Each source's phase noise
is integrated from 10 kHz to 78 MHz and the total is the root sum of squares, the
budget of the dividers, detector and reference buffer included.

Against the ideal second-order loop with the same zeta and -3 dB bandwidth, the
model's loop passes 2.2 to 2.4 times the variance of the summing node and the ring
at tt (1.5 to 7.5 times for the smaller sources). Its ``1 / (1 + G)`` peaks by
2.6 dB at 9.3 MHz at tt and 4.0 dB at 8.4 MHz at slow, where the ideal loop with the
same zeta (above 0.71) has no peak at all.

Interface
---------

=====================================================================  ==========================================
Call                                                                   Returns
=====================================================================  ==========================================
``estimate(header_text, netlist_text, folder, vdd, vlv, loop)``        dict: ``rj_ps``, ``sources`` (name to ps),
                                                                       ``groups`` (budget rows), ``phase_noise``,
                                                                       ``held_at_budget``, ``band``, ``vc_v``,
                                                                       ``isum_ua``, ``pulse_ps``, ``cpu_s``
``write_phase_noise(result, path, about)``                             JSON of L(f) of each source and the total
``python3 model/jitter.py --params P [--corner tt|slow|fast]``         ``rj_ps``, ``rj_<source>_ps``,
                                                                       ``rj_group_<row>_ps``, ``cpu_s``
``python3 model/plot_phase_noise.py [JSON] [PNG]``                     the phase noise plot
=====================================================================  ==========================================

``loop`` is the dict of ``behaviour.gains`` (the model bench passes the middle band at
N = 20). The command takes it from a ``params.json`` of a model run at the same
corner, and reads ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, ``$SIGNOFF_VDD``,
``$SIGNOFF_VLV`` and ``$SIGNOFF_DIR`` when they are set. The header must define the
parameters ``vdd`` and ``vlv``. Any failed simulation, unread output or missing loop
value raises ``JitterError``, and the command then exits with 1. A block that gains a
port fails the wiring until the deck is updated.

The model bench prints ``rj_ps``, one ``rj_<source>_ps`` per source, the pulse widths
(``rj_pulse_up_ps``, ``rj_pulse_dn_ps``), the lock point (``rj_band``, ``rj_vc_v``,
``rj_isum_ua``) and ``cpu_rj_s``, and says which sources stand at their budget. It
writes ``jitter/phase_noise.json`` in its run folder, from which
``model/plot_phase_noise.py`` draws the plot below.

Results
-------

The figures are estimates on the schematic (netlists of commit 860d041, sha1 of the
fourteen cells joined 0d6cafc38750). Each comes from the model bench's jitter part,
run alone through a driver at one corner with the parameters of a fit at the same
corner (runs D-tt, D-slow and D-fast, folders ``build/drive/CORNER``). The fit and
the estimate ran one ngspice process at a time. D-tt and D-slow started the pulse run
from the pumps' nodeset, before the change described under problems met. Rerun from
the held off state, it gives the same widths within 0.1 ps. The command
(``python3 model/jitter.py --params build/drive/tt/params.json``, run C-tt, 164 s of
CPU) repeats every tt figure. The whole model bench (``signoff sim``) was not run.

======================================  ========  ========  ========  ========
Source (ps unless noted)                Budget    tt        slow      fast
======================================  ========  ========  ========  ========
summing node, with ring_bias            2.8       6.26      6.12      6.56
- idac                                            2.20      2.02      2.38
- bgr                                             0.35      0.27      0.41
- lf_int                                          2.91      2.40      3.33
- lf_prop                                         3.11      2.88      3.34
- ring_bias summing diode                         1.66      1.50      1.79
- ring_bias replica                               2.27      1.98      2.33
- ring_bias amplifier                             2.54      3.23      2.27
- ring_bias swing reference                       0.13      0.12      0.15
- ring_bias cascode bias                          1.30      1.60      1.05
- ring_bias settle bypass                         < 0.01    < 0.01    < 0.01
ring                                    2.0       6.97      7.33      6.83
- pairs                                           4.06      4.75      3.77
- loads                                           4.35      4.53      4.10
- tails and cascodes                              3.61      3.22      3.93
- cascode bias line (vcas)                        0.39      0.53      0.34
pumps                                   1.0       1.08      1.14      0.98
- integral                                        0.30      0.25      0.31
- proportional                                    1.04      1.12      0.93
- integral bias line                              < 0.01    < 0.01    < 0.01
- proportional bias line                          < 0.01    0.01      < 0.01
LDO                                     1.0       0.11      0.05      0.03
dividers, detector, reference buffer    1.0       1.0       1.0       1.0
                                                  (budget)  (budget)  (budget)
total, root sum of squares              3.9       9.48      9.67      9.57
loop bandwidth, middle band (MHz)                 7.35      9.17      6.40
loop zeta, middle band                            1.13      1.05      1.02
detector pulse in lock, up / dn (ps)              261 / 260 397 / 397 174 / 172
band at the lock                                  15        21        11
vc at the lock (V)                                0.792     0.796     0.754
isum at the lock (uA)                             250       282       227
CPU time, ngspice (s)                             170       214       201
======================================  ========  ========  ========  ========

The estimate is 9.48 to 9.67 ps over the three corners, against the specification's
6 ps, and slow is now the worst corner. The same tt run shaped by the ideal
second-order loop with the same zeta and bandwidth gives 6.2 ps for the summing
node, the ring and the LDO, near the earlier 6.41 ps (clean-clone CI run, 5.84 and
7.10 ps at slow and fast). The ring and the summing node each exceed the whole limit,
and only a wider ring, its bias and the isum path bring them down.

The ring's cascode bias line adds 0.3 to 0.5 ps, and the pumps' bias lines add
nothing measurable because source and sink share them. The detector's pulse is 261 ps
at tt (the detector bench measures 259 ps), 397 ps at slow and 174 ps at fast,
against the 200 ps the estimate used to take at every corner. The budget's 1.0 ps for
the dividers, the detector and the reference buffer adds 0.05 ps to each total.

The runs added for the cascode line, the pump bias lines and the pulse cost about
15 to 20 s of CPU a corner (the fifth ring transient about 6 s, the four extra
``.noise`` runs about 4 s, the pulse run 4 to 7 s).

.. image:: ../phase_noise.png

The plot shows the tt run of ``signoff sim signoff/pll.toml model`` with the 3 MHz loop
(Kmir 13.2, 7.07 ps). Sources whose phase noise stays more than 50 dB under the total's
peak are not drawn. The bandgap's and the pumps' flicker set the total below 30 kHz.

The white part of the ring's noise is the cycle mean, so it depends on the impulse
sensitivity's shape. In a tt run on the previous ``ring_core`` the o1n sensitivity
matched o1p half a period later within about 20 rad/pC of a 130 rad/pC peak, which
bounds the error of the extraction, and dropping the flicker bound lowered the
ring's share by under 2%.

What the estimate leaves out
----------------------------

- The dividers, the detector and the reference buffer. Their jitter needs the noise
  at each switching threshold over the slew there, which is not simulated yet. They
  stand at their 1.0 ps budget in the total and are printed as such.
- Base current noise of the ring pairs into the previous stage. It is under 1/beta
  of the collector noise. Base resistance noise is included, as collector current.
- Kickback between the ring and its bias lines is left to the bias deck, where the
  ring sits at its balanced operating point.
- The correlation between a device's two paths (the summing node and a pump's bias
  line) is not kept. The bias-line path is under 0.02 ps.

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
- After the rating repairs of ``bgr`` the control sweep with ``ldo`` in the deck failed
  at fast on its second point (0.81 V; trouble in the BGR core's HBT), from the
  starting point, from the self-heating-off point and with shunts of 1e8 to 1e10 (the
  1e8 shunt carried one half of the sweep when the halves ran as separate decks, but it
  moves isum by 2.5% through the BGR). The sweep that turns the bypass off failed in
  the same way. With VDDA from a source at the regulator's output, each sweep converges
  at the 1e10 shunt, from a starting point solved at that same output (hand runs of the
  model's jitter decks at fast; the first point, solved 9 mV lower, does
  not lead the sweep). Over 0.8 to 1.24 V the regulator's output moved by 0.6 mV in the
  sweep that converged with it (1e8 shunt), which the source leaves out.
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
- With the detector on the pumps, the operating point failed at fast from the nodeset
  of the pumps' start (gmin and source stepping both failed). The run now holds the
  pumps' off state as its initial point (``.ic``), so the operating point solves the
  detector's nodes alone. A start from that state with ``uic`` stopped at 10 fs on a
  time step too small at VCP.
- Under signoff the model bench failed at every corner with "a bias line's generator
  shares a section with the first stage". Signoff's netlists carry no comments, so every
  element of ``ring_core`` fell in one section and the cascode line's generator seemed to
  share it with the first stage. Where a netlist has no section labels they are now taken
  from the block's own file when it holds the same elements. With signoff's netlist at
  tt the estimate is again 9.484 ps with the same shares (hand run of the bench's jitter
  part on the clean-clone CI run's netlist and parameters).

Kick size
---------

The first kicks were a fixed 0.1 fC, sized for the first ring. On the ring at five times
the current the step each kick leaves was then 0.1 to 0.5 ps, comparable to the ring's
own period wander in the run, and the fit of the steps read that wander as sensitivity.
The estimate then grows as the kick shrinks. The kick is now a share of isum times half a
period. Hand runs of ``python3 model/jitter.py`` at tt on the parameters of one model fit
(schematic, loop at 7.7 MHz), in ps:

================  ==========  ==========  ==========  ==========
Kick share        ring pairs  ring loads  ring tails  total
================  ==========  ==========  ==========  ==========
0.25 % (0.50 fC)  3.74        2.22        2.12        6.81
0.5 %             2.48        2.10        1.82        6.07
1 %               1.95        2.08        1.66        5.82
2 %               1.76        2.04        1.56        5.72
4 %               2.02        1.92        1.37        5.71
================  ==========  ==========  ==========  ==========

From 2 % on the total holds, while the shares of pairs and tails begin to trade, so the
estimate uses 2 %. At 2 % and above a kick that lands on a crossing can make the
differential output cross back and forth within 4 ps, and the first larger runs stopped on
a count of edges. Crossings that follow one another within an eighth of a period are now
dropped in pairs, and edges are counted a half period at a time. Both edges are among
those left out after the kick.

