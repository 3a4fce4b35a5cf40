Datasheet
=========

The PLL core (``spice/pll_core.spice``) takes a 1.2 V CMOS reference at 156.25 MHz and delivers a differential CML clock at N times the reference on ``outp`` and ``outn``, with N = 16 (2.5 GHz) or 20 (3.125 GHz). The logic (``rtl/pll_logic.sv``) powers it up, picks its band and watches lock. Every figure below comes from the schematic with estimated wire loads, from the testbench named in each row, or from the behavioural model where the text says so; no block is drawn yet. The rows of the specification at the three corners, with their margins and runs, are in the README.

Ports of the core
-----------------

===========================  =====  ==========================================================
Port                         Dir    Function
===========================  =====  ==========================================================
vdd18, vss                   in     1.8 V pin and ground
ref                          in     reference clock, 1.2 V CMOS
outp, outn                   out    output clock, CML on the pin supply, 200 fF per side
b4 .. b0                     in     band code, 1.2 V logic
nsel                         in     1 selects N = 20, 0 selects N = 16
clamp_lo, clamp_hi           in     hold the control voltage at Vl or Vh for the band search
cp_en                        in     enables both charge pumps
settle                       in     shorts the bias and swing-reference filter resistors from power-up to the end of the search
fb                           out    divided clock to the logic's ``fb_clk``, 1.2 V CMOS
===========================  =====  ==========================================================

``fb`` is designed to drive the logic's ``fb_clk`` input and about 10 fF of wire. The static phase error depends on this load through the edge of ``tspc_div45``: with nothing but the detector's input on ``fb``, the divider's edge slows above mid-rail while the detector evaluates, and at slow, with VLV at the slow corner's low value, the offset exceeds the specification's 50 ps. A clock pin placed beside the core, with little wire between, can therefore miss that row at slow. The static phase rows of the README come from ``benches/pfdcp.spice``, whose reference and feedback are 50 ps edges through 50 ohm, not the divider's edge.

Registers
---------

=======  ========  ===================================================================
Address  Register  Fields
=======  ========  ===================================================================
0        CTRL      start, nsel (0 for 16, 1 for 20), band_override, auto_recal
1        BAND      override value (write), band in use (read)
2        STATUS    locked, cal_done, cal_fail, lost_lock (write 1 to clear), state
3        COUNT     last feedback count
=======  ========  ===================================================================

The register port, the band search and the lock detector are described in ``doc/logic.rst``.

Blocks at tt
------------

Figures from each block's testbench by hand at tt (schematic), as recorded in the block notes under ``doc/notes/``; the ring, DAC, LDO and loop filter are at five times the first ring's current.

==========  ======================================================================  ==========================
Block       Figure at tt                                                            Testbench
==========  ======================================================================  ==========================
ldo         dropout 116 mV at 15 mA, 30.1 dB rejection at 20 MHz, 91 to 93 deg      ``benches/ldo.spice``
shunt_reg   VLV 1.202 V                                                             ``benches/shunt_reg.spice``
bgr         ib1 to ib4 10.02 uA, ib0 13.05 uA with +0.105 %/K for the DAC             ``benches/bgr.spice``
idac        0.393 to 2.421 mA over codes 0 to 31, pre-bias 0.0084 of the band        ``benches/idac.spice``
ring        3.125 GHz at isum 1.222 mA, K isum / f 1.02, 27.3 ppm/mV of VDDA        ``benches/ring.spice``
cml_div4    counts right at N = 16 and 20 from 0.93 to 4.10 GHz, 8.3 fF input       ``benches/divider.py``
pfd, cp     static phase 5.3 ps, spur -48.6 dBc, slope ratio 1.026 and 1.029       ``benches/pfdcp.spice``, ``benches/pfd.spice``
lf_int      gm 533 uS at 0.8 V, Cint 23.9 pF                                        ``benches/lf_int.spice``
lf_prop     Kmir 13.2 (27 fingers), ripple pole near 20 MHz                        ``benches/lf_prop.spice``
cml_buf     398 mV per side into 200 fF at 3.125 GHz                                ``benches/cml_buf.spice``
==========  ======================================================================  ==========================

Closed loop
-----------

The settling run (``benches/loop.py``) replaces the ring and the dividers by the behavioural oscillator of ``model/pll_osc.va`` and keeps every other block on transistors. After a 400 ps step and then a 50 ps step at N = 20 it locks within 20.1 ps at tt, 14.9 ps at slow and 6.5 ps at fast, and its phase error follows the model's within 18.7, 16.3 and 13.9 % of the step (``signoff sim`` of the settling run at each corner, on the netlist of clean-clone CI run G, which printed the same extremes). At tt it locks about 17 ps from the model's lock point, whose cause is not found yet (``doc/notes/loop.rst``). Ten reference cycles with every block on transistors (``benches/cycles.py``, run G) hold exactly N ring cycles in every feedback period, correct with the right sign in every cycle at N = 16 and 20 at the three corners, follow the model's correction within 7.4 to 11.1 %, and draw 31.7 mW from the pin at tt and N = 20.

The behavioural model (``model/``, run G, with ``signoff sim`` for each corner) reads damping both from a small step's overshoot and from the closed loop's peaking: the lesser is 1.106, 1.130 and 1.015 and the greater 1.194, 1.146 and 1.128 at tt, slow and fast, with phase margins of 71.8, 71.1 and 69.7 degrees. With Kmir trimmed from 13.5 to 13.2 the model's -3 dB bandwidth is 2.88 to 2.92, 2.52 to 2.54 and 3.44 to 3.47 MHz (``signoff sim`` of the model bench at each corner), with 0.6 % of margin at slow, because the ring's K isum / f spans 0.89 to 1.27 over the corners. These damping and bandwidth figures are the model's, not the circuit's: the loop on transistors is slower and less damped than the model, and its bandwidth falls below the specified 2.5 to 3.5 MHz at slow. It locks from power-up in 41 to 53 us with the logic attached. Random jitter is estimated at 7.07, 6.96 and 7.02 ps at tt, slow and fast against the 6 ps row, with every source shaped by the model's own loop (``doc/notes/jitter.rst``, ``signoff sim`` of the model bench). The missed rows stand in ``signoff/pending``.
