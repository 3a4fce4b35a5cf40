Behavioural PLL cold start with the logic, N = $ratio
* Currents on nodes named for them are carried as voltages in uA, except sum, which is
* the oscillator's 1 ohm sense and so reads in A.

* REFERENCE
bref ref 0 v = $vlv * 0.5 * (1 + tanh($sharpness * sin(2 * pi * ($first + $f_ref * time))))

* LOGIC, pll_logic through d_cosim
* d_cosim takes one input and one output vector, most significant bit first.
alogic [nsel20 writed rstd fbd refd] [st7 st6 st5 st4 st3 st2 st1 st0 settled lockd cpend clamphd clampld nseld bd4 bd3 bd2 bd1 bd0] logic
.model logic d_cosim simulation="$library"
aclocks [ref fb rst write] [refd fbd rstd writed] edge
.model edge adc_bridge(in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12)
$nsel_card
vrst rst 0 pwl(0 0 $reset_at 0 $reset_done $vlv)
vwrite write 0 pwl($write_card)
aout [bd4 bd3 bd2 bd1 bd0 nseld clampld clamphd cpend lockd settled st6 st5 st4 st2 st1 st0] [b4 b3 b2 b1 b0 nsel clamp_lo clamp_hi cp_en lock settle state2 state1 state0 cal_fail cal_done locked] out
.model out dac_bridge(out_low=0 out_high=1 t_rise=100e-12 t_fall=100e-12)

* DETECTOR, two flip-flops reset together after $reset_s s, armed only while the pumps are on
aup cpend refd zero reset up upn flop
adn cpend fbd zero reset dn dnn flop
azero zero low
.model low d_pulldown
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0)
areset [up dn] reset both
.model both d_and(rise_delay=$reset_s fall_delay=1e-13)
apulse [up dn] [upa dna] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)

* PULSE LENGTH, 1 V per ns on lead while one output is high alone
clead lead 0 1p
blead 0 lead i = 1m * (v(upa) * (1 - v(dna)) + v(dna) * (1 - v(upa))) - 10m * v(lead) * (1 - v(upa)) * (1 - v(dna))

* NET CHARGE, slope of charge against error as a function of the pulse length
bsource source 0 v = v(upa) * (1 - v(dna)) * pwl(v(lead), $lead_table)
bsink sink 0 v = v(dna) * (1 - v(upa)) * pwl(v(lead), $lag_table)
bsource_p source_p 0 v = v(upa) * (1 - v(dna)) * pwl(v(lead), $lead_table_p)
bsink_p sink_p 0 v = v(dna) * (1 - v(upa)) * pwl(v(lead), $lag_table_p)

* INTEGRAL PUMP, enabled by cp_en, into Cint within its compliance
bpump_i 0 vc i = v(cp_en) * (($icpi_up_slope * v(sum) + $icpi_up_0) * v(source) * pwl(v(vc), -10, 1, $v_top_near, 1, $v_top, 0, 10, 0)
+ - ($icpi_dn_slope * v(sum) + $icpi_dn_0) * v(sink) * pwl(v(vc), -10, 0, $v_bottom, 0, $v_bottom_near, 1, 10, 1))
cint vc 0 $cint
* The clamp points of each band are those the fit gives for it.
bclamp vc 0 i = 1m * (v(clamp_lo) * (v(vc) - pwl(v(code), $vl_table)) + v(clamp_hi) * (v(vc) - pwl(v(code), $vh_table)))

* GM STAGE
bgm 0 sum i = pwl(v(vc), $gm_table)

* BIAS, off until the bandgap and DAC have settled at $bias_on s
vbias bias 0 pwl(0 0 $bias_on 0 $bias_done 1)

* BAND CURRENT AND PRE-BIAS, looked up from the band code and filtered as the DAC settles
bcode code 0 v = v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4)
bband_target band_target 0 v = v(bias) * pwl(v(code), $band_table)
rband band_target band 1k
cband band 0 $c_dac
bpre_target pre_target 0 v = v(bias) * pwl(v(code), $pre_table)
rpre pre_target pre 1k
cpre pre 0 $c_dac
bband 0 sum i = 1e-6 * v(band)

* PROPORTIONAL PUMP, Kmir mirror with its pre-bias and ripple pole
* The mirror's input stops at zero current only after the ripple pole, as in the loop's deck.
bdiode diode 0 v = 1e-6 * v(pre) + v(cp_en) * (($icpp_up_slope * v(sum) + $icpp_up_0) * v(source_p)
+ - ($icpp_dn_slope * v(sum) + $icpp_dn_0) * v(sink_p))
rripple diode gate 1k
cripple gate 0 $c_ripple
bmirror 0 sum i = $kmir * max(v(gate), 0)

* OSCILLATOR AND DIVIDERS, 1 ohm sense from sum to ground
vdda vdda 0 $vdda
vlv vlv 0 $vlv
nosc vdda vlv 0 sum 0 nsel fb osc
$osc_card

* FINE STEP
* For $fine_us us after cp_en rises, or until the lock flag, the corners of a square wave
* whose ramps fill it hold the step to $fine_step s, so the detector places each edge
* within a small part of its reset pulse through acquisition. Elsewhere the step is
* $max_step s, which places a point in every half period of either clock. The search
* needs only the count of feedback edges, and the lock detector only the counts.
cpumped pumped 0 1p
bpumped 0 pumped i = 1u * v(cp_en)
bfine fine 0 v = v(cp_en) * (1 - v(lock)) * u($fine_us - v(pumped))
agrid fine grid grid
.model grid square(cntl_array=[0 1] freq_array=[1 $grid_hz] out_low=0 out_high=1 duty_cycle=0.5
+ rise_time=$fine_step fall_time=$fine_step)

* LOCK HELD, 1 V per us while lock stays high
cheld held 0 1p
bheld 0 held i = 1u * v(lock) - 1m * v(held) * (1 - v(lock))

.ic v(vc)=$vl_start v(lead)=0 v(held)=0 v(pumped)=0 v(band)=0 v(pre)=0 v(gate)=0
.option method=trap
.control
pre_osdi $osdi
stop when v(held) > $hold_us
tran $print_step $stop 0 $max_step
rusage totiter traniter tranpoints tranaccepted tranrejected trantime
let time_end = time[length(time) - 1]
let held_end = v(held)[length(time) - 1]
let band_end = v(code)[length(time) - 1]
meas tran fail_max max v(cal_fail)
echo "coldrun time_end=$$&time_end held_end=$$&held_end band_end=$$&band_end fail_max=$$&fail_max"
if held_end > $hold_us
  meas tran lock_rise when v(lock)=0.5 rise=last
  meas tran settle_fall when v(settle)=0.5 fall=last
  meas tran pumps_on when v(cp_en)=0.5 rise=1
  echo "coldlock lock_rise=$$&lock_rise settle_fall=$$&settle_fall pumps_on=$$&pumps_on"
end
set wr_singlescale
set wr_vecnames
linearize v(vc) v(sum) v(code) v(lock) v(cp_en) v(settle) v(state2) v(state1) v(state0)
wrdata $name.txt v(vc) v(sum) v(code) v(lock) v(cp_en) v(settle) v(state2) v(state1) v(state0)
quit
.endc
.end
