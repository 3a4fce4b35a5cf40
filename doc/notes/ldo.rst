LDO for the wider ring
======================

The ring, its bias and the band DAC now carry about five times their first
currents, so the VDDA load grows from about 6.5 mA to about 11 mA at 3.125 GHz
(tt) and about 15 mA on the top band. We resized the ``ldo`` for 15 mA and
kept its topology (supply note). A wider pass device has a proportionally
larger drain conductance and gate capacitance, so every element that sets the
rejection or a pole was scaled with the pass width, which keeps the pole and
zero frequencies and the ratio of decoupling admittance to drain conductance
where they were.

=========================  ===============  ===============  ==========
Element                    Before           Now              Ratio
=========================  ===============  ===============  ==========
pass device (Xmpass)       32 mm, m=320     74 mm, m=740     2.3
VDDA decoupling (Xcdec)    3 nF, m=3600     7 nF, m=8400     2.3
gate to pin (Xcgate)       200 pF           460 pF           2.3
zero capacitor (Xczero)    300 pF           690 pF           2.3
zero resistor (Xrzero)     5.2 kohm         2.25 kohm        1/2.3
bleed (Xrbleed)            0.3 mA           0.7 mA           2.3
start-up helper (Xmhelp)   6 um             14 um            2.3
=========================  ===============  ===============  ==========

The error amplifier and its mirror keep their currents. The mirror load runs at
the pass device's current density, which is unchanged at full load.

Results
-------

Schematic, ``ldo`` testbench, ``signoff sim signoff/pll.toml ldo --corner
tt,slow,fast``. The testbench load is now 15 mA (full) and 8 mA (light, about
the load on the lowest band), drawn by the same hv NMOS mirror. The
transient steps the load from 15 to 8 mA and back with 100 ns edges.

======================================  ======  ======  ======
Figure                                  tt      slow    fast
======================================  ======  ======  ======
dropout at 15 mA (mV)                   116.2   111.9   119.8
rejection at 20 MHz, 15 mA (dB)         30.1    27.4    32.0
rejection at 20 MHz, 8 mA (dB)          35.8    33.3    37.4
phase margin, 8 mA (deg)                91.2    93.8    86.9
phase margin, 15 mA (deg)               93.1    94.2    91.4
crossover, 15 mA (kHz)                  19      15      28
DC loop gain, 15 mA (dB)                25.6    23.4    28.9
quiescent current, bleed included (uA)  847     722     1003
start-up from the pin ramp (us)         30.4    34.1    25.1
dip, 8 to 15 mA in 100 ns (mV)          396     373     443
CPU (s)                                 3.5     3.7     3.2
======================================  ======  ======  ======

Every row holds with margin: dropout at most 150 mV, rejection at least 20 dB
and phase margin at least 45 degrees. The three corners were run again after
the loop filter was scaled and gave the same figures, since the testbench holds
the ``ldo`` alone on its mirror load. The rejection is within 0.3 dB of the
first LDO's at each corner, as the scaling intends.

Problems and open points
------------------------

- The crossover fell from 36 to 68 kHz to 15 to 28 kHz, because the gate
  capacitance grew with the pass width while the amplifier current did not.
  The phase margin is unaffected, but start-up from the pin ramp now takes 25
  to 34 us against 22 to 29 us, beyond the sequencer's 20 us wait at every
  corner, as it already was at tt and slow. Doubling the amplifier current
  would bring the crossover back, but we have not run it.
- The load step in the testbench is now 7 mA, so the dip is 373 to 443 mV. A
  band change moves the VDDA load by about 0.3 mA, so this step only exercises
  the loop.
- The scaled loop filter adds about 0.3 mA to the VDDA load at the lock (ring
  note, Power), which leaves about 10.8 mA at 3.125 GHz and tt. The top band at
  fast draws about 18 mA. A hand copy of the testbench with 18.5 mA of full
  load (``iref`` at 185 uA) gives 121.0 mV of dropout and 30.0 dB of rejection
  at 20 MHz at fast, and 113.0 mV and 25.3 dB at slow. Its loop-gain part sets
  its own loads and is not a figure at 18.5 mA.
