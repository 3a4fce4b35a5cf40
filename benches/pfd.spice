pfd pulse widths and supply current
* cells: pfd cp

.include header.spice
.include cells.spice

.param period=6.4n
.param edge=50p

* SUPPLIES
Vvcp vcp 0 {vdd-0.02}
Vvlv vlv 0 {vlv}
Vpump pump 0 {vdd-0.02}

* INPUTS
Vref ref0 0 pulse(0 {vlv} 1n {edge} {edge} {period/2-edge} {period})
Vfb fb0 0 pulse(0 {vlv} 1n {edge} {edge} {period/2-edge} {period})
Rref ref0 ref 200
Rfb fb0 fb 200

Xpfd vcp vlv 0 ref fb up upb dn dnb pfd

* LOADS
* Both pumps of the loop, biased at their 3.125 GHz currents with the outputs held.
Iint iint 0 13u
Iprop iprop 0 7.5u
Vint outint 0 0.8
Vprop outprop 0 1.0
Vpen en 0 {vlv}
Xint pump 0 up upb dn dnb iint outint en cp
Xprop pump 0 up upb dn dnb iprop outprop en cp

.control
op
let vlvop = v(vlv)
set vlvlevel = $&vlvop
foreach delay 200 0 -200
  let fbstart = 1e-9 + $delay * 1e-12
  alter @vfb[pulse] = [ 0 $vlvlevel $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
  tran 1p 36n 0 2p
  let tstart = 4 * 6.4e-9 + 0.5e-9
  let tstop = tstart + 6.4e-9
  let vhalf = 0.5 * v(vcp)[0]
  let lhalf = 0.5 * v(vlv)[0]
  meas tran uprise when v(up)=vhalf rise=1 from=$&tstart
  meas tran upfall when v(up)=vhalf fall=1 from=$&tstart
  meas tran dnrise when v(dn)=vhalf rise=1 from=$&tstart
  meas tran dnfall when v(dn)=vhalf fall=1 from=$&tstart
  meas tran rstrise when v(xpfd.rst)=lhalf rise=1 from=$&tstart
  meas tran rstfall when v(xpfd.rst)=lhalf fall=1 from=$&tstart
  meas tran ivcp avg i(vvcp) from=$&tstart to=$&tstop
  meas tran ivlv avg i(vvlv) from=$&tstart to=$&tstop
  let up_ps = 1e12 * (upfall - uprise)
  let dn_ps = 1e12 * (dnfall - dnrise)
  let reset_ps = 1e12 * (rstfall - rstrise)
  let ivcp_ua = -1e6 * ivcp
  let ivlv_ua = -1e6 * ivlv
  echo "up_ps_fb$delay = $&up_ps"
  echo "dn_ps_fb$delay = $&dn_ps"
  echo "reset_ps_fb$delay = $&reset_ps"
  echo "i_vcp_ua_fb$delay = $&ivcp_ua"
  echo "i_vlv_ua_fb$delay = $&ivlv_ua"
end
.endc

.end
