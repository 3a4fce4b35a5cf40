Closed-loop benches
===================

A closed-loop settle with every block on transistors takes 40 to 60 minutes of CPU a corner, so the lock rows are judged on the two runs that the specification allows in its place. Both benches run at every corner and do their own fits.

- ``benches/loop.py`` (bench ``loop``) is the settling run. The ring and the three dividers are replaced by ``model/pll_osc.va``, whose tuning curve and supply draw are fitted at the same corner by ``model/fit.py``. Every other block stays on transistors: LDO, shunt regulator, bandgap, DAC, ring bias, detector, both pumps, both loop-filter paths and the output buffer.
- ``benches/cycles.py`` (bench ``cycles``) runs ten reference cycles with every block on transistors, at N = 16 and at N = 20, started in lock with the feedback 150 ps late and 150 ps early.
- ``benches/loop_full.py`` (``make loop-full CORNER=...``) is the whole transistor settle, 200 reference cycles after a 400 ps step. It is run by hand and its figures are recorded in the README.

The three share ``benches/core.py``, which writes the core's decks and runs ngspice.

Settling run
------------

The behavioural oscillator senses the summing current through a 1 ohm branch placed in series with ``ring_bias``'s input, so the DAC, the gm stage and the proportional mirror drive it exactly as they drive the ring. It emits the divided clock directly, and it draws from VDDA and VLV the current that the ring and dividers draw at that corner. The buffer's inputs are held at the ring's common mode by resistors and sinks in the bench's copy of the core.

The tuning curve and supply draw come from the model's fit (``model/fit.py``). Where that fit stops, as it did at tt and fast in the CI run, the ring is fitted with a quadratic on the range bench's five ring points (``benches/range.py``, real bias and loads), and the oscillator then draws no supply current, since those runs do not measure it.

The band and control voltage come from operating points of that core (the summing current at two bands and two control voltages), solved for the current at which the fitted oscillator runs at N times the reference. With no ring in the deck the time step is limited to 50 ps, set by the detector's edges, and 300 reference cycles take about 7 minutes of CPU at tt.

The run applies a 400 ps phase step and prints:

- ``lock_phase_ps``, the worst offset over the last 20 reference edges, edges matched one to one;
- ``drift_last20_ps`` and ``settled``, the spread of the offset over the same 20 edges against 2 ps;
- ``step_error_pct``, the largest difference between its phase-error response and the behavioural model's (``model/fit.py``) after the same step, edge by edge, as a share of the step. When the model cannot give a response the figure is not printed and the row fails.

Ten cycles on transistors
-------------------------

The bench first finds the band and control voltage with the pumps off. Two free runs at bands 8 and 24 give the frequency against the code, one run at the chosen band with the control 0.1 V higher gives the slope, and a start run at the preset measures the ring. The start run is repeated once with the control corrected when the ring is more than 0.05% off the target.

Each offset run repeats the start run with the reference moved, so that at the first reference edge after 15 ns the feedback lags by the offset, and ``cp_en`` rises half a period before that edge. The bench then measures over ten reference cycles:

- ``count_errors``, feedback periods that do not hold exactly N cycles of the first ring stage;
- ``sign_errors``, cycles whose mean summing-node voltage moves, from its value before the pumps start, with the sign that widens the offset (offsets under 5 ps carry no sign). A run whose feedback edges cannot be matched one to one with the reference edges counts all ten cycles as sign errors;
- ``power_mw``, the mean power from the pin at N = 20 over the ten cycles, with 200 fF on each output.

The comparison with the model's correction over the same cycles (``correction_error_pct``) is not built into the bench yet.

Results
-------

====================================  ==============  ==============  ==============
Figure                                tt              slow            fast
====================================  ==============  ==============  ==============
settling run, lock phase              17.7 ps         15.5 ps         4.2 ps
settling run, drift over 20 edges     0.41 ps         0.06 ps         0.33 ps
settling run, first entry into 50 ps  301 ns          224 ns          230 ns
settling run, oscillator fitted on    range runs      model fit       range runs
settling run, CPU                     579 s           703 s           853 s
ten cycles, count errors              0               0               0
ten cycles, sign errors               21              11              25
ten cycles, power at N = 20           18.5 mW         15.8 mW         22.3 mW
ten cycles, CPU                       1667 s          2134 s          2204 s
====================================  ==============  ==============  ==============

Both come from the whole CI run in a clean clone, on the schematic; ``signoff sim signoff/pll.toml loop`` gave the same settling figures. The settling run's CPU in that run was 515, 666 and 843 s. In the ten cycles the offsets move late by 7 to 11 ps a cycle once ``cp_en`` rises, in the runs with either sign of offset (tt, N = 20: +153 to +223 ps and -133 to -2 ps), so the control falls while the feedback is late. The start runs show the cause. At tt and N = 20 the feedback period of the free run falls from 6.434 to 6.402 ns over its first 20 ns, so the ring is still settling from its start when the window opens, and runs about 0.2% slow in the first measured cycles of both offset runs, while vc stays within 1 mV. The start frequency, measured from 12 ns on, hides this. The window must open after the ring has settled, and the sign row stays listed until then.

Design failures
---------------

- The first closed benches copied the feedback onto the reference through an ideal source until the step. They now drive the reference from a pulse source through 50 ohm from the start. Its first edge falls just ahead of the first feedback edge, so the detector pairs the edges one to one, and the pumps are held off by ``cp_en`` until the measured cycles.
- With the reference held low in the start run, the detector held ``dn`` from the first feedback edge, and the disabled pumps still shared charge with Cint. vc fell by 6.5 mV in 10 ns, and the later offset runs, whose detector saw both clocks, ran 1.7% faster than the start run had measured. The start run now lets the reference toggle as the offset runs do.
- The ring was started by offsetting its first stage's nodes in the operating point. At bands 24 and above the solver then failed to find the initial point. A 200 uA, 60 ps current pulse into the first stage starts the ring at every band tried.
- The core's operating point misses the bandgap's state on some bands and control voltages (``timestep too small`` in the bandgap's npn). The bench tries the last operating point of its folder as a nodeset, then none, then the typical corner's.
- The ``ratio`` option of the first loop bench set the target but left ``nsel`` at 1. Every deck now sets ``nsel`` from the ratio.
