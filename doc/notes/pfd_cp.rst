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
- The steep slope near zero is removed by a longer overlap, set by a delay line
  of its own after a quick AND (see Reset and overlap). The pulses are now
  0.54 to 1.12 ns wide in lock.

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
  gate at a low impedance so the matching loop has one dominant pole (now 1 pF
  on the replica node).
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
- The dump buffer's pair drains sit behind cascodes whose gates follow dump
  (Dump buffer offset below), and the sink cascode is half its first size, so
  sd settles sooner after a switch edge.
- The source, the sink, their replica copies and the bias devices on vbp and
  vbn are 2 um long at twice the width, for matching (mismatch offsets in
  Static phase error and spur).

Pump bias
---------

Both pumps take their bias from ``ring_bias`` (icpi and icpp, NMOS sinks that
copy the tail current). In the core the integral pump drives vc of ``lf_int``,
and the proportional pump runs with up and dn exchanged into the PMOS diode of
``lf_prop``, so each detector output carries one PMOS and one NMOS switch gate.

Figures
-------

Schematic, the pump as listed. Matching is the largest difference of source and sink current over
out = 0.35 to 1.3 V, from ``benches/cp.spice`` (hand runs with
``benches/run.py``, bias pulled by a thin-oxide NMOS sink as in ``ring_bias``).
The phase margin of the matching loop comes from the impedance at the replica
node with the loop closed and with the sink gate held by 1 F (Blackman), at
out = 0.8 V.

=============================  ============  ============  ============
Figure                         tt            slow          fast
=============================  ============  ============  ============
matching at 7 uA               0.34%         0.30%         0.31%
matching at 13 uA              0.27%         0.31%         0.23%
matching at 24 uA              0.26%         0.75%         0.19%
matching at 30 uA              0.31%         1.35%         0.20%
matching loop gain at dc       44 to 49 dB   46 to 51 dB   46 to 47 dB
matching loop phase margin     60 to 64      64 to 67      55 to 59
crossover, 7 to 30 uA          7-16 MHz      5-11 MHz      11-22 MHz
=============================  ============  ============  ============

At 30 uA and slow the sink cascode was first left in triode at out = 0.35 V
(2.2%). The triode device of the sink cascode bias is now shorter (1.5 um),
which lowers the sink drain to about 0.15 to 0.2 V. The source side is the next
limit: at out = 1.3 V the source, its cascode and a 6 um switch need about
0.4 V, and the slow rail leaves 0.39 V.

Static phase error and spur
---------------------------

``benches/pfdcp.spice`` loads its circuit twice. The first load holds two
rings, each on its own ``ring_bias`` copy, at isum = 1.05 and 1.5 mA, and times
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

Schematic, ``signoff sim`` of the ``pfdcp`` bench at each corner, nominal runs:

=======================  ============  ============  ============
Figure                   tt            slow          fast
=======================  ============  ============  ============
static phase             5.27 ps       4.32 ps       1.07 ps
reference spur           -48.6 dBc     -50.5 dBc     -46.2 dBc
ring gain at isum        2.53 MHz/uA   1.94 MHz/uA   3.28 MHz/uA
isum at 3.125 GHz        1241 uA       1459 uA       1116 uA
CPU time                 19.3 s        18.0 s        21.1 s
=======================  ============  ============  ============

Ten fixed-seed mismatch samples at each corner (same runs), all of which
converge. The offset charge is the worst sample's static phase times the slope
between -30 and +30 ps in its own run:

=======================  ============  ============  ============
Figure                   tt            slow          fast
=======================  ============  ============  ============
static phase, worst      28.7 ps       29.0 ps       31.4 ps
worst sample             2             2             2
static phase, range      5.1-28.7 ps   4.2-29.0 ps   0.9-31.4 ps
offset charge, worst     0.34 fC       0.39 fC       0.34 fC
reference spur, worst    -46.3 dBc     -48.5 dBc     -44.2 dBc
CPU time per run         18-21 s       17-20 s       19-22 s
=======================  ============  ============  ============

With the 0.6 um delay line and the first source and sink (1 um long), the worst
slow sample was 49.0 ps, and with the 0.5 um line 46.2 ps. With 2 um sources and
sinks and both cascodes halved it was 29.8, 31.5 and 33.1 ps at tt, slow and fast
(``signoff sim``, none of them kept). The earlier detector with its 260 ps pulses gave 19.0, 42.5 and 24.5 ps.

The CPU rows are the process's user and system time, read from ``/proc`` at the
end of the run, which ``pfdcp_post.py`` reports as ``cpu_s``.

A sample is drawn in the order in which the devices are loaded, so these are
not the same draws as those of the earlier single-load deck.

Bench history:

- The rings of the first load ran at 220 and 320 uA, the DAC stand-in started
  at 250 uA, and the pre-bias was 0.0525 of the band current returning four
  times. With the ring at five times the current these no longer bracket the
  lock point, so the rings now run at 1.05 and 1.5 mA (100 uA kick, mirrors
  200 um wide), and the pre-bias is 0.0084 of the band current returning 21
  times through ``lf_prop``, as in ``idac`` and the core.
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
1.0 V (proportional) and the pumps are biased by ``ring_bias`` at the summing
current of 3.125 GHz in the core (1.222, 1.434 and 1.096 mA at tt, slow and fast,
from the ring note), chosen by the corner's vlv. It prints one line per phase
error::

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

Schematic, the ``pfd`` bench (``signoff sim``) at each corner:

==============================  ==============  ==============  ==============
Slope within +-50 ps / large    tt              slow            fast
==============================  ==============  ==============  ==============
integral                        1.026           1.018           1.036
proportional                    1.029           1.022           1.039
integral near, large (fC/ns)    11.01, 10.73    12.47, 12.25    10.24, 9.89
lagging pulse in lock           0.77 ns         1.12 ns         0.54 ns
pump current, icpi / icpp       10.8 / 6.4 uA   12.2 / 7.4 uA   9.9 / 5.9 uA
CPU time                        172 s           203 s           163 s
==============================  ==============  ==============  ==============

Before, the bench biased ``ring_bias`` at isum = 300 uA. Since the ring runs
at five times the current, the pump sinks copy 0.0090 and 0.0053 of isum, so
that bias gave the pumps about 2.7 and 1.6 uA instead of their lock currents.
The detector then in the netlist gave 1.550 / 1.599 at tt with the bias
corrected.

Reset and overlap
-----------------

Each side evaluates its pulse node (rx or fx) on its own input edge. A small
inverter on each pulse node drives a NAND of two series stacks in swapped
order, and the inverter after the NAND starts the overlap delay: three
inverters of 0.5 and 0.3 um by 0.6 um and a sharp inverter that drives
``rst``. The reset disarms both sides and precharges rx and fx, so both
outputs fall together. The AND decides about 60 ps after the later pulse node
has fallen (tt), when both of its inputs are at full level, and the delay line
always sees one clean edge, whatever the error. The true and complement outputs
come from equal thick-oxide inverters (6 um PMOS, 9 um NMOS), and a pass gate of
1.5 and 3 um in the true path stands for the complement's extra inverter.

The lagging pulse in lock at half of vcp is 0.54 ns at fast, 0.77 ns at tt
and 1.12 ns at slow (``pfd`` bench below). Within 50 ps of zero error the
net charge still rises 2 to 4% faster than at large errors. The source and sink
nodes of each pump (su and sd) jump by 40 to 90 mV at each switch edge, because
both switches of a pair are briefly off while their gates cross, and they relax
over 250 to 300 ps through the switch that has turned on. A leading pulse that
is reset soon after its start therefore carries more charge per ps than one
reset later, and the proportional pump, at the lower current, relaxes slowest.
A longer overlap hides more of the tail but adds to the offset of a mismatch
sample, since the source and sink currents differ for the whole overlap.

We tried the following in turn. Each ratio is the slope within +-50 ps over the
large-signal slope (integral / proportional), from hand runs of
``benches/pfd.spice`` (schematic, 4 ps steps, pumps at the summing current of
3.125 GHz) unless marked as a ``signoff sim`` run:

================================================  ===============  ===============  ===============
Detector and pumps                                tt               slow             fast
================================================  ===============  ===============  ===============
reset NOR alone (the earlier netlist)             1.550 / 1.599
NOR and two slow inverters, cascoded buffer       1.065 / 1.078
NAND of rxb and fxb, three 0.5 um inverters       1.085 / 1.100
same, each switch pair from skewed local drivers  1.083 / 1.074
NAND of small inverters on rx and fx, 0.5 um      1.038 / 1.046    1.029 / 1.036    1.046 / 1.056
same with an RC line in place of the inverters                     1.016 / 1.021    1.034 / 1.030
0.5 um line, output drivers 12 and 18 um                                            1.054 / 1.074
0.5 um line, output drivers 3 and 4.5 um                                            1.051 / 1.094
0.5 um line, vcp held at the pin                                                    1.046 / 1.051
0.5 um line, pump cascodes halved                                                   1.039 / 1.051
0.6 um line, cascodes halved (``signoff sim``)    1.021 / 1.027    1.014 / 1.018    1.033 / 1.041
same, 2 um sources and sinks (``signoff sim``)    1.023 / 1.027    1.015 / 1.018    1.036 / 1.042
as listed (``signoff sim``)                       1.026 / 1.029    1.018 / 1.022    1.036 / 1.039
================================================  ===============  ===============  ===============

- The NOR after which two slow inverters held the reset grew by about 10 ps
  near zero error (next section), and its lagging pulse with it. Splitting the
  decision from the delay is the fix, but a NAND on rxb and fxb still grew by
  13.5 ps (43.3 ps from the later input at -200 ps, 56.8 ps at zero). rxb and
  fxb rise in 60 to 100 ps under the buffers they drive, and a series stack
  whose other input is still rising is slow. The small inverters on rx and fx
  give sharp edges, and the AND's delay now moves by about 4 ps, only within
  10 ps of zero.
- Skewed local inverters in the pump (fast fall and slow rise on the PMOS switch
  gates, the opposite on the NMOS gates) made each pair overlap at its edges.
  The source node then fell by 70 mV at each edge instead of rising by 40 mV
  and relaxed as slowly, and vcp carried 22 uA more. They were removed.
- An RC line (30 kohm of rppd, 20 fF) still stretched 1.8 times from fast to
  slow (pulses of 0.73 and 1.33 ns), against 2.1 times for the inverters, so it
  gave little more at fast than a longer inverter line while adding most at
  slow, where the mismatch offset is largest.
- Larger and smaller output drivers both made the slope steeper, and holding
  vcp at the pin moved it by only 0.005, so neither the driver edges nor the
  supply filter is the cause.
- Halving the source and sink cascodes (m = 3 and m = 2) cut the capacitance on
  su and sd, so they settle sooner. The matching at 24 and 30 uA at slow went
  from 0.98 and 1.74% to 0.83 and 1.48% (``benches/cp.spice``, hand runs). With
  the cascoded dump buffer, though, the model fit's search deck then found no
  operating point at tt (last section), so only the sink cascode stays halved.
  Of the two sizes tried whose search point converges at tt and fast (4 / 3 and
  6 / 2), 6 / 2 gave the better slope at fast (1.036 / 1.039 against 1.039 /
  1.043, hand runs).
- With the 0.6 um line the worst slow mismatch sample reached 49.0 ps (sample
  2, which gave 37.0 ps with the 0.5 um line). Doubling the width and length of
  the source, the sink, their copies and the bias devices on vbp and vbn
  brought it to 31.5 ps, and 29.0 ps as listed. The larger sink gate moved the matching loop's second
  pole down (48 to 51 degrees at slow), so the replica capacitor is now 1 pF.
  The matching at 24 and 30 uA at slow is then 1.00 and 1.82%, and 0.75 and
  1.35% with the source cascode at full size.

Earlier slow reset
~~~~~~~~~~~~~~~~~~

Waveforms at tt (hand runs of ``benches/pfd.spice`` with 2 ps steps, pumps at
the earlier 300 uA bias) showed two causes of the steep slope of the detector
with the NOR alone:

- The reset came about 250 ps after the lagging edge, before the lagging chain
  and its pump had settled. A chain that had been on longer released up to
  12 ps later on the same reset, and the pumps' source and sink nodes relax
  over a few hundred ps after each edge.
- The thick-oxide drivers rose in about 100 ps and fell in about 130 ps, and
  the complement ran 23 to 30 ps behind the true output. The drivers are now
  balanced (6 and 9 um) and the pass gate smaller (1.5 and 3 um), so up lags
  upb by 12 to 16 ps.

Two slow inverters after the NOR then gave 1.054 to 1.085 at the three corners.
That detector was held out of the netlist because the cascoded dump buffer, which
its longer overlap needs, stopped the operating point of the model fit's search
deck at fast (last section).

Reset delay near zero error
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With two slow inverters after the NOR, the lagging pulse still grew as the error
fell. Hand runs at tt with 1 ps steps (``benches/pfd.spice`` wiring, first reference
cycle after the operating point) time every node from the later input edge.
Only the reset gate's delay moves with the error. The evaluation, the precharge and
the output edges stay within 1 ps. The delay is from the later edge to the midpoint
of the gate's output:

===============================================  ========  ========  ========
Reset gate                                       -100 ps   -50 ps    0 ps
===============================================  ========  ========  ========
NOR, two 0.3 um series stacks                    118.8     118.7     128.3
NAND of rxb and fxb, three slow inverters        295.0     297.3     309.4
NOR pulled up by one 0.3/1 um PMOS, always on    363.1     364.5     388.6
same, pull-up enabled by either input            91.3      94.8      125.3
NOR, with dummy devices on rxb and fxb           131.2     126.0     134.5
quick NAND of rxb and fxb (first column -200)    145.1     147.1     157.7
quick NAND of small inverters (as listed, same)  103.1     102.0     105.8
===============================================  ========  ========  ========

The last two rows are later hand runs with the pumps at the summing current of
3.125 GHz, to the NAND's output.

With 1 um series stacks the lagging pulse in the ``pfd`` deck (hand run, tt) is
502.4 ps at -50 ps and 511.5 ps at zero error, so the 9 to 10 ps step stays. Since
the parallel pull-down alone shows it too, the order of a stack is not the cause. We
read it as the two input edges coupling into the slow output node together near zero
error, while far from zero the first one has long settled. The gate's own slowness
scales the step, so a weaker gate makes it worse. The dummy devices, driven by the
complements about 15 ps later, only move the step around.

The step made the up and dn width difference rise 1.04 times as fast within 10 ps
of zero as at large errors, about half of the excess slope. The other half is the
charge per ps of each pump edge. With the cascoded dump buffer the hand run of the
``pfd`` deck at tt gave 1.0625 (integral) and 1.0746 (proportional), 284 CPU s.

Dump buffer offset
~~~~~~~~~~~~~~~~~~

Dump minus out in mV, ``cp`` alone at 13 uA, enabled and idle, dc sweeps of out
(schematic, hand runs):

===============================================  ======  ======  ======
Buffer at tt                                     0.35 V  0.8 V   1.3 V
===============================================  ======  ======  ======
plain pair                                       24.2    11.9    -10.4
pair drains behind cascodes, gates on dump       2.3     0.9     -2.2
pair 8/2 um instead of 4/1 um                    19.8    9.7     -9.0
===============================================  ======  ======  ======

A longer pair hardly helps, so the offset follows the pair's drain voltages (the
diode side near 1.4 V, the feedback side at dump) more than its length. Thick-oxide
PMOS for the mirror diode and output (to bring the diode side down to about 0.9 V)
leave the output out of saturation above out = 0.6 to 0.9 V at every corner.

Operating point of the search deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model fit's search deck solves its operating point from the bandgap's own
start-up with the pumps disabled. Hand runs of that deck's operating point alone at
fast, sparse solver with ``rshunt`` = 1e12 (schematic):

===========================================================  ======================
Dump buffers (integral pump, proportional pump)              Result
===========================================================  ======================
plain, plain                                                 converges, 6 s
cascoded (gates on dump), cascoded                           fails, also with KLU
cascoded with gates on out, cascoded with gates on out       fails
pair 8/2 um, pair 8/2 um                                     fails
cascoded, plain                                              converges, 12 s
plain, cascoded                                              fails
plain, pair 8/2 um                                           fails
plain, cascoded with 150 kohm from dump to out               fails
cascoded both, every node of the plain circuit's point       converges, 1 s
cascoded both, only the pump nodes (or all others) given     fails
===========================================================  ======================

Each failing run takes 100 to 220 s before ngspice gives up. Every run, converging or
not, reports a NaN temperature in an HBT at the first iteration, and after a failure
every node is NaN. The proportional pump is the one that breaks: even a pair of
another size in its buffer, with no other change, stops the point, while the
integral pump takes the cascoded buffer. Its output is the diode of ``lf_prop``.

The fits now retry a failed deck from the same deck's point solved with the npns'
self-heating off, and the core's operating point does the same. That retry did not
rescue every pump. The search deck's operating point alone, taken from the ``model``
bench's own decks at tt and fast, first solver option (``rshunt`` = 1e12), stopped
after 30 s (a converging point takes 4 to 9 s), hand runs, schematic:

=================================================================  ==========  ==========
Pump (sources and sinks, cascodes source / sink, dump buffer)      tt          fast
=================================================================  ==========  ==========
first pump (1 um, 6 / 4, plain)                                    converges
1 um, 6 / 4, cascoded                                              converges
1 um, 3 / 2, cascoded                                              fails
2 um, 6 / 4, cascoded                                              converges   fails
2 um, 3 / 2, plain                                                 converges
2 um, 3 / 2, cascoded                                              fails       converges
2 um, 3 / 2, cascoded with 16 um buffer cascodes                   fails       fails
2 um, 4 / 3, cascoded                                              converges   converges
2 um, 3 / 4, cascoded                                              converges   fails
2 um, 6 / 2, cascoded (as listed)                                  converges   converges
=================================================================  ==========  ==========

With 2 um, 3 / 2 and the cascoded buffer the ``model`` bench (``signoff sim``,
MODEL_JOBS = 2) ran every fit at fast (543 CPU s, 49 s of it the search), but at tt
the search deck failed under every solver option and the point with self-heating off
failed too. The table shows no single cause. Each size change moves the solver onto
or off its path, so every pump change needs the search deck at tt and fast.

With the pump as listed, the ``model`` bench at fast (``signoff sim``, MODEL_JOBS =
2, schematic) solved the search deck at its first try and ran every fit (492 CPU s,
36 s of it the search). It printed ``bandwidth_mhz`` = 5.955, ``damping_min`` =
0.920 and ``damping_max`` = 1.058. The run was stopped in its later stages to free
the machine, so the bench did not finish. An earlier run with both cascodes halved
went on to the cold start, whose bias deck (``bgr`` and ``idac`` alone, no pump)
stopped on an HBT NaN at its first point. The loop figures will move again when the
pump copies in ``ring_bias`` are reset.

The model's detector gain is the slope of the net charge within +-30 ps over the
pump current read from a line through the pumps' held currents at two band codes.
In the fast run the slope is 10.06 fC/ns (9.77 from -300 to +300 ps, so the
detector is linear within 3%), but the line gives 5.49 uA at the detector run's
isum of 1.075 mA, where the ``pfd`` bench measures 9.9 uA at 1.096 mA. The printed
gains (1.832 integral, 1.215 proportional) therefore come mostly from that line.

The core's operating point at fast with the pumps on (``benches/core.py``, N = 20,
vc = 0.82 V, schematic, hand run) was
found at bands 8, 4 and 24. At each band the point with self-heating off failed under
the first solver option (KLU, ``rshunt`` = 1e12) and was found under the second (KLU,
``rshunt`` = 1e9), and the full point then converged at its first try from it, 73 CPU
s in all.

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
vss for the sink gate and the replica. The table is from the first pump and was
not rerun disabled. Enabled, at fast, 30 uA, out = 0.35 and 1.3 V, the same
deck on the first and the present pump gives (hand runs, schematic):

==========  ===========  ===========
Device      first pump   present
==========  ===========  ===========
xaout       1.55 V       1.58 V
xainn       1.37 V       1.37 V
xainp       1.30 V       1.30 V
xbcp        (none)       1.12 V
xsnkc       0.69 V       0.73 V
xbinp       0.81 V       0.49 V
==========  ===========  ===========

xaout is 34 mV worse, because the 2 um sink puts vbn 34 mV lower at 30 uA.
The buffer's cascodes take the drain voltage off its input pair. In ``pfd`` the thin-oxide devices sit on
vlv (1.26 V at fast), and the dynamic nodes overshoot it by about 0.1 V.
