Loop bring-up
=============

These notes record the bring-up of the first closed loop on transistors. Its
testbench could run any set of blocks as behavioural stand-ins (the ``--stand-in``
option of the first loop bench). The option and the stand-ins were removed when the
loop became the settling run and the ten transistor cycles (``doc/notes/loop.rst``). Every stand-in has the name and
port order of its transistor block and the same levels and current directions
at its ports, so the blocks can be swapped in one at a time.

All-stand-in loop
-----------------

- The first run had a feedback edge 0.16 ns after the start, because the
  divider models began with their count one edge short of a rising output. The
  bench places the reference 400 ps ahead of the first feedback edge, so the
  reference start came out negative and its first edge was lost. The detector
  then held dn for a whole reference cycle, the loop slipped a cycle and
  ``lock_phase_ps`` read 141 ps. We start both dividers low (initial count 3 of
  the divider models) so that the first feedback edge comes about 3 ns after
  the start, after which the step begins at +400 ps as intended. A transistor
  divider that powers up with its output high will hit the same trap.
- The phase offsets come in steps of about 6 ps. The digital models of the
  dividers and the detector change state at the next analog time point after a
  threshold crossing, and the bench limits the step to 6 ps. This sets the
  floor of the lock figure to a few picoseconds with stand-ins.
- The response to the 400 ps step undershoots to about -50 ps and then creeps
  back with a time constant near 200 ns. This follows from the pump currents
  and gains of the plan (zeta about 1.07, loop zero near 0.54 MHz) and is not a
  stand-in artefact, so the step settles within 50 ps after about 300 ns.
- The signs came out right at the first attempt. A reference that leads raises
  vc through the integral pump and raises the mirror diode current through the
  exchanged proportional pump, and both raise isum.

Single blocks swapped in
------------------------

We swapped single transistor blocks into the stand-in loop at tt, from the
loop bench and the schematics as they stood during bring-up.

==================  ===============  ========
Transistor block    lock_phase_ps    CPU (s)
==================  ===============  ========
none                10.1             47
bgr                 10.1             142
cml2cmos            15.0             106
cml_buf             10.1             114
cp                  16.1             274
lf_int              10.1             173
lf_prop             10.1             63
pfd                 20.8             178
tspc_div45          9.4              196
==================  ===============  ========

The run with the transistor idac did not finish within 7 minutes, and ldo,
shunt_reg, cml_div4 and the ring pair were not swapped in.

- With the transistor lf_prop swapped in, the operating point began with a
  singular matrix and the bench stopped, although gmin stepping then found a
  solution. The stand-in current outputs were ideal, so the mirror diode node
  had no conductance at all at zero bias. Every current output now has 1 Gohm
  of output resistance and folds back within about 50 mV of its rail, and the
  loop locks with that block swapped in.
- With the transistor pfd swapped in, the loop locked with feedback 122 ps
  late. The pump stand-in switched its source on up, while the transistor pump
  switches it on upb, and the detector gives up and upb different edge rates
  to suit that pump. The stand-in now follows upb for the source and dn for the
  sink, and the offset drops to 21 ps.
- The transistor lf_int, lf_prop and cp together still stop in the operating
  point with a singular matrix at the internal node cz of lf_int, although each
  of them locks when swapped in alone.

Stand-in behaviour
------------------

The oscillator integrates only the deviation from 3.125 GHz on its phase node
and adds 3.125 GHz times the simulation time in the output expressions. The
node then stays within a few volts over a long run, and the phase keeps full
precision. The integrating source is off in the operating point, which gives
the node a defined value of zero.

=============  ==================================================================
Stand-in       Behaviour at the ports
=============  ==================================================================
ldo            vdda is vdd18 minus 0.12 V behind 2 ohm, current taken from vdd18
shunt_reg      2.5 mA from vdd18, vlv held at the corner value, iref 60 kohm
bgr            10 uA out of every ib port
idac           I_dac from the code and the iref voltage, pump and pre-bias sinks
ring_bias      isum 0.55 V plus 1 kohm, vtail is isum in mA, vload is 0.3 V
ring_core      f = 10.4 MHz/uA, sine taps 45 degrees apart, 300 mV below vdda
cml_buf        3.5 mA steered into 115 ohm loads, 0.5 mA pre-driver
cml_div4       divide by 4, CML output with 30 ps edges
cml2cmos       0 to vlv, about 30 ps edges
tspc_div45     divide by 5 with nsel high, by 4 otherwise
pfd            up and dn flip-flops, reset 150 ps after both are high
cp             bias diode 0.5 V plus 10 kohm below vcp, source on upb, sink on dn
lf_int         10.5 pF, 100 uS above 0.35 V, clamps to 0.70 V and 0.95 V
lf_prop        diode 0.5 V plus 20 kohm below vdda, 4 times its current, 25 MHz
=============  ==================================================================

The ring, divider, converter and detector stand-ins draw no supply current,
so the power of an all-stand-in run counts only the buffer, the shunt
regulator, the bias currents and the pumps.

The stand-ins of ring_bias and ring_core share the private meaning of vtail and
vload, so they must be swapped together.

Every block on transistors
--------------------------

- The operating point of the whole core failed (gmin and source stepping,
  then the transient ramp, all stopped at the bandgap's npn), although every
  block converged when swapped in alone. Bisecting with stand-ins showed the
  detector as the block that tipped it. Its reset loop has two DC states, and
  the solver wandered between them. The loop bench now holds the detector's
  dynamic nodes precharged (reset low) in the operating point with ``.ic``,
  which releases them at the first time point.
- With the pumps disabled the operating point failed again. The pump's
  replica branch was joined to the rest of the circuit only through switches
  that are all open when ``en`` is low, so it floated. A small NMOS now parks
  the replica node at ground while the pump is disabled, as the other gate
  lines already were.
- The first operating point is solved once. Every node voltage is then kept as
  a ``.nodeset`` for the later runs of the same bench, which start from a
  slightly different control voltage or band and from a kick on the first ring
  stage.
- The open-loop runs that preset the band and control voltage keep the pumps
  enabled and let the reference copy the feedback clock in the testbench, so
  the detector sees no phase error and the control voltage holds.
- At the fast corner (-40 C) the operating point failed from scratch again,
  stopping at the bandgap's npn, while it converged with a stand-in bandgap.
  When the first attempt fails, the bench now solves the operating point with
  the typical models and uses it as the nodeset at the corner, which
  converges.
- The first full runs on transistors slipped a whole cycle before locking, and
  the last 20 cycles still read 40 to 46 ps at 832 ns. The feedback edges that
  came before the reference started had set dn and left it set, so the
  detector read the 400 ps lag as a lead of 6 ns, pulled the frequency down by
  about 7% and slipped. In the bench the reference now copies the feedback
  clock until half a period before its own first edge, which leaves the
  detector reset when the step begins, as a running reference would.
- The second divide-by-2 stage of the divider failed to divide when driven by
  the ring (see the divider notes), so the chain divided by 10 and the loop ran
  away.
- With the step started from a reset detector, the 400 ps step settles in
  about 180 ns, undershoots by 57 ps and creeps back to -13 ps by cycle 99.
  That run, planned for 100 cycles, was stopped by ngspice at 659 ns with
  "timestep too small" in an npn of the converter, after the 100th reference
  edge. Two earlier runs of 832 ns had completed. The bench now runs 80
  cycles, which also brings one corner's run nearer to the plan's CPU budget.
- The 80-cycle run stopped the same way at its last time point, 531.46 ns,
  in CI. Both stop times lay a quarter period after a reference edge, which
  falls on the grid of the solver's steps after that edge: 0.6, 1.2, 2.4 and
  4.8 ps after the edge's breakpoint, then 261 steps of the 6 ps maximum.
  Adding 6 ps to a time near 0.5 us rounds the same way at every step, so the
  grid arrived 113 units in the last place short of the stop time (counted by
  repeating the additions in Python), just over the 100 units within which
  ngspice ends a run. The remaining step of about 1e-20 s did not converge in
  the HBT model. The same failure was made on purpose in a 9.3 ns run with a
  breakpoint 3e-20 s before the stop time, with the same message, while 5e-16 s
  and longer remainders converged. The stop time now lies half a maximum step
  (3 ps) off that grid, so ngspice splits the last 9 ps into two equal steps.
  The waveform before the stop is unchanged.
- At the fast corner the open-loop preset run from a 0.05 V kick on the first
  ring stage did not converge. The bench now tries 0.05 V and, when that run
  fails, 0.02 V, and keeps the kick that ran for the later runs. At tt and
  slow the 0.05 V kick runs, so their runs are unchanged.
