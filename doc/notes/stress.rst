Device ratings
==============

Every kit MOSFET of the core is held to its oxide rating in every state the
IP reaches. The SG13G2 Process Specification (section 1, General
Information) gives the thin oxide for 1.2 V digital logic and the thick
oxide for a 3.3 V supply. We hold sg13_lv devices to 1.32 V and sg13_hv
devices to 3.63 V (nominal plus 10 %) across any two of gate, drain, source
and bulk. The margin of a device is its rating minus its worst such voltage.

=====================  =======  ============================================
Row                    Limit    Figure
=====================  =======  ============================================
``stress_lv_margin``   >= 0 V   ``stress.lv_margin_v``, least over every state
``stress_hv_margin``   >= 0 V   ``stress.hv_margin_v``, least over every state
=====================  =======  ============================================

Testbench
---------

``benches/stress.py`` is a command bench over every block. By hand it runs
as ``python3 benches/stress.py --corner fast`` and writes to
``build/stress/<corner>/``. Under signoff it reads ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. The device list comes from the deck of each run, with
every subcircuit expanded, so a device added to a block is read without a
change to the bench. A device whose terminal voltage is not in the run, a
garbled rawfile or a failed run fails the bench.

The states are:

- ``lock``: the operating point of the core at the preset band and control
  voltage for N = 20, found as in the ten-cycle bench (``core.band_line``,
  ``core.preset`` and ``Core.operating_point``), pumps on.
- ``disabled``: the same point with cp_en low.
- ``running``: 6 ns from the lock point with the pumps on and the ring
  kicked, every device terminal saved. The operating point leaves the
  dividers' clocked nodes at rest, and only a run shows their peaks.
- ``ramp_free``, ``ramp_tracking``, ``ramp_grounded``, ``ramp_settled``:
  the pin ramped from 0 V to the corner's supply in 1 us and held to 3 us,
  on the bias blocks (ldo, shunt_reg, bgr, idac, ring_bias, pfd, both cp,
  lf_int, lf_prop) without the ring, the output buffer and the dividers,
  whose bias inputs are replaced by copies of their own input diodes. The
  filtered lines (the bandgap's pgf and ppf, the DAC's preff, the swing
  reference vref, and vc) are free, held at 0 V across their filter
  capacitors (they follow VDDA), held at 0 V, or held at their lock values.
  The logic inputs are low, as in reset.

The bench prints ``lv_margin_<group>_v`` and ``hv_margin_<group>_v`` for
the groups lock, running, disabled and powerup (the four ramps), the least
of all as ``lv_margin_v`` and ``hv_margin_v``, the worst device of each
class on a text line, and ``cpu_s``.

The plan asked for a DC sweep of the pin with the lines held. At fast the
sweep of the whole core took gmin and source stepping at every point from
0.47 V on and had not reached 0.6 V after 10 CPU minutes. The sweep of the
bias blocks alone failed at 1.10 V after 4.4 CPU minutes. The held-line
cases are therefore pin ramps of the bias blocks, which take 15 to 18 s
each. Every ramp starts from 0 V on every node (``uic``), because the
operating point with the lines at their lock values and no supply does not
converge. The ring and the dividers are not in any power-up state.

Results
-------

Bench run at tt (1.8 V pin, 27 C), schematic, ``python3 benches/stress.py
--corner tt`` with ``cml2cmos`` behind thick-oxide cascodes, a repair that
is not in the netlist (see ``doc/notes/divider.rst``), and the other blocks as
they stand. Preset band 14, vc 0.770 V, 411 CPU s.

===============  ==========  ==========================================  ==========
State            lv margin   Worst sg13_lv device                        hv margin
===============  ==========  ==========================================  ==========
lock             -0.366 V    lf_int xca, 1.686 V drain to bulk           1.832 V
running          -0.366 V    lf_int xca, 1.686 V drain to bulk           1.648 V
disabled         -0.460 V    cp xaout, 1.780 V source to drain           1.832 V
power-up ramps   -0.480 V    cp xaout, 1.800 V source to drain           1.830 V
===============  ==========  ==========================================  ==========

In lock at tt the devices over the rating are lf_int xca (1.686 V), the
amplifier output xaout of both pumps (1.536 and 1.514 V) and their input
pairs xainp and xainn (1.35 to 1.38 V). The least hv margin is cp xdnoff
with 1.982 V gate to bulk while running.

Figures at fast (1.89 V pin, -40 C), schematic, from parts of the bench run
by hand. The operating point with the pumps off came from a run in which
``cml_div4`` had its switches in isolated wells (see
``doc/notes/divider.rst``), which does not change the other blocks.

=====================  ==========  =================================  =========================================
State                  lv margin   Worst sg13_lv device               Run
=====================  ==========  =================================  =========================================
disabled               -0.550 V    cp xaout, 1.870 V source to drain  core operating point, band 9, cp_en low
ramp_free              -0.569 V    cp xaout, 1.889 V source to drain  bias-block ramp by hand, lines free
ramp_tracking          -0.569 V    cp xaout, 1.889 V source to drain  bias-block ramp by hand, lines at VDDA
=====================  ==========  =================================  =========================================

The least sg13_hv margin is 1.74 V in each of these states (ldo xmdetect
and cp xenn at the full pin voltage). The complete bench at fast did not
finish: the core's operating point with the pumps on failed with every
solver option and guide in two runs (20 CPU minutes each).

Every sg13_lv device over its rating at fast, from the same runs:

==========  =============================================  ==========  ======================
Block       Devices                                        Disabled    Power-up ramp (worst)
==========  =============================================  ==========  ======================
cp          xaout (both pumps)                             1.870 V     1.889 V
cp          xainp, xainn                                   1.743 V     1.733 V
cp          xpcs                                           1.462 V     1.709 V
cp          xbinp                                          1.341 V     1.710 V
lf_int      xca, xcb                                       1.772 V     1.739 V
lf_int      xm3, xm2, xi0                                  under       1.626 V, 1.364 V
bgr         xm1c to xm4c, xm0c                             1.373 V     1.739 V
idac        xnsc, xnbc, xnhc                               1.409 V     1.679 V
idac        cell switches and cascodes (xt*q, xc*, xe*)    under       1.437 to 1.551 V
ring_bias   xnr, xncp, xnci                                under       1.706, 1.494, 1.474 V
==========  =============================================  ==========  ======================

The dividers are covered in ``doc/notes/divider.rst``. In the core's
operating point with the pumps off at fast, the ``cml2cmos`` copy that the
pair turns off has 1.649 V source to drain (first run of the bench, the
dividers in the netlist), and under 1.22 V behind the cascode that was tried.

Design problems met
-------------------

- The first operating point of the core fails with one to three of the
  four solver options before one converges, 20 to 120 s each, and the
  point with the pumps on can fail with all of them. A nodeset from the
  bandgap's own start-up did not remove the failures. The point with the
  pumps off is solved first and leads the one with them on.
- A DC sweep of the pin does not converge in reasonable time (see above),
  so the power-up states are ramps.
- A ramp with the lines held at their lock values fails in its initial
  operating point at 0 V of supply. The ramps start from 0 V on every node.
