lf_prop gain, pulse response and filter pole
* cells: lf_prop
.include header.spice
.include cells.spice

.param ipre_val=11.25u
.param pulse_val=7.5u

* SUPPLY AND LOAD
vdda vdda 0 {vdd-0.12}
vss vss 0 0
vsum iout 0 0.9

* PRE-BIAS SINK
* The band DAC output is a current sink with about 50 fF on its drain.
ipre ipre 0 {ipre_val}
cdac ipre 0 50f

* PROPORTIONAL PUMP
* Positive current is sourced into iin. Pulses of both signs, 1 ns and 10 ns wide,
* with 50 ps edges and 30 fF of pump output capacitance.
ipump 0 iin dc 0 ac 1 pwl(0 0 20n 0 20.05n {pulse_val} 21.05n {pulse_val} 21.1n 0
+ 120n 0 120.05n {-pulse_val} 121.05n {-pulse_val} 121.1n 0
+ 220n 0 220.05n {pulse_val} 230.05n {pulse_val} 230.1n 0
+ 320n 0 320.05n {-pulse_val} 330.05n {-pulse_val} 330.1n 0)
cpump iin 0 30f

xdut vdda vss iin iout ipre lf_prop

.control
* DC GAIN
op
let idiode = @n.xdut.xd.nsg13_hv_pmos[ids]
let gain_dc = i(vsum)/idiode
let iout_ua = i(vsum)*1e6
let idiode_ua = idiode*1e6
let vin_v = v(iin)
let idd_ua = -i(vdda)*1e6
echo "idiode_ua = $&idiode_ua"
echo "iout_ua = $&iout_ua"
echo "gain_dc = $&gain_dc"
echo "vin_v = $&vin_v"
echo "idd_ua = $&idd_ua"
save i(vsum) v(iin) @n.xdut.xd.nsg13_hv_pmos[ids]
dc ipump -7.6u 7.6u 0.1u
let gain_ss = -deriv(i(vsum))
meas dc gain_small find gain_ss at=0
let idio_dc = @n.xdut.xd.nsg13_hv_pmos[ids]*1e6
meas dc idiode_src_dc_ua find idio_dc at=7.5u
meas dc vin_src_dc_v find v(iin) at=7.5u
meas dc vin_sink_dc_v find v(iin) at=-7.5u

* POLE
save all
ac dec 50 100k 1g
let mag = abs(i(vsum))
meas ac gain_ac find mag at=100k
let mag_norm = mag/gain_ac
meas ac pole_mhz_hz when mag_norm=0.7071 fall=1
let pole_mhz = pole_mhz_hz/1e6
echo "pole_mhz = $&pole_mhz"

* PULSES AT 7.5 UA AND THE LARGEST BAND
foreach case 1 2
  if $case = 2
    alterparam ipre_val=18u
    alterparam pulse_val=12u
    reset
    echo "case = 2, Ipre 18 uA, pulses 12 uA"
  else
    echo "case = 1, Ipre 11.25 uA, pulses 7.5 uA"
  end
  save i(vsum) v(iin) @n.xdut.xd.nsg13_hv_pmos[ids]
  tran 5p 420n 0 50p
  let idio = @n.xdut.xd.nsg13_hv_pmos[ids]
  meas tran io0 find i(vsum) at=19n
  meas tran io_a min i(vsum) from=20n to=120n
  meas tran io_b max i(vsum) from=120n to=220n
  meas tran io_c min i(vsum) from=220n to=320n
  meas tran io_d max i(vsum) from=320n to=420n
  meas tran id_min min idio
  meas tran id_max max idio
  meas tran vin_min min v(iin)
  meas tran vin_max max v(iin)
  let d_src_1ns_ua = (io_a - io0)*1e6
  let d_sink_1ns_ua = (io_b - io0)*1e6
  let d_src_10ns_ua = (io_c - io0)*1e6
  let d_sink_10ns_ua = (io_d - io0)*1e6
  let idiode_min_ua = id_min*1e6
  let iout_min_ua = io_c*1e6
  let iout_dc_ua = io0*1e6
  echo "iout_dc_ua = $&iout_dc_ua"
  echo "d_src_1ns_ua = $&d_src_1ns_ua"
  echo "d_sink_1ns_ua = $&d_sink_1ns_ua"
  echo "d_src_10ns_ua = $&d_src_10ns_ua"
  echo "d_sink_10ns_ua = $&d_sink_10ns_ua"
  echo "idiode_min_ua = $&idiode_min_ua"
  echo "iout_min_ua = $&iout_min_ua"
end
.endc
.end
