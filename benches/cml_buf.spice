cml_buf testbench
* cells: cml_buf
.include header.spice
.include cells.spice

.param freq_mhz=3125
.param freq={freq_mhz*1e6}
.param vhigh={vdd-0.12}
.param swing=0.2
.param vmid={vhigh-swing/2}

* SUPPLY
Vpin pin 0 {vdd}
Rpin pin vdd18 0.5

* BANDGAP CURRENT
Vbgr bgr 0 {vdd-0.12}
Ibias bgr ibias 10u
Rbias bgr ibias 10meg

* RING NODES
* The ring sits at VDDA, which the regulator holds 0.12 V under the pin. It swings about
* 200 mV per side at the slow corner near 3.125 GHz, from a node resistance near 2 kohm.
Vsrcp srcp 0 dc {vmid} ac 1 sin({vmid} {swing/2} {freq} 0 0 0)
Vsrcn srcn 0 dc {vmid} sin({vmid} {swing/2} {freq} 0 0 180)
Rsrcp srcp inp 2k
Rsrcn srcn inn 2k

X1 vdd18 0 inp inn outp outn ibias cml_buf

* OFF-CHIP LOAD
Cloadp outp 0 200f
Cloadn outn 0 200f

.control
set noaskquit

* DC OPERATING POINT
op
let ipin_dc_ma = -1000*i(vpin)
print ipin_dc_ma
print v(ibias)

* INPUT CAPACITANCE
* The pair is balanced at the operating point, which is where one input loads the ring most.
ac lin 1 3.125g 3.125g
let cin_ff = 1e15*imag((v(srcp) - v(inp))/2000/v(inp))/(2*pi*frequency)
let cin_inp_ff = real(cin_ff)
print cin_inp_ff

* SWING AND CURRENT PER FREQUENCY
foreach mhz 3125 2500 3300
  alterparam freq_mhz=$mhz
  reset
  tran 5p 6.4n 0 5p
  let t0 = 6.4n - 10/($mhz*1e6)
  meas tran outp_max max v(outp) from=$&t0 to=6.4n
  meas tran outp_min min v(outp) from=$&t0 to=6.4n
  meas tran outn_max max v(outn) from=$&t0 to=6.4n
  meas tran outn_min min v(outn) from=$&t0 to=6.4n
  meas tran ipin_avg avg i(vpin) from=$&t0 to=6.4n
  let swing_p_mv = 1000*(outp_max - outp_min)
  let swing_n_mv = 1000*(outn_max - outn_min)
  let ipin_ma = -1000*ipin_avg
  let vce_pre_max = vecmax(v(x1.pre_n) - v(x1.tail_pre))
  let vce_out_max = vecmax(v(outn) - v(x1.tail_out))
  let vbc_pre_max = vecmax(v(inp) - v(x1.pre_n))
  let vbc_out_max = vecmax(v(x1.pre_p) - v(outn))
  echo "swing_p_mv_$mhz = $&swing_p_mv"
  echo "swing_n_mv_$mhz = $&swing_n_mv"
  echo "ipin_ma_$mhz = $&ipin_ma"
  echo "vce_pre_max_$mhz = $&vce_pre_max"
  echo "vce_out_max_$mhz = $&vce_out_max"
  echo "vbc_pre_max_$mhz = $&vbc_pre_max"
  echo "vbc_out_max_$mhz = $&vbc_out_max"
end

rusage time
.endc
.end
