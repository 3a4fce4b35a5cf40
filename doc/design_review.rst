Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan followed. The first closed loop was then reviewed on its netlists and benches (R1 to R10), and the plan as changed after that review was read again (F1 to F5). Each finding below has its failing case, its severity, the fix taken into the design and the test or run that covers it. A finding whose covering part is not built yet, or whose figure is still unmet, is marked so, and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Top band just above 4.0 GHz at typical, so an extracted ring 20% slow at the slow corner misses 3.3 GHz.
     - serious
     - Bands span isum 180 to 530 uA (1.85 to 5.5 GHz at typical on the schematic).
     - ``range`` bench at every corner and both temperature ends on the schematic: lowest band at its low clamp 1.26 to 2.08 GHz, highest band at its high clamp 4.00 to 6.12 GHz. The extracted ring waits for its drawing.
   * - 2
     - Buffer and divider input pairs copied as dummies put about 50 fF on each ring node, so the ring runs near 2.6 GHz.
     - serious
     - Pre-driver pairs in ``cml_buf`` and ``cml_div4`` keep each ring node under 15 fF, with equal dummies on the untapped stages.
     - ``benches/ring.spice`` with the real ``cml_buf`` on o1 and ``cml_div4`` on o3 and the dummies inside ``ring_core`` (10 fF outside each node), the ``range`` bench with the same loads, and the ``divider_ring_load`` row (``benches/divider.py``).
   * - 3
     - A stacked CML latch needs 2 VBE plus a tail, over VDDA when cold.
     - serious
     - Single-level latches whose tails the clock steers through NMOS switches.
     - ``divider`` bench (``benches/divider.py``) at tt, slow and fast, and by hand at slow and -40 C and at fast and 105 C at 1.89 V.
   * - 4
     - With Ipre below Icpp the proportional mirror cuts off on pulses of one sign, damping falls to 0.57 for that sign.
     - serious
     - Ipre is 1.5 Icpp and is a copy of the DAC current.
     - ``benches/lf_prop.spice`` at tt with pump pulses of both signs, and the model's Kmir fit at every corner. Written as one device, the mirror takes ``damping_min`` to 0.25, 0.30 and 0.20 at tt, slow and fast (clean-clone CI run D), but the row already misses at slow without the fault, so signoff cannot count it and the fault stands in ``signoff/pending``.
   * - 5
     - Calibrated at one temperature end, the loop runs out of pump compliance at the other.
     - serious
     - Drift budget of 3%, reach of at least 7% of isum beyond each clamp, control range of 0.8 V.
     - ``benches/lf_int.spice`` at tt measures the linear range of the gm stage and the reach beyond Vl and Vh. The model ramps the temperature after calibrating at each end, both directions and both pin extremes (``compliance_margin``): 14.7, 9.9 and 16.4% of isum left at tt, slow and fast.
   * - 6
     - Damping and bandwidth spread past the rows when K_ICO, Cint and gmi move independently.
     - serious
     - Both pumps are fixed fractions of the ring's tail current (R2) and the pre-bias a fraction of the DAC current, so K_ICO Icp / N reduces to a fref.
     - The model's damping over N = 16 and 20 and every band the search can choose, from the closed loop with the ring's lag and the ripple pole: 1.058 to 1.141 at tt, 1.023 to 1.169 at slow and 0.936 to 1.033 at fast, so both damping rows are met (clean-clone CI run).
   * - 7
     - Current noise at the summing node gave about 13 ps against the 6 ps row.
     - serious
     - isum of 300 uA with 90 uA V of degeneration on every device carrying it, 10 kHz filters on the bias gate lines.
     - ``model/jitter.py`` through the model bench (``random_jitter``). Unmet: 6.36, 6.07 and 7.70 ps at tt, slow and fast against 6 ps, led by the ring's loads, pairs and ``ring_bias`` (2.7 to 2.9 ps each at tt).
   * - 8
     - A cleared window count lets a loop 2.3% off frequency keep its lock flag.
     - serious
     - Running difference of the sampled feedback/2 and ref/2 counts, never cleared while the loop runs. Lock after 8 windows within one count, loss at a move of 2 counts, and ``auto_recal`` restarts the search.
     - ``logic_bench`` cases shortfall, shortfall_recal, slip, slip_recal and pinned.
   * - 9
     - A dead feedback clock hangs the count handshake and freezes the lock flag.
     - serious
     - No handshake. A free-running Gray counter is sampled through two flops every ref/2 cycle, and a count that has not moved for 8 ref/2 cycles gives cal_fail in the search or lost_lock once locked.
     - ``logic_bench`` cases stop_search and stop_lock. The C bring-up's error code waits for its harness.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 20 us start-up wait against bias filters below 10 kHz leaves the band current well short during the search, so it picks a band too high and the loop cannot pull back.
     - serious
     - ``bgr`` and ``idac`` take a ``settle`` input that shorts their filter resistors. The sequencer must hold it during the wait and release it before the search.
     - ``benches/bias_startup.spice`` at tt, slow and fast: with ``settle`` high for the first 10 us, isum is within 0.1% of its final value at 20 us. With ``settle`` held low the DAC is still off at 20 us. The sequencer holds ``settle`` from reset until the search ends (``logic_bench`` case settle). The model's cold start with the logic through d_cosim (``lock_time``) locks in 55.2, 69.9 and 46.0 us at tt, slow and fast.
   * - 2
     - A ring 20% slow after extraction needs 375 uA at 3.125 GHz, so the reach beyond a clamp sized for 300 uA runs out as temperature and supply drift after calibration.
     - serious
     - gmi is 100 uS and Cint 10.5 pF (12.5 pF until the ripple pole was raised for the damping at slow), and the clamp points leave at least 0.3 V (30 uA) of linear range beyond each of them.
     - ``benches/lf_int.spice`` at tt, slow and fast measures the linear range left beyond Vl and Vh (0.34 V or more). The compliance row, with the target at the band's edge in both ramp directions and at both pin extremes, leaves 14.7, 9.9 and 16.4% of isum (model).
   * - 3
     - Stopping the feedback counter for each window lets synchroniser errors of one count add up into a false loss of lock.
     - serious
     - The lock detector samples a free-running Gray-coded feedback counter in the reference domain and never stops it, so a sampling error stays within one count.
     - ``logic_bench`` case pinned: the counting edge 1 ps either side of the sampling edge for 60 windows in lock, no loss of lock.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Driven by the ring at 139 to 165 mV per side, the first divider stage's switch gates got 213 to 249 mV, and the chain divided by 5.4 below 2.3 GHz and by 8 at 2.55 GHz (tt, isum 215 uA). The ten-cycle run on the first netlists counted 4 to 8 ring cycles a feedback period at N = 16 (tt).
     - critical
     - Two undegenerated HBT gain stages square the clock before 80 fF coupling to the gates. The gates see 0.36 to 0.52 V from a 52 to 260 mV ring swing.
     - ``divider`` bench from the ring's lowest frequency to 4 GHz, both latch states, N = 16 and 20, and ``lock_cycles_count``. The low end (``divider_low``) is limited by the ring below 42 uA and stays listed.
   * - R2
     - Ring nodes swung 136 to 195 mV against 300 mV, so f = f0 + K isum with K isum / f of 0.63 to 0.74, and the pumps followed the DAC current, so zeta was 0.88 at tt and 0.75 at fast.
     - serious
     - Ring loads of 12 um hv PMOS with 6.2 kohm rppd in parallel settle within a half period. Both pumps are copies of the tail current (0.047 and 0.028 isum), sized by the measured K isum / f (0.81 to 0.90).
     - ``benches/ring.spice`` at tt, slow and fast, and the model's damping rows, both met at every corner (0.936 to 1.169, clean-clone CI run).
   * - R3
     - The ring drifted about +-10% with temperature at fixed current.
     - serious
     - The ring now drifts about -0.06 %/K, and the DAC reference carries a PTAT part (+0.063 %/K at tt) from a PTAT copy in the bandgap.
     - ``range`` drift figures: middle and top bands -2.6 to +0.7%, lowest band -2.9 to -5.3% against +-1.5% (listed, the gm stage's offset is still flat).
   * - R4
     - The bands missed 2.4 to 3.3 GHz at the corners.
     - serious
     - DAC offset of 35 cells and binary groups of 5 x 2^k cells.
     - ``range`` at three corners and both temperature ends: f_low at most 2.08 GHz, f_high at least 4.00 GHz, least overlap 153%.
   * - R5
     - The LDO rejected 0.2 dB at 20 MHz and the ring moved 91 ppm/mV of VDDA, so 20 mV on the pin moved the ring by about 1800 ppm.
     - serious
     - The pass gate is held on the pin by 500 pF with nothing to VDDA, 3 nF of hv MOS decoupling, a 32 mm pass device. Cascoded ring tails and replica bring the ring to 9 to 18 ppm/mV.
     - ``ldo`` bench (27 to 32 dB at 20 MHz) and ``ripple`` bench (128, 276 and 72 ppm at tt, slow and fast). The model measures its own deviation and gives ``ripple_jitter`` of 2.55, 3.97 and 1.87 ps. The 50 mV stretch row is met at fast alone.
   * - R6
     - The pumps left -0.65 fC a cycle at slow and matched only within 5.8%, with a detector trim for tt alone.
     - serious
     - Cascoded pumps, no single-corner trim.
     - ``pfdcp`` bench: ``static_phase_error`` 0.17, 25.2 and 6.0 ps at tt, slow and fast, every one of the 30 mismatch samples met (worst 42.4 ps, slow), ``reference_spur`` at worst -52.3 dBc. The swapped-amplifier fault fails ``static_phase_error`` with 108 to 361 ps.
   * - R7
     - The detector's net charge had about twice its large-signal slope near zero error.
     - serious
     - The model takes the measured net charge against error.
     - ``benches/pfd.spice`` characteristic at every corner and the model's detector fit at the lock current: both pumps' charge rises with the error at every corner, with a slope across zero of 1.28 to 2.37 times the pump current against 1.1 to 1.2 at large errors. That gain keeps ``damping_max`` over 1.3 at tt and slow (listed under ``pfd_gain_near_zero``).
   * - R8
     - The swing reference (26 nV per root hertz) was filtered only at 6.6 MHz, and the replica tail and summing diode carried 33 and 75 uA V.
     - serious
     - Reference filtered at 6 kHz (2.6 Mohm, 10 pF to VDDA) with a settle bypass, summing diode at 90 uA V, replica tail at 135 uA V.
     - ``model/jitter.py``: the swing reference now adds 0.22 to 0.26 ps. The replica amplifier's noise (10.5 to 17.7 nV per root hertz) and the ring tails (45 uA V) are listed.
   * - R9
     - The lock measurement paired the nearest edges, so a feedback clock with one extra edge or at twice the rate still gave a lock phase, and a negative power passed an upper limit. One test case repeated its list in the same order.
     - moderate
     - Edges are matched one to one and the counts in the window must be equal, and a power that is not positive fails.
     - ``tests/test_measure.py`` cases for the extra edge, the double rate, the negative power and the worst offset in three orders.
   * - R10
     - The transistor loop took 40 to 56 minutes a corner and CI 61 minutes.
     - serious
     - The settling run with the behavioural oscillator (``benches/loop.py``) and ten cycles on transistors (``benches/cycles.py``). The whole settle is ``make loop-full``.
     - Every bench prints its CPU time. The ten-cycle bench takes 31 to 48 CPU minutes a corner, and the clean-clone CI run D took 53.9 minutes on 8 cores and 351 CPU minutes, over both aims (listed under ``ci_time``).
   * - Lesser
     - Thin-oxide devices saw 1.34 to 1.46 V at fast in ``ring_bias``, ``lf_int``, ``cp`` and ``bgr``.
     - moderate
     - ``ring_bias`` and ``ring_core`` at most 1.08 V, ``bgr`` at most 1.24 V. ``lf_int`` (1.39 V, and 1.72 V gate to bulk) and the dividers are not mended.
     - Operating points at fast, listed in the block notes.
   * - Lesser
     - The ring bench loaded the ring with ideal 10 fF, the idac bench fed an ideal 10 uA, the shunt regulator bench had a supply written as a resistor, and no bench printed the LDO's phase margin.
     - moderate
     - Real neighbours in each bench, the reference copy fed from the pin through the package, and the phase margin at 4.5 and 6.5 mA.
     - ``benches/ring.spice``, ``benches/idac.spice``, ``benches/shunt_reg.spice``, and the ``ldo_phase_margin`` rows.
   * - Lesser
     - The loop bench copied the feedback onto the reference through an ideal source, and its ratio option left ``nsel`` at 1.
     - moderate
     - The reference is a pulse source through 50 ohm from the start, its first edge on the first feedback edge of a free run from the same operating point. ``nsel`` follows the ratio.
     - ``loop`` and ``cycles`` benches (``doc/notes/loop.rst``).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A DAC coefficient equal to the ring's frequency coefficient cancels only 60% of its drift.
     - serious
     - The coefficient is sized to the ring in use, whose K isum / f is now 0.81 to 0.90. The clamps span at least 2.55 band steps, and the reach beyond them is 10.1 to 16.6% of isum. The gm stage's offset does not carry the coefficient yet.
     - ``range`` drift and clamp span figures (drift listed), compliance table in the loop-filter note.
   * - F2
     - A pre-bias that follows the tail current closes a positive loop through the x4 mirror.
     - serious
     - ipre stays a copy of the DAC current (0.0523 of the band current), while the pumps follow the tail.
     - ``benches/idac.spice`` ratio at tt, slow and fast; the model measures K with ``lf_prop`` attached.
   * - F3
     - With the pass gate following the pin only 40%, 1 nF gives 7 to 11 dB at 20 MHz.
     - serious
     - The gate follows the pin to 0.98, with the dominant pole at the gate and a 5.2 kohm series zero.
     - ``ldo`` bench, phase margin 88 to 99 degrees at 4.5 and 6.5 mA.
   * - F4
     - A settling run with the behavioural ring cannot see the transistor ring's gain.
     - serious
     - Ten transistor cycles at N = 16 and 20 with offsets of both signs check the count and the sign, and the behavioural blocks draw the measured supply current.
     - ``lock_cycles_count`` and ``lock_cycles_sign``, 0 and 0 at every corner. ``lock_cycles_agreement`` is met with 8.1, 8.9 and 9.8% at tt, slow and fast, once each model run carries its transistor run's divider drift and the model's detector and Kmir are measured under pulses (clean-clone CI run, attempts in ``doc/notes/unmet.rst``).
   * - F5
     - The CI budget did not fit as planned.
     - serious
     - Settling run with the time step lifted (50 ps) and 200 reference cycles, ``loop`` and ``cycles`` run in parallel, range from an operating-point sweep plus five ring points, mismatch from the open-loop charge balance in one transient per sample (14 to 23 CPU s, every one of the 30 samples converging), the model's search as one short transient, the model's ring runs and its parts after the fit side by side, the ten-cycle runs at one 12.5 ps step with their three offset runs side by side.
     - Printed CPU of each bench. The ten-cycle bench takes 31 to 48 CPU minutes a corner, and the clean-clone CI run D took 53.9 minutes on 8 cores and 351 CPU minutes, over both aims (listed under ``ci_time``).

Review of the repairs
---------------------

The repairs above changed the pumps' bias source, the DAC's temperature coefficient, the LDO's compensation and decoupling and the divider's input stage, so the changed design was read once more against the specification and the plan, with short decks on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The swing reference's filter (26 us) is bypassed only while ``settle`` is high, and the sequencer drops ``settle`` before the search. Replaying the search's staircase on ``ring_bias`` at slow left the replica drop 7.5 mV short at code 20, so the ring runs 1.2% fast during the search (1.5 counts of the 0.8% window) and about one search in three stops a band early.
     - moderate
     - ``settle`` stays high from reset through the last search window and falls on the cycle that releases the clamps, one reference cycle before ``cp_en`` rises. A search restarted by ``auto_recal`` raises it again.
     - ``logic_bench`` case settle (three failed checks on the old sequencer). In the model's cold start at tt, slow and fast, ``settle`` falls 6.5 ns before ``cp_en`` in every run.
   * - G2
     - At fast and N = 16 the pre-bias is 0.89 to 0.98 of the proportional pump current, against 1.5 in the plan, so a 20 ns ring-fast pulse cuts the mirror diode off for 30 ns. The ripple pole at the lock band's pre-bias is 11 to 14.6 MHz, below the bench value.
     - minor
     - Not mended yet. ipre near 0.09 of the DAC current, and the ripple pole fitted at the lock band's pre-bias.
     - Listed as ``prebias_fast_n16``.
   * - G3
     - At power-up with isum near zero, thin-oxide devices see 1.42 to 1.75 V at fast (``ring_bias`` pump sinks, ``lf_int`` xm3, the DAC's cascodes) for a few microseconds.
     - minor
     - Not mended yet.
     - Listed under ``thin_oxide_stress``.
   * - G4
     - The model's damping comes from the plan's formula, without the ripple pole or the ring's delay. At slow the ring answers an isum step after about 7.5 ns, and with the 11 MHz ripple pole the closed loop peaks 1.5 dB, a second-order damping of 0.87 where the formula gives about 1.07.
     - minor
     - A stepped ring run in the fit measures the ring's delay and lag (3.28 and 2.46 ns at tt, 4.40 and 4.00 ns at slow). The model's deck carries them ahead of the oscillator and in the pumps' bias, the open loop carries them, and the damping is that of the second-order loop with the same closed-loop peaking, with the formula's value printed beside it.
     - Model bench at tt and slow: damping 1.139 to 1.211 and 0.741 to 0.781, where the formula gives 1.419 to 1.522 and 1.626 to 1.761, so ``damping_min`` was missed at slow. With Cp of ``lf_prop`` at 0.25 pF and Cint at 10.5 pF the damping is 1.058 to 1.141 and 1.023 to 1.169 (clean-clone CI run). The ten-cycle bench compares its correction with the model's (``lock_cycles_agreement``). Tests of the lag fit and of the peaking in ``tests/test_model_fit.py`` and ``tests/test_model_loop.py``.
   * - G5
     - The ten-cycle runs of the core corrected an offset about 20% faster than the model (up to 31% at slow). The detector run's 50 ps steps read the net charge 10 to 13% low between 100 and 200 ps, Kmir came from 100 ns holds (3.96) where the loop's pulses see 4.17 to 4.29, the deck dropped charge at the mirror's zero-current limit ahead of the ripple pole, and the model's runs did not see the dividers' start (40 to 77 ps of drift) that moves the core's runs through the detector's steep region.
     - moderate
     - The detector run takes 10 ps steps, Kmir is fitted from the mirror under its pulses, the deck limits the mirror after the pole, and each model run carries the measured divider drift of its transistor run, read against a model run with no offset.
     - ``lock_cycles_agreement`` 8.1, 8.9 and 9.8% at tt, slow and fast (clean-clone CI run). ``tests/test_measure.py`` (divider drift), ``tests/test_model_fit.py`` (pulsed gain) and ``tests/test_model_loop.py`` (reference shift, clip after the pole).

Checked and held: the pump copies stay at 0.044 to 0.049 and 0.027 to 0.029 of isum from 100 to 530 uA at slow and fast, in saturation; there is no DC loop through the tail copy; the reach beyond the clamps (30 to 36 uA) covers the drift after calibrating at one temperature end (5 to 6% of isum); the LDO's start-up and load steps of band and clamp changes move the ring by at most about 0.05%; with no ring signal the AC-coupled divider stages oscillate on their own but ``cml2cmos`` passes only 17 to 75 mV of it, so the feedback clock stays static at slow and fast and the dead-count check still works (tt was not checked).

Review of the corners
---------------------

The corners' landing was read again on its netlists, benches and model, with reruns of the ripple deck, the settling run and the loop arithmetic. The plan was changed for each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The random-jitter estimate shaped every source with an ideal second-order loop, which passes 1.8 to 2.9 times less 1/f^2 noise than the model's own loop and misses its 2 to 4 dB of peaking. The ring's cascode line and the pumps' bias lines were not counted, and the detector pulse was a 200 ps constant.
     - serious
     - ``model/jitter.py`` shapes the ring, summing node and supply by 1/(1 + G) of the model's open loop and each pump through its own path, senses the ring's cascode line and the pumps' bias currents, and measures the detector pulse in lock. The impulse-sensitivity kicks are 2 % of the charge isum moves in half a cycle, where the estimate stops moving with the kick (``doc/notes/jitter.rst``). The dividers, detector and reference buffer stay at their 1.0 ps budget.
     - ``random_jitter``: 7.07, 6.96 and 7.02 ps at tt, slow and fast with the 3 MHz loop, Kmir 13.2 and the quieter ``lf_int`` (``signoff sim`` of the model bench; the two sweeps are fed from a source at the regulator's output, since with the regulator in the deck they found no operating point at fast). Missed and listed. ``tests/test_jitter.py`` (shaping by a known loop, each share, kick charge, edge counting, failures).
   * - C2
     - The detector and pumps deliver 1.4 to 2.2 times their current near zero error, so the loop runs at 6 to 9 MHz.
     - serious
     - The detector's reset is a quick AND fed by small inverters on the pulse nodes, followed by its own delay line, with matched drivers, a cascoded dump buffer and longer pump sources and sinks (``doc/notes/pfd_cp.rst``). The ``pfd`` bench runs at every corner at the lock current, and the project row ``detector_slope`` holds the slope within +-50 ps to 0.95 to 1.05 of the large-signal slope. Cint is 23.9 pF and Kmir 13.5, and the fit's search scales its ramps with Cint.
     - ``detector_slope`` 1.026 / 1.029, 1.018 / 1.022 and 1.036 / 1.039 at tt, slow and fast (``pfd`` bench), met. ``loop_bandwidth`` 2.875 to 2.916, 2.515 to 2.535 and 3.440 to 3.470 MHz at tt, slow and fast with Kmir trimmed to 13.2 (``signoff sim`` of the model bench): met, with 0.6 % of margin at slow and 0.9 % at fast, because the ring's K isum / f spans 1.43 over the corners.
   * - C3
     - Damping read from peaking hid a loop at slow whose small step undershoots like zeta 0.78.
     - serious
     - The model reads zeta from the undershoot of a small step of its linear loop and from the peaking, takes the lesser for ``damping_min`` and the greater for ``damping_max``, and prints the least phase margin. With the linear detector the slow corner no longer has the largest gain near zero.
     - ``damping_min`` and ``damping_max``: 1.106 to 1.194 at tt, 1.130 to 1.146 at slow and 1.015 to 1.128 at fast, phase margin 69.7 to 71.8 degrees (clean-clone CI run G, ``signoff sim`` per corner), met. The planted single-device mirror is judged on ``damping_min``: in run G it read 0.030 at slow and 0.028 at fast, and at tt the model fit's search deck found no operating point, so the fault was not counted as caught. The solver's last option now skips the first Newton step, and that deck then solves: 0.031 at tt with 3.7 degrees of phase margin (``signoff sim`` of the patched copy). ``tests/test_model_loop.py``.
   * - C4
     - The settling run locked 17 to 19 ps away from the model and the whole transistor settle, and agreed with the model only on the 400 ps step.
     - serious
     - The cause was the behavioural feedback edge, which rose in 112 ps against the reference's 40 ps. It now has the reference's slope. The oscillator carries the ring's fitted lag and delay, and one settling run takes a 400 ps and then a 50 ps step, each read about its own lock point.
     - ``model_agreement`` as the worse of both steps, and ``lock``: at tt 2.34 ps of lock phase, 4.78% at 400 ps and 8.13% at 50 ps with the 6 to 9 MHz loop (``signoff sim`` of the settling run). With the 3 MHz loop: 19.93 ps and 9.19% at tt (hand run, band 8 by the preset's fallback), 14.32 ps and 13.45% at slow (run E), 4.87 ps and 15.06% at fast (``signoff sim`` by hand). ``tests/test_model_loop.py``.
   * - C5
     - The ripple deck fed isum from an ideal mirror and halved the deviation.
     - serious
     - ``benches/ripple.spice`` now holds ``ldo`` from the pin through the package, ``shunt_reg``, ``bgr``, ``idac``, ``lf_int`` with Cint on its control node, ``lf_prop``, the detector and both pumps idle on their VCP filter, ``ring_bias`` and the ring with the divider's and pre-driver's input capacitance, and searches the band and control for 3.125 GHz itself (``doc/notes/supply.rst``). The fast corner's operating point is found with ``noopiter``. The model bench runs the same deck from its fit's lock point.
     - ``supply_ripple``: 141.6, 178.6 and 114.0 ppm at tt, slow and fast in the model bench's ripple part with the quieter ``lf_int`` (``signoff sim`` of the model bench); the ``ripple`` bench on the previous ``lf_int`` read 175.7, 209.2 and 138.6 ppm. ``tests/test_supply_post.py``.
   * - C6
     - The top band at its high clamp reaches 4.0 GHz at slow and 105 C on the schematic, which leaves no room for the drawn ring.
     - serious
     - The ring at five times the current, with loads sized for the top band, is in the netlist: the top band at its high clamp reaches 5.42 GHz at slow and 105 C (``range``, by hand).
     - ``range_high`` on the ``range`` bench at every corner and both temperature ends.
   * - C7
     - Thin-oxide devices stand beyond their rating in lock and at power-up.
     - serious
     - ``benches/stress.py`` prints every kit MOSFET's least margin in lock, running, with the pumps off and over pin ramps of the bias blocks, against the rating in the SG13G2 Process Specification (section 1), and is in the configuration with the rows ``stress_lv_margin`` and ``stress_hv_margin``. The bandgap cascodes, the ``ring_bias`` copies and the converter copies are behind thick-oxide cascodes, the divide-by-2 switches sit in wells tied to their tails, and the divide-by-4/5 uses static flip-flops. The settled ramp holds the filtered lines across their own capacitors, which removed its NaN.
     - ``stress_lv_margin``: -0.479, -0.389 and -0.569 V at tt, slow and fast (``benches/stress.py`` by hand), missed and listed: the pumps' amplifier outputs and pairs, the DAC's cascodes over the ramps, ``lf_int`` xm3 and the detector are still over. ``stress_hv_margin`` met. ``tests/test_stress.py``.
   * - C8
     - The ring spends 0.9 mW and sets the jitter.
     - serious
     - The ring, its bias, the DAC and the LDO run at X = 5.2 (isum 1.22 mA at 3.125 GHz at tt), with ``lf_int`` and ``lf_prop`` scaled with them.
     - ``power`` 30.1 mW at tt (``cycles``, ``signoff sim`` by hand); ``random_jitter`` as under C1.
   * - C9
     - The drift figures mixed a fit and a direct run.
     - moderate
     - The range bench takes the drift from direct ring runs at both temperature ends, at the current that the DAC and the loop filter give at each end. With the wider ring this runs at every corner, the fast corner at -40 C through the retried sweep (``doc/notes/bias.rst``): the lowest band rises by 4.97 to 5.48 % and the middle and top bands fall by 2.02 to 3.84 % and 3.56 to 6.08 %.
     - ``range_drift_low``, ``range_drift_mid``, ``range_drift_top``, missed and listed. ``tests/test_range.py`` (drift points checked against their currents).
   * - C10
     - The settling run fell back to a refitted oscillator when the fit failed and still printed the lock figure.
     - moderate
     - The fallback is removed, so a failed fit fails the bench.
     - ``tests/test_model_loop.py`` (two cases of the failure path).

The retried operating points at fast were traced to a singular first Newton step that takes an npn's self-heating node to NaN, after which every method fails. The ten-cycle bench leads each point without a solved neighbour by the same point solved with the npns' self-heating off, and the fit's decks try a 1e10 shunt and then that guide before their other options (``tests/test_core.py``, ``tests/test_sim.py``). The model, settling and ten-cycle benches of a corner now share one fit (``fit.shared_fit``). The CPU left over stays under ``ci_time``.

The lesser points: the detector pulse is measured (C1), ``pfdcp`` and ``pfd`` print the process's CPU time rather than ngspice's analysis time, the README gives the damping fault's figures in corner order, ``.ci/run`` checks that yosys has ``read_slang`` and that ngspice's ``vlnggen`` script is there, and ``model/fit.py`` no longer imports ``model/behaviour.py``.

Review of the plan changed after the corners
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A linear detector turns the pumps' offset charge into twice the static phase error.
     - serious
     - With the linear detector in the netlist the static phase is 5.27, 4.32 and 1.07 ps and the worst of ten mismatch samples 28.7, 29.0 and 31.4 ps, 0.34 to 0.39 fC of offset charge, because the pump sources and sinks are now twice as long. The narrower loop comes from Cint and Kmir, not from the integral pump's current.
     - ``static_phase_error`` and ``static_phase_error_mismatch`` (``pfdcp`` bench), met.
   * - D2
     - With damping read both ways and the bandwidth at 3 MHz, the corners leave no room for Ri Cint spread.
     - serious
     - The loop table with the linear detector: Cint 23.9 pF and Kmir 13.2 give zeta 1.01 to 1.19 over the corners (``signoff sim`` of the model bench). The bandwidth spans 2.52 to 3.47 MHz, because the ring's K isum / f spans 0.89 to 1.27; the window leaves no room for Ri and Cint spread beyond the corners themselves.
     - ``damping_min``, ``damping_max`` and ``loop_bandwidth`` met, the bandwidth with 0.6 % of margin at slow.
   * - D3
     - A regulator resized for the wider ring fails the ripple rows.
     - serious
     - The regulator for the wider ring (pass device, 7 nF, gate-to-pin capacitance and bleed scaled by 2.3) is in the netlist.
     - ``ldo`` bench rows at every corner.
   * - D4
     - A factor in widths is not the same factor in current.
     - serious
     - The wider ring takes X from isum at 3.125 GHz (5.16, 5.29 and 5.22), with the HBTs at Nx = 9 and the loads at seven times, and the DAC re-centred.
     - ``range`` bench at every corner and both temperature ends.
   * - D5
     - The new benches overrun the CI budget.
     - serious
     - Both steps in one settling run. The stress bench takes its in-lock point from the ten-cycle bench's core and power-up from pin ramps of the bias blocks (a DC sweep of the pin did not converge). The ripple deck with the real blocks is not in CI until its cost falls. The model, settling and ten-cycle benches share one fit a corner, and the static-phase bench loads its rings and its pumps separately (14 to 24 s a run against 57 to 114 s).
     - The printed CPU of each bench and ``ci_time``.
   * - D6
     - Documents gave the model's bandwidth and damping as the circuit's, and no load for ``fb``.
     - moderate
     - Transistor loop stated slower, less damped, below the window at slow; ``fb``'s load stated: ``fb_clk`` and about 10 fF.
     - Documents only; no run.
