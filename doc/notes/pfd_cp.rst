PFD and charge pump design notes
================================

Phase-frequency detector
------------------------

- We first shifted the pulse nodes to vcp with a cross-coupled latch of
  thick-oxide devices. With 1.2 V on the pull-down gates the latch took about
  400 ps from the ref edge to up, and the outputs were stretched by another
  300 ps on release. The thick-oxide PMOS threshold is about 0.75 V, above
  vcp - vlv (0.55 to 0.61 V over the corners), so a plain thick-oxide inverter
  on vcp driven at 1.2 V is already a level shifter with only leakage through
  its PMOS. The latch was removed.
- With two delay inverters after the reset NOR the reset pulse was about
  300 ps. The NOR alone closed the loop after that, with the strength of its
  series pull-up setting the width, until the linearity work below put two
  slow inverters back.
- At a 150 ps internal pulse the outputs did not reach full swing because the
  thick-oxide drivers loaded the dynamic node directly. The pulse node now goes
  through a small inverter and a fanout-of-three buffer. The complement takes
  one more inverter, so the true path gets an always-on pass gate. The pass
  gate is now sized against the output edges rather than the 1.2 V nodes (see
  the last bullets).
- Skewing the drivers (fast fall, slow rise for up and upb) made both PMOS
  steering switches overlap at each edge and cut the source-node bump in the
  pump from 140 mV to 40 mV. The weak pull-up left up below mid-rail in lock,
  so we went back to balanced drivers and accept the bump.
- The dn pull-down was 5 um instead of 4 um, which trimmed the integral pump's
  net charge in lock at the typical corner alone. The trim is removed and the
  four output drivers are equal again.
- The integral pump's net charge in lock moves with the corner, from about
  +0.4 fC per cycle at fast to -0.65 fC at slow (about +30 ps and -50 ps of
  phase at 13 uA). The source and sink nodes still bump by 100 to 200 mV at
  each edge, and the large source and sink devices put tens of fF on them, so
  this is the likely cause. A weak cross-coupled inverter pair that pulled the
  true and complement crossings together cut the spread by about 0.13 fC at
  each corner, but it narrowed the lagging pulse to 60 ps at fast and added
  6 uA on vlv, so it was not kept. With the source and sink cascoded (see
  the pump) the offset at zero net charge is 0.2 ps at tt, 25 ps at slow and
  6 ps at fast (fb lagging at slow, leading at fast).
- The lagging pulse was about 30 ps shorter than the pulse in lock (136 ps
  against 163 ps at tt), because the stacked NOR pull-up is slower when both
  inputs fall together, and the net charge rose about twice as steeply near zero
  error as at large errors. The pull-up is now two series stacks in parallel
  with the input order swapped, each device 0.3 um wide.
- With the wider pump switches (below) the 4 um output drivers no longer
  reached full swing within the reset pulse, and the detector had a dead zone
  of about +-25 ps at tt. The drivers became 8 um, and the buffer before them
  (10 um and 5 um) and the pass gate were scaled up with them (the drivers
  are now 6 um and 9 um, see below).
- The net charge still rose 1.45 to 1.87 times as steeply within +-50 ps as at
  large errors (see the detector characteristic below). Two causes were found
  in waveforms at tt (hand runs of ``benches/pfd.spice`` with 2 ps steps):

  - The reset came about 250 ps after the lagging edge, before the lagging
    chain and its pump had settled. A chain that had been on longer released
    up to 12 ps later on the same reset, and the source and sink nodes of the
    pumps relax with a time constant of a few hundred ps after each edge, so
    the lagging pulse carried less charge per ps than the leading one.
  - The thick-oxide drivers rose in about 100 ps (PMOS with the full vcp of
    gate drive) and fell in about 130 ps (NMOS with 1.2 V), and the
    complement ran 23 to 30 ps behind the true output at 1.2 V. At the start
    of each pulse upb fell 40 ps after up rose, so both source switches were
    off together and the source node jumped by 120 mV.

- Two slow inverters after the NOR now delay the reset, so every pulse is 390
  to 815 ps long in lock (fast to slow) and both chains and both pumps have
  settled before the reset. The end of the leading and the lagging pulse now
  agree within 1 ps at every error.
- The output NMOS is 9 um against a 6 um PMOS and the pass gate is 1.5 um and
  3 um, so up lags upb by 12 to 16 ps at both edges (tt). Larger drivers
  (8 and 12 um, 11 and 16 um) gave a steeper slope near zero at fast.
- Things tried that did not help, each in hand runs of ``benches/pfd.spice``
  at fast with 4 ps steps and nine errors: a 3 pF dump
  capacitor, 0.5 pF from each pump bias line to its rail, an ideal vcp, pass
  gates of 1 and 2.5 um, sink switches of 4 and 6 um, a keeper on each
  dynamic node, and a reset taken from a NAND of the buffered pulse nodes.
  The last two made the slope near zero 2 to 4% steeper.
- The remaining slope near zero is 5 to 9% above the large-signal slope at
  every corner, 0.5 to 0.8 fC/ns in both pumps although their currents differ
  (13 and 8 uA), so an edge charge that depends on the order of the up and dn
  edges is left. With the earlier 8 um and 12 um drivers the integral pump
  gave 1.07 at fast with both pumps and 1.04 with the proportional pump
  removed, so part of it comes from the second pump on the same detector
  lines. The pulse widths themselves differ by the error within 1 ps. A
  reset shorter by about 240 ps at slow (delay inverters of 0.3 um length)
  took the ratio there from 1.07 to 1.16, and one longer by 360 ps at fast
  (1 um length) left it at 1.07, so the pulse length is not the lever left.

Charge pump
-----------

- A thick-oxide input pair cannot cover out from 0.35 to 1.3 V on a 1.69 to
  1.87 V rail (the PMOS threshold alone is about 0.75 V). The matching
  amplifier and the dump buffer use thin-oxide NMOS pairs with thin-oxide PMOS
  diode loads. Their drains stay near 1.3 V, so no thin-oxide device sees more
  than about 1.3 V. The buffer's mirror output needs a thick-oxide cascode
  because the dump node goes down to 0.35 V.
- A sink gate driven only by the amplifier's mirrored current made the
  amplifier supply the whole sink bias, and the amplifier lost headroom at the
  top of the range. Three quarters of the sink current now comes from a fixed
  PMOS copy and the amplifier adds the last quarter, which also keeps the sink
  gate at a low impedance so the matching loop has one dominant pole (0.5 pF on
  the replica node).
- Steering switches of 1 um raised the source node to about 1.25 V at 24 uA.
  At the slow corner this pushed the PMOS source out of saturation and the up
  current fell to 19 uA. The switches are 2 um, and the source, replica and
  bias PMOS use twice the width they started with.
- At 24 uA, slow corner and out = 1.3 V the source ran out of headroom
  (22 uA, 5.8% mismatch), and the source and sink nodes bumped by 100 to
  200 mV at each edge with several hundred fF on them. The source and sink are
  now cascoded. Each cascode gate comes from a diode stacked on a triode device
  of the same gate, fed with a quarter of the pump current, which holds about
  0.15 to 0.25 V across the source and sink at every current and corner. The
  sink and its cascode are thin-oxide NMOS, whose gates stay below 0.9 V.
- The cascode left too little headroom for 2 um and 1 um switches at 30 uA and
  slow (4.1% and 8.3% at 24 and 30 uA). The up switches are 6 um and the dn
  switches 2 um, and the matching amplifier's loads are 8 um wide so that its
  pair stays saturated with out at 1.3 V. The fixed base of the sink gate is
  half the sink current and the amplifier's output mirror has a gain of two.
- With the tails biased from the switched gate line, disabling the pump left
  the thin-oxide pair drains near vcp with out as low as 0.35 V on the gates,
  about 1.4 V across the oxide at the fast corner. The tails now hang on
  ibias directly, so the amplifier and buffer stay biased while the pump is
  disabled (about 44 uA from vcp at 13 uA, the band DAC's own current
  included).
- With up or dn held static, the dump buffer sources or sinks the idle
  current, so the supply figure with a switch closed is higher than in lock.
- The dump buffer's input pair had its diode-side drain near 1.1 V and its
  feedback drain at dump, and the thin-oxide pair's drain-induced threshold
  shift held dump 12 mV above out at tt (operating point, pump alone). The
  sink switches sit in triode, so their node followed dump and each cycle
  moved 0.24 fC into out once the pulses were long enough to settle. Both
  pair drains now sit behind wide cascodes whose gates follow dump, which
  brings the offset to 0.9 mV at out = 0.8 V, 2.3 mV at 0.35 V and -2.4 mV
  at 1.3 V. The dump capacitor is 1 pF (it was 0.3 pF), which took about 3%
  off the slope near zero at tt.

Pump bias
---------

Both pumps take their bias from ``ring_bias`` (icpi and icpp, NMOS sinks that
copy the tail current). In the core the integral pump drives vc of ``lf_int``,
and the proportional pump runs with up and dn exchanged into the PMOS diode of
``lf_prop``, so each detector output carries one PMOS and one NMOS switch gate.

Each pump's bias enters at ``ibias``, the drain of its PMOS diode (``icpi`` or
``icpp`` in the core), and reaches the source through a pass switch. The gate
lines that set the pump currents, and whose noise belongs in the pump's share of
the jitter budget, are these (instance names as in the core, ``xcpi`` for the
integral pump and ``xcpp`` for the proportional pump):

==============================  ===================  ====================================
Line                            Node                 Devices it drives
==============================  ===================  ====================================
source gate                     ``xcpi.vbp``         source, replica source, sink base,
                                                     sink cascode bias
source gate, diode side         ``xcpi.ibias``       tail reference of the amplifiers
source cascode gate             ``xcpi.vpc``         source cascode and its replica
sink gate                       ``xcpi.vbn``         sink, replica sink, source cascode
                                                     bias
sink cascode gate               ``xcpi.vnc``         sink cascode and its replica
==============================  ===================  ====================================

The proportional pump has the same nodes under ``xcpp``. The sink gate is held
by the diode ``xndio`` and the matching amplifier together, so its noise
includes the amplifier's.

Scaling the pumps
-----------------

The pump currents are to grow about five times with the ring. Every device of
``cp`` that carries a part of the pump current (bias diode, source, sink, their
cascodes, replicas, cascode bias devices, the amplifier and buffer tails) scales
by its ``m`` together with ``ibias``, which keeps every current density and so
every node voltage. Points that need care:

- The steering switches scale by five as well, so each detector output drives
  five times the gate load. The thick-oxide drivers and the buffer before them
  must grow with it, and the pass gate is then sized again against the output
  edges, since the alignment of up and upb is set by sizes, not by topology.
- The reset delay must still exceed the settling of the wider chain.
- The dump capacitor (1 pF) and the replica capacitor (0.5 pF) scale by five
  to keep the dump node's excursion and the matching loop's pole where they
  are. The dump buffer's own devices scale by ``m`` with the tail.
- The pumps draw about 44 uA each from vcp today, which would become about
  0.45 mA in all. Through the 100 ohm vcp filter that is 45 mV of extra drop,
  against a source side that already has only 0.39 V at slow and out = 1.3 V,
  so the filter resistor must fall in proportion.
- Edge charges scale with the switches, so the static phase error in ps stays
  the same while the charge in fC grows five times.

Figures
-------

Schematic. Matching is the largest difference of source and sink current over
out = 0.35 to 1.3 V, from ``benches/cp.spice`` (hand runs with
``benches/run.py``, bias pulled by a thin-oxide NMOS sink as in ``ring_bias``).
The phase margin of the matching loop comes from the impedance at the replica
node with the loop closed and with the sink gate held by 1 F (Blackman), at
out = 0.8 V.

=============================  ============  ============  ============
Figure                         tt            slow          fast
=============================  ============  ============  ============
matching at 7 uA               0.22%         0.21%         0.19%
matching at 13 uA              0.21%         0.28%         0.18%
matching at 24 uA              0.26%         0.98%         0.19%
matching at 30 uA              0.36%         1.74%         0.20%
matching loop gain at dc       46 to 48 dB   48 to 49 dB   46 to 48 dB
matching loop phase margin     57 to 61      61 to 64      52 to 56
crossover, 7 to 30 uA          14-30 MHz     10-21 MHz     20-41 MHz
=============================  ============  ============  ============

At 30 uA and slow the sink cascode was first left in triode at out = 0.35 V
(2.2%). The triode device of the sink cascode bias is now shorter (1.5 um),
which lowers the sink drain to about 0.15 to 0.2 V. The source side is the next
limit: at out = 1.3 V the source, its cascode and a 6 um switch need about
0.4 V, and the slow rail leaves 0.39 V.

These figures are from the pump before the dump buffer's cascodes and 1 pF
capacitor were added and were not run again. The matching is measured with the
switches static, where the dump buffer carries no current.

Static phase error and spur
---------------------------

``benches/pfdcp.spice`` loads its circuit twice. The first load holds two
rings, each on its own ``ring_bias`` copy, at isum = 220 and 320 uA, and times
six periods of each from 1 ns after the kick. This gives the ring gain and the
summing current of 3.125 GHz. The second load holds the detector, both pumps,
the pump bias and the loop filter. A short run at the target current sets the
band current so that isum reaches it with vc at 0.8 V. One transient of five
reference cycles then finds the offset at zero net integral charge:

- cycles 1 and 2 at -30 ps, cycle 3 at +30 ps, cycles 4 and 5 at the secant
  zero of cycles 2 and 3, the offset being changed in quiet time between cycles
  (``stop`` and ``resume``);
- the static phase error is the zero between cycle 5 and whichever of cycles 2
  and 3 brackets it;
- where neither brackets it, cycles 6 and 7 take one more secant step and the
  zero of cycles 5 and 7 is used.

The charge is read from a current-controlled meter on a 1 fF capacitor (1 V
per fC) at the cycle boundaries. The spur is the fundamental of the control
current over the last cycle, with its mean taken off first.

Schematic, the ``pfdcp`` bench (``signoff sim``) at each corner with the
detector and pumps of this note, nominal runs. The first-detector row is the
clean-clone CI run before the reset delay and the dump buffer change:

==========================  ============  ============  ============
Figure                      tt            slow          fast
==========================  ============  ============  ============
static phase, first         0.18 ps       25.2 ps       6.0 ps
static phase                6.58 ps       6.80 ps       1.93 ps
offset charge Q0            0.087 fC      0.095 fC      0.042 fC
reference spur              -52.5 dBc     -57.6 dBc     -47.0 dBc
ring gain at isum           9.85 MHz/uA   6.87 MHz/uA   12.4 MHz/uA
isum at 3.125 GHz           255 uA        316 uA        224 uA
CPU time                    25.3 s        20.6 s        27.3 s
==========================  ============  ============  ============

Q0 is the integral pump's net charge at zero error from the ``pfd`` bench. The
static phase error now follows from it at the linear slope, where the first
detector divided its Q0 by a slope 1.5 to 1.9 times steeper.

Ten fixed-seed mismatch samples at each corner (same runs), all of which
converge:

==========================  ============  ============  ============
Figure                      tt            slow          fast
==========================  ============  ============  ============
static phase, worst, first  19.0 ps       42.5 ps       24.5 ps
static phase, worst         46.2 ps       46.5 ps       42.6 ps
worst sample                4             4             5
static phase, range         0.6-46.2 ps   2.7-46.5 ps   1.6-42.6 ps
reference spur, worst       -48.8 dBc     -52.4 dBc     -44.4 dBc
CPU time per run            18.6-24.0 s   18.5-32.3 s   24.8-34.7 s
==========================  ============  ============  ============

At tt, sample 4 leaves +0.17 fC at -30 ps and +0.92 fC at +30 ps, which puts
its zero at -43.8 ps, about 0.55 fC of offset charge, above the 0.5 fC that the
plan holds with mismatch. The share of that sample's offset that comes from
the longer overlap (current mismatch times 390 to 815 ps) against the
detector's own timing mismatch has not been separated yet. The CPU figures
are the user and system time of the ngspice process, read from ``/proc`` at
the end of the run. The earlier figures were ngspice's analysis time, which is
wall time.

A sample is drawn in the order in which the devices are loaded, so these are
not the same draws as those of the earlier single-load deck.

Bench history:

- In the earlier deck the operating point did not converge on 4 of the 30
  samples (tt sample 9, fast samples 1, 6 and 9). ngspice starts from zero, so
  the replica HBT of ``ring_bias`` has its base at vdda and its collector at
  0 V. The self-heating node of its model runs away in the first Newton steps
  (the model reports a NaN temperature), and gmin and source stepping fail.
  Where ngspice then fell back to its transient operating point it dropped the
  initial conditions, and vc came up at 1.86 V with the detector's pulse nodes
  at mid-rail. Holding the thermal nodes of the HBTs in each ``ring_bias`` at
  ambient with ``.nodeset`` until the first solution fixed every sample. The
  detector's precharged nodes, vcp and vc keep their ``.ic``. The same
  ``.nodeset`` is in ``benches/pfd.spice``.
- The earlier deck took 57 to 114 CPU s a run. The rings, though idle,
  doubled the time of each step of the charge runs, and the detector did the
  same to the ring runs. Loading them separately, one transient for the
  offsets and a 40 ps step limit between edges brought a run to 14 to 24 s.
- With a 10 ps step limit and the charge integrated from the saved points, the
  earlier deck's zero at fast was 6.79 ps, against 6.07 ps with 2 ps steps.
  The present deck gives 6.01 ps (40 ps limit, ``trtol`` = 1), and 5.79 ps with
  2 ps steps.
- The earlier deck took the spur from the second cycle after the operating
  point, before the ripple had settled. At tt with the offset held, the spur
  of successive cycles is -62.3, -63.4, -63.9, -64.2 and -64.4 dBc, so the
  earlier -62.5 dBc was about 2 dB high. At slow and fast the two decks agree
  within 0.5 dB.
- A swapped pair in a pump's matching amplifier
  (``tests/faults/cp_swapped_amplifier.patch``) latches the replica at about
  1.73 V, near vcp, in both pumps. The sink then runs at its fixed half, and
  the deck gives 325 ps at tt, 108 ps at slow and 361 ps at fast (7 cycles,
  the zero not bracketed, so the figure is a secant estimate).

Detector characteristic
-----------------------

``benches/pfd.spice`` (the ``pfd`` bench, run at every corner) drives the
detector and both pumps, wired as in the core, from a reference and a feedback
edge that differ by a fixed error. The outputs are held at 0.8 V (integral) and
1.0 V (proportional) and the pumps are biased by ``ring_bias`` at
isum = 300 uA. It prints one line per phase error::

    pfd_point ERROR_PS QINT_FC QPROP_FC UP_PS DN_PS IVCP_UA

ERROR_PS is the fb edge minus the ref edge, at 0, +-10, +-20, +-30, +-50,
+-200 and +-500 ps. QINT_FC and QPROP_FC are the net charge per reference cycle
into each output over the second cycle, positive when sourced. UP_PS and DN_PS
are the output pulse widths at half of vcp, and IVCP_UA is the mean pin
current. ``icpi_ua`` and ``icpp_ua`` give the static currents. Steps are at
most 4 ps. With 10 ps steps the charges scatter by about 0.08 fC from one error
to the next, which moves a slope over +-50 ps by up to 10%.

``benches/pfd_post.py`` fits the charge from -50 to +50 ps and divides it by
the mean of the slopes from 200 to 500 ps on each side. It prints that ratio
for each pump and the one farther from 1 as ``slope_ratio_worst``, which the
project row ``detector_slope`` holds within 0.95 to 1.05. A large-signal slope
of the wrong sign for either pump, a missing table or a garbled line fails the
script.

Schematic, the ``pfd`` bench (``signoff sim``) at each corner:

==============================  ===========  ===========  ===========
Slope within +-50 ps / large    tt           slow         fast
==============================  ===========  ===========  ===========
integral, first detector        1.55         1.87         1.45
proportional, first detector    1.59         1.83         1.57
integral                        1.063        1.066        1.054
proportional                    1.075        1.073        1.085
integral near, large (fC/ns)    13.8, 13.0   13.0, 12.2   14.1, 13.4
pulse in lock                   559 ps       814 ps       390 ps
CPU time                        246 s        241 s        242 s
==============================  ===========  ===========  ===========

The first-detector rows come from the earlier bench with 10 ps steps and 23
errors, so their scatter is several percent. The bench costs about 4 CPU
minutes a corner. Typical corner, a subset of the
table:

========  ========  =========  ======  ======
Error ps  QINT fC   QPROP fC   UP ps   DN ps
========  ========  =========  ======  ======
-500      -6.490    4.011      549     1050
-200      -2.579    1.646      549     749
-50       -0.596    0.438      549     600
-20       -0.194    0.189      551     572
0         0.087     0.017      559     559
20        0.367     -0.155     572     551
50        0.774     -0.405     600     549
200       2.763     -1.627     749     549
500       6.645     -3.998     1050    549
========  ========  =========  ======  ======

Thin-oxide devices
------------------

Worst of the gate-source, drain-source and gate-drain voltages in ``cp`` at the
fast corner, 30 uA, out = 0.35 and 1.3 V, enabled and disabled (operating
points, schematic):

==========  =======  ===========================================
Device      Volts    Case
==========  =======  ===========================================
xaout       1.88     disabled, sink gate parked at vss
xainp       1.75     disabled, replica parked at vss
xpcs        1.47     disabled
xainn       1.39     enabled, out = 0.35 V
xsnkc       1.23     disabled, out = 1.3 V
xbcp        1.16     enabled, out = 0.35 V, 13.5 uA
others      <= 0.9
==========  =======  ===========================================

The dump buffer's cascodes take the drop that its input pair had: at out =
0.35 V the input pair now keeps 0.13 V across it and ``xbcp`` 1.16 V, where
``xbinp`` had 1.23 V (operating point of the pump alone at fast, 13.5 uA from
``ring_bias``, out = 0.35 and 1.3 V). The other rows are from the earlier pump
and were not run again.

The disabled cases exceed the thin-oxide rating and need a park level above
vss for the sink gate and the replica. In ``pfd`` the thin-oxide devices sit on
vlv (1.26 V at fast), and the dynamic nodes overshoot it by about 0.1 V.
