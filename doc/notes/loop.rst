Closed-loop benches
===================

A closed-loop settle with every block on transistors takes 40 to 60 minutes of CPU a corner, so the lock rows are judged on the two runs that the specification allows in its place. Both benches run at every corner and do their own fits.

- ``benches/loop.py`` (bench ``loop``) is the settling run. The ring and the three dividers are replaced by ``model/pll_osc.va``, whose tuning curve, supply draw and lag behind the summing current are fitted at the same corner by ``model/fit.py``. Every other block stays on transistors: LDO, shunt regulator, bandgap, DAC, ring bias, detector, both pumps, both loop-filter paths and the output buffer.
- ``benches/cycles.py`` (bench ``cycles``) runs ten reference cycles with every block on transistors, at N = 16 and at N = 20, started in lock with the feedback 150 ps late and 150 ps early.
- ``benches/loop_full.py`` (``make loop-full CORNER=...``) is the whole transistor settle, 200 reference cycles after a 400 ps step. Like the ten-cycle runs it keeps the pumps on from its operating point and holds the dividers at the start run's state, with the first feedback edge 400 ps after the first reference edge. It is run by hand and its figures are recorded in the README.

The three share ``benches/core.py``, which writes the core's decks and runs ngspice.

Settling run
------------

The behavioural oscillator senses the summing current through a 1 ohm branch placed in series with ``ring_bias``'s input, so the DAC, the gm stage and the proportional mirror drive it exactly as they drive the ring. It follows that current through the ring's fitted delay and lag, integrates its phase and emits the divided clock directly, and it draws from VDDA and VLV the current that the ring and dividers draw at that corner. The buffer's inputs are held at the ring's common mode by resistors and sinks in the bench's copy of the core.

The tuning curve, supply draw, delay and lag come from the model's fit (``model/fit.py``). When that fit fails the bench fails: no other oscillator stands in and no lock figure is printed.

The band and control voltage come from operating points of that core (the summing current at two bands and two control voltages), solved for the current at which the fitted oscillator runs at N times the reference. With no ring in the deck the time step is limited to 50 ps, set by the detector's edges.

The reference is a piecewise-linear clock through 50 ohm with 50 ps edges. It starts 400 ps ahead of the first feedback edge, and after the first 220 reference cycles it is advanced by a further 50 ps, within the detector's linear range, for 140 more cycles. The run prints, for each step:

- ``lock_phase_400ps_ps`` and ``lock_phase_50ps_ps``, the worst offset over the last 20 reference edges before the next step or the end, edges matched one to one, with the model's own lock point beside it;
- ``drift_last20_400ps_ps`` and ``drift_last20_50ps_ps``, the spread of the offset over the same 20 edges;
- ``step_error_400ps_pct`` and ``step_error_50ps_pct``, the largest difference between its phase-error response and the behavioural model's after the same step from lock, edge by edge, as a share of the step. Each response is read about its own lock point (the mean of its last 20 offsets), so that a fixed offset between the two does not count against a small step.

The rows read ``lock_phase_ps``, the worse of the two lock phases, and ``step_error_pct``, the worse of the two step errors. ``settled`` is 1 when both spreads are under 2 ps. When the model cannot give a response, or either response cannot be read, the bench fails.

Ten cycles on transistors
-------------------------

The bench first finds the band and control voltage with the pumps held off from the operating point on. Two free runs at bands 8 and 24 give the frequency against the code, one run at the chosen band with the control 0.1 V higher gives the slope, and a start run at the preset measures the ring and times its first feedback edges. The start run is repeated once with the control corrected when the ring is more than 0.05% off the target. Each free run is 8 ns long and its frequency is read from 4 ns on, since the ring settles within about 4 ns of its start. Every operating point of the core needs 20 to 60 s of gmin stepping, even when it is led by its own solution, so the second band run and the preset's runs are led by the nearest point already solved and solve their own point only when that fails. The start run solves its point first, because the offset runs take the dividers' state from it.

Three runs, in parallel, then start from the same operating point with the pumps on, their reference timed from the start run's first feedback edge: one with the feedback on the reference, one with it 150 ps late and one 150 ps early. The run with no offset is the reference for the other two. All three start the detector and the pumps from a DC operating point, and the first edges' charge moves the summing node alike in each of them. Taken alone, that start moves the feedback by up to 64 ps over the ten cycles (tt), which is as large as the correction itself. The offsets and the summing-node moves of the two offset runs are therefore taken from the run with no offset, cycle by cycle. Over ten reference cycles the bench prints:

- ``count_errors``, feedback periods of all three runs that do not hold exactly N cycles of the first ring stage. The periods are counted between points half a ring cycle from the phase at which the divider places its edges, so that the divider's first edge from its initial state, which can fall a picosecond before a ring edge, cannot gain a count;
- ``sign_errors``, cycles of the offset runs whose mean summing-node voltage, less that of the run with no offset, moves with the sign that widens the offset (offset differences under 5 ps carry no sign). A run whose feedback edges cannot be matched one to one with the reference edges counts all ten cycles as sign errors;
- ``correction_error_pct``, the largest difference between the transistors' correction (the change of the offset from its first value) and the model's over the same cycles, as a share of the model's largest correction, worst of both signs and both ratios. The model (``model/fit.py`` without its ring runs) takes its ring as a line through the lock point with the slope of the bench's own free runs. Each model run starts from the offset the transistors show at the first edge and carries the dividers' delay drift of its transistor run, as reference edges moved the other way. The model's offsets are read against its own run with no offset, as the transistors' are;
- ``divider_drift_*_ps``, the change of the dividers' delay (feedback edge less the ring edge that the count assigns to it) from the first feedback edge to the last, which the model takes edge by edge;
- ``power_mw``, the mean power from the pin at N = 20 over the ten cycles of the offset runs, with 200 fF on each output.

Every run of the core takes the same 12.5 ps limit on its time step. The trapezoidal rule then lengthens the ring's period by about 0.5% at 3.125 GHz and 0.3% at 2.5 GHz, which the free runs see alike, so the preset absorbs it.

Results
-------

====================================  ==============  ==============  ==============
Figure                                tt              slow            fast
====================================  ==============  ==============  ==============
settling run, lock phase              18.7 ps         15.6 ps         8.6 ps
settling run, drift over 20 edges     0.41 ps         0.17 ps         0.30 ps
settling run against the model        5.6%            10.3%           5.0%
settling run, CPU                     368 s           412 s           414 s
ten cycles, count errors              0               0               0
ten cycles, sign errors               0               0               0
ten cycles, correction against model  8.1%            8.9%            9.8%
ten cycles, dividers' drift           38 to 43 ps     49 to 77 ps     31 to 34 ps
ten cycles, power at N = 20           18.7 mW         15.9 mW         22.5 mW
ten cycles, CPU                       866 s           1389 s          1618 s
====================================  ==============  ==============  ==============

All come from the whole CI run in a clean clone, on the schematic, with the model's oscillator fitted at each corner, before the settling run took its second step and the ring's lag (below). The settling run now settles at every corner, the fast corner too, since the ripple pole was raised and Cint reduced (loop filter note). The ten-cycle runs agree with the model within 2.1 to 9.8% over both signs and both ratios. The operating points of the core with the pumps on still fail once or twice with the first solver option at tt and fast, and at fast the preset's point at band 4 and the pumps' point at N = 16 each failed eight times before the bandgap's own start-up led them, so 727 s of the fast run's CPU went to failed operating points.

The settling run as it stands (both steps in one run, the ring's lag in the oscillator, the feedback edge with the reference's slope) was run at tt alone, by ``signoff sim signoff/pll.toml loop --corner tt``, on the schematic:

====================================  ==============
Figure                                tt
====================================  ==============
lock phase after the 400 ps step      -2.34 ps
lock phase after the 50 ps step       -2.30 ps
model's lock point                    -3.0 ps
drift over 20 edges, worse            0.60 ps
step error, 400 ps                    4.78%
step error, 50 ps                     8.13%
CPU, fit included                     1013 s (fit 233 s)
====================================  ==============

The run settles within 0.6 ps over both windows (35 cycles after the 400 ps step and 18 after the 50 ps one to within a tenth of the step), and the lock phase of 2.3 ps sits within 0.7 ps of the model's. The slow and fast corners were not run. The CPU was taken with at most two ngspice runs at a time on a machine shared with four other jobs. There the settling transient took about 2.2 s of CPU a reference cycle, against 1.2 s in the CI run, so on an idle machine the whole bench should take about 10 to 11 minutes of CPU a corner.

Hand runs at tt on one fit (``benches/loop.py --params``, 150 cycles after the 400 ps step and 100 after the 50 ps one) traced the settling run's lock offset:

==========================================  ===========  ===========  ===========
Feedback edge, time step                    lock (ps)    error 50 ps  error 400 ps
==========================================  ===========  ===========  ===========
112 ps (10 to 90 %), 50 ps                  -23.8        15.9 %       7.0 %
112 ps, 12.5 ps                             -23.7        9.3 %        7.8 %
22 ps, 50 ps, solver corner 200 ps ahead    +10.3        11.3 %       5.4 %
55 ps, 50 ps, corners 150 to 50 ps ahead    +3.5         28.5 %       4.3 %
55 ps, 50 ps, corner 200 ps ahead           -9.3         7.7 %        5.2 %
55 ps, 50 ps                                -4.9         17.5 %       5.2 %
==========================================  ===========  ===========  ===========

Design failures
---------------

- The settling run locked 17.5 to 18.7 ps early at tt (15.6 and 8.6 ps at slow and fast in the CI run), where the model locks within 4 ps and the whole transistor settle within 3.1 ps. The behavioural feedback edge was the cause. Its tanh of sharpness 20 rises from 10 to 90 % in 112 ps, against 40 ps for the reference's linear edge, and the detector's feedback input fires above the middle of the swing, so the loop placed the feedback's 0.6 V crossing early. A 12.5 ps time step left the offset as it was, and a 22 ps edge turned it to +10 ps (table above). The feedback edge now has the reference's slope at its middle, 50 ps from rail to rail as in the fit's detector run and the ``pfdcp`` bench, and the run locks within 2.4 ps at tt (table above).
- With the 3 MHz loop the settling run locks about 20 ps early again at tt: -20.55 ps on band 7 with Kmir 13.1, where the model locks at -3.57 ps (hand run of ``benches/loop.py --corner tt``, 681 CPU s), and 19.93 ps on band 8 in the hand run before the trim. With the 6 to 9 MHz loop and the same feedback edge it locked at -2.34 ps. Each step is read about its own lock point, so the step errors (10.0 % at 400 ps and 16.2 % at 50 ps) do not carry the offset. The cause is not found yet. The integral pump now runs at about a third of its former current, so a fixed charge error of the detector and pumps in this deck shows about three times larger in picoseconds; the ``pfdcp`` bench, with ideal edges on both inputs, reads 5.3 ps at tt. It stays listed as ``settling_offset``.
- Solver corners placed on the reference's low level 150 to 50 ps ahead of each edge, to resolve an early feedback edge, left the lock wandering between -12 and +4 ps with plateaus near -6 ps that repeated from run to run, and the 50 ps step's error rose to 28.5 to 31.1 %. The wander moved with the corners (one corner 200 ps ahead gave -9.3 ps and 6.2 ps of drift), so it belongs to the time grid rather than to the circuit, and the corners were removed.
- The 50 ps step's error depends on the time step by several points: 15.9 % at 50 ps and 9.3 % at 12.5 ps with the old edge. The 12.5 ps step costs 2.7 times the CPU of the settling transient, beyond the bench's budget, so the run keeps 50 ps.
- When the model's fit failed, the bench fitted the ring on the range bench's runs, drew no supply current and still printed the lock phase. The fallback is removed: a failed fit, or a model that gives no response, fails the bench, which prints no lock figure (unit tests on both paths).
- The settling run compared its response with the model's only after a 400 ps step, which exercises the large-signal loop, and read both from the step's start, so its fixed lock offset dominated any small step (35.4 % at 50 ps at tt in the review of the corners). Each response is now read about its own lock point, and a 50 ps step follows the 400 ps one in the same run.
- After the first step the loop follows a slow drift of the core for about 800 ns: VDDA dips by 0.25 mV after the detector and pumps start and recovers over several hundred ns, and vc moves by 4 mV with it (hand run at tt). The 50 ps step therefore comes after 220 cycles.

- The first closed benches copied the feedback onto the reference through an ideal source until the step. They now drive the reference from a pulse source through 50 ohm from the start, with its first edge on the first feedback edge, so the detector pairs the edges one to one.
- The ten-cycle runs of the last CI ran the free runs and the ring's start with the pumps enabled in the operating point and disabled 60 ps in. Disabled that way, the proportional pump's nodes discharge into the mirror, and the summing current falls by about 3% over the next 15 ns (tt, band 8). The free runs then measured a ring that was still slowing, the presets were off by 0.2 to 0.4%, and the offset runs, whose pumps were turned on again half a period ahead of the window, drifted late by 7 to 11 ps a cycle with either sign of offset, which gave 11 to 25 sign errors. We had put this down to the ring settling from its start, but a free run with the pumps held off from the operating point on holds its frequency within 0.02% from 4 ns on. Free runs now hold the pumps off from the operating point on, and the offset runs keep them on from it.
- Turned on after an operating point with them off, the pumps take about 50 ns to charge their gate lines from the bias diode, so in ten cycles they hardly pump. This is why the offset runs keep the pumps on from the operating point. In the product ``cp_en`` rises at the end of the search, and the 50 ns add to the acquisition.
- With the pumps on, the operating point at fast and N = 20 found another state of the dividers, whose first feedback edge came 1.1 ns earlier than in the free run, so the reference missed the feedback by a nanosecond and the first period counted 19. The offset runs now hold every node of the three dividers at the free run's operating point.
- The dividers' delay from a ring edge to the feedback edge settles over the first five feedback periods (197 to 272 ps at slow, N = 20), so the feedback runs up to 75 ps late against a reference placed on its first edge, whatever the offset. Together with the start of the detector and the pumps, this moves the run with no offset by up to 80 ps over the ten cycles, as much as the correction itself. The offset runs are therefore read against the run with no offset.
- Compared with the model, the ten-cycle runs of the last CI corrected an offset up to 31% faster than the deck. The run with no offset moves by 40 to 65 ps with the dividers' start, so the runs with the feedback early pass through small errors, where the detector's gain is highest, and the model's runs did not. Each model run now carries the dividers' drift of its transistor run and is read against a model run with no offset that carries its own. The rest of the gap was in the model's measurements (model note, correction against the core).
- The offset runs' own operating points were first led by a nodeset without the pumps' nodes, on the idea that they differ between pumps on and off. At fast that failed eight times in a row and cost 1113 s of CPU, so the nodeset is now the whole point solved with the pumps off.
- When the free runs were first led by the nearest solved point, the deck was written before that point's nodeset was, so it did not include it, and the runs solved their operating points from scratch (31 to 46 s against 13 to 19 s at tt). The deck is now written after the nodeset.
- The first count of the ring cycles in a feedback period took the edges from one feedback edge to the next. The divider's first edge from its initial state can fall a picosecond ahead of a ring edge, and that period then counted 17 at N = 16 (tt). Periods are now counted between points half a ring cycle from the divider's usual phase.
- The core's operating point misses the bandgap's state on some bands and control voltages (``timestep too small`` in the bandgap's npn), and misses at control voltages far from the last point solved. The bench leads the solver with the solved point nearest in band and control voltage, then the last one, then none, the bandgap's own start-up and the typical corner's, each under four solver options.
- The failed operating points at fast were traced in hand runs of the core's op deck (fast, -40 C, bands 4 to 24, N = 16 and 20, pumps on and off). Every failure starts the same way: the first Newton step reports a singular matrix at nodes that only cut-off devices touch (the dump node of the integral pump, the cascode gate of the DAC), and an npn's self-heating node goes to NaN ("The temperature limiting function received NaN"). From then on gmin stepping, source stepping and the transient operating point all fail, so each retry costs 30 to 90 s with the default solver and 10 to 16 s with KLU. We tried three repairs:

  - Continuation from the nearest solved point, moving the band bits, ``nsel``, ``cp_en`` and vc in four equal steps, each solved from the last. The first step converged in 3 to 4 s, but the second (control ports at half of vlv, where the enable shifter and the DAC switches sit at their thresholds) failed in all three cases tried. Not kept.
  - The bandgap's start-up with KLU and ``rshunt`` 1e12 as the first guide, which had ended both of the fast run's long retry chains: 3 of 9 cases converged (tt, slow and fast, bands 4 to 24). Not kept as the first guide.
  - The same point solved with the npns' self-heating off (``selft=0`` on a copy of the netlist), with KLU and ``rshunt`` of 1e12, then 1e9: one of the two converged in 8 of the 11 cases tried (two of the misses with one option only), and the real point then converged from it in 2 to 5 s at tt and fast (about 45 s at slow). This guide is kept. It is only a starting point, and the point itself is always solved with self-heating on.

  The bench now leads a point by one solved at the same band, ratio and pump state, then by this guide, the bandgap's start-up, the last point, none and the typical corner's point. Two hand runs of the ten-cycle bench at fast before and after (same figures, count and sign errors 0, 22.46 mW) spent 826 s in 23 failed tries and 389 s in 11 (of which the self-heating-off guide's own misses take 130 s), and 2469 and 2374 CPU s in all, on a machine shared with other runs. The point at band 4, N = 16 with the pumps off still failed with every guide until the bandgap's start-up.

- With the linear detector's pumps, the rating repairs and the wider ring, the settling run at tt (clean-clone CI run E) found the core's points at its first two preset bands, but none at band 7, vc 0.82 V, N = 20 with the pumps on: the self-heating-off guide failed under all three shunts, and the point then failed from band 8's point, from the bandgap's start-up, from none and from the typical corner's, under every option. Hand runs of the failed deck with shunts of 1e8, 1e9, 1e10, 1e11 (KLU) and 1e12, with and without band 8's point as nodeset, failed too. The ten-cycle bench's points at tt converged in the same run, at other bands. The preset now takes the neighbouring band on the other side of the line's value when the nearest band's point does not solve, and solves the point at its control voltage before the settling run: at tt it falls back from band 7 to band 8 (vc 0.732 V, isum 1223.7 uA), locks within 19.93 ps and agrees with the model within 9.19 % (5.00 % after the 400 ps step), hand run of ``benches/loop.py --corner tt`` at 1327 CPU s, of which the failed tries at band 7 took about 10 minutes. Why band 7's point fails is not found; ``tests/test_model_loop.py`` holds the fallback's cases.
- The ring was started by offsetting its first stage's nodes in the operating point. At bands 24 and above the solver then failed to find the initial point. A 200 uA, 60 ps current pulse into the first stage starts the ring at every band tried.
- The ``ratio`` option of the first loop bench set the target but left ``nsel`` at 1. Every deck now sets ``nsel`` from the ratio.
