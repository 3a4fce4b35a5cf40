Behavioural PLL loop, N = $ratio, band $code
* Every gain comes from the block simulations at this corner. Currents are carried as
* voltages on nodes named for them where a filter acts on them. Node sum reads the
* summing current in A on its 1 ohm sense, and node ring reads it after the ring's lag.

* REFERENCE, its phase moved by $shift_about
bref ref 0 v = $vlv * 0.5 * (1 + tanh($sharpness * sin(2 * pi * ($first + $f_ref * time + $shift))))

* DETECTOR, two flip-flops reset together after $reset_s s
aref [ref fb] [refd fbd] edge
.model edge adc_bridge(in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12)
aone one high
.model high d_pullup
aup one refd zero reset up upn flop
adn one fbd zero reset dn dnn flop
azero zero low
.model low d_pulldown
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0)
areset [up dn] reset both
.model both d_and(rise_delay=$reset_s fall_delay=1e-13)
apulse [up dn] [upa dna] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)

* PULSE LENGTH, 1 V per ns on lead while one output is high alone, cleared when both are low
clead lead 0 1p
blead 0 lead i = 1m * (v(upa) * (1 - v(dna)) + v(dna) * (1 - v(upa))) - 10m * v(lead) * (1 - v(upa)) * (1 - v(dna))

* NET CHARGE, measured slope of charge against error as a function of the pulse length
bsource source 0 v = v(upa) * (1 - v(dna)) * pwl(v(lead), $lead_table)
bsink sink 0 v = v(dna) * (1 - v(upa)) * pwl(v(lead), $lag_table)
bsource_p source_p 0 v = v(upa) * (1 - v(dna)) * pwl(v(lead), $lead_table_p)
bsink_p sink_p 0 v = v(dna) * (1 - v(upa)) * pwl(v(lead), $lag_table_p)

* INTEGRAL PUMP, biased from the ring's lagged tail current, into Cint within its compliance
* pwl extrapolates past its last points, so each window is closed by flat ends.
bpump_i 0 vc i = ($icpi_up_slope * v(ring) + $icpi_up_0) * v(source) * pwl(v(vc), -10, 1, $v_top_near, 1, $v_top, 0, 10, 0)
+ - ($icpi_dn_slope * v(ring) + $icpi_dn_0) * v(sink) * pwl(v(vc), -10, 0, $v_bottom, 0, $v_bottom_near, 1, 10, 1)
cint vc 0 $cint
bclamp vc 0 i = 1m * (v(clamp_lo) * (v(vc) - $vl) + v(clamp_hi) * (v(vc) - $vh))
vclamp_lo clamp_lo 0 0
vclamp_hi clamp_hi 0 0

* GM STAGE, measured current against vc
bgm 0 sum i = pwl(v(vc), $gm_table)

* PROPORTIONAL PUMP, Kmir mirror with its pre-bias and ripple pole
* The mirror's input stops at zero current only after the ripple pole. A pulse above the
* pre-bias charges the diode node and leaves through the diode later, so it is not lost.
bdiode diode 0 v = $ipre + ($icpp_up_slope * v(ring) + $icpp_up_0) * v(source_p)
+ - ($icpp_dn_slope * v(ring) + $icpp_dn_0) * v(sink_p)
rripple diode gate 1k
cripple gate 0 $c_ripple
bmirror 0 sum i = $kmir * max(v(gate), 0)

* BAND CURRENT
bband 0 sum i = $i_band

* RING LAG, $ring_delay s on a matched line, then the replica loop's pole
rsum sum 0 1
bline line_in 0 v = v(sum)
rline line_in line 1k
tlag line 0 line_end 0 z0=1k td=$ring_delay
rline_end line_end 0 1k
blag lag_in 0 v = 2 * v(line_end)
rlag lag_in lag 1k
clag lag 0 $c_lag
bring 0 ring i = v(lag)

* OSCILLATOR AND DIVIDERS, 1 ohm sense from ring to ground
vdda vdda 0 $vdda
vlv vlv 0 $vlv
vnsel nsel 0 $nsel
nosc vdda vlv 0 ring 0 nsel fb osc
$osc_card

.ic v(vc)=$vc_start v(lead)=0
.option method=trap
.control
pre_osdi $osdi
tran 10p $stop 0 $max_step
wrdata $name.txt v(ref) v(fb) v(vc) v(sum)
quit
.endc
.end
