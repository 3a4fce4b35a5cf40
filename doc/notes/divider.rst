Feedback divider design notes
=============================

The feedback divider is ``cml_div4`` (two npn13G2 divide-by-2 stages on VDDA),
``cml2cmos`` (VDDA input, 1.2 V output) and ``tspc_div45`` (divide by 4 or 5
on VLV). It takes the ring's third stage (o3p, o3n) and gives the detector
its feedback clock at N = 16 (nsel low) or N = 20 (nsel high).

The ring's nodes swing 50 to 260 mV per side, depending on isum, the corner
and the ring's own bias, and the switch gates need 0.35 V. ``cml_div4``
therefore squares the clock in two HBT stages before it reaches the
latches:

- An input pair without degeneration (300 uA, 0.25 V loads) switches fully
  on 130 mV of ring swing. Its low gain keeps the Miller part of the ring
  load small.
- A pre-driver pair (600 uA, 0.47 V loads) drives the switch gates of the
  first stage through 80 fF MIM capacitors. The gates are biased from a
  switch replica through 65 kohm rhigh resistors.
- Each divide-by-2 stage is a master and a slave latch whose tails the clock
  steers through NMOS pairs. The first stage runs at 400 uA per latch with
  0.48 V loads, and its outputs drive the second stage's gates through
  150 fF, biased through 33 kohm. The second stage runs at 250 uA with
  0.4 V loads.

The tails add up to 2.2 mA from VDDA. The switch gates see 0.36 to 0.52 V peak
to peak over every corner and point of the testbench. The converter's VDDA copies work
behind thick-oxide cascodes, and the TSPC divider is unchanged from the
first loop.

Testbench
---------

``benches/divider.py`` is a command bench. By hand it runs as
``python3 benches/divider.py --corner slow [--temp T] [--vdd V]`` and writes
to ``build/bench/divider/``. Under signoff it reads ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``.

- ``ring_core`` and ``ring_bias`` drive the chain at the ring's own swing.
  isum comes from a thick-oxide PMOS mirror, so the source has a real output
  impedance. The output buffer with 200 fF per side loads o1, as in the PLL
  core, and an inverter loads the feedback output as the detector does. The
  bench connects the ring blocks by port name.
- A calibration runs the ring, loaded by the divider's input stage, at six
  values of isum from 30 to 900 uA. It gives the isum for four ring
  frequencies: 0.93, 2.0, 3.4 and 4.0 GHz, or the lowest and highest that
  the ring reaches with at least 50 mV of swing.
- Every point starts from its own operating point, with every CML latch and
  TSPC flip-flop set by ``.ic``. Start a sets the positive outputs high and
  the TSPC nodes low, and start b sets the opposite. The two starts take
  opposite ratios at each point, so every point is counted at N = 16 and
  N = 20. A short pull on o2p starts the ring within half a nanosecond.
- The count is an edge count. Periods run rising to rising and falling to
  falling, and the first feedback edge after the start only opens the
  count. Each period is counted over the window from one feedback edge to
  the next, moved back by the chain's delay, and every period of a run
  must hold exactly N ring edges under one delay. The delay is not known
  and moves with the ring's swing, so every delay from 0 to 3 ns is tried.
  A wrong division holds the wrong number of cycles in every position of
  the window. The log also prints each count corrected by the phase of the
  feedback edges within their ring cycles.
- The switch-gate swing is the least peak-to-peak value over one ring cycle
  (first stage) or two (second stage), over every point. ``swing_margin`` is
  that swing over the 0.35 V needed to steer the tails fully.
- ``cin_ff`` is the capacitance that fits the probe current into the divider
  input against the slope of the ring node, by least squares.

``f_in_max_ghz`` and ``f_in_min_ghz`` are the ends of the widest band of
points, sorted by frequency, in which every run counts right. Each run lasts
2.4 feedback periods plus 1.5 ns. A run whose transient stops early (the HBT
models can stop at fast with a time step too small) is run once more on a
1 ps first step and 5 ps largest step, and fails if it stops again.

Results
-------

Schematic with estimated wire loads, from ``benches/divider.py``, with
``ring_core`` and ``ring_bias`` as they stand after the ring was made to
settle to its replica swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_in_min (GHz)
     - f_in_max (GHz)
     - swing_margin
     - least gate swing, stage 1 / 2 (mV)
     - least ring swing (mV)
     - cin (fF)
     - CPU (s)
   * - tt, 1.8 V, 27 C
     - 1.14
     - 4.22
     - 1.14
     - 419 / 398
     - 76
     - 10.9
     - 114
   * - slow, 1.71 V, 105 C
     - 0.93
     - 4.41
     - 1.14
     - 426 / 400
     - 74
     - 12.1
     - 149
   * - fast, 1.89 V, -40 C
     - 1.44
     - 3.96
     - 1.10
     - 425 / 386
     - 74
     - 9.8
     - 171
   * - ss, 1.71 V, -40 C (by hand)
     - 0.95
     - 4.48
     - 1.17
     - 427 / 408
     - 52
     - 13.7
     - 190
   * - ff, 1.89 V, 105 C (by hand)
     - 1.22
     - 4.04
     - 1.02
     - 357 / 362
     - 52
     - 10.2
     - 126

The highest point is the top of the sweep, so ``f_in_max_ghz`` is a lower
bound. The lowest point is the ring's lowest frequency with at least 50 mV
of swing. At 30 uA the ring swings 26 mV at tt and 39 mV at fast, so the
sweep starts at 42 uA there (1.14 and 1.44 GHz), and ``f_in_min_ghz`` misses
the 1.0 GHz of the specification's ``divider_low`` row at tt and fast. Every
run at the lowest point counted right, with 52 to 76 mV of ring swing.

An earlier version of the bench (five points from 0.93 GHz, nine
calibration currents) drove the chain, with 65 kohm second-stage bias, from
the first loop's ring, whose swing was 68 to 200 mV. That ring reaches
0.93 GHz at every corner, and the chain counted right at every point:

.. list-table::
   :header-rows: 1

   * - Corner
     - f_in_min (GHz)
     - f_in_max (GHz)
     - swing_margin
     - cin (fF)
   * - tt
     - 0.930
     - 4.03
     - 1.15
     - 11.2
   * - slow
     - 0.929
     - 4.04
     - 1.18
     - 12.2
   * - fast
     - 0.929
     - 4.00
     - 1.10
     - 9.8

Thin-oxide devices at the fast corner
-------------------------------------

Every sg13_lv device is held to 1.32 V across any two terminals (see
``doc/notes/stress.rst``). The figures below are the worst voltage of each
device group over the run of start a at the fast corner with isum at
300 uA (about 3.4 GHz) and N = 20, read from every terminal after the
first 3 ns. They come from the divider testbench's deck run by hand on the
schematic, so the rails are the bench's ideal 1.77 V and 1.26 V.

========================================  ========  ========  ================
Devices                                    Before    Now       Terminals
========================================  ========  ========  ================
cml2cmos VDDA copies (Xpma, Xpmb)          1.404 V   1.097 V   source to drain
cml2cmos output inverter (Xn2)             1.288 V   1.283 V   drain to source
cml_div4 stage 2 switches (Xm2sh, Xs2st)   1.455 V   1.455 V   gate to bulk
cml_div4 stage 1 switches                  1.384 V   1.384 V   gate to bulk
tspc_div45 Xf3po, Xf1pb (q3)               1.683 V   1.682 V   source to drain
tspc_div45 Xf2pc (f2p1)                    1.528 V   1.528 V   source to drain
tspc_div45 Xi1n, Xf1no (q1)                1.477 V   1.477 V   gate to source
========================================  ========  ========  ================

- In ``cml2cmos`` the copy on the side that the input pair has turned off
  carries no current. In the core's operating point with the pumps off at
  fast its drain fell to 0.12 V with 1.65 V across its channel. Thick-oxide
  PMOS cascodes with grounded gates (Xkma, Xkmb) now hold the copies'
  drains a threshold above vss, and the copies stay under 1.22 V in that
  state and under 1.10 V while running.
- The output inverter of ``cml2cmos`` overshoots the 1.26 V rail to 1.33 V
  in the first nanosecond after the start and to 1.28 V while running.
- The switch gates of ``cml_div4`` sit on the replica level (1.19 V at
  fast) and swing about 0.26 V above it, so they reach 1.46 V to the
  substrate while the oxide of a conducting switch sees only 0.9 V. This is
  not repaired. Switch pairs in isolated p-wells tied to their tails (the
  process provides isolated NMOS) took the worst switch to 0.86 V and kept
  the divider rows at fast, but with them the core's operating point at tt
  no longer converged with any solver option, which stops the ten-cycle
  and stress benches.
- The dynamic nodes of ``tspc_div45`` are pushed 0.2 to 0.4 V beyond both
  rails by the clock's charge injection into floating nodes (q3 to
  -0.42 V, f2p1 to 1.53 V, q1 to 1.48 V), so about twenty of its devices
  are over the rating. This is not repaired. With 2 fF on every stack node
  and 3 fF on every other dynamic node the worst device still read 1.620 V
  (same run by hand), so added capacitance alone is no repair.

With the converter's cascodes, ``signoff sim`` of the divider bench on the
schematic counts right at every point and corner:

======  =============  =============  ============  ========
Corner  f_in_max GHz   f_in_min GHz   swing_margin  cin fF
======  =============  =============  ============  ========
tt      4.22           1.14           1.136         10.86
slow    4.41           0.93           1.144         12.08
fast    3.96           1.44           1.101         9.82
======  =============  =============  ============  ========

Design problems met
-------------------

- Driven by the ring itself (139 to 165 mV per side at tt), the first
  stage's switch gates got only 213 to 249 mV. The single pre-driver had
  190 ohm of emitter degeneration, which made it a linear stage of gain
  about 1.5, and the coupling capacitors lost another 15 %. Below about
  2.3 GHz the chain divided by 5.4 instead of 16, and at 2.55 GHz the second
  stage passed its clock. The old bench drove 300 mV ideal squares and could
  not show it.

- Removing the degeneration alone gave enough swing (0.48 V at the gates)
  but the chain still divided by 5.5 at 0.86 GHz. The ring's slow, nearly
  sinusoidal edges left both switch pairs half on for about a quarter of
  each cycle, and in that window the master and slave both track and the
  stage runs by itself at about 1.5 times the clock rate. A second gain stage
  squares the clock, and the stage has since divided right down to the
  lowest point at every corner.

- The Miller capacitance of the input pair was first cancelled by
  cross-coupled HBTs wired as base-collector diodes, then by 2 fF MIM
  capacitors. Both gave a ring load of 5.6 to 7.6 fF, but at the fast corner the
  transient stopped within half a nanosecond with a time step too small in
  an HBT. The input stage now has no neutralization and a low gain instead,
  and loads the ring with 9 to 12 fF.

- The first testbench swept isum as one ramp. The ring's replica loop
  settles in about 40 ns, and a ramp of 15 uA/ns collapsed the ring nodes to
  0.35 V. The bench now starts every point from its own operating point,
  which is also where the latch state is set. The operating point of the
  first point is solved once with stepping and the others start from it,
  which saves about 5 s of CPU a point.

- Right after the start the first feedback edge comes a fraction of a ring
  cycle early or late (the coupling and the latch states are still
  settling), so a period counted from it read 15.24 cycles at slow. The
  count starts at that edge instead of ending a period there.

- A count of the ring edges between two feedback edges reads N + 1 or
  N - 1 when the chain's delay slides across a ring edge, and a count
  corrected by the phase of the feedback edges fails when the ring's own
  frequency moves within the run. At slow and -40 C the settling ring ran
  from 505 ps to 424 ps and 583 ps a cycle within 25 ns, and the corrected
  count read 20.27. The count now looks for one steady delay that makes
  every window of the run hold exactly N ring edges.

- At ss, 1.71 V and -40 C, started from state b, the first period after the
  first feedback edge held 18 ring cycles at N = 20 and 14 at N = 16, and at
  3.4 GHz no whole period fitted the run. The latch state held before the
  clock runs charges the 150 fF coupling capacitors of the second stage,
  which left 0.39 V of differential offset on its switch gates. With 65 kohm
  bias resistors it decayed in about 17 ns when cold, and until then the
  second stage missed toggles. The bias resistors are now 33 kohm, and both
  starts count right from the first period at that crossing.

- The plain Newton operating point fails at fast, and a time step above
  10 ps stops the transient in an HBT. The bench goes straight to stepping
  for the first operating point and keeps the step at 10 ps or less.

- The tail mirrors were first drawn as wide multi-finger devices copied from
  a single 1 um reference, which made the tails 20 to 40 % stronger than the
  ratio. Every mirror now repeats the reference unit (2 um by 1 um).

- The first gate bias stacked two current sources, which left the switch
  gates undefined near 1.45 V. Both replica devices are diodes, which put the
  gates at about 1.2 V and the tails at about 0.4 V.

- The converter's pull-up path has one mirror more than its pull-down path,
  which gave a duty cycle of 47 to 48 %. The pull-up copy is 1.25 times the
  pull-down copy.
