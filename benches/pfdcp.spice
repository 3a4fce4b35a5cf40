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

* The rings run in their own load of the circuit (ringon = 1) and the detector and pumps in
* another, since each part would double the time of the other's steps.
.param ringon=1
.if (ringon == 1)

* RINGS FOR THE GAIN
* Two tail copies drive two rings at two summing currents, so one run gives the gain.
Iringa ringrefa 0 0
xringda ringrefa ringrefa vdda vdda sg13_hv_pmos w=200u l=2u ng=20 $ wide, stays saturated at 1.5 mA
xringoa isuma ringrefa vdda vdda sg13_hv_pmos w=200u l=2u ng=20 $ as xringda
xbiasa vdda 0 isuma vtaila vloada sinka sinka 0 ring_bias
Vsinka sinka 0 1.0
xringa vdda 0 vtaila vloada a1p a1n a2p a2n a3p a3n a4p a4n ring_core
xla1p a1p 0 cap_cmim w=2.53u l=2.53u
xla1n a1n 0 cap_cmim w=2.53u l=2.53u
xla3p a3p 0 cap_cmim w=2.53u l=2.53u
xla3n a3n 0 cap_cmim w=2.53u l=2.53u

Iringb ringrefb 0 0
xringdb ringrefb ringrefb vdda vdda sg13_hv_pmos w=200u l=2u ng=20 $ as xringda
xringob isumb ringrefb vdda vdda sg13_hv_pmos w=200u l=2u ng=20 $ as xringda
xbiasb vdda 0 isumb vtailb vloadb sinkb sinkb 0 ring_bias
Vsinkb sinkb 0 1.0
xringb vdda 0 vtailb vloadb b1p b1n b2p b2n b3p b3n b4p b4n ring_core
xlb1p b1p 0 cap_cmim w=2.53u l=2.53u
xlb1n b1n 0 cap_cmim w=2.53u l=2.53u
xlb3p b3p 0 cap_cmim w=2.53u l=2.53u
xlb3n b3n 0 cap_cmim w=2.53u l=2.53u

* A 100 ps kick starts each ring, which sits at its balanced operating point otherwise.
Ikicka 0 a1p pulse(0 100u 0.1n 50p 50p 100p 1)
Ikickb 0 b1p pulse(0 100u 0.1n 50p 50p 100p 1)

* STARTING STATE
* From a zero start the replica HBT of each ring_bias has its base at vdda and its
* collector at 0 V, and the self-heating node of its model runs away in the first Newton
* steps (NaN). Holding the thermal nodes at ambient until the first solution avoids it.
.nodeset v(xbiasa.xql.t)=0 v(xbiasa.xqr.t)=0 v(xbiasb.xql.t)=0 v(xbiasb.xqr.t)=0

.else

* BAND CURRENT AND PRE-BIAS
* Long-channel mirrors stand in for the DAC outputs. The deck sets both references.
Idac dacref 0 1.2m
xdacd dacref dacref vdda vdda sg13_hv_pmos w=200u l=2u ng=20 $ as xringda
xdaco isum dacref vdda vdda sg13_hv_pmos w=200u l=2u ng=20 $ as xringda
Ipre vdda preref 10u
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

* CHARGE METER
* The integral pump's charge is kept as a voltage (1 V per fC), so a cycle's charge is
* the difference of two samples in quiet time.
Fmeter 0 qmeter Vqint 1
Cmeter qmeter 0 1f
Rmeter qmeter 0 1e15

* REFERENCE AND FEEDBACK, 1.2 V through 50 ohm with 50 ps edges
Vref ref0 0 pulse(0 {vlv} 1n 50p 50p 3.15n 6.4n)
Vfb fb0 0 pulse(0 {vlv} 1n 50p 50p 3.15n 6.4n)
Rref ref0 ref 50
Rfb fb0 fb 50

* STARTING STATE
* The reset loop has two DC states, so the dynamic nodes start precharged, and vcp and vc
* start at their values. The pump bias's replica HBT is held as in the rings.
.ic v(vcp)={vdd-0.02} v(vc)=0.8 v(xpfd.rst)=0 v(xpfd.rx)={vlv} v(xpfd.fx)={vlv} v(qmeter)=0
.nodeset v(xbias.xql.t)=0 v(xbias.xqr.t)=0

.endif

.control
set noaskquit
set fref = 156.25e6
set ftarget = 3.125e9

* RING GAIN
* Six periods of each ring. The period is steady within 0.3% from 1 ns after the kick.
* Values that outlive one analysis are kept as variables, since each run starts a new plot.
* The run stops half a step off the 4 ps grid. A stop time on the grid can leave a last
* step of about 1e-20 s, on which the solver gives up.
set isuma = 1.05e-3
set isumb = 1.5e-3
alter iringa dc = $isuma
alter iringb dc = $isumb
tran 4p 4.002n 0 4p
meas tran ta1 when v(a1p)=v(a1n) rise=1 td=1n
meas tran ta2 when v(a1p)=v(a1n) rise=7 td=1n
meas tran tb1 when v(b1p)=v(b1n) rise=1 td=1n
meas tran tb2 when v(b1p)=v(b1n) rise=7 td=1n
let fa = 6 / (ta2 - ta1)
let fb = 6 / (tb2 - tb1)
let kring = (fb - fa) / ($isumb - $isuma)
let isumop = $isuma + ($ftarget - fa) / kring
let k_mhz_per_ua = kring / 1e12
let isum_ua = isumop * 1e6
echo "k_mhz_per_ua = $&k_mhz_per_ua"
echo "isum_ua = $&isum_ua"
set kring = "$&kring"
set isumop = "$&isumop"

* OPERATING POINT
* The circuit is loaded again with the detector and pumps in place of the rings.
alterparam ringon = 0
reset

* The DAC stand-in takes what the loop filter does not carry at vc = 0.8 V. The pre-bias
* follows the DAC and returns 13.2 times through the mirror (Kmir), which one short run at the
* target current measures. A short run, not op, honours the initial vc.
alter idac dc = $isumop
alter ipre dc = 0.0084 * $isumop
tran 1p 10p 0 10p
let ifilter = i(vmint)[0] + i(vmprop)[0]
let ifixed = ifilter - 13.2 * 0.0084 * $isumop
let idacop = ($isumop - ifixed) / (1 + 13.2 * 0.0084)
let ifilter_ua = ($isumop - idacop) * 1e6
echo "ifilter_ua = $&ifilter_ua"
set idacop = "$&idacop"
let vlvop = v(vlv)[0]
set vlvop = "$&vlvop"
alter idac dc = $idacop
alter ipre dc = 0.0084 * $idacop

* CHARGE BALANCE
* One run of reference cycles, in which the fb edge leads or lags the ref edge by an offset
* that the run changes in quiet time between cycles. Cycles 1 and 2 are at -30 ps, cycle 3
* at +30 ps, and cycles 4 and 5 at the secant zero of cycles 2 and 3. The zero between
* cycle 5 and whichever of cycles 2 and 3 brackets it is the static phase error. Where
* neither does (a pump far out of balance), cycles 6 and 7 repeat the secant step from
* cycles 3 and 5, and the zero of cycles 5 and 7 is taken. A cycle's charge moves 0.06 fC
* from the first cycle to the second and 0.006 fC after a 60 ps change, so the first cycle
* is not measured and cycle 5 follows a cycle at its own offset.
alter @vref[pulse] = [ 0 $vlvop 1e-9 50e-12 50e-12 3.15e-9 6.4e-9 ]
set offset0 = -30e-12
set offset1 = 30e-12
let fbstart = 1e-9 + $offset0
alter @vfb[pulse] = [ 0 $vlvop $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
let cycle = 1
while cycle <= 7
  let bound = 0.2e-9 + cycle / $fref
  set bound{$&cycle} = "$&bound"
  let cycle = cycle + 1
end
let tend = bound + 0.1e-9
set tend = "$&tend"

* The truncation error sets the step at the detector edges and lets it grow to 40 ps
* between them. With the error bound tightened (trtol = 1) the zero is within 0.3 ps and the
* spur within 0.3 dB of a run with 2 ps steps.
option trtol=1
* ngspice reports the first pause as "Too many iterations without convergence". The
* charges are the same as those of a run without the pause.
stop when time > $bound2
tran 1p $tend 0 40p
delete all
let fbstart = 1e-9 + $offset1
alter @vfb[pulse] = [ 0 $vlvop $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
stop when time > $bound3
resume
delete all
meas tran m1 find v(qmeter) at=$bound1
meas tran m2 find v(qmeter) at=$bound2
meas tran m3 find v(qmeter) at=$bound3
let q0 = 1e-15 * (m2 - m1)
let q1 = 1e-15 * (m3 - m2)

* Offsets stay within 1 ns, where the edges of one cycle cannot reach the next.
let offset2 = $offset0 - q0 * ($offset1 - $offset0) / (q1 - q0)
let offset2 = max(min(offset2, 1e-9), -1e-9)
set offset2 = "$&offset2"
let fbstart = 1e-9 + offset2
alter @vfb[pulse] = [ 0 $vlvop $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
stop when time > $bound5
resume
delete all
meas tran m4 find v(qmeter) at=$bound4
meas tran m5 find v(qmeter) at=$bound5
let q2 = 1e-15 * (m5 - m4)
let last = 5

let ta = offset2
let qa = q2
if q2 * q0 < 0
  let tb = $offset0
  let qb = q0
else
  let tb = $offset1
  let qb = q1
end
if q2 * q1 > 0
  if q2 * q0 > 0
    let offset3 = offset2 - q2 * ($offset1 - offset2) / (q1 - q2)
    let offset3 = max(min(offset3, 1e-9), -1e-9)
    let fbstart = 1e-9 + offset3
    alter @vfb[pulse] = [ 0 $vlvop $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
    resume
    meas tran m6 find v(qmeter) at=$bound6
    meas tran m7 find v(qmeter) at=$bound7
    let tb = offset3
    let qb = 1e-15 * (m7 - m6)
    let last = 7
  end
end
let zero = ta - qa * (tb - ta) / (qb - qa)
let static_phase_ps = 1e12 * abs(zero)
let offset_ps = 1e12 * offset2
let charge_m30_fc = 1e15 * q0
let charge_p30_fc = 1e15 * q1
let charge_fc = 1e15 * q2
echo "charge_m30_fc = $&charge_m30_fc"
echo "charge_p30_fc = $&charge_p30_fc"
echo "offset_ps = $&offset_ps"
let offset_other_ps = 1e12 * tb
let charge_other_fc = 1e15 * qb
echo "charge_fc = $&charge_fc"
echo "offset_other_ps = $&offset_other_ps"
echo "charge_other_fc = $&charge_other_fc"
echo "cycles = $&last"

* SPUR
* Fundamental of the control current over the last cycle, nearest the zero. The mean is
* taken off first, because the steps between edges are long and the 250 uA of dc would
* otherwise leak nanoamperes into the sums.
set spurstart = $bound4
set spurstop = $bound5
if last > 6
  set spurstart = $bound6
  set spurstop = $bound7
end
let ictrl = i(vmint) + i(vmprop)
meas tran ictrlmean avg ictrl from=$spurstart to=$spurstop
let ictrl = ictrl - ictrlmean
let ripple_cos = ictrl * cos(2 * pi * $fref * time)
let ripple_sin = ictrl * sin(2 * pi * $fref * time)
meas tran rcos integ ripple_cos from=$spurstart to=$spurstop
meas tran rsin integ ripple_sin from=$spurstart to=$spurstop
let ripple = 2 * $fref * sqrt(rcos^2 + rsin^2)
let beta = $kring * ripple / $fref
let spur_dbc = db(beta / 2)
let ripple_na = 1e9 * ripple
echo "ripple_na = $&ripple_na"
echo "static_phase_ps = $&static_phase_ps"
echo "spur_dbc = $&spur_dbc"

* CPU TIME
* ngspice's own analysis time is wall time, so the process's user and system time is read
* from /proc instead, through the shell that ngspice starts. The count runs on across the reset.
shell python3 -c "import os;r=lambda q:open('/proc/'+str(q)+'/stat').read().rsplit(')',1);p=os.getppid();p=p if r(p)[0].endswith('(ngspice') else int(r(p)[1].split()[1]);f=r(p)[1].split();print('ngspice CPU seconds:',(int(f[11])+int(f[12]))/os.sysconf('SC_CLK_TCK'))"
.endc

.end
