* SUPPLIES

.subckt ldo vdd18 vdda vss
Vdrop vdd18 pass 0.12
Rout pass vdda 2
.ends ldo

.subckt shunt_reg vdd18 vlv vss iref
Ifeed vdd18 vlv 2.5m
Rshunt vlv hold 1
Vshunt hold vss {vlv}
Riref iref vss 60k $ 0.6 V at 10 uA
.ends shunt_reg

* BIAS

* Every current output folds back within about 50 mV of its rail, as a mirror
* leaving saturation would, and has 1 Gohm of output resistance. Ideal sources
* leave the node of a transistor neighbour floating in the first operating point
* iteration, which ngspice reports as a singular matrix.
.subckt bgr vdda vss settle ib0 ib1 ib2 ib3 ib4
B0 vdda ib0 I = 10u * tanh((v(vdda) - v(ib0) + abs(v(vdda) - v(ib0))) / 0.1)
B1 vdda ib1 I = 10u * tanh((v(vdda) - v(ib1) + abs(v(vdda) - v(ib1))) / 0.1)
B2 vdda ib2 I = 10u * tanh((v(vdda) - v(ib2) + abs(v(vdda) - v(ib2))) / 0.1)
B3 vdda ib3 I = 10u * tanh((v(vdda) - v(ib3) + abs(v(vdda) - v(ib3))) / 0.1)
B4 vdda ib4 I = 10u * tanh((v(vdda) - v(ib4) + abs(v(vdda) - v(ib4))) / 0.1)
R0 vdda ib0 1g
R1 vdda ib1 1g
R2 vdda ib2 1g
R3 vdda ib3 1g
R4 vdda ib4 1g
.ends bgr

* The band current follows the reference current, read from the 0.6 V iref diode.
.subckt idac vdda vss iref settle b4 b3 b2 b1 b0 isum ipre
Riref iref vss 60k
Bband band vss V = (v(iref) / 0.6) * 1e-3 * (116 + 9.3 * (16 * u(v(b4) - 0.6) + 8 * u(v(b3) - 0.6)
+ + 4 * u(v(b2) - 0.6) + 2 * u(v(b1) - 0.6) + u(v(b0) - 0.6)))
Bsum vdda isum I = 1e-3 * v(band) * tanh((v(vdda) - v(isum) + abs(v(vdda) - v(isum))) / 0.1)
Bpre ipre vss I = 0.0525e-3 * v(band) * tanh((v(ipre) - v(vss) + abs(v(ipre) - v(vss))) / 0.1)
Rsum vdda isum 1g
Rpre ipre vss 1g
.ends idac

* OSCILLATOR

* vtail carries the summing current in mA and vload the swing in V.
.subckt ring_bias vdda vss isum vtail vload icpi icpp
Vknee isum knee 0.55
Rsum knee vss 1k $ 0.85 V at 300 uA
Btail vtail vss V = v(knee)
Vload vload vss 0.3
Bcpi icpi vss I = 0.043e-3 * v(vtail) * tanh((v(icpi) - v(vss) + abs(v(icpi) - v(vss))) / 0.1)
Bcpp icpp vss I = 0.025e-3 * v(vtail) * tanh((v(icpp) - v(vss) + abs(v(icpp) - v(vss))) / 0.1)
Rcpi icpi vss 1g
Rcpp icpp vss 1g
.ends ring_bias

* The phase node holds the cycles gained over 3.125 GHz, so it stays small and
* keeps full precision over a long run. The source is off in the operating point.
.subckt ring_core vdda vss vtail vload o1p o1n o2p o2n o3p o3n o4p o4n
Bphase vss phase I = time > 0 ? 1e-12 * (5.2e9 * (v(vtail) + abs(v(vtail))) - 3.125e9) : 0
Cphase phase vss 1p
Rphase phase vss 1g

B1p a1p vss V = v(vdda) - 0.5 * v(vload) * (1 - sin(2 * pi * (3.125e9 * time + v(phase))))
B1n a1n vss V = v(vdda) - 0.5 * v(vload) * (1 + sin(2 * pi * (3.125e9 * time + v(phase))))
B2p a2p vss V = v(vdda) - 0.5 * v(vload) * (1 - sin(2 * pi * (3.125e9 * time + v(phase)) - pi / 4))
B2n a2n vss V = v(vdda) - 0.5 * v(vload) * (1 + sin(2 * pi * (3.125e9 * time + v(phase)) - pi / 4))
B3p a3p vss V = v(vdda) - 0.5 * v(vload) * (1 - sin(2 * pi * (3.125e9 * time + v(phase)) - pi / 2))
B3n a3n vss V = v(vdda) - 0.5 * v(vload) * (1 + sin(2 * pi * (3.125e9 * time + v(phase)) - pi / 2))
B4p a4p vss V = v(vdda) - 0.5 * v(vload) * (1 - sin(2 * pi * (3.125e9 * time + v(phase)) - 3 * pi / 4))
B4n a4n vss V = v(vdda) - 0.5 * v(vload) * (1 + sin(2 * pi * (3.125e9 * time + v(phase)) - 3 * pi / 4))

* Drive the taps through 100 ohm so that an initial condition on a tap is accepted.
R1p a1p o1p 100
R1n a1n o1n 100
R2p a2p o2p 100
R2n a2n o2n 100
R3p a3p o3p 100
R3n a3n o3n 100
R4p a4p o4p 100
R4n a4n o4n 100
C1p o1p vss 5f
C1n o1n vss 5f
C2p o2p vss 5f
C2n o2n vss 5f
C3p o3p vss 5f
C3n o3n vss 5f
C4p o4p vss 5f
C4n o4n vss 5f
.ends ring_core

.subckt cml_buf vdd18 vss inp inn outp outn ibias
Ribias ibias vss 60k
Ipre vdd18 vss 0.5m
Rp vdd18 outp 115 $ 0.4 V swing at 3.5 mA
Rn vdd18 outn 115
Bp outp vss I = 1.75m * (1 - tanh((v(inp) - v(inn)) / 0.05))
Bn outn vss I = 1.75m * (1 + tanh((v(inp) - v(inn)) / 0.05))
Cinp inp vss 5f
Cinn inn vss 5f
.ends cml_buf

* FEEDBACK DIVIDER

.subckt cml_div4 vdda vss inp inn outp outn ibias
Ribias ibias vss 60k
Asense [%vd(inp inn)] [clock] sense
Adivide clock divided divide
Aout [divided] [level] drive
Bp outp vss V = v(vdda) - 0.3 + 0.3 * v(level)
Bn outn vss V = v(vdda) - 0.3 * v(level)
.model sense adc_bridge(in_low=-1m in_high=1m rise_delay=1p fall_delay=1p)
.model divide d_fdiv(div_factor=4 high_cycles=2 i_count=3 rise_delay=15p fall_delay=15p)
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends cml_div4

.subckt cml2cmos vdda vlv vss inp inn out ibias
Ribias ibias vss 60k
Bswitch switch vss V = v(vlv) * (0.5 + 0.5 * tanh((v(inp) - v(inn)) / 0.02))
Rout switch out 1k $ about 30 ps edges
Cout out vss 15f
.ends cml2cmos

.subckt tspc_div45 vlv vss in nsel out
Asense [in nsel] [clock select] sense
Adivide4 clock by4 divide4
Adivide5 clock by5 divide5
Ainvert select deselect invert
Apick4 [deselect by4] pick4 gate
Apick5 [select by5] pick5 gate
Amerge [pick4 pick5] divided merge
Aout [divided] [level] drive
Bout out vss V = v(vlv) * v(level)
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model divide4 d_fdiv(div_factor=4 high_cycles=2 i_count=3 rise_delay=20p fall_delay=20p)
.model divide5 d_fdiv(div_factor=5 high_cycles=2 i_count=3 rise_delay=20p fall_delay=20p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model gate d_and(rise_delay=1p fall_delay=1p)
.model merge d_or(rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.ends tspc_div45

* PHASE DETECTOR AND PUMPS

* The AND gate and the flip-flop reset together hold both outputs high for 150 ps.
.subckt pfd vcp vlv vss ref fb up upb dn dnb
Asense [ref fb] [refclock fbclock] sense
Ahigh high pullup
Alow low pulldown
Aup high refclock low reset upq upqb flop
Adn high fbclock low reset dnq dnqb flop
Areset [upq dnq] reset both
Aout [upq upqb dnq dnqb] [uplevel upblevel dnlevel dnblevel] drive
Bup up vss V = v(vcp) * v(uplevel)
Bupb upb vss V = v(vcp) * v(upblevel)
Bdn dn vss V = v(vcp) * v(dnlevel)
Bdnb dnb vss V = v(vcp) * v(dnblevel)
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model pullup d_pullup(load=1f)
.model pulldown d_pulldown(load=1f)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=50p ic=0 rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=100p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.ends pfd

* The bias diode sits 0.5 V plus 10 kohm below vcp, and its current sets the pump current.
* The source switch follows upb and the sink switch follows dn, as the PMOS and NMOS
* steering switches of the transistor pump do, so a detector tuned for that pump sees
* the same pulse widths.
.subckt cp vcp vss up upb dn dnb ibias out en
Vdiode vcp top 0.5
Rdiode top ibias 10k
Bsource vcp out I = (v(top) - v(ibias)) / 10k * (0.5 - 0.5 * tanh((v(upb) - 0.5 * v(vcp)) / 0.05))
+ * (0.5 + 0.5 * tanh((v(en) - 0.6) / 0.05)) * tanh((v(vcp) - v(out) + abs(v(vcp) - v(out))) / 0.1)
Bsink out vss I = (v(top) - v(ibias)) / 10k * (0.5 + 0.5 * tanh((v(dn) - 0.5 * v(vcp)) / 0.05))
+ * (0.5 + 0.5 * tanh((v(en) - 0.6) / 0.05)) * tanh((v(out) - v(vss) + abs(v(out) - v(vss))) / 0.1)
Rout out vss 1g
.ends cp

* LOOP FILTER

.subckt lf_int vdda vss vc iout clamp_lo clamp_hi
Cint vc vss 12.5p
Rleak vc vss 1t
Rout vdda iout 1g
Bgm vdda iout I = 50u * (v(vc) - 0.35 + abs(v(vc) - 0.35)) * tanh((v(vdda) - v(iout) + abs(v(vdda) - v(iout))) / 0.1)
Blow vc vss I = (v(vc) - 0.70) / 5k * (0.5 + 0.5 * tanh((v(clamp_lo) - 0.6) / 0.05))
Bhigh vc vss I = (v(vc) - 0.95) / 5k * (0.5 + 0.5 * tanh((v(clamp_hi) - 0.6) / 0.05))
.ends lf_int

* The filter node holds the diode current as 10 kohm times the current.
.subckt lf_prop vdda vss iin iout ipre
Vdiode vdda top 0.5
Rdiode top iin 20k $ vdda - 0.73 V at 11.5 uA
Rpre iin ipre 1
Bsense vss filter I = (v(top) - v(iin)) / 20k
Rfilter filter vss 10k
Cfilter filter vss 0.995p $ 16 MHz
Rout vdda iout 1g
Bout vdda iout I = 2 * (v(filter) + abs(v(filter))) / 10k * tanh((v(vdda) - v(iout) + abs(v(vdda) - v(iout))) / 0.1)
.ends lf_prop
