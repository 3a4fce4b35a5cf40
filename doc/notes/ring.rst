Ring oscillator and its bias
============================

Design
------

The ring is four npn13G2 pairs (Nx=9). Each load is a thick-oxide PMOS in
triode (84 um by 0.4 um) in parallel with a 2 kohm rppd resistor, and each
tail is a degenerated thin-oxide NMOS at 0.5 isum under a thin-oxide cascode.
The resistor carries most of the current at the low end of the band range, so
the load stays close to linear there, and the PMOS makes up the rest as isum
rises.

The ring, its bias and the summing node carry about five times the current of
the first ring at the same frequency (X of 5.2 at tt, defined by isum at
3.125 GHz), because the ring's noise falls as 1/(I Vswing). About 10 fF of
each node (3 fF of wire and 7 fF of pre-driver input or dummy) does not grow
with the devices, so the widths did not scale with the current. The HBTs went
from Nx=1 to Nx=9, the loads from 12 to 84 um and the tails and cascodes by
five, which puts isum at 3.125 GHz at 1.22 mA at tt.

The bias holds the drop across a replica load at the full tail current equal
to a swing reference 0.55 of one Vbe below vdda (about 415 mV at tt, against
0.39 of a Vbe and 300 mV before). The replica is one ring load, an npn13G2
(Nx=9) with its base at vdda, a cascode and a tail at 0.5 isum, so it is an
exact copy of one switched stage. The load resistance therefore scales as
1/isum and the frequency follows isum.

- Summing diode: 800 um with 112 ohm, 0.15 V of degeneration at 1.3 mA
  (195 uA V) and 0.3 V on the top band. The ring tails (0.5 isum at 0.15 V,
  97 uA V at 3.125 GHz), the replica tail and the amplifier tail are copies
  at the same density and the same drop. The drop was halved against the first
  ring's 0.3 V, because the top band now reaches 2.8 mA at slow and the
  degeneration at that current would leave no room for the DAC.
- Cascodes: the tail drains sit on the common emitters, which follow vdda. A
  cascode gate one Vgs above a drop equal to the tail degeneration, from a
  branch at isum/80, leaves 0.1 to 0.25 V across each tail. The emitters are
  lowest at -40 C, where the Vbe is largest, so the cascode bias device is
  sized for that end (0.12 to 0.2 V left on the cascode at slow, 2.7 mA).
- Swing reference: the divider tap is filtered by 2.6 Mohm (rhigh) and 10 pF
  (cap_cmim) returned to vdda, about 6 kHz. While settle is high a
  thick-oxide switch shorts the resistor, because its 26 us time constant
  exceeds the 20 us start-up wait.
- Amplifier: a thick-oxide NMOS pair (400 um, inputs near vdda - 0.4 V) at
  0.4 isum, thin-oxide PMOS diode loads and quarter mirrors whose drains
  thick-oxide cascodes hold near 1.1 V, and a long thick-oxide NMOS output
  mirror. The dominant pole is 3 pF from vload to vdda in series with 470 ohm,
  whose zero sits near the crossover at the top band.
- Pump bias: two NMOS sinks mirror the summing diode into the bias diodes of
  the pumps, so Icpi and Icpp follow the tail current.

Ports
-----

=========  ==========================================================
Port       Use
=========  ==========================================================
vdda       analog supply (1.56 to 1.77 V)
vss        ground
isum       summing node, DAC, gm stage and Kmir mirror currents in
vtail      tail gate line to the ring core
vload      load gate line to the ring core
icpi       integral pump bias, sinks 0.0090 isum
icpp       proportional pump bias, sinks 0.0053 isum
settle     1.2 V logic, high during the start-up wait, bypasses the
           swing reference filter
=========  ==========================================================

``settle`` is new, at the end of the port list. ``ring_core`` keeps its ports.

Results
-------

All figures are from the schematic with estimated wire loads, simulated by
``make bench DECK=benches/ring.spice CORNER=tt|slow|fast``. The testbench
loads o1 with the real ``cml_buf`` input and o3 with the real ``cml_div4``
input, attaches ``lf_prop`` to the summing node with its pre-bias drawn as
the DAC's copy (0.0083 of the DAC current), and loads icpi and icpp with the
pumps' PMOS bias diodes on VCP. isum is the current in the summing diode,
the DAC current plus the mirror's 4 Ipre, trimmed to the target in an
operating point before each run except the two lock points. The frequency is
taken over ten periods from 12 ns. The band points are five times the first
ring's (0.9, 1.5 and 2.65 mA against 180, 300 and 530 uA). The temperature
points keep the corner's process and supply, and the point at the corner's
own temperature repeats the 1.5 mA run.

========================================  =======  =======  =======
Figure                                         tt     slow     fast
========================================  =======  =======  =======
f at isum 0.9 mA (GHz)                      2.262    2.035     2.459
f at isum 1.5 mA (GHz)                      3.823    3.248     4.437
f at isum 2.65 mA (GHz)                     6.338    5.124     7.725
f at 1.5 mA, -40 C (GHz)                    4.132    3.841     4.437
f at 1.5 mA, 105 C (GHz)                    3.539    3.248     3.860
swing at 0.9 mA (mV pp)                       247      216       286
swing at 1.5 mA (mV pp)                       215      211       219
swing at 2.65 mA (mV pp)                      225      242       211
replica drop at 1.5 mA (mV)                   420      378       455
replica drop at 2.65 mA (mV)                  430      394       462
isum at 2.5 GHz (mA)                        0.988    1.118     0.914
K isum / f near 2.5 GHz                      1.07     0.92      1.18
isum at 3.125 GHz (mA)                      1.222    1.434     1.096
K isum / f near 3.125 GHz                    1.02     0.88      1.16
current factor X at 3.125 GHz                5.16     5.29      5.22
supply sensitivity (ppm/mV)                  27.3     28.2      22.0
ring core current at 2.65 mA (mA)            5.22     5.22      5.22
bias current at 2.65 mA (mA)                 2.70     2.58      2.73
icpi / isum at 0.9 mA                      0.0092   0.0088    0.0090
icpi / isum at 1.5 mA                      0.0089   0.0084    0.0088
icpp / isum at 0.9 mA                      0.0054   0.0049    0.0050
icpp / isum at 1.5 mA                      0.0053   0.0048    0.0050
replica noise at 1 MHz (nV/rtHz)              7.8     10.0       6.3
analysis CPU (s)                              264      246       266
========================================  =======  =======  =======

X is isum at 3.125 GHz over the first ring's (237, 271 and 210 uA at tt,
slow and fast, from the same testbench). K isum / f is the slope of ln f
against ln isum at the two lock points, from a quadratic through the runs at
2.5 GHz, 3.125 GHz and 1.5 mA. The supply sensitivity is the frequency change
for a 10 mV step of VDDA at 1.5 mA, with the buffer on the pin, and stays
within the 50 ppm/mV of the noise and supply budget. The pump copies at tt
come from a second run with the present sinks (225 s of CPU, every other
figure the same). The slow and fast columns come from sinks 3 and 8 % narrower,
and were not rerun. At 1.22 mA the present sinks give 11.0 and 6.6 uA at tt,
against 10.9 and 6.5 uA for the first ring at 3.125 GHz.

The divider testbench (``signoff sim signoff/pll.toml divider``), which drives
the whole divider chain from this ring at its own swing, gives:

=====================================  =======  =======  =======
Row                                         tt     slow     fast
=====================================  =======  =======  =======
divider_speed (GHz, at least 3.3)        4.095    4.430    3.990
divider_low (GHz, at most 1.0)           0.929    0.875    1.064
divider_swing_margin (at least 1.0)      1.144    1.140    1.097
divider_ring_load (fF, at most 15)        8.32     8.66     9.10
CPU (s)                                    183      232      274
=====================================  =======  =======  =======

divider_low is missed at fast only, against 1.14 to 1.44 GHz for the first
ring. At fast the ring swings 90 mV at 150 uA (1.065 GHz) and 47 mV at 100 uA
(0.905 GHz), under the 50 mV that the testbench asks of a working ring.

The ring core draws 5.2 mA at 2.65 mA of isum, against 1.0 to 1.15 mA for the
first ring at 530 uA. Each ring node still carries 3 fF of wire and 7 fF of
pre-driver input (or the equal dummy), 10 fF outside the ring against the
15 fF allowed.

Noise indicator
---------------

The ring's phase noise falls as 1/(I Vswing) at a fixed frequency. At 3.125 GHz,
from the same runs (swing and currents interpolated between the 0.9 and 1.5 mA
points):

==========================================  =======  =======  =======
Figure at 3.125 GHz                              tt     slow     fast
==========================================  =======  =======  =======
isum (mA)                                     1.222    1.434     1.096
swing (mV pp)                                   230      212       264
ring, bias and isum from VDDA (mW)              8.2      9.1       7.8
I Vswing over the first ring's                  5.5      5.7       6.0
==========================================  =======  =======  =======

The first ring's L(1 MHz) was about -77.6 dBc/Hz at tt (review of the corners,
C8). Scaled by I Vswing, the present ring gives about -85 dBc/Hz at tt. This is a
scaling of that figure, not a .noise run, and ``model/jitter.py`` holds the
full budget.

Power
-----

At 3.125 GHz and tt the ring core draws 2.40 mA, ``ring_bias`` 1.27 mA and the
summing node 1.22 mA (ring testbench, scaled to 1.22 mA), and the DAC's
quarter copy, dump and reference branches add about 0.44 mA. That is 5.3 mA
from VDDA against about 1.3 mA for the first ring and DAC, so VDDA carries
about 10.5 mA there instead of 6.5 mA. With the LDO's larger bleed (847 against
392 uA of quiescent current, LDO note) the pin draws about 4.5 mA more, about
8 mW, which puts the core near 27 mW at tt against the 18.7 mW of the last
ten-cycle run.

The scaled loop filter adds 0.37 mA of its own in ``lf_int`` (483 against 109 uA
at tt, lf_int testbench). The gm stage and the Kmir mirror now supply about
0.4 mA of isum at the lock (vc near 0.81 V, isum 1.245 mA, model bench at tt),
so the DAC carries about 0.31 mA less and its quarter copy about 0.08 mA less.
The pumps did not change. The net is about 0.29 mA, or 0.5 mW at the pin, so the
core stands near 27.5 mW at tt against the 45 mW row. This is an estimate from
the block testbenches, not a run of the ``cycles`` bench.

Loop gain
---------

The pump sinks set Icpi and Icpp as fixed fractions of isum. With the ring at
five times the current, the sinks were narrowed so that Icpi and Icpp keep the
first ring's absolute values at the same frequency (10.9 and 6.5 uA at
3.125 GHz, tt): 0.0090 and 0.0053 of isum, the first ring's 0.047 and 0.028
over X. The pumps keep those currents, and the loop filter carries X instead:
gmi and Kmir are 5.25 times their first values (loop filter note), so the loop
gain in Hz per volt of vc and in Hz per amp of pump current is the first
ring's. The model bench at tt gives 7.70 to 7.76 MHz of bandwidth and a zeta of
1.03 to 1.15, against 7.06 to 7.36 MHz and 1.06 to 1.14 for the first ring. K isum / f is now
0.88 to 1.07 at the lock points, against 0.81 to 0.90 before, so zeta and wn move
by up to 5 % with it.

Thin-oxide devices
------------------

For the wider ring we solved the operating point of bgr, idac, ``lf_prop``,
``ring_bias`` and ``ring_core`` at fast (VDDA 1.77 V, -40 C) at codes 0 and 31
(isum 0.31 and 0.63 V on the summing node, pump diodes on VDDA), by hand. The
worst thin-oxide voltage is 1.05 V (xncp drain to bulk, code 0) in
``ring_bias`` and 0.92 V (cascode gate to bulk) in ``ring_core``. The table
below holds the first ring's figures, with the pump diodes on VCP.

=======================================  ===========  ==================
Devices                                  Worst pair   Worst voltage (V)
=======================================  ===========  ==================
ring_core xc1 to xc4, xbd; ring_bias     gate-bulk    1.08 (530 uA)
xcr, xbd
ring_core xn1 to xn4, xbn; ring_bias     gate-bulk    0.86 (530 uA)
xnd, xnl, xnat, xbn
ring_bias xnr                            drain-bulk   0.96 (180 uA)
ring_bias xnci, xncp                     drain-bulk   1.0 on VDDA, about
                                                      1.1 with the pump
                                                      diodes on VCP
ring_bias xpa, xpb, xpc, xpd             gate-source  0.80 (530 uA)
=======================================  ===========  ==================

The amplifier's input pair, its output cascodes and output mirror, the
cascode bias PMOS and the settle switch are thick oxide, because they see
up to the full VDDA.

Problems met
------------

The wider ring (five times the current):

- Widths and current: the first sizing scaled the loads by seven, the HBTs by
  four and the tails by five and ran 5.29 GHz at 1.3 mA (tt, 8 ns ring run by
  hand), because the fixed 10 fF per node does not grow. Nx=9 and 84 um loads
  with the swing reference raised to 0.55 Vbe bring 3.125 GHz to 1.22 mA.
- A replica HBT of Nx=18 or more stopped the transient on the time step
  (NaN in the self-heating node). The replica is now one ring stage, an exact
  copy at 0.5 isum, which also saves one isum of current.
- The replica loop, with the amplifier scaled by five and 0.5 pF on vload, had
  6 to 40 degrees of phase margin (loop broken at the amplifier's replica
  input, ring core attached, 0.9 to 2.6 mA, all corners), and the DAC
  testbench, which has no ring core on vload, oscillated between 0.34 and
  0.55 V of vload. A 1000 um input pair put a pole at the replica node. With
  a 400 um pair and 3 pF plus 470 ohm on vload the margin is 65 to 100
  degrees at 29 to 154 MHz of crossover, with and without the ring core.
- With 0.3 V of degeneration at 1.5 mA the tails had only 0.08 to 0.1 V
  across them at 2.5 to 2.9 mA at slow and fell into triode, so the top band
  drifted -6 % (range testbench, slow, first sizing). The degeneration is now
  0.15 V at 1.3 mA, and the cascode bias device is 3.6 times the cascode
  density, which splits the room under the emitters at -40 C, where it is
  least.
- With 1.4 kohm parallel resistors the loads cut off at fast and -40 C below
  about 0.7 mA (vload at 1.72 V, replica out of regulation, hand run). At
  2 kohm they regulate down to 0.5 mA there.
- A ring run at 0.9 mA and slow has too few periods between 12 and 17 ns,
  so the testbench lost the low band point and, through it, both lock points.
  The runs below 1.25 mA now stop at 18.5 ns.
- The ring swings 211 to 286 mV, 0.46 to 0.63 of the replica drop, against
  0.70 to 0.79 for the first ring. The 84 um loads sit close to saturation
  near the bottom of the swing, and the node settles slowly there. At half
  the load width the swing rose from 212 to 263 mV (tt, -40 C, 1.8 mA, hand
  run), but the top band at slow then runs out of gate drive.

The first and second rings:

- The ring nodes swung 136 to 195 mV against the replica's 300 mV and f was
  f0 + K isum with K isum / f of 0.63 to 0.74. Wide thick-oxide loads (26 um)
  at a small gate drive made each node slow, and a triode load whose drop
  approaches its overdrive stops settling, since its incremental resistance
  rises. We cut the loads to 12 um, let the amplifier pull vload down to
  about 0.17 V through thick-oxide output devices, and put a 6.2 kohm rppd in
  parallel. K isum / f is now 0.81 to 0.90 at the lock points, and the swing
  is 0.70 to 0.79 of the replica drop. A four-stage ring with a soft pair
  does not reach the full drop, so the swing does not improve further with
  the load time constant.

- The first parallel resistor (4.5 kohm) held the load below the replica
  value at the fast corner below about 180 uA, so the PMOS cut off, the
  replica lost control and K isum / f fell to 0.1 near 130 uA. At 6.2 kohm the
  replica regulates down to about 150 uA at fast.

- The ring moved 91 ppm/mV. We measured three causes separately.

  - The tail drains follow VDDA through the common emitters. This moved the
    tail current by 90 ppm/mV, because thin-oxide NMOS with halo implants
    have only 70 to 100 kohm of output resistance, even at 4 um.
  - The amplifier's finite gain moved the replica drop by about 100 ppm/mV.
  - The frequency falls by 0.4 %/fF of capacitance on the common emitter,
    so the voltage dependence of the tail drain junction alone gave 40 to
    60 ppm/mV.

  The tails are cascoded with small (20 um) devices, the replica tail is
  cascoded under its HBT, the cascode bias PMOS are 2 um long, and the output
  mirror is a long thick-oxide pair. The figure is now 9 to 18 ppm/mV.

- A thick-oxide NMOS cascode under the replica needed 0.85 V of gate drive
  at 530 uA, which VDDA cannot provide at the slow corner. The replica now
  copies the ring stage exactly (HBT, thin-oxide cascode, tail), and the
  cascode gate comes from a separate 1/16 branch.

- With 1:1 mirrors and a 400 um input pair the amplifier reached 6.2 to
  6.5 nV per root hertz at 1 MHz, but the replica loop rang at the fast
  corner with 0.4 to 4 pF on vload and settled slowly at the slow corner with
  6 pF. We kept the quarter-mirror amplifier, whose loop settles within about
  40 ns at every corner. Its input noise is 10.5 to 17.7 nV per root hertz at
  1 MHz, above the few nV the noise budget assumes.

- The DAC trim leaves up to 0.1% of isum between runs. Read as a plain
  frequency ratio, the supply step then gave 45 to 51 ppm/mV in one set of
  runs and 9 to 18 in another. The testbench now refers the supply and
  temperature points to the current of the 300 uA run through the local
  slope.

- A frequency taken 12 ns after the operating point reads about 0.06% low,
  because the bias settles for another 20 ns once the ring runs. Both runs of
  the supply step share the error, so the sensitivity is not affected. An
  earlier run from 12 to 20 ns with a slower amplifier read the supply
  sensitivity two times too high for that reason.

- Because the load now sets the frequency, a step of isum reaches the
  frequency only through the replica loop. Averaged from 5 to 10 ns after a
  20 uA step at 300 uA, the frequency has made 80% of its change at tt, all
  of it at fast and half of it at slow, so at slow the oscillator gain has a
  pole near 10 MHz that the loop model must carry. This was measured with a
  step deck run by hand, not with the block testbench.

- With settle held for 10 us from a cold start at the slow corner, the
  filtered reference ends within 0.05 mV of the divider tap, and releasing
  settle moves it by 0.16 mV, which recovers through the filter. This was
  run by hand on ``ring_bias`` with capacitive gate loads, not in the block
  testbench. Settle released after 2 us left the reference 16 mV short, to
  recover over the 26 us time constant, so the sequencer must hold settle for
  most of the wait.

- The operating point of the full testbench failed at some currents. A
  10 Gohm shunt on every node (``.option rshunt``) makes it converge.

- ngspice reads the parameter name ln as the logarithm, so a sweep parameter
  called ln gave a formula error.

Open items
----------

- The ring's own frequency drift at fixed current depends on the current: at
  tt about -2 % over -40 to 105 C on the lowest band's current (0.8 mA)
  and -14 to -17 % at 1.5 to 1.8 mA (range ring runs, ring testbench and hand
  runs). A single PTAT share in ib0 then cannot null every band (bias note,
  Range).
  Neither the swing reference (0.45 against 0.55 Vbe) nor the HBT size
  (Nx=5 against 9) changes it. Half-width loads take it to -13 %, so loads
  that stay in triode over the whole swing are the next step.
- The replica amplifier's input noise is 7.8 to 10.0 nV per root hertz at
  1 MHz (tt, slow), against a few nV.
- The thin-oxide worst voltages at power-up and with the pump diodes on VCP
  have not been rerun on the wider ring.
- divider_low reads 1.064 GHz at fast against 1.0 GHz, because the ring stops
  swinging 50 mV below about 150 uA there.
- The ring testbench attaches ``lf_prop`` as it stood before the loop filter
  was scaled (Kmir of 4) and was not rerun with the scaled mirror. isum is
  trimmed to each target, so only the mirror's capacitance on the summing node
  differs.
- The model bench puts the random jitter at 16.2 ps at tt and 7.3 ps at slow,
  13.9 and 5.1 ps of it from the ring pairs (loop filter note). The tt figure
  is most likely an artefact of the impulse-sensitivity runs. Their kicks of
  0.1 fC were sized for the first ring's node charge, and on the wider ring
  the step that each kick leaves (0.1 to 0.5 ps) does not change sign with the
  kick, most likely because the ring's period still drifts through the run
  (0.042 ps rms from period to period at tt, 0.009 ps at slow). The extracted
  sensitivity is then 51 rad/pC rms at tt against 19 at slow. A copy of
  ``model/jitter.py`` with 0.5 fC kicks, run by hand on the parameters of a tt
  fit, gives 20 rad/pC rms and 6.74 ps in all (ring pairs 3.68 ps, loads 2.19
  ps, tails 2.09 ps, ring 4.78 ps, summing node 4.50 ps). The kick charge in
  the model belongs with the model and was not changed here. At slow the steps
  also keep one sign, so the 7.3 ps there may be high as well.

Replica loop
------------

The replica loop sets vload, and the ring's frequency follows isum only
through it, so its noise from about 1 to 78 MHz reaches the output almost as
the oscillator's own. Every noise source of the replica stage (load, resistor,
npn, cascode and tail) and of the amplifier moves all four ring stages
together, and the PLL's 3 MHz loop removes only the part below its bandwidth.

``benches/replica.py`` (``make replica CORNER=tt``) breaks the loop at the
amplifier's gate on the replica node and combines a voltage and a current
injection (Middlebrook's method), with isum from a source and the ring's gate
loads as 8 pF on vtail and 1.5 pF on vload. The band changes are isum steps in
10 ns on the lowest, middle and top bands, each settling time taken to 1 % of
the vload step. On the netlist it gives:

=============================  =======  =======  =======
Replica testbench              tt       slow     fast
=============================  =======  =======  =======
phase margin at 0.6 mA (deg)   58.7     58.9     68.1
phase margin at 0.9 mA (deg)   48.4     53.7     45.2
phase margin at 1.5 mA (deg)   43.2     54.8     35.3
phase margin at 2.65 mA (deg)  50.2     74.2     32.4
phase margin at 3.0 mA (deg)   57.5     82.1     33.6
crossover at 1.5 mA (MHz)      82.3     54.9     101.3
settling, 0.6 to 0.7 mA (ns)   34.3     39.1     42.3
settling, 1.2 to 1.4 mA (ns)   19.3     25.7     16.9
settling, 2.6 to 2.8 mA (ns)   16.3     22.5     16.7
=============================  =======  =======  =======

That is 32 to 59 degrees, against the 65 to 100 degrees of the earlier hand
runs with the ring core attached. A voltage injection alone reads 60 to 72
degrees at tt for this loop, because the amplifier's input capacitance is not
small beside the replica node's impedance near the crossover. The low margin
at fast on the upper bands is listed as ``replica_loop_margin``.

A quieter replica loop was designed and is not in the netlist:

- two replica copies in parallel (0.5 isum more), since the replica's noise is
  thermal and its power relative to the current falls as 1/I at a fixed drop;
- the replica's cascode generator at four times the ring core's current;
- half mirrors in place of quarter mirrors in the amplifier, an output NMOS
  mirror twice as wide, and 12 pF with 160 ohm in place of 3 pF with 470 ohm.

It gave 62 degrees or more at every band and corner on the same testbench,
band changes within 1.33 times the former settling, and vload within 2 mV of
the former. The jitter estimate (``model/jitter.py`` with the model's fit of
each corner) fell from 7.57, 7.30 and 7.68 ps to 6.97, 6.80 and 7.06 ps at tt,
slow and fast, the replica, amplifier and cascode groups together from 4.00,
3.66 and 4.15 ps to 2.74, 2.51 and 2.84 ps. The ripple bench on the ideal
mirror read 113, 173 and 108 ppm against 148, 198 and 139 ppm. The rest of the
replica group is the two loads (1.17 ps each at tt) and tail resistors (0.92 ps
each), all thermal, so only current lowers it: even with the amplifier and
cascode groups at 0.6 ps each, the replica group would need about nine copies
(4.5 isum) to reach the 1.4 ps the budget leaves.

With it in the core, the model fit at slow failed. The bias draws about
0.65 isum more (1.7 mA on the top band), VDDA then sags by 64 mV on the top
band in the search transient's 100 ns holds, and the pre-bias and mirror
currents that follow VDDA leave 1.05 % rms against the bit-weight fit's 1 %
(model bench by hand at slow). At fast, with the quieter lf_int and Kmir 13.3,
the bandwidth read 3.48 to 3.51 MHz. The regulator's response to the larger band steps has to be
settled before this design can go in.
