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

  Every switch pair sits in an isolated p-well tied to its tail, so the
  oxide sees the gate to source voltage only.

The tails add up to 2.2 mA from VDDA. The switch gates see 0.36 to 0.52 V peak
to peak over every corner and point of the testbench.

``cml2cmos`` copies the pair's collector currents from VDDA into NMOS diodes
through thick-oxide PMOS cascodes with their gates on vss, so the copy on the
side that the pair has turned off never holds VDDA across its channel.

``tspc_div45`` keeps its name and its logic (D1 = NOR(Q2, Q3), D2 = Q1,
D3 = Q2 and nsel) but is now built of three static master-slave flip-flops with
transmission gates. Two inverters of 1.5 um by 3 um make the clock pair from the
converter's output. The pass gates are 0.3 um by 0.6 um, and each stored node
drives an inverter of twice the unit width, whose gate holds the node within the
rails when the clock edges inject their charge.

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
  the outputs q1 to q3 of the divide-by-4/5 set by ``.ic``. Start a sets the
  positive outputs high and q1 to q3 low, and start b sets the opposite. The two starts take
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

Device ratings
--------------

Every thin-oxide device is held to 1.32 V across any two terminals (stress
note). The first chain had many devices beyond that at fast: the switch gates
of ``cml_div4`` reached 1.47 V to the substrate, the ``cml2cmos`` copy on the
off side 1.46 V from source to drain, and the TSPC divider's dynamic nodes were
pushed 0.2 to 0.4 V past both rails by the clock's charge injection, so its
devices saw up to 1.8 V. In the core's ten-cycle run of the stress bench at tt
the worst were ``cml2cmos`` Xpmb (1.70 V), the TSPC devices Xf1pb and Xf3po
(1.62 V, with q3 at -0.41 V) and the ``cml_div4`` switches (1.41 to 1.58 V
from gate to bulk).

The repairs are the wells, the cascodes and the static flip-flops above. The
chain alone, driven by a 3.125 GHz sine of 0.15 V per side with the bias
currents from ideal sources and vlv at 1.2 V (hand runs of a scratch deck),
gave the worst thin-oxide device below:

===============================================  ========  ========  ========
Divide-by-4/5                                    tt        slow      fast
===============================================  ========  ========  ========
TSPC flip-flops (Xf1pb, q3 at -0.41 V)           1.612 V   not run   not run
static, pass gates 0.5 um by 1 um                1.335 V   not run   not run
static, pass gates 0.3 um by 0.6 um              1.313 V   1.310 V   1.316 V
static, stored nodes on inverters of 2x width    1.285 V   1.281 V   1.284 V
===============================================  ========  ========  ========

No ``cml_div4`` or ``cml2cmos`` device was beyond 1.32 V in these runs. The
figures of the whole core are in the stress note.

The divider bench with the repaired chain and the present ``ring_bias``
(cascoded pump copies) and ``ring_core`` (``python3 benches/divider.py``, one
run a corner, schematic) counted right in every run:

=========  ========  ========  ============  ===========  ========  =======
Corner     f_in_min  f_in_max  swing_margin  stage 1 / 2  cin (fF)  CPU (s)
           (GHz)     (GHz)                   (mV)
=========  ========  ========  ============  ===========  ========  =======
tt         0.929     4.095     1.147         455 / 402    8.33      201
slow       0.875     4.430     1.135         503 / 397    8.67      225
fast       1.064     3.990     1.112         425 / 389    9.12      284
=========  ========  ========  ============  ===========  ========  =======

The lowest point at fast is the calibration's lowest current (150 uA), where
the ring swings 89 mV, so ``f_in_min_ghz`` there is the ring's figure, as
before.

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

- The ``cml2cmos`` cascodes and the isolated wells of ``cml_div4`` were first
  tried before the core's operating points had their cool-point guide. The
  model fit's ring run at fast then failed its operating point, and with the
  wells the core's first operating point at tt failed with every option. Both
  were set aside until the guide from the point with self-heating off came in.
  With it, the stress bench solved every point of the core at tt, slow and
  fast, and the model bench's fit at fast (``python3 model/bench.py --corner
  fast`` by hand, 261 CPU s for the fit) solved its ring and lag runs with the
  repaired chain.
- The static flip-flops first had pass gates of 0.5 um by 1 um, and their
  stored nodes overshot the rails by 0.13 V on every clock edge (1.335 V at
  tt). Smaller pass gates and twice the gate load on the stored nodes bring the
  worst device to 1.28 V.
- The converter's pull-up path has one mirror more than its pull-down path,
  which gave a duty cycle of 47 to 48 %. The pull-up copy is 1.25 times the
  pull-down copy.
