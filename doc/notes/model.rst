Behavioural loop model
======================

The model is the loop of the plan written as an ngspice deck (``model/loop.spice``),
with every gain taken from transistor simulations of the blocks at the same corner.
``model/fit.py`` runs those simulations through the signoff header and netlist and
returns the parameters, ``model/behaviour.py`` holds the loop equations and fills the
deck from those parameters, and ``model/bench.py`` is the bench ``model``. The fit
imports nothing from the loop, so the parameters flow one way. The deck is behavioural
by design and says so in its title.

Loop equations
--------------

With K the oscillator gain at the summing node in Hz/A, Icpi and Icpp the pump
currents, gm the slope of the gm stage, Cint the integral capacitor, Kmir the
mirror gain and N the divide ratio, we use the plan's formulas:

- wn^2 = K Icpi gm / (N Cint)
- 2 zeta wn = K Kmir Icpp / N
- the closed-loop bandwidth is the -3 dB point of G / (1 + G), with
  G(s) = K L(s) / N (Icpi gm / (Cint s^2) + Kmir Icpp / (s (1 + s tau_p)))
- L(s) = exp(-s Td) / (1 + s tau_r) is the ring's lag behind the summing current

Damping is read in two ways on every loop, and the bench reports the lesser of all
readings as ``damping_min`` and the greater as ``damping_max``:

- from a small step. The loop equations above, with the detector's slope across zero, the
  ring's lag with its delay taken exactly and the ripple pole, are stepped in time after
  a reference step (``behaviour.error_step``). The phase error swings past zero by a share
  of the step, and the reading is the zeta of the ideal type-II loop whose error swings by
  the same share (13.5 % at zeta 1, 18.5 % at 0.78). The loop is linear here, so the share
  is that of any step within the detector's linear range (20 to 50 ps)
- from the peaking. The closed loop G / (1 + G) peaks by some dB, and the reading is the
  zeta of the second-order loop (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) with the
  same peaking

Across the whole 0.8 to 1.3 window the second-order peaking moves from 1.75 to 0.82 dB,
while the undershoot moves from 18.0 % to 9.4 %, so the step reading is the finer of the two. Both readings are
printed alone (``damping_step_min`` and ``_max``, ``damping_peaking_min`` and ``_max``),
as are the least phase margin of the open loop (``phase_margin_deg``), the largest
undershoot (``undershoot_max_pct``) and the plan's formula (``damping_formula_min`` and
``_max``).

The bandwidth row holds the -3 dB bandwidth between 2.5 and 3.5 MHz over every loop.
``bandwidth_mhz`` is the end of the span farther from 3.0 MHz, so that one figure judges
both limits, and ``bandwidth_low_mhz`` and ``bandwidth_high_mhz`` give both ends.

Each quantity is taken at the lock point of a band, where the fitted ring runs at
N x 156.25 MHz. Icpi and Icpp are the pump currents at that summing current,
multiplied by the detector's small-signal gain, which is the slope of the measured net
charge between -30 and +30 ps of phase error over the pump current. The figures are
taken over N = 16 and 20 and over every band whose clamp window holds the target,
which is every band the search can end on.

The deck
--------

The deck reads like the equations:

- the reference is a tanh-edged clock that can be advanced by a phase step
- two XSPICE flip-flops and an AND gate with a 150 ps delay form the detector
- the time for which one output is high alone is integrated on node ``lead`` (1 V per
  ns), and each pump delivers its tail-following current times the measured slope of
  net charge at that pulse length, so the net charge per cycle follows the measured
  characteristic of each sign, with the slope across zero at a pulse length of zero.
  The slopes of each sign are taken over that sign's own pump line at the detector
  run's summing current, since the measured charge already holds the difference
  between the up and down currents
- the integral pump charges Cint within its measured compliance, and ``clamp_lo`` and
  ``clamp_hi`` pull vc to Vl and Vh
- the gm stage is the measured current against vc
- the proportional pump moves the mirror's input current about its pre-bias, and the
  output is Kmir times that current through the measured ripple pole, held at zero or
  above after the pole
- the band current, the gm stage and the mirror add at ``sum`` (a 1 ohm sense), which
  reaches node ``ring`` through the ring's delay (a matched transmission line) and its
  lag (an RC), and a B-source copies ``ring`` into pll_osc's 1 ohm sense
- both pumps take their bias from ``ring``, since their tail copies follow the ring's
  tail current and so the lagged summing current

The deck uses B-sources with pwl tables. ngspice extrapolates a pwl function past its
last point, so every window in the deck ends in flat points. The adc_bridge at the
detector's input resolves an edge to one time step, so the deck runs with a 5 ps
maximum step.

Interface
---------

The closed-loop benches import ``model.fit`` for the parameters and ``model.behaviour``
for the deck. Times are in seconds and offsets are the feedback edge minus the reference
edge, positive when the feedback is late.

=====================================================================  ===========================================
Call                                                                   Returns
=====================================================================  ===========================================
``fit.fit(header, netlist, folder, vdd, vlv, detector=True,            every parameter, as a dictionary
ring=True)``
``fit.oscillator(header, netlist, folder, vdd, vlv)``                  the same without the detector run
``fit.shared_fit(header, netlist, folder, vdd, vlv)``                  ``fit()`` run once for the model,
                                                                       settling and ten-cycle benches of a corner
``fit.operating_point(params, ratio, code=None)``                      band, lock current and vc
``behaviour.osc_model_card(params, ratio, phase0, name, lag=False)``   the ``.model`` line of pll_osc, with the
                                                                       ring's delay and lag when lag is set
``behaviour.step_response(params, ratio, step_s, cycles, folder,       reference edges and offsets after the
code=None)``                                                           reference is advanced by step_s from lock
``behaviour.correction(params, ratio, offset_s, cycles, folder,        offsets over cycles started in lock with
code=None, drift=None)``                                               the feedback offset_s late
``behaviour.local_tuning(params, code, vc, frequency,                  the parameters with the tuning a line
slope_hz_per_v)``                                                      through one measured lock point
=====================================================================  ===========================================

The model, settling and ten-cycle benches take their parameters from ``shared_fit``. It
keeps the parameters in ``build/fits`` under a hash of the corner's header, the netlist, the
pin and rail voltages and the fit's own sources, behind a file lock. The first bench of a
corner to reach it runs the fit and prints its CPU, and the others wait and print
``fit_shared = 1``. A planted fault in a block changes the netlist, so it gets its own fit.
This saves two of the three fits a corner, about 7 CPU minutes a corner at tt.

With ``ring=False`` the fit leaves out the ring runs but the lag run, and with them the
keys ``f0``, ``k1``, ``k2``, ``i_vdda0``, ``i_vdda_per_isum`` and ``i_vlv``. The ten-cycle bench sets
the tuning from its own free runs of the transistor ring with ``local_tuning``, which
takes the lock current as the band current plus the gm stage's current at vc plus the
mirror's standing current, sets k1 to the measured df/dvc over the gm stage's slope at
vc and k2 and the supply terms to zero, and keeps the ring's lag. The detector run then sits at the middle band's
low clamp instead of the lock point of the middle band at N = 20.

Every call raises ``SimulationError`` when ngspice fails and ``FitError`` when a
measurement does not fit. The deck runs use the middle band that the search can
choose unless a band is given.

Measurements
------------

Every block simulation has the real neighbours of the core, taken from the wiring of
``pll_core``, with 0 V ammeters put in series with the ports that are measured. The
pin is 1.8 V through 0.2 ohm and 0.5 nH, and the logic bits and detector outputs come
through 1 kohm.

============================  =============================================================
Parameter                     Measured on
============================  =============================================================
band currents, Vl, Vh         search transient: every block but the ring, dividers and
                              detector; codes 0, 1, 3, 7, 15, 31 and 16 at the low clamp
                              with the pumps idle, code 16 at the high clamp
pump currents against isum    same run, each pump held on at codes 0 and 31
Kmir                          detector run, mirror output against the proportional pump's
                              pulses through one pole (see the mirror under pulses)
ripple pole tau_p             search transient, 63 % time of the mirror output after a pump
                              step
gm table, Cint, compliance    same run, the integral pump ramping vc up and down at code 31
f0, k1, k2 and supply draw    the ring with its bias, buffer and divider chain on the
                              regulator, free running at three summing currents spread over
                              the bands' span
ring lag and delay            the same deck at the middle current, stepped by 5 % after 2.2 ns
                              and run for 18 ns more (see the ring's lag)
detector characteristic       detector and both pumps into the loop filter at the lock
                              current of the middle band, the feedback edge moved from
                              -300 to 300 ps every two cycles, time steps of 10 ps at most
drift for the compliance      DAC, lf_int, lf_prop and ring_bias on the regulator at -40 and
                              105 C, vc swept at both pin extremes; one ring run at each end
supply ripple                 the ripple bench's deck (regulator with its load, ring and its
                              bias) at the fit's lock current for 3.125 GHz
============================  =============================================================

The band currents of the other codes come from a weight for each bit, fitted to the
seven codes. The residual must stay within 1 % of the largest value, and at tt it was
0.2 % for the DAC's current and 0.7 % for the summing current before its correction
for VDDA (below).

Starting the decks
------------------

Every deck starts from the bandgap's own state: the bandgap alone is started from a
ramped supply for 8 us with its settle bypass on, and its inner nodes are given to the
core's solver as a nodeset. The detector's dynamic nodes are held precharged, each
divider latch is set and VCP starts near its value, as in ``benches/core.py``. The
search deck's operating point is taken at code 0 with the pumps disabled, and the ring
and detector decks are fed at the summing node by a current, as in the range bench.
In the final runs the search, detector and drift decks converged with the first solver
option at every corner. Two ring runs did not (the middle one at fast, and the one at
-40 C in the tt drift), and converged with the second and third options, which the
fit keeps as a fallback (``sim.SOLVERS``).

With the ring at five times the current, the first ring run at fast failed with every
solver option, each try ending in an npn's self-heating node at NaN after a singular first
Newton step (the cause traced for the core in the loop note). A deck that fails its first
two options (``rshunt`` 1e12, then 1e10) is now solved as an operating point with
``selft=0`` on every npn13G2 and its ``.ic`` lines as nodesets (KLU, ``rshunt`` 1e9, 1e12,
then 1e8), and the real deck is run again with that point as its only nodeset, before the
other options of ``sim.SOLVERS``. In the model bench at fast (hand run) the first ring run
converged from that point, after three failed tries of about 150 s each with the guide
still last. With the cascoded pump buffers the search deck at fast failed every option and
the guide, and converged with the 1e10 shunt alone (hand runs of the deck), which is why
that shunt comes second.

The regulator settles a load step over several microseconds, with VDDA moving by up to
220 mV during the search transient at tt while its DC value stays within 1 mV over the
bands. The holds cannot wait for it, so the fit reads the low clamp at code 0 before
the regulator is disturbed, scales the high clamp to VDDA's DC value, and moves each
band's summing current by the gm stage's current between its own vc and the clamp
level.

The detector characteristic
---------------------------

The net charge of each pump is its output current integrated over one reference cycle,
from half a period before the reference edge to half a period after it, taken in the
second cycle at each error. After each pulse the pump outputs carry a tail of 2 to 5 uA
for most of the cycle, so the charge is only right over whole cycles. In a run at tt
with four cycles at each error, the second cycle's charge was within 5 % of the
fourth's at every error, so one cycle lets the step's transient die. The
proportional pump is wired with up and dn swapped, so its charge is negated before the
fit.

The earlier fit took the integral charge from vc and the proportional one from the
mirror output, whose mean carries the pre-bias's standing current of about 17 fC a
cycle, and ran at code 0, where the pumps carry 4.5 uA and the tails were as large as
the signal. Both characteristics then failed to rise with the error.

The run takes time steps of at most 10 ps. Each cycle's net charge is a small
difference of pump currents of 10 to 27 uA that switch within tens of ps, and at the
earlier 50 ps steps it came out uneven from one error to the next and up to 10 % low
between 100 and 300 ps (1.40 and 3.67 fC on the integral pump at +100 and +300 ps at tt,
against 1.49 and 3.85 fC at 10 ps). Runs at 5 and 2.5 ps gave the 10 ps figures to
within 3 aF, and 20 ps steps moved the charge at 30 ps by 3 %. The 10 ps run took 42 to
60 s of CPU at tt on a loaded machine, against 17 s at 50 ps.

The net charge per cycle, in fC, against the phase error in ps (feedback late
positive), with the pump currents (integral, proportional) of 11.0 and 6.1 uA at tt,
12.3 and 7.2 uA at slow and 9.5 and 5.1 uA at fast. The slow and fast rows are from
runs at 50 ps steps and have not been repeated:

===================  ======  ======  ======  ======  ======  ======
Pump, corner         -300    -100    -30     30      100     300
===================  ======  ======  ======  ======  ======  ======
integral, tt         -3.57   -1.43   -0.57   0.47    1.49    3.85
proportional, tt     2.35    1.00    0.40    -0.25   -0.77   -2.03
integral, slow       -5.06   -2.61   -1.54   0.03    1.47    4.47
proportional, slow   2.63    0.89    0.03    -0.99   -1.73   -3.24
integral, fast       -2.96   -1.03   -0.41   0.33    1.12    3.06
proportional, fast   2.15    1.10    0.62    0.13    -0.20   -1.27
===================  ======  ======  ======  ======  ======  ======

Both rise with the error (the proportional one falls, as its pump is wired swapped) at
every corner. The slope across zero is 1.3 to 2.1 times the integral pump current and
1.6 to 2.4 times the proportional one, against about 1.1 to 1.2 at large errors. At tt
with 10 ps steps it is 1.56 and 1.75 times, against 1.69 and 1.98 at 50 ps. At
slow the integral pump's charge crosses zero near +30 ps, its static phase error, and
at fast the proportional one's between +30 and +100 ps.

A hand run of the detector deck at tt with errors of -10, -3, +3 and +10 ps added gave
slopes across zero of 1.60 and 1.70 times the integral and proportional pump currents
between -3 and +3 ps, against 1.57 and 1.77 between -30 and +30 ps, so at tt the
characteristic is straight within 30 ps of zero and the run keeps its six errors. The
integral charge crosses zero at +3 ps there.

The mirror under pulses
-----------------------

The loop drives the mirror with pulses of a few fC a cycle on a pre-bias of 6 to 15 uA.
The search instead holds each pump on for 100 ns, which moves the mirror's input by half
or more and, at code 31, VDDA by 70 mV, and the line through those holds gives 3.96 at
tt. Kmir is therefore taken from the detector run. The mirror's output current, less its
mean before the first edge, is fitted by least squares as Kmir times the proportional
pump's current through a first-order pole, over 81 time constants from 1 to 100 ns. The
fit fails when the best time constant is at either end, when the gain is not positive or
when the rms residual exceeds 15 % of the response. At tt it gives 4.17 with a pole of
11.9 ns, the same as the step's. The core's ten-cycle runs show 4.10 to 4.29 at both
ratios. The figure from the holds is kept as ``kmir_held``.

The ring's lag
--------------

The ring does not follow the summing current at once. A step of isum reaches the ring's
swing and tail through the replica loop in ring_bias, and the frequency follows after a
delay and then with a time constant. One more ring run measures it, at the middle one of
the three summing currents. After 2.2 ns at that current, the current steps up by 5 % in
50 ps, and the run goes on for 18 ns. The frequency of each period of the ring's output,
placed at the middle of the period, is fitted with

  f(t) = f1 + df (1 - exp(-(t - t_step - Td) / tau_r)) for t > t_step + Td

where f1 is the mean before the step and f1 + df the mean over the last 10 % of the
record. Td and tau_r come from a grid search, refined once. The fit fails when the step is
not seen, when the rms residual exceeds 10 % of the step, or when Td + 2.5 tau_r does not
fit in the record before its last 10 %. The lag run is also made by ``fit(..., ring=False)``.

The response is not exactly first order. At slow it overshoots its final value by about
5 MHz of a 120 MHz step and settles about 15 ns after the step. With a free final value
the fit put the final value beyond the overshoot and gave tau_r = 6.7 ns at slow, with a
step gain 25 % above the tuning curve's slope. Taking the settled tail as the final value
gives 4.0 ns, and on one longer record at slow (35 ns) 3.2 ns, so the 18 ns record errs on
the long side, which is the pessimistic side for the damping.

The deck carries the lag on a matched line and an RC. The behavioural oscillator of the
settling run carries the same delay and lag inside ``model/pll_osc.va``, since OpenVAF
compiles no absdelay: the delay is two first-order Pade sections in series, each an
all-pass with a time constant of a quarter of the delay, and the lag is a first-order
pole. At the loop's frequencies (omega Td under 0.3) the sections' phase is within 0.1 degree
of the exact delay, and a test steps the oscillator's current and finds the phase it
loses equal to the delay plus the lag times the frequency step, within 3 %.

The lag run takes time steps of up to 10 ps where the other ring runs take 5 ps, which
cuts its CPU time from about 70 s to 44 s at tt. On the same deck at tt the 10 ps run gave
tau_r = 2.46 ns and Td = 3.55 ns against 2.48 and 3.53 ns at 5 ps. Its frequency is 0.2 %
low (3.3597 against 3.3666 GHz), so it is not used for the tuning curve. When the middle
tuning point was taken from it, the lock current moved by 0.6 uA and the ring's operating
point at -40 C in the tt drift no longer converged.

Compliance margin
-----------------

The search is calibrated at one temperature end with the target at a band edge, and
the loop is carried to the other end with the band kept. At each end and pin extreme
the bench measures the summing current and the DAC's share of it against a forced vc
at the middle band, and the ring's frequency at the lock current. The margin is the
reach of the gm stage's current left between the current that holds the target at the
new end and the current at the pump's compliance limit, as a share of isum, over both
directions, both pin extremes (1.71 and 1.89 V), both band edges and both ratios.

The DAC's share of every band scales as it does at the measured band, the clamp levels
scale with VDDA, and the top of the pump's compliance moves with the pin. At -40 C and
1.89 V the ring's operating point did not converge under any solver option at tt, so
the ring runs at 1.71 V alone and its frequency drift is taken as the same at 1.89 V.
At an end that is the corner's own temperature (slow and fast) the ring's frequency
comes from the fitted tuning curve, at the corner's pin.

Supply ripple
-------------

The bench runs the ripple bench's deck through the corner's header and netlist, with
the band current for 3.125 GHz and the ring's supply current taken from the fit
instead of the deck's own search runs, and reads the peak deviation as
``benches/supply_post.py`` does. The peak-to-peak jitter is the deviation over pi f
shaped by the loop's error transfer |1 / (1 + G)| at 20 MHz, on the middle band at
both ratios.

Step check
----------

The deck is compared with the loop equations at N = 20 on the middle band, after a
30 ps and a 400 ps step of the reference. The equations carry the ring's lag as a pole
and its delay as a first-order Pade section, where the deck has an exact delay. A run without the step is subtracted first,
so that the deck's drift from the lock point towards its own static phase error does
not enter. The deck follows the measured characteristic and the equations take its
slope across zero, so the two part as the step grows: within 8.6 and 8.9 % at 30 ps and
29.6 and 30.5 % at 400 ps at tt and slow with the ring's lag (4.3 to 7.1 % and 13.9 to
24.5 % over the corners without it), where the detector's slope falls from 1.3
to 2.4 times the pump current near zero to 1.1 to 1.2 times at large errors. Even at
30 ps the deck's slope, interpolated between the slope across zero and the one at
65 ps, is below the equations' slope, and the adc_bridge resolves each edge to one
5 ps step.

Correction against the core
---------------------------

The ten-cycle bench compares the core's phase correction with the deck's, both taken
from the run without offset and each deck run moved by its own run's divider drift. At
tt the core corrected about 20 % faster than the deck. We reran the core's decks with the
pump, mirror, summing and ring tail currents saved and set them cycle by cycle against
the deck's for the same runs. Three causes came out:

- At 50 ps steps the detector run read the net charge between 100 and 200 ps of error
  10 to 13 % below the core's on both pumps (see the detector characteristic).
- The mirror's gain under the loop's pulses is 4.10 to 4.29 in the core and 4.17 in the
  detector run, against 3.96 from the search's holds (see the mirror under pulses).
- The deck held the mirror's input at zero or above before the ripple pole. At N = 16 the
  pre-bias is 5.9 uA, while the proportional pump's current times the detector's gain
  across zero reaches 8.3 uA, so up to 15 % of each cycle's charge of the early sign was
  dropped. The limit now acts after the pole.

The deck also takes each sign's slopes over that sign's own pump line, which moves the
figures below by up to 3 points.

Correction error (%) at tt, from the model against the schematic runs of the cycles bench,
with ``fit(..., ring=False)`` at tt for the parameters:

====================================  =========  =========  =========  =========
Model                                 N16 late   N16 early  N20 late   N20 early
====================================  =========  =========  =========  =========
before                                23.3       14.1       15.8       6.7
deck fixed, parameters as before      26.7       6.6        19.3       4.0
deck fixed, detector at 10 ps         6.6        11.5       1.5        7.1
deck fixed, both measurements         3.2        7.5        4.5        3.5
====================================  =========  =========  =========  =========

The bench itself runs the deck without the drift against the difference of the core's
runs. On the same runs that figure falls from 20.4 % to 10.3 % at worst.

The ring's gain in the core's runs is 11.5 to 11.7 MHz/uA at N = 20 and 12.2 to 12.4
MHz/uA at N = 16, 4 to 6 % above the line that ``local_tuning`` puts through the free
runs. The gm table reads 2.5 % high, because VDDA falls by 30 mV along the rising ramp
and the gm stage's output moves by 30 uS with VDDA, and over an 80 ns record the ring's
gain 10 to 20 ns after a step is 2 % above its settled value (11.70 against 11.45
MHz/uA at 258 uA). Neither is carried yet. The core's ring also runs 1 to 5 MHz slow in
the first two cycles after its kick, which the run without offset takes out only as far
as the loop is linear.

Results
-------

The damping readings below come from the model with gains measured on the schematic
(estimated wire loads): the tt column from ``signoff sim signoff/pll.toml model --corner tt``
on this code, and the slow and fast columns from the same loop table computed on a fit
alone at each corner (``fit.fit`` by hand, no bench run). All are over N = 16 and 20 and
every band the search can choose.

================================  ================  ================  ================
Figure                            tt                slow              fast
================================  ================  ================  ================
damping, small step               0.985 to 1.053    0.749 to 0.836         0.913 to 1.008
undershoot of the small step (%)  12.6 to 13.8      17.0 to 19.4        13.4 to 15.2
damping, peaking                  1.058 to 1.141    1.023 to 1.169         0.936 to 1.033
phase margin, least (deg)         60.3              52.2           63.0
bandwidth (MHz)                   7.06 to 7.36      9.06 to 9.17           5.82 to 6.41
================================  ================  ================  ================

``damping_min`` and ``damping_max`` read 0.985 and 1.141 at tt, 0.749 and 1.169 at slow
and 0.913 and 1.033 at fast. On every loop the small step gives the lesser reading and the
peaking the greater, since the ring's lag and delay and the ripple pole deepen the undershoot
more than they raise the peaking. At slow the damping fails its row (0.8) on every
band but the lowest of each ratio, as the review of the corners found (C3). The
bandwidth row fails at every corner on the detector's gain across zero (pending list).

The table that follows comes from the model, with gains measured on the schematic with
estimated wire loads, in the clean-clone CI run (``signoff run``) before the readings
above were added.

==============================  ================  ================  ==================
Figure                          tt                slow              fast
==============================  ================  ================  ==================
bands chosen, N = 16            6 to 8            11 to 13          2 to 4
bands chosen, N = 20            11 to 14          19 to 22          7 to 9
damping (closed loop)           1.058 to 1.141    1.023 to 1.169    0.936 to 1.033
damping, plan's formula         1.224 to 1.316    1.518 to 1.715    1.040 to 1.149
closed-loop peaking (dB)        1.02 to 1.15      0.98 to 1.21      1.19 to 1.38
bandwidth (MHz)                 7.06 to 7.36      9.06 to 9.17      5.82 to 6.41
ring lag tau_r (ns)             2.43              4.00              1.86
ring delay Td (ns)              3.29              4.36              2.55
damping, pumps alone            0.88 to 0.94      1.00 to 1.08      0.76 to 0.84
K at 3.125 GHz (MHz/uA)         11.37             9.36              13.03
K isum / f at 3.125 GHz         0.865             0.817             0.872
Icpi at 3.125 GHz (uA)          17.3              24.6              13.8
Icpp at 3.125 GHz (uA)          10.8              15.6              8.7
Kmir                            4.23              4.16              4.29
Cint (pF)                       10.56             11.60             9.54
ripple pole (MHz)               18.5              15.0              22.9
detector gain, integral         1.57              2.00              1.43
detector gain, proportional     1.77              2.18              1.67
step check, 30 ps (%)           8.3               8.1               8.1
step check, 400 ps (%)          18.5              28.5              16.0
ripple deviation (ppm)          142               223               107
ripple jitter (ps p-p)          2.63              4.05              1.97
compliance margin (% of isum)   14.7              9.9               16.4
random jitter estimate (ps)     6.41              5.84              7.10
CPU of the fit (s)              137               121               143
CPU of the bench (s)            420               399               425
==============================  ================  ================  ==================

The table comes from the clean-clone CI run, with Cp of ``lf_prop`` at 0.25 pF, Cint at
10.5 pF, the detector run at 10 ps steps and Kmir from its pulses. "damping, pumps alone"
is from the earlier design and was not rerun. The random jitter rose at tt with the
narrower loop that the corrected detector gain and Kmir give.

The Icpi and Icpp rows include the detector's gain, and "damping, pumps alone" is the
plan's formula with the pump currents alone. The plan's formula fails its upper row at tt
and slow because of the detector's gain across zero. The closed loop with the ring's lag
and the ripple pole peaks by 1.0 to 1.4 dB, which gives a damping below the formula's by
a seventh at tt and by a third at slow. Both damping rows are met at every corner. With
the ripple pole at 10.7 MHz and Cint at 12.5 pF the loop peaked by 2 dB at slow and the
damping fell to 0.741 there (loop filter note). The lag raises the -3 dB bandwidth by the
same peaking, and the bandwidth (a stretch row) is over 3.5 MHz at every corner.

At N = 20 on the middle band, the deck started with the feedback 150 ps late corrects
1.8 ps in the first reference cycle at tt with the lag and 6.9 ps without it, and then
7.2, 10.9 and 12.9 ps against 10.6, 12.6 and 13.3 ps. At slow it corrects 0.7 ps in the
first cycle against 7.9 ps, then 6.1, 11.4 and 15.1 ps against 12.8, 15.5 and 16.7 ps.
These come from ``behaviour.correction`` on the parameters of the two bench runs, with the lag
set to zero for the runs without it, before the loop filter and the detector run changed.

The least compliance margin comes from calibrating hot with the target at Vl and
cooling, at tt and slow, where the ring speeds up by 8 to 10 % at a fixed summing
current, and from heating at fast.

With the planted fault (the mirror's output as one device) the bench at tt gives
damping_min of 0.340 against 1.419, with Kmir measured at 0.997.

CPU
---

The CPU times below are from the final runs. The tt and slow columns are from the runs
with the ring's lag, and the fast column from the run before it. The same run moved by up
to 40 % between tries with other benches sharing the machine.

==============================  ========  ========  ========
Part (CPU s)                    tt        slow      fast
==============================  ========  ========  ========
search transient                30        27        22
ring runs and lag run           75        74        64
detector run                    18        16        20
step check and ripple run       66        69        98
drift runs                      92        51        55
lock time                       58        72        not run
jitter estimate                 92        138       142
whole bench                     434       448       400
==============================  ========  ========  ========

The lag run alone took 30 to 44 s at tt, and the bench prints it with the ring runs as ``cpu_fit_ring_and_lag_s``.
The slow bench took 365 s in an earlier run of the same work and 448 s in the final one.
``fit(...)`` is the first three rows (124 s at tt against a budget of 150 s).
``fit(..., ring=False)`` is the search, the lag run and the detector run, 67 s at tt in a
run of the fit alone. ``oscillator(...)`` is the first two rows. The whole bench must stay
within 450 s.

Failures met
------------

- The search deck's operating point at tt fell into the bandgap's off state under every
  solver option. The bandgap's own start-up as a nodeset fixed it, with the sparse
  solver, since KLU still failed with the nodeset at tt and slow.
- With the pumps enabled, or at codes other than 0, the operating point did not converge
  at tt or fast, and a DC sweep along the search's states lost the bandgap on the first
  bit. The search transient starts at code 0 with the pumps disabled.
- A step of every code bit at once stopped the transient at a time step of 2.5e-21 s in
  the bandgap's npn (the fast corner's old failure at the step from band 7 to 8). The
  code now rises one bit at a time with 20 ns edges.
- VDDA moved by up to 220 mV in the search transient, so the band windows read from it
  were off by up to 5 % of the window. The bands are now taken at the DC clamp levels.
- The gm stage's current lagged vc by over 100 ns on the falling ramp, which gave a
  table slope of 155 uS near Vh. The table now comes from the rising ramp.
- The ring's operating point at codes other than 0 failed on most bands at fast, so the
  ring is now fed at the summing node by a current, as in the range bench.
- The detector characteristic did not rise with the error at any corner (see above).
- Damping read from the closed loop's peaking alone gave 1.023 to 1.169 at slow, a met row,
  for a loop whose small step undershoots by 17.0 to 19.4 % (zeta 0.749 to 0.836) with a
  phase margin of 52 degrees. Over the whole 0.8 to 1.3 window the peaking moves by less
  than 1 dB, so it cannot judge the row. The bench now reads both and reports the lesser
  and the greater, and ``damping_min`` fails at slow with the present detector and pumps.
- The first lag run at tt ended at 22.2025 ns with a time step too small in
  cml2cmos's npn at the last point, under all three solver options. The same deck ran to
  22.3 ns. The lag run now stops 0.1 ns after the end of its record.
- With the middle tuning point taken from the lag run at 10 ps steps, the drift's ring run
  at -40 C at tt failed its operating point under all three solver options. The lag run is
  now a fourth run and the tuning curve comes from the three 5 ps runs as before.
- The pump's compliance, judged at 90 % of its largest current on a ramp, read 0.85 V
  at the bottom at tt because the pump follows the summing current down the ramp. It is
  now judged against the pump's line at the summing current of each moment.
- The ten-cycle runs of the core corrected a phase offset about 20 % faster than the
  deck (23.3 % correction error at N = 16, feedback late, at tt). The detector run's 50 ps
  steps under-read the net charge, Kmir came from 100 ns holds instead of pulses, and
  the deck dropped charge at the mirror's zero-current limit. The detector run now takes
  10 ps steps, Kmir comes from its pulses and the limit acts after the ripple pole (see
  the correction against the core).
- Cint of 35 pF (3.3 times) with the proportional copy at 0.44 times, the setting that
  the loop table gave for 2.6 to 3.4 MHz at tt and slow, stopped the fit at tt: the ramps
  of vc (0.9 and 1.3 us) ended before the integral pump left its compliance, and with
  ramps of 3.0 and 4.3 us the high clamp did not raise the summing current within the
  search's holds. The search's schedule assumes a Cint near 10 pF, so a larger Cint
  needs its holds and ramps scaled with it. Cint stayed at 10.5 pF then.
- With the linear detector Cint is 23.9 pF, and the search's returns to a clamp and the
  pump's free ramps are 2.5 times their first lengths (875 ns and 1 us holds, 2.25 and
  3.25 us ramps). The fit then runs at every corner (hand runs at 26.3 and 23.9 pF),
  and the search deck's CPU rises from about 40 to 55 s.
- In clean-clone CI run E the planted single-device mirror (Kmir 0.5 against 13.5) gave a
  loop with 23 to 24 dB of peaking, beyond the damping readings' range (zeta down to 0.05),
  so the model bench stopped and the row had no figure under the fault. The readings now
  reach zeta 0.005, and a test reads back zeta 0.02 and 0.03 from their own peaking and
  undershoot.
- In clean-clone CI run G the same fault stopped the model bench at tt, because the fit's
  search deck found no operating point with any of its options or the self-heating-off
  guide: the first Newton step took the bandgap npn's self-heating node to NaN. Slow and
  fast read 0.030 and 0.028. ``.option noopiter`` skips that step and starts with gmin
  stepping, and it finds the point (the same solution as the deck without its nodeset), so
  it is now the last of the solver options. The options before it are unchanged, so no run
  that solved before takes another path. The lf_prop output width shows the same hazard at
  fast: 2.44 and 2.47 um stopped the search deck there, 2.45 um solves.
- The model's ``detector_gain`` divides the detector run's slope near zero error by the
  pump current that the search's holds give at that isum. With the cascoded pumps that
  current reads low (5.5 uA against the 9.9 uA that the ``pfd`` bench measures at fast),
  so the printed gain reads 1.26 to 1.62 while the detector's own slope ratio is 1.02 to
  1.04. The loop takes the measured slope, carried from the detector run's isum to each
  band's along that same line, so an error in the line's level cancels and only its
  change with isum enters. The held line's offset (-2 to -5 uA at tt) is a next item.

Not built
---------

- Lock time with the logic through d_cosim is built apart, in the cold start.
- The drift at 1.89 V takes the ring's frequency drift from 1.71 V.
- The ring's lag is a first-order fit with a delay to a response that overshoots by about
  4 % at slow, and the cold start's deck does not carry the lag (the settling run's
  oscillator does).
- The pump's compliance is measured at the corner's own temperature alone.
- The gm table carries the ramp's VDDA sag, and the ring's gain to fast changes of the
  summing current is taken as its settled gain.
- The cold start's deck still holds the mirror's input at zero before the ripple pole.
