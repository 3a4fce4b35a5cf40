pfd net pump charge against phase error, pulse widths and supply current
* cells: pfd cp ring_bias

.option method=trap

* SUPPLIES
* VCP comes through the core's RC filter from the pin.
Vpin vdd18 0 {vdd}
xrcp vdd18 vcp 0 rppd w=4u l=1.5u
xccp vcp 0 cap_cmim w=163u l=163u
Vvlv vlv 0 {vlv}
Vvdda vdda 0 {vdd-0.12}

* PUMP BIAS
* ring_bias at the summing current of 3.125 GHz in the core (1.222, 1.434 and 1.096 mA at
* tt, slow and fast, ring note), picked by the corner's vlv and fed by a long-channel PMOS
* mirror.
.param isumlock={vlv < 1.17 ? 1.434m : (vlv > 1.23 ? 1.096m : 1.222m)}
Iisum isumref 0 {isumlock}
xmr isumref isumref vdda vdda sg13_hv_pmos w=200u l=2u ng=20 $ wide, stays saturated at 1.4 mA
xms isum isumref vdda vdda sg13_hv_pmos w=200u l=2u ng=20 $ as xmr
xbias vdda 0 isum vtail vload icpi icpp 0 ring_bias

* INPUTS, 1.2 V through 50 ohm with 50 ps edges
Vref ref0 0 pulse(0 {vlv} 1n 50p 50p 3.15n 6.4n)
Vfb fb0 0 pulse(0 {vlv} 1n 50p 50p 3.15n 6.4n)
Rref ref0 ref 50
Rfb fb0 fb 50

Xpfd vcp vlv 0 ref fb up upb dn dnb pfd

* PUMPS WIRED AS IN THE CORE, OUTPUTS HELD
Vint outint 0 0.8
Vprop outprop 0 1.0
Vpen en 0 {vlv}
Xint vcp 0 up upb dn dnb icpi outint en cp
Xprop vcp 0 dn dnb up upb icpp outprop en cp

* The reset loop has two DC states, so the dynamic nodes start precharged. The
* operating point does not converge with both pumps on the resistor of VCP unless vcp starts
* near its value.
.ic v(vcp)={vdd-0.02} v(xpfd.rst)=0 v(xpfd.rx)={vlv} v(xpfd.fx)={vlv}
* From a zero start the self-heating node of the replica HBT in ring_bias runs away in the
* first Newton steps, so it is held at ambient until the first solution.
.nodeset v(xbias.xql.t)=0 v(xbias.xqr.t)=0

.control
tran 1p 10p 0 10p
let vlvop = v(vlv)[0]
set vlvlevel = $&vlvop

* PUMP CURRENTS
* Up of the integral pump alone, from a static lag of half a period.
alter @vfb[pulse] = [ 0 $vlvlevel 4.2e-9 50e-12 50e-12 3.15e-9 6.4e-9 ]
tran 5p 4.1e-9 0 20p
meas tran iup_int avg i(vint) from=3.5e-9 to=4.0e-9
meas tran idn_prop avg i(vprop) from=3.5e-9 to=4.0e-9
let icpi_ua = 1e6 * iup_int
let icpp_ua = -1e6 * idn_prop
echo "icpi_ua = $&icpi_ua"
echo "icpp_ua = $&icpp_ua"

* CHARGE AND PULSES AGAINST ERROR
* The error is the fb edge minus the ref edge. Charge is the net charge per reference
* cycle into each held output over the second cycle, positive when sourced.
* Steps of at most 4 ps: with 10 ps the charges scatter by about 0.08 fC from one error to
* the next, which moves the slope within +-50 ps by up to 10%. At 4 ps they are within
* 0.015 fC of a run with 2 ps steps.
* The edges fall on multiples of 10 ps and the quiet steps on a 4 ps grid after them, so a
* stop time on an even picosecond can leave a last step of 5e-24 s, on which the solver
* gives up. The run stops at 12.8013 ns, off that grid.
foreach err -500 -200 -50 -30 -20 -10 0 10 20 30 50 200 500
  let fbstart = 1e-9 + $err * 1e-12
  alter @vfb[pulse] = [ 0 $vlvlevel $&fbstart 50e-12 50e-12 3.15e-9 6.4e-9 ]
  tran 4p 12.8013n 0 4p
  let tstart = 6.4e-9
  let tstop = tstart + 6.4e-9
  let vhalf = 0.5 * v(vcp)[0]
  meas tran qi integ i(vint) from=$&tstart to=$&tstop
  meas tran qp integ i(vprop) from=$&tstart to=$&tstop
  meas tran ipin avg i(vpin) from=$&tstart to=$&tstop
  let uprise = -1
  let upfall = -1
  let dnrise = -1
  let dnfall = -1
  meas tran uprise when v(up)=vhalf rise=1 from=$&tstart
  meas tran upfall when v(up)=vhalf fall=1 from=$&tstart
  meas tran dnrise when v(dn)=vhalf rise=1 from=$&tstart
  meas tran dnfall when v(dn)=vhalf fall=1 from=$&tstart
  let qi_fc = 1e15 * qi
  let qp_fc = 1e15 * qp
  let up_ps = 1e12 * (upfall - uprise)
  let dn_ps = 1e12 * (dnfall - dnrise)
  let ivcp_ua = -1e6 * ipin
  echo "pfd_point $err $&qi_fc $&qp_fc $&up_ps $&dn_ps $&ivcp_ua"
end

* CPU TIME
* ngspice's own analysis time is wall time, so the process's user and system time is read
* from /proc instead, through the shell that ngspice starts.
shell python3 -c "import os;r=lambda q:open('/proc/'+str(q)+'/stat').read().rsplit(')',1);p=os.getppid();p=p if r(p)[0].endswith('(ngspice') else int(r(p)[1].split()[1]);f=r(p)[1].split();print('ngspice CPU seconds:',(int(f[11])+int(f[12]))/os.sysconf('SC_CLK_TCK'))"
.endc

.end
