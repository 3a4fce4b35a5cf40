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
as ``python3 benches/stress.py --corner fast [--folder F]`` and writes to
``build/stress/<corner>/`` or F. Under signoff it reads ``$SIGNOFF_HEADER``
and ``$SIGNOFF_NETLIST``. The device list comes from the deck of each run, with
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
  capacitors (they follow VDDA), held at 0 V, or held at their lock values
  across their filter capacitors (the lock value less the lock VDDA for the
  four lines whose capacitors return to VDDA, and the lock value for vc).
  The logic inputs are low, as in reset.

The bench prints ``lv_margin_<group>_v`` and ``hv_margin_<group>_v`` for
the groups lock, running, disabled and powerup (the four ramps), the least
of all as ``lv_margin_v`` and ``hv_margin_v``, the worst device of each
class on a text line, and ``cpu_s``. Every device beyond its rating is listed
in the log as ``over in <state>: <device> <volts> <terminals>``.

The plan asked for a DC sweep of the pin with the lines held. At fast the
sweep of the whole core took gmin and source stepping at every point from
0.47 V on and had not reached 0.6 V after 10 CPU minutes. The sweep of the
bias blocks alone failed at 1.10 V after 4.4 CPU minutes. The held-line
cases are therefore pin ramps of the bias blocks, which take 8 to 19 s
each. Every ramp starts from 0 V on every node (``uic``). The ring and the
dividers are not in any power-up state.

Results
-------

Every figure below is from the schematic with estimated wire loads. The runs
after the repairs (runs R2) hold the thick-oxide bgr cascodes, the cascoded
``ring_bias`` copies, the ``cml2cmos`` cascodes, the ``cml_div4`` switches in
their own wells and the static divide-by-4/5, with every other block as it
stands on the main line. Each is one ``python3 benches/stress.py --corner X``.

=========  ====  ======  ===========  ===========  ===========  ===========  =========  =======
Run        Band  vc (V)  lv lock      lv running   lv disabled  lv power-up  hv least   CPU (s)
=========  ====  ======  ===========  ===========  ===========  ===========  =========  =======
R2, tt     7     0.770   -0.217 V     -0.218 V     -0.460 V     -0.479 V     1.646 V    261
R2, slow   11    0.736   -0.137 V     -0.137 V     -0.370 V     -0.389 V     1.734 V    607
R2, fast   4     0.843   -0.305 V     -0.307 V     -0.550 V     -0.569 V     1.563 V    451
=========  ====  ======  ===========  ===========  ===========  ===========  =========  =======

The bench ran through at every corner. Slow (1.71 V pin, 105 C) lost no
operating point, tt none, and fast 8 before its lock point converged. Run
under signoff at tt (``signoff sim signoff/pll.toml stress --corner tt``), it
printed the same figures in 233 CPU s, with ``stress_lv_margin`` missed at
-0.479 V and ``stress_hv_margin`` met at 1.646 V.

The worst device of each state in R2 at fast (1.89 V pin, -40 C) and at tt:

===============  ==========================================  ==========================================  ==========================================
State            Worst sg13_lv device, fast                  Worst sg13_lv device, tt                    Worst sg13_hv device, fast
===============  ==========================================  ==========================================  ==========================================
lock             cp xaout (xcpp), 1.625 V source to drain    cp xaout (xcpp), 1.537 V source to drain    ldo xmdetect, 1.886 V source to drain
running          cp xaout (xcpp), 1.627 V source to drain    cp xaout (xcpp), 1.538 V source to drain    cp xdnoff (xcpi), 2.067 V gate to bulk
disabled         cp xaout (xcpp), 1.870 V source to drain    cp xaout (xcpp), 1.780 V source to drain    ldo xmdetect, 1.886 V source to drain
each pin ramp    cp xaout (xcpi), 1.889 V source to drain    cp xaout, 1.799 V source to drain           cp xenn, 1.889 V drain to gate
===============  ==========================================  ==========================================  ==========================================

In lock, running and with the pumps off, no device of bgr, ring_bias,
shunt_reg, cml_div4, cml2cmos or tspc_div45 is beyond its rating at any
corner. At slow none of them is beyond it in any state, and at tt only the bgr
output mirrors in the grounded ramp are (1.414 V).

The worst sg13_lv device of each repaired block at fast, from the lock point of
R2 and from its running deck run again by hand to keep the waveforms:

==========  =====================================  ========  ========
Block       Worst device, terminals                Lock      Running
==========  =====================================  ========  ========
bgr         XPb, bulk to drain                     1.262 V   1.262 V
ring_bias   xncp, drain to bulk                    0.946 V   0.946 V
shunt_reg   Xmshunt, drain to source               1.212 V   1.213 V
cml_div4    Xref, drain to source                  1.170 V   1.170 V
cml2cmos    Xn2, drain to source                   1.212 V   1.244 V
tspc_div45  Xseln, gate to source or drain         1.260 V   1.302 V
==========  =====================================  ========  ========

Before the repairs (runs R0, the same bench on the main line) the worst of
those blocks at fast were ``cml2cmos`` Xpmb at 1.752 V running and 1.665 V in
lock, and at tt the same device at 1.696 V, the divide-by-4/5 at 1.616 V (q3 at
-0.41 V), the ``cml_div4`` switches at 1.41 to 1.58 V, and in the pin ramps the
bgr cascodes at 1.37 to 1.45 V and the ``ring_bias`` copies at 1.41 to 1.43 V.
R0 at tt printed -0.286, -0.376, -0.460 and -0.479 V for lock, running,
disabled and power-up (226 CPU s), and at fast -0.345, -0.432, -0.550 and
-0.569 V (1905 CPU s, with 40 failed operating points before the lock point
converged).

Devices beyond the rating in R2 at fast, by block (volts across the worst
pair of terminals):

=========  ================================================  ==========  ==========  ==========================
Block      Devices                                           Lock        Disabled    Pin ramps (worst)
=========  ================================================  ==========  ==========  ==========================
cp         xaout (both pumps)                                1.625 V     1.870 V     1.889 V
cp         xainp, xainn                                      1.486 V     1.742 V     1.733 V
cp         xpcs                                              under       1.461 V     1.740 V
cp         xbinp                                             1.345 V     1.345 V     1.710 V
idac       xnbc, xnsc, xt0q to xt4q                          under       under       1.822 V
idac       xe0 to xe4, xeq0 to xeq4, xck, xco, xcqo          under       under       1.769 V
idac       xc0 to xc4, xcq0 to xcq4                          under       under       1.683 V
idac       mirrors on preff (xm0 to xm4, xmk, xmo, xmq*)     under       under       1.797 V (lines at 0 V)
idac       xsw, xmr, xmrc                                    under       under       1.800 V
lf_int     xm3                                               1.370 V     1.370 V     1.747 V
lf_int     xm2, xi0                                          under       under       1.59 V (1.443 V before the threefold ratio)
pfd        xnorp2, xnorp3, xfinvp, xfinvn, xfpre             under       under       running 1.334 V
bgr        XPb                                               under       under       1.340 V
bgr        XM0 to XM4, XP0, XSw, XSp                         under       under       1.797 V (lines at 0 V)
=========  ================================================  ==========  ==========  ==========================

lf_int xca and xcb are no longer beyond the rating, and no ldo or lf_prop
device is. The sg13_hv devices keep at least 1.56 V of margin.

The two bgr entries are what remains in the blocks repaired here:

- XPb (the amplifier's output-side input device) sees vdda less the load diode
  on ob. It reaches 1.34 V only while vdda overshoots to 1.82 to 1.85 V after
  the LDO's late start in the free and tracking ramps (bias note).
- With pgf and ppf held at 0 V while the pin is up (the grounded ramp), the
  output mirrors and the settle switches see the whole of vdda. The lines
  follow vdda through their filter capacitors, so the state needs the
  start-up to hold pg low for several times the 27 us filter constant. The DAC
  mirrors on preff are in the same state.

Design problems met
-------------------

- The first operating point of the core fails with one to three of the
  four solver options before one converges, 20 to 120 s each, and the
  point with the pumps on can fail with all of them. A nodeset from the
  bandgap's own start-up did not remove the failures. The point with the
  pumps off is solved first and leads the one with them on. At fast R0 lost
  40 attempts this way and R2 lost 8.
- A DC sweep of the pin does not converge in reasonable time (see above),
  so the power-up states are ramps.
- The ramp with the filtered lines held at their lock values stopped at fast at
  1.35 us, with an npn's self-heating node at NaN (``trouble with xrbias.xql``,
  the replica transistor). The lines were held against ground from the first
  instant, so while VDDA was still near 0 V the held sources drove the p+
  terminals of the settle switches on those lines (bgr XSw and XSp, ring_bias
  xsw, the DAC's xsw) into their n-wells on VDDA. VDDA sat at 0.26 to 0.31 V with
  the pin at 1.89 V until the LDO started near 1.2 us, and then rose by 1.5 V
  within 0.3 us with the replica pair and the held lines far from any state the
  IP can reach. The failure came back in a hand run of the deck with the blocks
  of that time and vc at 0.84 V (not at 0.77 V). The netlist at five times the
  ring current passed the same hold by chance (R0 at fast) with the same
  injection into VDDA. The lines are now held at their lock values across their
  own filter capacitors, which is the charge that a settled filter keeps and
  forward-biases nothing. The ramp then ran through with the old blocks at
  vc 0.84 V, and in R2 at every corner.
- In every pin ramp VDDA stays near 0 V until 0.1 to 0.3 us after the pin
  has reached its value, then overshoots to about 1.85 V and is still
  falling at 3 us (1.66 V at fast in the free ramp, against 1.76 V in
  regulation). The ramps therefore end before the bias blocks settle.
- A ramp with the lines held at their lock values fails in its initial
  operating point at 0 V of supply. The ramps start from 0 V on every node.
