Rows still unmet
================

Each row of the specification that is still missed stands in ``signoff/pending`` with its best figure. The attempts made on each so far are listed here, one design change and its measured result per line, so that a row can be judged for the release once three attempts and the analysis behind them are in. All figures are from the schematic or from the model on gains measured on the schematic.

Fixed-code drift (``range_drift_low``, ``range_drift_mid``, ``range_drift_top``)
---------------------------------------------------------------------------------

1. Flat DAC reference, first ring. The ring drifted about 10% either way from -40 to 105 C at a fixed code (first loop review, R3).
2. A PTAT share of 0.7 in the DAC reference (+0.22 %/K) with the replica-settled ring, whose own drift is about -0.06 %/K. The middle and top bands ran 11% and 8% faster at 105 C than at -40 C (``range``, slow).
3. A PTAT share of 0.2 (+0.063 %/K), the present design. Middle band -1.62% and top band -2.60% at worst (slow, 105 C), lowest band -2.9 to -5.3% (``range`` at every corner and both temperature ends).

About a third of the lowest band's isum is the gm stage's offset below Vl, which is flat with temperature, and the ring's own drift differs between the corners (more at slow than at fast), so one coefficient on the reference cannot null all three bands. The next attempt gives the gm stage's offset the same coefficient (``lf_int_offset_tc``).

Lowest divider input (``divider_low``)
--------------------------------------

1. One CML divide-by-4 driven straight from the ring. It divided by 5.4 below 2.3 GHz (first loop review, R1).
2. Two HBT gain stages ahead of the switch gates, the present design. The chain counts right at N = 16 and 20 from the ring's lowest frequency with 50 mV of swing, which is 0.93 GHz at slow but 1.14 and 1.44 GHz at tt and fast, where the ring stops swinging below an isum of 42 uA.

3. No design change. A hand run of the divider bench with its 50 mV floor on the ring's swing lowered to 20 mV, so that the ring's lowest calibration point (30 uA) drives the chain: at tt the ring runs 0.999 GHz with 23 mV, and the chain counts right at N = 16 and 20 from both start states, with the switch gates swinging 328 mV against the 0.35 V that steers the tails fully. At fast the ring at 30 uA runs 1.25 GHz with 39 mV and the chain counts right with 383 mV on the gates. The bench keeps its 50 mV floor, so its figures stay 1.14 GHz at tt and 1.44 GHz at fast.

The limit is the ring's lowest current, not the divider: the schematic ring cannot run below about 1.0 GHz at tt and 1.25 GHz at fast with any swing, and below 1.14 and 1.44 GHz with 50 mV. The drawn ring runs at 0.45 to 0.8 of the schematic's frequency, so the row is judged again on the extracted ring.

Random jitter (``random_jitter``)
---------------------------------

1. First plan: summing-node noise alone gave about 13 ps against 6 ps (first review, 7).
2. isum of 300 uA with 90 uA V of degeneration and 10 kHz filters on the bias lines, swing reference filtered at 6 kHz (R8). The estimate with the plan's 3.3 MHz bandwidth was 9.65 to 10.11 ps (``model/jitter.py``).
3. No design change. With the gains the model now measures, among them the detector's gain near zero error and the ring's lag, the bandwidth is 5.4 to 8.8 MHz, and the estimate falls to 6.01, 6.31 and 7.32 ps at tt, slow and fast (model bench in the clean-clone CI run), led by the ring's loads, pairs and ``ring_bias`` at 2.7 to 2.9 ps each at tt.
4. Ripple pole raised and Cint reduced for the damping at slow (see below), with the detector and Kmir measured under the loop's pulses (model note, correction against the core). The bandwidth is then 7.1 to 7.4 MHz at tt, 9.1 to 9.2 MHz at slow and 5.8 to 6.4 MHz at fast, and the estimate is 6.41, 5.84 and 7.10 ps (clean-clone CI run). Slow is met. At tt the loop is narrower than the earlier gains made it, and fast keeps the narrowest loop of the three.

5. No design change. Every source shaped by the model's own loop (1/(1 + G) with the detector's gain, the ring's lag and the ripple pole) instead of an ideal second-order loop, the ring's cascode line and the pumps' bias lines counted, and the detector pulse measured: 9.48, 9.67 and 9.57 ps at tt, slow and fast (jitter part of the model bench, run by hand at each corner). The ring (6.97 ps at tt) and the summing node (6.26 ps) each exceed 6 ps. A ring, bias and DAC at five times the current at the same frequency were designed on their block benches (``ring_current`` in ``signoff/pending``), but are not in the netlist, because the loop filter must be scaled with them.
6. The ring, ``ring_bias``, the DAC and the LDO at five times the current, with ``lf_int`` (gm times 5.25, Ri 1.9 kohm) and ``lf_prop`` (Kmir 21, ripple capacitor 135 fF) scaled with them, on a working branch that is not in the netlist. The range and LDO rows hold at every corner. The model bench ran at tt and slow (bandwidth 7.76 and 9.57 MHz, damping 1.029 to 1.148 and 0.881 to 1.255) and gave 16.2 and 7.3 ps, but the jitter part's 0.1 fC kicks are too small for the wider ring: its phase shifts of 0.1 to 0.5 ps did not change sign with the kick. A hand run of the same estimate with 0.5 fC kicks at tt gave 6.74 ps, 3.68 ps of it from the ring's pairs. At fast the fit's first ring run found no operating point with any solver option. The kick charge has to follow the ring's charge swing before this attempt can be judged.
7. No design change. The kicks of the impulse-sensitivity runs were fixed at 0.1 fC, small beside the wider ring's own period wander, and the estimate grew as the kick shrank. With each kick 2 % of the charge that isum moves in half a cycle, where the estimate no longer moves with the kick (``doc/notes/jitter.rst``), the wider ring in the netlist and the loop still at 7.7 MHz gave 5.72 ps at tt (hand run of ``model/jitter.py``), 3.1 ps of it from the ring.
8. The loop at 3 MHz with the linear detector (Kmir 13.5, Cint 23.9 pF): 7.50 ps at tt and 7.24 ps at slow (model bench, ``signoff sim`` by hand). The narrower loop passes more of the oscillator's noise. At tt the replica stage of the ring bias (its load, npn, cascode and tail, whose noise the amplifier passes to every ring load) gives 3.31 ps, ``lf_int`` 2.86 ps, ``lf_prop`` 2.12 ps, the DAC 1.81 ps and the proportional pump 1.81 ps, against 2.33, 2.75 and 2.05 ps from the ring's pairs, loads and tails. The summing node and the ring bias now outweigh the ring, so the next attempt lowers their current noise (degeneration of the gm stage and of the mirrors, a quieter replica amplifier) rather than the ring's current.

   At fast the estimate first had no figure: its control sweep found no operating point with the regulator in the deck. With VDDA from a source at the regulator's own output in its two sweeps (``doc/notes/jitter.rst``) it gives 7.63 ps at fast (jitter part of the model bench by hand, with the fit of clean-clone CI run E at fast), led by the replica amplifier (3.49 ps), ``lf_int`` (3.39 ps), the ring's loads (2.31 ps), ``lf_prop`` (2.20 ps) and the ring's pairs (2.12 ps).

9. ``lf_int`` at three times the current in Ri, I0 and the feedback PMOS against a one-third output copy, with I0's gate filtered at about 40 kHz (``doc/notes/loop_filter.rst``): its share falls from 2.90, 2.37 and 3.42 ps to 1.28, 1.09 and 1.48 ps, and the estimate is 7.07, 6.96 and 7.02 ps at tt, slow and fast (``signoff sim signoff/pll.toml model`` at the three corners, Kmir 13.2). A quieter replica loop in ``ring_bias`` (two replica copies, the cascode generator at four times the current, half mirrors) took the estimate a further 0.5 to 0.6 ps lower on its own, but the model fit at slow failed with it, so it is not in the netlist (``doc/notes/ring.rst``). The DAC's share (1.66 to 1.88 ps) is set by the pre-bias sink's thermal noise times the proportional mirror's gain and was not lowered without moving its currents (``doc/notes/bias.rst``). The largest sources are now the replica stage (2.91 to 3.52 ps), the ring's loads (2.32 to 3.09 ps) and pairs (2.13 to 2.61 ps), ``lf_prop`` (1.97 to 2.18 ps) and the proportional pump (1.77 to 1.83 ps).

Rows met after several attempts
-------------------------------

These rows were listed as unmet before, and their attempts are kept here.

Loop bandwidth (``loop_bandwidth``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Pumps as copies of the ring's tail current with the first detector, whose net charge near zero error is 1.4 to 2.2 times its pump current and differs from corner to corner: 7.06 to 7.36 MHz at tt, 9.06 to 9.17 MHz at slow and 5.82 to 6.41 MHz at fast (clean-clone CI run D). No setting of the copies held all three corners in the window (loop table scaled by hand).
2. The linear detector (slope ratio 1.02 to 1.04 at every corner, ``pfd`` bench) with Cint 26.3 pF and Kmir 15: 3.03 to 3.08 MHz at tt and 2.62 to 2.64 MHz at slow (model fits by hand, loop table), and the fast corner about 1.2 times tt. Without the detector's excess the spread follows the ring's K isum / f, 0.88 at slow, 1.01 at tt and 1.19 to 1.27 at fast, so the loop's gain spans 1.38 times over the corners against the window's 1.4.
3. Cint 23.9 pF and Kmir 13.5: 2.943 MHz at tt, 2.570 MHz at slow and 3.555 MHz at fast (model bench, ``signoff sim`` by hand at each corner), so fast missed by 1.6 %. Kmir trimmed to 13.1 by the mirror diode's width gave 2.509 MHz at slow, but the model fit's first ring run at fast then found no operating point with any solver option or the self-heating-off guide, so the trim was taken back. The spread of the ring's K isum / f over the corners (1.38) leaves the window (1.4) almost no room; a pump current that follows the ring's gain is the next attempt.
4. Kmir trimmed to 13.1 by the width of the mirror's output fingers (2.43 in place of 2.5 um), which leaves the diode and the ripple pole as they were: 2.884 to 2.921 MHz at tt, 2.513 to 2.525 MHz at slow and 3.459 to 3.494 MHz at fast (model bench by hand at each corner). With the quieter ``lf_int`` (random jitter, attempt 9) slow fell to 2.496 MHz, so the fingers went to 2.45 um (Kmir 13.2): 2.875 to 2.916 MHz at tt, 2.515 to 2.535 MHz at slow and 3.440 to 3.470 MHz at fast (``signoff sim signoff/pll.toml model`` at the three corners), met with 0.6 % of margin at slow and 0.9 % at fast. Damping reads 1.106 to 1.194, 1.130 to 1.146 and 1.015 to 1.128 in the same runs, with phase margins of 71.8, 71.1 and 69.7 degrees. The ring's K isum / f still spans 0.89 to 1.27 over the corners, so the window has almost no room left. With 2.44 and 2.47 um the fit's search deck found no operating point at fast (the bandgap npn's self-heating node went to NaN), with 2.45 um it converges.

Damping (``damping_min``)
~~~~~~~~~~~~~~~~~~~~~~~~~

1. Pumps as fractions of the DAC current. Damping 0.88 at tt and 0.75 at fast from the plan's formula (first loop review, R2).
2. Pumps as copies of the ring's tail current (0.047 and 0.028 of isum). The plan's formula with the pump currents alone gives 0.88 to 0.94 at tt, 1.00 to 1.08 at slow and 0.76 to 0.84 at fast. With the detector's measured charge against error, whose slope across zero is 1.3 to 2.4 times the pump current, the formula gives 1.42 to 1.52 at tt, 1.63 to 1.76 at slow and 1.09 to 1.20 at fast, over the 1.3 row at tt and slow.
3. No design change. The model now carries the ring's measured lag (4.00 ns with a 4.40 ns delay at slow) and takes the damping from the closed loop's peaking: 1.139 to 1.211 at tt, 0.741 to 0.781 at slow and 0.971 to 1.066 at fast (model bench in the clean-clone CI run). The maximum is met, and the minimum misses at slow.
4. Cp of ``lf_prop`` cut from 0.49 to 0.25 pF and Cint from 12.5 to 10.5 pF. The pole of the proportional path, as the model fits it from a pump step, moves from 10.7 to 15.0 MHz at slow and from 13.4 to 18.5 MHz at tt, and the smaller Cint takes back the damping that the higher pole adds at tt. Damping 1.129 to 1.216 at tt, 0.963 to 1.089 at slow and 0.912 to 1.007 at fast, with bandwidths of 8.0 to 8.4, 9.4 to 9.6 and 5.3 to 5.8 MHz (model bench, hand runs at each corner). Both damping rows are met. The random-jitter estimate moves to 6.00, 5.80 and 7.52 ps and the reference spur to -60.1, -50.0 and -48.9 dBc (``pfdcp`` deck, nominal runs).

With the detector and Kmir then measured under the loop's pulses the damping is 1.058 to 1.141 at tt, 1.023 to 1.169 at slow and 0.936 to 1.033 at fast (clean-clone CI run), and the planted single-device mirror is caught by this row (0.21 to 0.32).

At slow the ring's lag and the 10.7 MHz pole together took the phase margin, while the detector's gain near zero, 1.6 times larger at slow than at fast, widened the loop to 8.8 MHz. With the pole moved the damping spans 0.91 to 1.22 over the three corners. That spread still comes from the detector's gain (``pfd_gain_near_zero``). The change narrows the fast corner's loop from 5.4 to 5.3 MHz, which costs 0.2 ps of random jitter there, and widens the loop at slow, which saves 0.5 ps.

5. A linear detector (slope ratio 1.054 to 1.085 at the three corners, ``pfd`` bench), which would let the copies set the loop at 3 MHz with nominal zeta near 1.1. Its pump buffer stops the operating point of the model fit's search deck at fast under every solver option, so it is not in the netlist (``doc/notes/pfd_cp.rst``).
6. No design change. The model's loop table with the pump currents scaled by hand at tt, slow and fast: with the present detector no pair of scale factors holds zeta at 0.8 to 1.3 and the bandwidth at 2.5 to 3.5 MHz at all three corners, since the detector's gain near zero is 1.57, 2.00 and 1.43 times the pump current. The best pair (integral 0.30, proportional 0.44) leaves fast at zeta 0.79 and 2.34 MHz.
7. Cint of 35 pF with the proportional copy at 0.44 times, for that pair without raising the integral pump's offset in ps. The model's fit then stopped at tt, because its search schedule assumes a Cint near 10 pF (``doc/notes/model.rst``). Cint stays at 10.5 pF.

8. The linear detector in the netlist, with Kmir 13.5 and Cint 23.9 pF: 1.098 to 1.170 at tt, 1.119 to 1.147 at slow and 1.001 to 1.111 at fast, with phase margins of 71.6, 72 and 69 degrees (model bench, ``signoff sim`` by hand at each corner). With the first detector the small step's undershoot read 0.749 at slow (clean-clone CI run D), where peaking read 1.023, because that detector's gain near zero was largest at slow.

Ten-cycle agreement with the model (``lock_cycles_agreement``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Model without the ring's lag, offsets read against the run with no offset: 19.3% at tt, 26.1% at slow and 18.7% at fast (hand runs of ``benches/cycles.py``). The transistors corrected 0.5 ps in the first cycle where the model corrected 6 ps.
2. Model with the ring's measured lag: 20.4% at tt, 31.2% at slow and 20.2% at fast (clean-clone CI run). The runs with the feedback late now agree within 2.8 to 22.5%, and the first cycles agree, but the runs with the feedback early correct faster than the model from the fourth cycle on.
3. The dividers' delay drift (37 to 76 ps over the ten cycles, most of it in the first) is measured in each transistor run and carried by the model run as reference edges moved the other way, and the model's offsets are read against its own run with no offset. With the new ripple pole and Cint: 18.0% at tt, 13.5% at slow and 19.4% at fast (whole signoff run). The transistors still corrected about 20% faster than the model at tt.
4. The model's measurements mended: the detector run takes 10 ps steps (at 50 ps it read the charge 10 to 13% low between 100 and 200 ps), Kmir comes from the mirror under the detector run's pulses (4.17 to 4.29 against 3.96 from 100 ns holds), and the deck limits the mirror's input at zero after the ripple pole instead of before it (model note, correction against the core). With the core's runs at one 12.5 ps step: 8.1% at tt, 8.9% at slow and 9.8% at fast (clean-clone CI run), so the row is met.

The early runs pass through small errors, where the detector's gain is highest, because the run with no offset itself moves by 40 to 65 ps with the dividers' start. Carrying the drift gives the model the same errors.
