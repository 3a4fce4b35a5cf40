Ring oscillator and its bias
============================

The ring is four npn13G2 pairs with thick-oxide PMOS loads in triode and
degenerated NMOS tails at 0.44 isum. The bias holds the drop across a replica
load at the full tail current equal to a fraction of one Vbe, so the load
resistance scales as 1/isum and the frequency follows isum. We met the
following problems on the way.

- The first amplifier used thick-oxide PMOS diodes as its mirror loads. Their
  drop of about 0.9 V, on top of an input common mode of vdda - 0.3 V, put the
  input pair in triode and the loop never regulated (the replica dropped
  0.65 V instead of 300 mV). We use thin-oxide PMOS diodes and mirrors, and
  size the ring loads so that vload stays above 0.41 V, which keeps every
  thin-oxide device at or below about 1.3 V.

- A five-transistor amplifier cannot pull vload low enough, because its output
  cannot fall below the tail node of the input pair (about 0.9 V). The
  current-mirror amplifier with an NMOS mirror to the output reaches almost
  to ground.

- The thick-oxide loads are weak (about 150 uA per 10 um at a 0.3 V drop in
  the slow corner), so their capacitance dominates every ring node. With the
  tail equal to isum the ring ran near 5 GHz at isum 300 uA with a small,
  unsettled swing. We scale the tails to 0.44 isum, which gives 3.13 GHz at
  tt. The ring never settles to the full 300 mV, so the single-ended swing is
  about 160 mV peak to peak.

- The replica loop rang at about 120 MHz. The divider that makes vref has a
  source resistance of 40 kohm, and the input pair coupled the replica node
  into it through its gate capacitance. A capacitor from vref to vdda and a
  one-quarter output mirror, with 2.4 pF from vload to vdda, make the loop
  settle within 40 ns of a 60 uA isum step.

- Narrow, long NMOS diodes in the output mirror lifted dm and protected the
  thin-oxide PMOS, but at slow and 530 uA they needed 1.2 V of gate drive,
  pushed the output NMOS into triode and left the replica 34 mV off. The
  mirror uses 1 um by 3 um devices. The PMOS that feeds it still sees 1.35 V
  at fast and 180 uA.

- The frequency is less than proportional to isum (f(530)/f(180) is about
  2.1 instead of 2.9). The slope near 300 uA is about 7.3 MHz/uA rather than
  10 MHz/uA. The delay per stage fits a fixed part of 10 to 15 ps plus a part
  in 1/isum, and the load capacitance grows as vload falls. A fixed linear
  capacitance per node in place of part of the load capacitance would help at
  the cost of more current.

- The swing reference is 0.39 of one Vbe below vdda. It does not move with
  vdda, but it falls by about 0.2 %/K (270 mV at slow, 325 mV at fast), so
  the corner frequencies shift by -16 % and +20 %. The block has no current
  independent of isum from which to build a flat reference.

- The frequency rises by about 90 ppm/mV of vdda in steady state. Most of it
  comes from the output conductance of the replica tail, whose drain follows
  vdda. A cascode on the replica tail with a ground-referenced gate would
  remove most of it.

- With an ideal current source on isum, the operating point of the bias at
  fast did not converge (the isum node ran away and the HBT thermal model
  returned NaN). The testbench gives the source 1 Mohm of output resistance,
  as the real current sources have.

- ngspice reads the parameter name ln as the logarithm, so a sweep parameter
  called ln gave a formula error.
