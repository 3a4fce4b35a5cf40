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

RESULTS

Design problems met
-------------------

- The first operating point of the core at fast fails with one to three of
  the four solver options before one converges, 20 to 120 s each. A nodeset
  from the bandgap's own start-up did not remove the failures.
