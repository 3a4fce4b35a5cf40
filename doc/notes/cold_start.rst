Cold start of the model with the logic
======================================

The lock time row is taken from power-up to the lock flag, start-up wait and band
search included, in the behavioural model with the logic attached. ``model/cold_start.py``
runs it at one corner, once at N = 16 and once at N = 20, and reports the worse of the
two as ``lock_time_us``. Its ``lock_time`` call is meant to run inside the model bench
after the fits, so that the parameters, the bias start-up and the cold start all come
from the same corner. Until the bench calls it, the figures below come from the script
run alone on the parameters that the bench wrote.

Design
------

The deck (``model/cold_start.spice``) is the behavioural loop of the model note, with
the same detector, pumps, integral capacitor and gm stage, Kmir mirror with its ripple
pole, and the OpenVAF oscillator ``pll_osc`` that emits the divided clock. What the
loop deck holds fixed for one band now comes from the logic:

- ``pll_logic`` is compiled by Verilator through ngspice's ``vlnggen`` script and runs
  as a d_cosim instance, clocked by the reference and by the oscillator's feedback
  clock. A small wrapper gives it one input vector and one output vector, because
  ``vlnggen`` reorders separate ports.
- The band current is a table of the fitted band currents (the summing current at
  the low clamp less the gm stage and the mirror's standing current), looked up by the
  five band bits. The pre-bias of the mirror is a table of the same bands. Both pass a
  first-order filter with the 63% time of the DAC's band step.
- ``clamp_lo`` and ``clamp_hi`` pull vc to the clamp points that the fit gives for the
  band in use. ``cp_en`` enables both pumps, and the detector's flip-flops are armed
  only while it is high, so the first pulse after the search starts from a reset
  detector.
- ``nsel`` sets the oscillator's ratio, so N is written through the register port
  like any other setting.
- ``settle`` is recorded and moves nothing in the loop. With the sequencer holding it
  through the search, the bias filters are bypassed whenever the band changes, and the
  loop model has no filter to bypass.

The register port reads STATUS while idle. One strobe across a single reference edge
writes CTRL with ``start`` and ``nsel`` during the start-up wait, as the bring-up code
will. The wrapper's vectors, most significant bit first as d_cosim lists them:

=======  ====  ==================================================================
Vector   Bits  Signals
=======  ====  ==================================================================
in       5     nsel to write, write strobe, rst_n, fb_clk, clk (the reference)
out      19    reg_rdata[7:0] (STATUS), settle, lock, cp_en, clamp_hi, clamp_lo,
               nsel, band[4:0]
=======  ====  ==================================================================

Power-up
~~~~~~~~

Before the cold start, a short bias run places ``bgr`` and ``idac`` on the signoff header
and netlist of the corner. The supply ramps from 0 to the pin voltage less 0.12 V in
2 us, ``settle`` is held high as the sequencer holds it, and the band is 0. The loads
are those of the bias start-up testbench. The run measures:

- the time at which the DAC current enters and stays within 1% of its value at 30 us,
  which must itself be flat within 0.1% over the preceding 5 us;
- the 63% time of a step from band 0 to band 1 at 30 us.

The cold start holds the band current and the pre-bias at zero until the first of
these times, and filters every band change with the second. The gm stage and the
oscillator run from the start, so the feedback clock runs slowly during the wait,
where the logic does not look at it.

Sequence
~~~~~~~~

=======================  ==================  ==============================================
Event                    Reference cycle     Time
=======================  ==================  ==============================================
supply ramp ends         313                 2.0 us, reset released
CTRL written             340                 2.18 us, start and nsel
bias settled             from the bias run   5.9 to 9.4 us
start-up wait ends       3441                22.0 us, the search starts at band 0
search and acquisition   as the logic runs
lock flag rises          as the logic runs   the lock time, counted from the supply ramp
run stops                lock + 640          lock held for 5 lock windows
bound                    40000               256 us, where a run without lock fails
=======================  ==================  ==============================================

A run fails, with an exception and no figure, when calibration fails, when ngspice
stops for any reason but the held lock, or when the lock has not been held for 640
cycles by the bound. The lock time is the last rise of ``lock`` before the stop.

Time step
~~~~~~~~~

The reference is the tanh-edged clock of the loop deck. Through the wait and the search
the longest step is 0.5 ns, which places a point in every half period of either clock up
to 1 GHz, so the logic counts every feedback edge. Only the count matters there, and the
run takes about 13 points a reference cycle.

For 640 reference cycles after ``cp_en`` rises (4.1 us, about three times the
acquisition), or until the lock flag if that comes first, the step is held to 20 ps, so
the detector places each edge within a small part of its 150 ps reset. An XSPICE
``square`` source, whose frequency is set by that window and whose ramps fill its period,
puts a breakpoint every 20 ps, and nothing elsewhere. After the window the lock detector
needs only the counts. The two edges then fall in one step, the detector's pulses
cancel, and vc holds.

- A capacitor on a copy of each clock does not make the truncation-error control find
  the edges, because its tolerance grows with its own current. With 1 pF and with
  100 pF alike, one step of about 150 ps crossed the rising edges of both clocks.
- At tt and N = 20, a fine step of 5 ps (that of the loop deck's phase-step check) gave
  the same lock time and vc within 0.1 mV through acquisition, for 2.3 times the CPU.
- With the 20 ps step held until the lock flag (1024 cycles), the lock times at tt were
  the same, for 20 s more CPU over the two ratios.

Results
-------

The figures come from the model with the logic attached, on the parameters that the
model bench fitted at each corner on the schematic with estimated wire loads, with the
detector's measured characteristic. Each column is one ``signoff sim`` of a scratch
configuration that runs ``model/cold_start.py`` alone on those parameters. The CPU
includes about 12 s for the Verilator build.

=======================================  ==========  ==========  ==========
Figure                                   tt          slow        fast
=======================================  ==========  ==========  ==========
bias within 1% after power-up (us)       7.42        9.39        5.95
DAC band step, 63% time (ns)             1.32        2.36        1.12
band chosen, N = 16                      7           12          2
band chosen, N = 20                      12          20          7
settle falls, N = 16 / 20 (us)           39.4, 48.7  48.7, 63.4  30.2, 39.4
lock time, N = 16 (us)                   45.98       55.20       36.96
lock time, N = 20 (us)                   55.20       69.94       45.98
lock time, worst (row, at most 200 us)   55.20       69.94       45.98
CPU for both ratios (s)                  66.5        66.1        55.6
=======================================  ==========  ==========  ==========

Every band chosen is one that the model bench lists as holding the target between its
clamp points. At slow and N = 20 the loop locks on band 20 with vc 11 mV above Vh,
because that band's high point read the target count within the search's resolution
(0.8%). The lock time is made of 22 us of supply ramp and start-up wait, 2.25 us for
the first window at the high clamp, 1.84 us for each band step and 2.25 us for the
check at the low clamp, and then the lock detector. A search that ends on band 31 would
therefore give about 90 us.

Acquisition is short against the lock detector. vc comes within 5 mV of its final value
0.6 to 1.1 us after ``cp_en`` rises, and the flag rises 6.54 to 6.73 us after it, where
8 windows of 64 ticks take 6.55 us. ``settle`` falls one reference cycle before
``cp_en`` rises in every run.

An earlier fit at slow, whose detector characteristic was unusable (the pumps then act
with the detector's gain set to 1), gave 53.35 and 68.10 us on bands 11 and 19. There
the deck's summing current at the lowest bands' clamp points ran up to 2.4% above the
fitted windows, so the search stopped one band below those the bench listed, and the
loop locked with vc 11 to 14 mV under Vh.

Limitations
-----------

- Only the DAC outputs are held off before the bias settles. The gm stage, the clamp
  points and the oscillator's tuning follow the fit from time zero.
- The supply ramp (2 us) and the reset release at its end are assumptions of the
  bench, not of the IP, which has no power-on reset of its own.
- The oscillator's phase is kept relative to N times the reference, so while the ring
  runs far from its target the phase state grows to some thousands of cycles. The
  acquisition traces with 5 ps and 20 ps steps agree within 0.1 mV, so this does not
  show.
