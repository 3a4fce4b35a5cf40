Behavioural loop model
======================

The model is the loop of the plan written as an ngspice deck (``model/loop.spice``),
with every gain taken from transistor simulations of the blocks at the same corner.
``model/fit.py`` runs those simulations through the signoff header and netlist,
``model/behaviour.py`` holds the loop equations and fills the deck, and
``model/bench.py`` is the bench ``model``. The deck is behavioural by design and
says so in its title.

Loop equations
--------------

With K the oscillator gain at the summing node in Hz/A, Icpi and Icpp the pump
currents, gm the slope of the gm stage, Cint the integral capacitor, Kmir the
mirror gain and N the divide ratio, we use the plan's formulas:

- wn^2 = K Icpi gm / (N Cint)
- 2 zeta wn = K Kmir Icpp / N
- the closed-loop bandwidth is the -3 dB point of G / (1 + G), with
  G(s) = K / N (Icpi gm / (Cint s^2) + Kmir Icpp / (s (1 + s tau_p)))

Each quantity is taken at the lock point of a band, where the fitted ring runs at
N x 156.25 MHz. Icpi and Icpp are the measured pump currents at that summing
current, multiplied by the detector's small-signal gain (the slope of its measured
net charge against phase error near zero, over the pump current), so a detector whose
gain grows near zero shows up in zeta and wn. The figures are taken over N = 16 and 20
and over every band whose clamp window holds the target, which is every band the
search can end on.

The deck
--------

The deck reads like the equations:

- the reference is a tanh-edged clock that can be advanced by a phase step
- two XSPICE flip-flops and an AND gate with a 150 ps delay form the detector
- the time for which one output is high alone is integrated on node ``lead`` (1 V per
  ns), and each pump delivers its tail-following current times the measured slope of
  net charge at that pulse length, so the net charge per cycle follows the measured
  characteristic of each sign
- the integral pump charges Cint within its measured compliance, and ``clamp_lo`` and
  ``clamp_hi`` pull vc to Vl and Vh
- the gm stage is the measured current against vc
- the proportional pump moves the mirror's input current about its pre-bias, and the
  output is Kmir times that current through the measured ripple pole
- the band current, the gm stage and the mirror add at ``sum``, which feeds pll_osc
  through its 1 ohm sense

The deck uses B-sources with pwl tables. ngspice extrapolates a pwl function past its
last point, so every window in the deck ends in flat points.

Interface
---------

The closed-loop benches import ``model.fit``. Times are in seconds and offsets are the
feedback edge minus the reference edge, positive when the feedback is late.

==============================================================  ===========================================
Call                                                            Returns
==============================================================  ===========================================
``fit(header, netlist, folder, vdd, vlv)``                      every parameter, as a dictionary
``oscillator(header, netlist, folder, vdd, vlv)``               the same without the detector run
``osc_model_card(params, ratio)``                               the ``.model`` line of pll_osc
``step_response(params, ratio, step_s, cycles, folder)``        reference edges and offsets after the
                                                                reference is advanced by step_s from lock
``correction(params, ratio, offset_s, cycles, folder)``         offsets over cycles started in lock with
                                                                the feedback offset_s late
==============================================================  ===========================================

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
                              detector, each band held at both clamps with the pumps off
pump currents against isum    same run, each pump held on at bands 0, 10, 20 and 30
Kmir                          same run, mirror output against the proportional pump current
ripple pole tau_p             same run, 63 % time of the mirror output after a pump step
gm table, Cint, compliance    same run, the integral pump ramping vc up and down, clamps off
f0, k1, k2 and supply draw    the core but the detector, free running at one band at the low
                              clamp, one run each on four bands, driving the buffer and the
                              divider chain
detector characteristic       detector and both pumps into the loop filter, the feedback
                              edge moved from -300 to 300 ps every five cycles
============================  =============================================================

The search transient steps the bands as the band search does. A DC sweep over the
code lost the bandgap's operating point on the code steps, and separate operating
points cost about 10 s each.

The integral pump's net charge is taken from the rise of vc on Cint over three cycles,
and the proportional pump's from the mean mirror output over Kmir, so that the ringing
of the pump outputs (about 20 uA for most of a cycle after each pulse at tt) does not
enter. Integrating the output current gave the same charges at tt.

The core's operating point from scratch misses the bandgap on some netlists and bands.
A failed run is repeated with the sparse solver and then with 1e11 ohm instead of 1e12
ohm from every node to ground. The ring and detector decks take the 1.2 V rail from
the corner's vlv through 2 ohm, because with the shunt regulator in the deck the
operating point did not converge. When a band's ring run fails, the next band in a
fixed list is tried, up to six, and the fit needs three. The detector deck is held at
the search's operating point, on band 0, because from scratch it does not converge.

Results
-------

The figures come from the model, with gains measured on the schematic with estimated
wire loads. At every corner the detector characteristic failed its check (net charge
not rising with phase error), so the bench failed, and the damping and bandwidth below
take the pump currents without the detector's own gain. Both columns come from
``model/bench.py`` run by hand with the block netlists that signoff gave the bench,
and the header of each corner. A ``signoff sim`` of the bench at tt gave the same
figures within 0.3 %.

==============================  ================  ================  ==================
Figure                          tt                slow              fast
==============================  ================  ================  ==================
bands chosen, N = 16            0, 1              5, 6              search run failed
bands chosen, N = 20            6, 7              13, 14
damping                         0.876 to 0.901    0.949 to 0.986
bandwidth (MHz)                 2.66 to 2.74      2.58 to 2.70
K at 3.125 GHz (MHz/uA)         7.50              5.90
K isum / f at 3.125 GHz         0.705             0.704
Icpi at 3.125 GHz (uA)          13.8              16.9
Icpp at 3.125 GHz (uA)          7.7               9.5
Kmir                            4.00              3.96
Cint (pF)                       12.6              13.8
ripple pole (MHz)               16.0              13.2
random jitter estimate (ps)     10.8              11.2
CPU of the bench (s)            419               415
==============================  ================  ================  ==================

The random-jitter figure is the estimate of ``model/jitter.py`` from .noise and the
ring's impulse sensitivity, with the zeta and bandwidth of the middle band at N = 20.

The integral pump's measured net charge per cycle at tt, in fC, against the phase
error in ps (feedback late positive):

======  ======  ======  ======  ======  ======  ======  ======  ======
-300    -150    -60     -25     0       25      60      150     300
======  ======  ======  ======  ======  ======  ======  ======  ======
-0.28   -1.66   0.01    1.60    1.85    -0.30   0.76    1.62    3.27
======  ======  ======  ======  ======  ======  ======  ======  ======

The detector's pulses in the same run are regular: up minus dn width follows the
error within 10 ps, with both outputs high for about 265 ps. The pump's charge does
not follow them between -150 and 25 ps.

With the planted fault (the mirror's output as one device) the fit measures Kmir =
1.006 and the least damping at tt falls from 0.876 to 0.218.

At the fast corner the search transient stops at the step from band 7 to band 8, 1.65
us in, with the bandgap's NPN at a time step of 2.5e-21 s, with every solver option.

Limitations
-----------

- The detector characteristic is not usable yet, so the deck's step check does not
  run in the bench. The deck follows the loop equations within 3 % of a 400 ps step
  with the test parameters in ``tests/cases/model_params.py``.
- The ripple jitter (``ripple_pp_ps``) is not printed yet. The conversion from a
  peak deviation to peak-to-peak jitter through the loop's error transfer is in
  ``model/bench.py`` and tested, but the bench does not yet run the LDO and ring at
  20 mV and 20 MHz.
- The compliance margin (``compliance_margin_pct``) is not built. The measured
  compliance limits of the integral pump are in the parameters.
- Lock time with the logic through d_cosim is not built.
- The bench takes about 420 s of CPU a corner. The fit takes 340 to 370 s of it (search
  transient 60 to 80 s, four ring runs of 30 to 40 s, detector 75 s, and failed
  operating points about 10 s each), and the jitter estimate the rest.
