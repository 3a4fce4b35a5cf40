Feedback divider design notes
=============================

* The first gate bias for the clock switches of ``cml_div4`` was a PMOS
  current source feeding a switch replica diode stacked on a tail replica
  that was itself a current source. Two current sources in series leave the
  middle node undefined, and the bias drifted up to 1.45 V at tt. Both
  replica devices are now diodes, which put the switch gates at about 1.2 V
  and the tails at about 0.4 V.

* The tail mirrors were first drawn as wide multi-finger devices copied from
  a single 1 um reference. Width effects and the different drain voltages
  made the tails 20 to 40 % stronger than the ratio (2.5 mA instead of
  1.9 mA for the block). Every mirror now uses the reference unit
  (2 um by 1 um) with a multiplier, and the block draws about 2.05 mA at tt.

* A stacked latch with the clock pair under the data pair does not fit on
  VDDA when cold, so the clock steers the latch tails through NMOS pairs.
  Driving those gates directly from a CML node at the VDDA level would push
  the shared tail node above the HBT emitters, so the clock is coupled
  through 30 to 40 fF MIM capacitors and the gates are rebiased through
  rhigh resistors. Note that the coupling needs about 8 ns to settle at the
  slow corner when cold, and the count is not right before then.

* The converter first had to cross from the VDDA input level to the VLV
  output without a gate on VLV ever seeing VDDA. The HBT pair therefore
  steers its current into PMOS diodes on VDDA, the copies go to NMOS diodes
  and a push-pull current mirror drives the VLV node. The wide PMOS diodes
  keep the collectors within about 0.5 V of VDDA, so the pair stays out of
  saturation.

* Without emitter degeneration the pre-driver loaded each ring node with
  9.7 fF at tt and 11 fF at the slow corner when cold, mostly the Miller
  multiplied collector-base capacitance. A 190 ohm rppd resistor in each
  emitter halves that, and the 0.3 V ring swing still switches the pair
  fully.

* The converter output fell about 20 ps ahead of its ideal edge because the
  pull-up path has one more mirror than the pull-down path, which gave a
  duty cycle of 47 to 48 %. The pull-up copy is now 1.25 times the
  pull-down copy.

* With the degenerated pre-driver, the transient operating point failed
  whenever the clock sources started at opposite levels (the HBT
  self-heating node went to NaN). The testbench sets ``rshunt`` to 10 GOhm,
  which adds well under 1 nA per node, and ``noopiter``, which was still
  needed at the slow corner. A deck that contains this divider may need the
  same options.

Divider in the closed loop
--------------------------

- Driven by the ring itself, whose nodes swing about 160 mV each rather than
  the 300 mV of the bench source, the second divide-by-2 stage passed its
  clock straight through, so the chain divided by 10 at N = 20 and the loop
  ran away. The first stage divided correctly, and its 300 mV output coupled
  through 30 fF onto the switch gates gave only about 0.25 V of gate swing with
  an offset, too little to steer the tails fully. The start-up state decided
  whether the stage recovered, and in one start of the loop bench it never did.
- The second stage now has 60 fF coupling capacitors and 400 mV loads. In the
  same start of the loop bench it divides by 4 from the first few
  nanoseconds, and the first stage, which sets the speed, is unchanged.
