lf_int transfer, clamps and leakage
* cells: lf_int
.include header.spice
.include cells.spice

* SUPPLY AND LOAD
vdda vdda 0 {vdd-0.12}
vdda2 vdda2 0 {vdd-0.12}
vss vss 0 0
vsum iout 0 0.9
vsum2 iout2 0 0.9

* TRANSFER INSTANCE
* vc is driven directly here, standing in for the integral pump.
vc vc 0 dc 0.8 pulse(0.8 0.9 8u 1n 1n 10u 20u)
xdut vdda vss vc iout lo0 hi0 lf_int
rlo0 lo0 0 1k
rhi0 hi0 0 1k

* CLAMP INSTANCE
* Each clamp bit comes from a 1.2 V pulse through 1 kohm, about 30 ps edges.
vlo lo_src 0 pwl(0 0 0.1u 0 0.10003u {vlv} 3u {vlv} 3.00003u 0 6u 0 6.00003u {vlv})
vhi hi_src 0 pwl(0 0 3u 0 3.00003u {vlv} 6u {vlv} 6.00003u 0)
rlo lo_src lo 1k
rhi hi_src hi 1k
xclamp vdda2 vss vc2 iout2 lo hi lf_int
rdc vc2 0 100g

.control
* TRANSFER
dc vc 0.2 1.5 0.005
let io = i(vsum)
let gm = deriv(io)*1e6
meas dc gm_us_0p4 find gm at=0.4
meas dc gm_us_0p6 find gm at=0.6
meas dc gm_us_0p8 find gm at=0.8
meas dc gm_us_1p0 find gm at=1.0
meas dc gm_us_1p2 find gm at=1.2
meas dc gm_us_1p3 find gm at=1.3
meas dc io_ua_0p8 find io at=0.8
meas dc io_ua_1p3 find io at=1.3
let io_lin = io - gm_us_0p8*1e-6*(v(vc) - 0.8)
meas dc offset find io_lin at=0.8
let v0_v = 0.8 - offset/(gm_us_0p8*1e-6)
echo "v0_v = $&v0_v"
let ok = (gm >= 472) & (gm <= 578)
let okrel = (gm >= 0.9*gm_us_0p8) & (gm <= 1.1*gm_us_0p8)
meas dc lin_lo_v when ok=0.5 rise=last to=0.8
meas dc lin_hi_v when ok=0.5 fall=1 from=0.8
meas dc rel_lo_v when okrel=0.5 rise=last to=0.8
meas dc rel_hi_v when okrel=0.5 fall=1 from=0.8
let lin_range_v = lin_hi_v - lin_lo_v
let rel_range_v = rel_hi_v - rel_lo_v
echo "lin_range_v = $&lin_range_v"
echo "rel_range_v = $&rel_range_v"
set rel_lo = "$&rel_lo_v"
set rel_hi = "$&rel_hi_v"

* LEAKAGE AND SUPPLY
op
let leak_na = abs(i(vc))*1e9
let idd_ua = -i(vdda)*1e6
let iq_ua = idd_ua - i(vsum)*1e6
echo "leak_na = $&leak_na"
echo "idd_ua = $&idd_ua"
echo "iq_ua = $&iq_ua"

* CLAMPS AND STEP
tran 1n 9u
meas tran vl_v find v(vc2) at=2.9u
meas tran vh_v find v(vc2) at=5.9u
meas tran iol_ua find i(vsum2) at=2.9u
meas tran ioh_ua find i(vsum2) at=5.9u
let dio_ua = (ioh_ua - iol_ua)*1e6
echo "dio_ua = $&dio_ua"
let margin_lo_v = vl_v - $rel_lo
let margin_hi_v = $rel_hi - vh_v
echo "margin_lo_v = $&margin_lo_v"
echo "margin_hi_v = $&margin_hi_v"
let vh_band = vh_v - 0.0025
let vl_band = vl_v + 0.0025
meas tran t_up when v(vc2)=vh_band rise=1 from=3u
meas tran t_down when v(vc2)=vl_band fall=1 from=6u
let settle_up_ns = (t_up - 3u)*1e9
let settle_down_ns = (t_down - 6u)*1e9
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
meas tran io_pre find i(vsum) at=7.99u
meas tran io_peak max i(vsum) from=8u to=9u
meas tran io_end find i(vsum) at=9u
let step_overshoot_pct = 100*(io_peak - io_end)/(io_end - io_pre)
echo "step_overshoot_pct = $&step_overshoot_pct"
meas tran io_10 find i(vsum) at=8.01u
let step_10ns_pct = 100*(io_10 - io_pre)/(io_end - io_pre)
echo "step_10ns_pct = $&step_10ns_pct"
.endc
.end
