Datasheet
=========

The PLL core (``spice/pll_core.spice``) takes a 1.2 V CMOS reference at 156.25 MHz and delivers a differential CML clock at N times the reference on ``outp`` and ``outn``. All figures below come from the schematic with estimated wire loads, from the testbench named in each row, at the typical corner (tt, 1.8 V, 27 C) unless a row says otherwise.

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
settle                       in     shorts the bias filter resistors during the start-up wait
fb                           out    divided clock to the logic, 1.2 V CMOS
===========================  =====  ==========================================================

Blocks
------

==========  =================================================================  ==========================
Block       Figure at tt                                                       Testbench
==========  =================================================================  ==========================
ldo         dropout 114 mV at 6 mA, 173 uA quiescent, 0.2 dB rejection at 20 MHz  ``benches/ldo.spice``
shunt_reg   VLV 1.202 V at 0.3 mA and 1.198 V at 1.5 mA, 2.54 mA from the pin     ``benches/shunt_reg.spice``
bgr         five outputs of 10.02 uA, drift within 0.14% from -40 to 105 C        ``benches/bgr.spice``
idac        117.2 uA plus 9.37 uA per code, pump ratios 0.0606, 0.0354, 0.0530     ``benches/idac.spice``
ring        3.13 GHz at isum 300 uA, 7.3 MHz/uA, 0.78 mA in core and bias          ``benches/ring.spice``
cml_div4    with the converter and TSPC, counts right at N = 16 and 20 to 4 GHz    ``benches/divider.spice``
pfd         reset overlap 143 ps, 150 ps up and dn pulses in lock                  ``benches/pfd.spice``
cp          13 uA source and sink matched within 0.4% from 0.35 to 1.3 V           ``benches/cp.spice``
lf_int      gm 102 uS at 0.8 V, linear over 1.0 V, Vl 0.69 V and Vh 0.94 V         ``benches/lf_int.spice``
lf_prop     gain 4.01, ripple pole 15.9 MHz, no cut-off on 7.5 uA pulses           ``benches/lf_prop.spice``
cml_buf     406 mV per side into 200 fF at 3.125 GHz, 3.0 mA, 6.8 fF input         ``benches/cml_buf.spice``
==========  =================================================================  ==========================

Closed loop
-----------

N = 20, 400 ps phase step from a preset band and control voltage, every block on transistors, 200 fF per output side (``benches/loop.py``). Lock phase is the worst reference-to-feedback offset over reference edges 61 to 80 after the step; the limit is 50 ps. All three corners come from the bench ``loop`` of one whole ``signoff run`` in CI.

===================  =============  ============  ==================  =========
Corner               Band, Vc       Lock phase    Settling (50 ps)    Power
===================  =============  ============  ==================  =========
tt, 1.8 V, 27 C      9, 0.779 V     18.7 ps       179 ns              17.4 mW
ss, 1.71 V, 105 C    19, 0.874 V    41.9 ps       237 ns              14.9 mW
ff, 1.89 V, -40 C    1, 0.784 V     7.8 ps        205 ns              20.9 mW
===================  =============  ============  ==================  =========
