* PLL core: every analog block, wired as in the block diagram
.subckt pll_core vdd18 vss ref outp outn b4 b3 b2 b1 b0 nsel clamp_lo clamp_hi cp_en settle fb

* SUPPLIES
xldo vdd18 vdda vss ldo
xshunt vdd18 vlv vss ib1 shunt_reg
* VCP filter, 100 ohm and 40 pF: about 40 MHz, 20 mV drop at 200 uA
xrcp vdd18 vcp vss rppd w=4u l=1.5u
xccp vcp vss cap_cmim w=163u l=163u

* BIAS
xbgr vdda vss settle ib0 ib1 ib2 ib3 ib4 bgr
xdac vdda vss ib0 settle b4 b3 b2 b1 b0 isum ipre idac

* OSCILLATOR
xrbias vdda vss isum vtail vload icpi icpp settle ring_bias
xring vdda vss vtail vload o1p o1n o2p o2n o3p o3n o4p o4n ring_core
xbuf vdd18 vss o1p o1n outp outn ib4 cml_buf

* FEEDBACK DIVIDER
xdiv4 vdda vss o3p o3n d4p d4n ib2 cml_div4
xconv vdda vlv vss d4p d4n d4 ib3 cml2cmos
xdiv45 vlv vss d4 nsel fb tspc_div45

* PHASE DETECTOR AND PUMPS
xpfd vcp vlv vss ref fb up upb dn dnb pfd
xcpi vcp vss up upb dn dnb icpi vc cp_en cp
* The proportional mirror input is a PMOS diode, so its pump runs with up and dn exchanged
xcpp vcp vss dn dnb up upb icpp vprop cp_en cp

* LOOP FILTER
xlfi vdda vss vc isum clamp_lo clamp_hi lf_int
xlfp vdda vss vprop isum ipre lf_prop
.ends pll_core
