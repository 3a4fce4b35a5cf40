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
to peak over every corner and point of the testbench. The converter and the
TSPC divider are unchanged from the first loop.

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

The table gives the largest magnitude of each terminal difference, read
from the waveforms of start a at the fast corner (four points, after the
first 2 ns). The switch gates of ``cml_div4`` reach 1.47 V to the substrate
while the channel is on, when the oxide sees only Vgs (0.92 V). The dynamic
nodes of ``tspc_div45`` are pushed beyond the 1.26 V rail by the clock,
so several of its devices see 1.4 to 1.8 V. In ``cml2cmos`` the VDDA mirror
copies see up to 1.46 V drain to source and the output inverters 1.29 V.
These are above the 1.2 V rating of the thin oxide and are not yet
addressed.

========================  =====  =====  =====  =====
Device                      Vgs    Vgd    Vgb    Vds
========================  =====  =====  =====  =====
cml_div4 Xbias             0.40   0.00   0.40   0.40
cml_div4 Xref              0.40   0.79   0.40   1.18
cml_div4 Xpref             0.60   0.00   0.60   0.60
cml_div4 Xpcm              0.60   0.02   0.60   0.59
cml_div4 Xcm               0.70   0.00   1.19   0.70
cml_div4 Xcmlo             0.49   0.00   0.49   0.49
cml_div4 Xint              0.40   0.48   0.40   0.88
cml_div4 Xprt              0.40   0.48   0.40   0.87
cml_div4 Xm1st             0.92   0.57   1.39   0.49
cml_div4 Xm1sh             0.91   0.55   1.38   0.50
cml_div4 Xm1tail           0.40   0.11   0.40   0.50
cml_div4 Xs1st             0.91   0.55   1.38   0.50
cml_div4 Xs1sh             0.92   0.57   1.39   0.49
cml_div4 Xs1tail           0.40   0.11   0.40   0.50
cml_div4 Xm2st             0.88   0.54   1.39   0.55
cml_div4 Xm2sh             0.92   0.61   1.47   0.50
cml_div4 Xm2tail           0.40   0.19   0.40   0.59
cml_div4 Xs2st             0.92   0.61   1.47   0.50
cml_div4 Xs2sh             0.88   0.54   1.39   0.55
cml_div4 Xs2tail           0.40   0.19   0.40   0.59
cml2cmos Xbias             0.40   0.00   0.40   0.40
cml2cmos Xtail             0.40   0.54   0.40   0.94
cml2cmos Xpa               0.59   0.00   0.59   0.59
cml2cmos Xpb               0.59   0.00   0.59   0.59
cml2cmos Xpma              0.59   1.14   0.59   1.46
cml2cmos Xpmb              0.59   1.14   0.59   1.46
cml2cmos Xna               0.68   0.00   0.68   0.68
cml2cmos Xnb               0.67   0.00   0.67   0.67
cml2cmos Xnma              0.68   0.54   0.68   0.86
cml2cmos Xnmb              0.67   0.95   0.67   1.27
cml2cmos Xpup              0.70   0.00   0.70   0.70
cml2cmos Xpout             0.70   0.86   0.70   1.26
cml2cmos Xn1               1.27   1.26   1.27   1.29
cml2cmos Xp1               1.26   1.26   1.26   1.28
cml2cmos Xn2               1.29   1.29   1.29   1.29
cml2cmos Xp2               1.28   1.29   1.28   1.28
tspc_div45 Xseln           1.27   1.33   1.27   1.27
tspc_div45 Xselp           1.26   1.33   1.26   1.33
tspc_div45 Xf1pa           1.34   1.34   1.34   0.85
tspc_div45 Xf1pb           1.39   1.39   1.69   1.06
tspc_div45 Xf1pc           1.28   1.35   1.28   1.41
tspc_div45 Xf1na           1.40   1.40   1.40   1.39
tspc_div45 Xf1nb           1.45   1.42   1.45   1.39
tspc_div45 Xf1pp           1.28   1.40   1.28   1.43
tspc_div45 Xf1ne           1.09   1.47   1.39   1.48
tspc_div45 Xf1nc           1.29   1.29   1.29   1.05
tspc_div45 Xf1po           1.43   1.42   1.43   1.40
tspc_div45 Xf1no           1.29   1.44   1.29   1.47
tspc_div45 Xf1nd           1.37   1.36   1.37   0.88
tspc_div45 Xi1n            1.48   1.48   1.48   1.34
tspc_div45 Xi1p            1.40   1.48   1.40   1.32
tspc_div45 Xf2pa           1.32   1.32   1.32   0.88
tspc_div45 Xf2pc           1.28   1.41   1.28   1.53
tspc_div45 Xf2na           1.34   1.35   1.34   1.35
tspc_div45 Xf2pp           1.28   1.29   1.28   1.31
tspc_div45 Xf2ne           0.95   1.52   1.35   1.48
tspc_div45 Xf2nc           1.29   1.29   1.29   1.04
tspc_div45 Xf2po           1.31   1.37   1.31   1.34
tspc_div45 Xf2no           1.29   1.38   1.29   1.38
tspc_div45 Xf2nd           1.37   1.37   1.37   0.88
tspc_div45 Xi2n            1.40   1.39   1.40   1.31
tspc_div45 Xi2p            1.34   1.39   1.34   1.30
tspc_div45 Xf3pa           1.30   1.30   1.30   0.82
tspc_div45 Xf3pb           1.39   1.62   1.33   1.80
tspc_div45 Xf3pc           1.28   1.37   1.28   1.43
tspc_div45 Xf3na           1.31   1.38   1.31   1.38
tspc_div45 Xf3nb           1.27   1.37   1.27   1.38
tspc_div45 Xf3pp           1.28   1.41   1.28   1.45
tspc_div45 Xf3ne           1.08   1.48   1.38   1.48
tspc_div45 Xf3nc           1.29   1.29   1.29   1.04
tspc_div45 Xf3po           1.45   1.69   1.45   1.69
tspc_div45 Xf3no           1.29   1.37   1.29   1.43
tspc_div45 Xf3nd           1.39   1.38   1.39   0.87
tspc_div45 Xbn             1.31   1.31   1.31   1.31
tspc_div45 Xbp             1.30   1.31   1.30   1.30
========================  =====  =====  =====  =====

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

Thin-oxide repairs tried
------------------------

Two repairs of the devices above were tried on the divider bench and on the
core's operating point, and neither is in the netlist yet:

- ``cml2cmos`` with thick-oxide PMOS cascodes (gates at vss) between the VDDA
  copies and the NMOS diodes took the copy that the pair turns off from 1.40 V
  to 1.10 V running at fast, and the divider rows held (4.22 / 4.41 / 3.96 GHz,
  swing margin 1.136 / 1.144 / 1.101, 10.9 / 12.1 / 9.8 fF at tt / slow /
  fast). The model fit's ring run at fast, which holds the dividers, then
  failed its operating point, so the change waits until that deck solves it.
- ``cml_div4`` with its switch pairs in isolated p-wells tied to their tails took
  the worst switch from 1.455 V to 0.858 V and kept the rows met at fast, but
  the core's first operating point at tt failed with every option.

The TSPC divider's dynamic nodes are pushed 0.2 to 0.4 V past both rails by the
clock's charge injection, and 2 to 3 fF more on every node only brought the
worst device from 1.683 V to 1.620 V, so it needs static flip-flops. The
``stress`` bench (``doc/notes/stress.rst``) lists these devices.
