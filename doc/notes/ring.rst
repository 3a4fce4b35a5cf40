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
icpi       integral pump bias, sinks 0.0091 isum
icpp       proportional pump bias, sinks 0.0054 isum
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
the DAC's copy (0.0525 of the DAC current), and loads icpi and icpp with the
pumps' PMOS bias diodes on VCP. isum is the current in the summing diode,
the DAC current plus the mirror's 4 Ipre, trimmed to the target in an
operating point before each run except the two lock points. The frequency is
taken over ten periods from 12 ns. The temperature points keep the corner's
process and supply, and the point at the corner's own temperature repeats
the 300 uA run.

========================================  =======  =======  =======
Figure                                         tt     slow     fast
========================================  =======  =======  =======
f at isum 180 uA (GHz)                      2.447    2.197    2.725
f at isum 300 uA (GHz)                      3.812    3.353    4.322
f at isum 530 uA (GHz)                      5.804    4.603    6.949
f at 300 uA, -40 C (GHz)                    4.006    3.717    4.322
f at 300 uA, 105 C (GHz)                    3.642    3.353    3.961
swing at 180 uA (mV pp)                       218      188      249
swing at 300 uA (mV pp)                       215      197      228
swing at 530 uA (mV pp)                       246      237      239
replica drop at 300 uA (mV)                   302      272      327
replica drop at 530 uA (mV)                   310      299      332
isum at 2.5 GHz (uA)                          186      206      167
K isum / f near 2.5 GHz                      0.90     0.84     0.87
isum at 3.125 GHz (uA)                        237      271      210
K isum / f near 3.125 GHz                    0.87     0.81     0.89
supply sensitivity (ppm/mV)                  12.7     18.4      8.7
ring core current at 530 uA (mA)             1.12     1.00     1.15
bias current at 530 uA (mA)                  1.16     1.03     1.19
icpi / isum at 300 uA                      0.0457   0.0449   0.0467
icpp / isum at 300 uA                      0.0276   0.0271   0.0282
replica noise at 1 MHz (nV/rtHz)             13.5     17.7     10.5
analysis CPU (s)                              145      126      140
========================================  =======  =======  =======

K isum / f is the slope of ln f against ln isum at the two lock points, from
a quadratic through the runs at 2.5 GHz, 3.125 GHz and 300 uA. The bench
finds the currents for the lock points from the band points, so they land
within 3% of the named frequency. The supply sensitivity is the frequency
change for a 10 mV step of VDDA at 300 uA, with the buffer on the pin. The
supply and temperature points are referred to the current of the 300 uA run
through the local slope.

The ring core draws 1.0 to 1.15 mA at the top band, well inside 3 mA. Each
ring node carries 3 fF of wire and 7 fF of pre-driver input (or the equal
dummy), 10 fF outside the ring against the 15 fF allowed.

Loop gain
---------

The pump sinks set Icpi and Icpp as fixed fractions of isum, so K_ICO Icp / N
becomes (K isum / f) times that fraction times fref. We size them for the
loop's start values (zeta 1.07, -3 dB bandwidth 3.0 MHz, Kmir = 4) with gmi =
102 uS and Cint = 12.5 pF from the ``lf_int`` testbench at tt, and K isum / f
of 0.885 (the mean of the two lock points at tt). Cint has since gone to 10.5 pF
with a faster ripple pole, for the damping at slow (loop filter note):

- a_i = 0.0414, so Icpi = 0.047 isum
- a_p = 0.0249, so Icpp = 0.028 isum

The testbench measures 0.047 and 0.028 at 180 uA and 0.046 and 0.028 at
300 uA (tt). With the ratios at the lock points the loop has zeta 1.07 and
3.04 MHz at 2.5 GHz (K isum / f 0.90) and zeta 1.05 and 2.93 MHz at
3.125 GHz (0.87), both at tt. zeta and wn move with the square root of
K isum / f, so the slow corner (0.81 to 0.84) lowers them by about 3%.

Thin-oxide devices
------------------

Every thin-oxide device stays within about 1.1 V between any two terminals at
the fast corner (VDDA 1.77 V, -40 C). The worst values come from operating
points at isum 180, 300 and 530 uA.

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

- Replica amplifier noise: 10.5 to 17.7 nV per root hertz at 1 MHz against a
  few nV.
- At the slow corner and 530 uA the replica drop is 299 mV against a
  reference near 275 mV, because the loads run out of gate drive with vload
  near 0.17 V. The top band there runs about 5% slow.
- The fast corner (-40 C) runs 2.72 GHz at 180 uA, so the band DAC must reach
  below 180 uA there for the lowest band. The replica regulates down to about
  150 uA at fast.
- Each ring tail carries 0.5 isum at 0.3 V, 45 uA V at 300 uA, against the
  90 uA V per device of the noise budget. The summing diode (90 uA V) and the
  replica tail (135 uA V) meet it. More degeneration on the tails leaves no
  headroom for the cascode at 530 uA at the slow corner.
- The frequency at fixed current moves +5.0% at -40 C and -4.5% at 105 C at
  tt, about -0.065 %/K, half of the first ring's -0.14 %/K.
