pfdcp static phase error and reference spur from the open-loop charge balance
* cells: pfd cp ring_bias ring_core lf_int lf_prop

.option method=trap

* SUPPLIES
* VCP comes through the core's RC filter from the pin.
Vpin vdd18 0 {vdd}
xrcp vdd18 vcp 0 rppd w=4u l=1.5u
xccp vcp 0 cap_cmim w=163u l=163u
Vvlv vlv 0 {vlv}
Vvdda vdda 0 {vdd-0.12}

* BAND CURRENT AND PRE-BIAS
* Long-channel mirrors stand in for the DAC outputs. The deck sets both references.
Idac dacref 0 250u
xdacd dacref dacref vdda vdda sg13_hv_pmos w=20u l=2u ng=4
xdaco isum dacref vdda vdda sg13_hv_pmos w=20u l=2u ng=4
Ipre vdda preref 13u
xpred preref preref 0 0 sg13_lv_nmos w=2u l=4u
xpreo ipre preref 0 0 sg13_lv_nmos w=2u l=4u

* PUMPS, BIASED FROM THE TAIL COPY
xbias vdda 0 isum vtail vload icpi icpp 0 ring_bias
Xpfd vcp vlv 0 ref fb up upb dn dnb pfd
Xcpi vcp 0 up upb dn dnb icpi vci en cp
Xcpp vcp 0 dn dnb up upb icpp vprop en cp
Ven en 0 {vlv}

* LOOP FILTER
* Zero-volt sources read the integral pump charge and the control current.
Vqint vci vc 0
xlfi vdda 0 vc iint clamp 0 lf_int
xlfp vdda 0 vprop iprop ipre lf_prop
Vmint iint isum 0
Vmprop iprop isum 0
Vclamp clamp 0 0

* REFERENCE AND FEEDBACK, 1.2 V through 50 ohm with 50 ps edges
Vref ref0 0 pulse(0 {vlv} 1n 50p 50p 3.15n 6.4n)
Vfb fb0 0 pulse(0 {vlv} 1n 50p 50p 3.15n 6.4n)
Rref ref0 ref 50
Rfb fb0 fb 50

* RING FOR THE GAIN
* A second tail copy drives the ring, so the charge runs do not resolve its cycles.
Iring ringref 0 0
xringd ringref ringref vdda vdda sg13_hv_pmos w=20u l=2u ng=4
xringo isumr ringref vdda vdda sg13_hv_pmos w=20u l=2u ng=4
xbiasr vdda 0 isumr vtailr vloadr sinkr sinkr 0 ring_bias
Vsinkr sinkr 0 1.0
xring vdda 0 vtailr vloadr o1p o1n o2p o2n o3p o3n o4p o4n ring_core
xl1p o1p 0 cap_cmim w=2.53u l=2.53u
xl1n o1n 0 cap_cmim w=2.53u l=2.53u
xl3p o3p 0 cap_cmim w=2.53u l=2.53u
xl3n o3n 0 cap_cmim w=2.53u l=2.53u
* A 100 ps kick starts the ring, which sits at its balanced operating point otherwise.
Ikick 0 o1p pulse(0 20u 0.1n 50p 50p 100p 1)

* The reset loop has two DC states, so the dynamic nodes start precharged. The
* operating point does not converge with both pumps on the resistor of VCP unless vcp starts
* near its value.
.ic v(vcp)={vdd-0.02} v(vc)=0.8 v(xpfd.rst)=0 v(xpfd.rx)={vlv} v(xpfd.fx)={vlv}

.control
set noaskquit
set fref = 156.25e6
set ftarget = 3.125e9

* RING GAIN
* Frequency at two summing currents around 3.125 GHz, with the detector idle.
* Values that outlive one analysis are kept as variables, since each run starts a new plot.
* The ring runs stop half a step off the 4 ps grid. A stop time on the grid can leave a last
* step of about 1e-20 s, on which the solver gives up.
alter @vref[pulse] = [ 0 0 1e-9 50e-12 50e-12 3.15e-9 6.4e-9 ]
alter @vfb[pulse] = [ 0 0 1e-9 50e-12 50e-12 3.15e-9 6.4e-9 ]
alter idac dc = 0
alter ipre dc = 0
set isuma = 220e-6
set isumb = 320e-6
alter iring dc = $isuma
tran 4p 10.002n 0 4p
meas tran ta1 when v(o1p)=v(o1n) rise=1 td=4n
meas tran ta2 when v(o1p)=v(o1n) rise=11 td=4n
let fa = 10 / (ta2 - ta1)
set fa = "$&fa"
alter iring dc = $isumb
tran 4p 10.002n 0 4p
meas tran tb1 when v(o1p)=v(o1n) rise=1 td=4n
meas tran tb2 when v(o1p)=v(o1n) rise=11 td=4n
let fb = 10 / (tb2 - tb1)
let kring = (fb - $fa) / ($isumb - $isuma)
let isumop = $isuma + ($ftarget - $fa) / kring
let k_mhz_per_ua = kring / 1e12
let isum_ua = isumop * 1e6
echo "k_mhz_per_ua = $&k_mhz_per_ua"
echo "isum_ua = $&isum_ua"
set kring = "$&kring"
set isumop = "$&isumop"

* OPERATING POINT
* An oscillating ring is a poor start for the next operating point, so the circuit
* is reset before the detector runs. A reset clears the time count, so it is printed first.
rusage time
reset
alter iring dc = 0
alter @vref[pulse] = [ 0 0 1e-9 50e-12 50e-12 3.15e-9 6.4e-9 ]
alter @vfb[pulse] = [ 0 0 1e-9 50e-12 50e-12 3.15e-9 6.4e-9 ]
* The DAC stand-in takes what the loop filter does not carry at vc = 0.8 V. The pre-bias
* follows the DAC and returns four times through the mirror, which one short run at the
* target current measures. A short run, not op, honours the initial vc.
alter @ikick[pulse] = [ 0 0 0.1e-9 50e-12 50e-12 100e-12 1 ]
alter idac dc = $isumop
alter ipre dc = 0.0525 * $isumop
tran 1p 10p 0 10p
let ifilter = i(vmint)[0] + i(vmprop)[0]
let ifixed = ifilter - 4 * 0.0525 * $isumop
let idacop = ($isumop - ifixed) / (1 + 4 * 0.0525)
let ifilter_ua = ($isumop - idacop) * 1e6
echo "ifilter_ua = $&ifilter_ua"
set idacop = "$&idacop"
let vlvop = v(vlv)[0]
set vlvop = "$&vlvop"
alter idac dc = $idacop
alter ipre dc = 0.0525 * $idacop

* CHARGE BALANCE
* Net charge into vc over the second reference cycle at two offsets, a secant step,
* and the zero of the two runs that bracket it. The offset is the fb edge minus the ref edge.
alter @vref[pulse] = [ 0 $vlvop 1e-9 50e-12 50e-12 3.15e-9 6.4e-9 ]
let tstart = 0.2e-9 + 1 / $fref
let tstop = tstart + 1 / $fref
set tstart = "$&tstart"
set tstop = "$&tstop"

set offset0 = -30e-12
let fbstart = 1e-9 + $offset0
alter @vfb[pulse] = [ 0 $vlvop $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
tran 1p $tstop 0 10p
meas tran q0 integ i(vqint) from=$tstart to=$tstop
set charge0 = "$&q0"

set offset1 = 30e-12
let fbstart = 1e-9 + $offset1
alter @vfb[pulse] = [ 0 $vlvop $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
tran 1p $tstop 0 10p
meas tran q1 integ i(vqint) from=$tstart to=$tstop
set charge1 = "$&q1"

let offset2 = $offset0 - $charge0 * ($offset1 - $offset0) / ($charge1 - $charge0)
set offset2 = "$&offset2"
let fbstart = 1e-9 + $offset2
alter @vfb[pulse] = [ 0 $vlvop $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
tran 1p $tstop 0 10p
meas tran q2 integ i(vqint) from=$tstart to=$tstop
let ta = $offset2
let qa = q2
if q2 * $charge0 < 0
  let tb = $offset0
  let qb = $charge0
else
  let tb = $offset1
  let qb = $charge1
end
let zero = ta - qa * (tb - ta) / (qb - qa)
let static_phase_ps = 1e12 * abs(zero)
let offset_ps = 1e12 * $offset2
let charge_fc = 1e15 * q2
echo "offset_ps = $&offset_ps"
echo "charge_fc = $&charge_fc"

* SPUR
* Fundamental of the control current over the last cycle of the run nearest the zero.
let ictrl = i(vmint) + i(vmprop)
let ripple_cos = ictrl * cos(2 * pi * $fref * time)
let ripple_sin = ictrl * sin(2 * pi * $fref * time)
meas tran rcos integ ripple_cos from=$tstart to=$tstop
meas tran rsin integ ripple_sin from=$tstart to=$tstop
let ripple = 2 * $fref * sqrt(rcos^2 + rsin^2)
let beta = $kring * ripple / $fref
let spur_dbc = db(beta / 2)
let ripple_na = 1e9 * ripple
echo "ripple_na = $&ripple_na"
echo "static_phase_ps = $&static_phase_ps"
echo "spur_dbc = $&spur_dbc"
rusage time
.endc

.end
