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
  300 ps. The NOR alone closes the loop now, and the strength of its series
  pull-up sets the width.
- At a 150 ps internal pulse the outputs did not reach full swing because the
  thick-oxide drivers loaded the dynamic node directly. The pulse node now goes
  through a small inverter and a fanout-of-three buffer. The complement takes
  one more inverter, so the true path gets an always-on pass gate of about the
  same delay, which keeps up and upb within about 15 ps of each other.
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
  of about +-25 ps at tt. The drivers are 8 um, and the buffer before them
  (10 um and 5 um) and the pass gate were scaled up with them.
- The net charge still rises about 1.6 times as steeply within +-30 ps as at
  large errors (about 22 fC/ns against 13.7 fC/ns for a 13.4 uA pump at tt).
  The lagging pulse is narrowed by the finite edge rate of the output chain, so
  the model takes the measured characteristic rather than a linear gain.
- In lock the up and dn pulses are about 260 ps wide at half of vcp at tt,
  longer than the 150 ps first planned, because the reset must hold until the
  8 um drivers have reached full swing.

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

Pump bias
---------

Both pumps take their bias from ``ring_bias`` (icpi and icpp, NMOS sinks that
copy the tail current). In the core the integral pump drives vc of ``lf_int``,
and the proportional pump runs with up and dn exchanged into the PMOS diode of
``lf_prop``, so each detector output carries one PMOS and one NMOS switch gate.

Figures
-------

Schematic. Matching is the largest difference of source and sink current over
out = 0.35 to 1.3 V, from ``benches/cp.spice`` (hand runs with
``benches/run.py``, bias pulled by a thin-oxide NMOS sink as in ``ring_bias``).
The phase margin of the matching loop comes from the impedance at the replica
node with the loop closed and with the sink gate held by 1 F (Blackman), at
out = 0.8 V.

=============================  ==========  ==========  ==========
Figure                         tt          slow        fast
=============================  ==========  ==========  ==========
matching at 7 uA               0.22%       0.21%       0.19%
matching at 13 uA              0.21%       0.28%       0.18%
matching at 24 uA              0.26%       0.98%       0.19%
matching at 30 uA              0.36%       1.74%       0.20%
matching loop gain at dc       46 to 48 dB 48 to 49 dB 46 to 48 dB
matching loop phase margin     57 to 61    61 to 64    52 to 56
crossover, 7 to 30 uA          14-30 MHz   10-21 MHz   20-41 MHz
=============================  ==========  ==========  ==========

At 30 uA and slow the sink cascode was first left in triode at out = 0.35 V
(2.2%). The triode device of the sink cascode bias is now shorter (1.5 um),
which lowers the sink drain to about 0.15 to 0.2 V. The source side is the next
limit: at out = 1.3 V the source, its cascode and a 6 um switch need about
0.4 V, and the slow rail leaves 0.39 V.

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

Schematic, the clean-clone CI run with Cp of ``lf_prop`` at 0.25 pF, nominal runs
(the ring gain, isum and CPU rows are from an earlier run of the bench with Cp at
0.49 pF, which the ring does not see):

=======================  ==========  ==========  ==========
Figure                   tt          slow        fast
=======================  ==========  ==========  ==========
static phase             0.18 ps     25.2 ps     6.0 ps
reference spur           -60.1 dBc   -50.0 dBc   -48.9 dBc
ring gain at isum        9.85 MHz/uA 6.87 MHz/uA 12.4 MHz/uA
isum at 3.125 GHz        255 uA      316 uA      224 uA
CPU time                 13.7 s      14.0 s      16.0 s
=======================  ==========  ==========  ==========

Ten fixed-seed mismatch samples at each corner (same CI run), all of which
converge (CPU row from the earlier run):

=======================  ==========  ==========  ==========
Figure                   tt          slow        fast
=======================  ==========  ==========  ==========
static phase, worst      19.0 ps     42.5 ps     24.5 ps
worst sample             7           9           7
static phase, range      0.3-19.0 ps 4.6-42.5 ps 2.1-24.5 ps
reference spur, worst    -54.6 dBc   -44.6 dBc   -46.7 dBc
CPU time per run         15-21 s     15-20 s     17-23 s
=======================  ==========  ==========  ==========

The CPU rows above are ngspice's analysis time, which is wall time. The decks
now print the process's user and system time, read from ``/proc`` at the end of
the run, and ``pfdcp_post.py`` reports that as ``cpu_s``.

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
current. Steps are at most 4 ps. With 10 ps steps the charges scatter by about
0.08 fC from one error to the next, which moves a slope over +-50 ps by up to
10%.

``benches/pfd_post.py`` fits the charge from -50 to +50 ps and divides it by
the mean of the slopes from 200 to 500 ps on each side. It prints that ratio
for each pump and the one farther from 1 as ``slope_ratio_worst``, which the
project row ``detector_slope`` holds within 0.95 to 1.05. A large-signal slope
of the wrong sign for either pump, a missing table or a garbled line fails the
script.

Schematic, the ``pfd`` bench (``signoff sim``) at each corner with the detector
and pumps in the netlist:

==============================  ===========  ===========  ===========
Slope within +-50 ps / large    tt           slow         fast
==============================  ===========  ===========  ===========
integral                        1.550        1.866        1.399
proportional                    1.596        1.820        1.447
integral near, large (fC/ns)    20.7, 13.3   24.2, 13.0   18.9, 13.5
CPU time                        191 s        193 s        192 s
==============================  ===========  ===========  ===========

The row misses at every corner and is listed in ``signoff/pending``.

Linear detector, not in the netlist
-----------------------------------

Waveforms at tt (hand runs of ``benches/pfd.spice`` with 2 ps steps) show two
causes of the steep slope near zero:

- The reset comes about 250 ps after the lagging edge, before the lagging
  chain and its pump have settled. A chain that had been on longer releases up
  to 12 ps later on the same reset, and the pumps' source and sink nodes relax
  over a few hundred ps after each edge, so the lagging pulse carries less
  charge per ps than the leading one.
- The thick-oxide drivers rise in about 100 ps and fall in about 130 ps, and
  the complement runs 23 to 30 ps behind the true output at 1.2 V. At the start
  of each pulse upb falls 40 ps after up rises, so both source switches are off
  together and the source node jumps by 120 mV.

A detector with two slow inverters after the NOR (pulses of 390 to 815 ps in
lock), drivers of 6 um (PMOS) and 9 um (NMOS) and a 1.5 and 3 um pass gate
brought the ratio to 1.054 to 1.085 at the three corners (``pfd`` bench).
With the longer overlap the dump buffer's offset mattered: its input pair had
its diode-side drain near 1.1 V and its feedback drain at dump, which held dump
12 mV above out and moved 0.24 fC a cycle into out. With both pair drains behind
cascodes whose gates follow dump, static phase was 6.6, 6.8 and 1.9 ps and the
worst of ten mismatch samples 46.2, 46.5 and 42.6 ps (``pfdcp`` bench), about
0.55 fC of offset charge at tt against the 0.5 fC the plan allows.

It is not in the netlist, because the cascoded dump buffer stops the operating
point of the model fit's search deck at fast. Gmin and source stepping fail with
every solver option (``rshunt`` 1e10 to 1e12, KLU, more iterations, a smaller
gmin), with cascodes of 8 um, with cascode gates on out, with a symmetric buffer
whose pair drains sit on two PMOS diodes, and with nodesets from the old
buffer's solution, while the old buffer converges (also with a 1 pF dump
capacitor and an added dummy device). The new detector with the old buffer
gives 24.6 ps of static phase and 66.5 ps for the worst mismatch sample at tt
(``pfdcp`` bench), over the 50 ps row. The next step is a dump buffer whose
operating point is found from scratch at fast in every deck of the core.

Pump bias lines
---------------

Each pump's bias enters at ``ibias``, the drain of its PMOS diode (``icpi`` or
``icpp`` in the core). The gate lines whose noise belongs in the pump's share
of the jitter budget are ``vbp`` (source gate), ``vpc`` (source cascode gate),
``vbn`` (sink gate, held by the diode ``xndio`` and the matching amplifier, so
its noise includes the amplifier's) and ``vnc`` (sink cascode gate), under
``xcpi`` for the integral pump and ``xcpp`` for the proportional pump.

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
xbinp       1.23     enabled, out = 0.35 V
xsnkc       1.23     disabled, out = 1.3 V
others      <= 0.9
==========  =======  ===========================================

The disabled cases exceed the thin-oxide rating and need a park level above
vss for the sink gate and the replica. In ``pfd`` the thin-oxide devices sit on
vlv (1.26 V at fast), and the dynamic nodes overshoot it by about 0.1 V.
