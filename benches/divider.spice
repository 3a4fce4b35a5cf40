divider testbench
* cells: cml_div4 cml2cmos tspc_div45
.include header.spice
.include cells.spice

.param fin=3.125g
.param nsel=0
.param vhigh={vdd-0.12}
.param vlow={vhigh-0.3}
.param vmid={vhigh-0.15}

* CONVERGENCE
* The operating point with the clock sources at opposite levels fails in plain
* Newton and gmin stepping. A 10 GOhm shunt on every node and going straight to
* stepping let it converge at every corner.
.option rshunt=1e10 noopiter

* SUPPLIES
* Every block has its own sources, so each supply current is read alone.
Vdiv vdda_div 0 {vdd-0.12}
Vc2ca vdda_c2c 0 {vdd-0.12}
Vc2cl vlv_c2c 0 {vlv}
Vtspc vlv_tspc 0 {vlv}
Vload vlv_load 0 {vlv}

* BANDGAP CURRENTS
Vbgr bgr 0 {vdd-0.12}
Ibdiv bgr ibias_div 10u
Ibc2c bgr ibias_c2c 10u

* RING NODES
* The dc value sets the balanced point for the input capacitance.
Vsrcp srcp 0 dc {vmid} ac 1 pulse({vlow} {vhigh} 0 30p 30p {0.5/fin-30p} {1/fin})
Vsrcn srcn 0 dc {vmid} pulse({vhigh} {vlow} 0 30p 30p {0.5/fin-30p} {1/fin})
Rsrcp srcp ringp 200
Rsrcn srcn inn 200
Vprobe ringp inp 0

* MODE
Vnsel nsel_src 0 {nsel*vlv}
Rnsel nsel_src nsel 1k

* CHAIN
X1 vdda_div 0 inp inn div_p div_n ibias_div cml_div4
X2 vdda_c2c vlv_c2c 0 div_p div_n clk ibias_c2c cml2cmos
X3 vlv_tspc 0 clk nsel fb tspc_div45

* PHASE DETECTOR INPUT
* Wire plus an inverter of 1 um PMOS and 0.5 um NMOS.
Cwfb fb 0 5f
Xloadp fbb fb vlv_load vlv_load sg13_lv_pmos w=1u l=0.13u ng=1
Xloadn fbb fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.control
set noaskquit

* INPUT CAPACITANCE
op
ac lin 1 3.125g 3.125g
let yin = i(vprobe)/v(inp)
let cin_div_ff = imag(yin)/(2*pi*3.125e9)*1e15
echo "cin_div_ff = $&cin_div_ff"
destroy all

* NOMINAL POINT
let fin = 3.125e9
let nmod = 16
let vth = 0
let step = 1/(50*fin)
let tdel = 8e-9 + nmod/fin
let tstop = tdel + 6.5*nmod/fin
tran $&step $&tstop 0 $&step
let vth = mean(v(vlv_tspc))/2
let tlast = tdel + 4*nmod/fin
meas tran i_div avg i(vdiv) from=$&tdel to=$&tlast
meas tran i_c2c_vdda avg i(vc2ca) from=$&tdel to=$&tlast
meas tran i_c2c_vlv avg i(vc2cl) from=$&tdel to=$&tlast
meas tran i_tspc avg i(vtspc) from=$&tdel to=$&tlast
let i_div_ma = -i_div*1e3
let i_c2c_vdda_ma = -i_c2c_vdda*1e3
let i_c2c_vlv_ma = -i_c2c_vlv*1e3
let i_tspc_ma = -i_tspc*1e3
echo "i_div_ma = $&i_div_ma"
echo "i_c2c_vdda_ma = $&i_c2c_vdda_ma"
echo "i_c2c_vlv_ma = $&i_c2c_vlv_ma"
echo "i_tspc_ma = $&i_tspc_ma"
meas tran crise1 when v(clk)=$&vth rise=1 td=$&tdel
meas tran cfall1 when v(clk)=$&vth fall=1 td=$&crise1
meas tran crise9 when v(clk)=$&vth rise=9 td=$&tdel
meas tran cfall9 when v(clk)=$&vth fall=9 td=$&crise1
let duty_c2c_pct = 100*((cfall1 - crise1) + (cfall9 - crise9))/(2*(crise9 - crise1)/8)
echo "duty_c2c_pct = $&duty_c2c_pct"
destroy all

* SPEED SWEEP
let flist = vector(5)
let flist[0] = 1.8e9
let flist[1] = 3.0e9
let flist[2] = 3.3e9
let flist[3] = 3.6e9
let flist[4] = 4.0e9
let fmax = 0
let ok_all = 1
let k = 0
while k < 5
  let fin = flist[k]
  let mode = 0
  while mode < 2
    let nmod = 16 + 4*mode
    alterparam fin = $&fin
    alterparam nsel = $&mode
    reset
    let step = 1/(50*fin)
    let tdel = 8e-9 + nmod/fin
    let tstop = tdel + 6.5*nmod/fin
    tran $&step $&tstop 0 $&step
    let vth = mean(v(vlv_tspc))/2
    let e0 = -1
    let e1 = -1
    let e2 = -1
    let e3 = -1
    let e4 = -1
    meas tran e0 when v(fb)=$&vth rise=1 td=$&tdel
    meas tran e1 when v(fb)=$&vth rise=2 td=$&tdel
    meas tran e2 when v(fb)=$&vth rise=3 td=$&tdel
    meas tran e3 when v(fb)=$&vth rise=4 td=$&tdel
    meas tran e4 when v(fb)=$&vth rise=5 td=$&tdel
    let p1 = (e1 - e0)*fin
    let p2 = (e2 - e1)*fin
    let p3 = (e3 - e2)*fin
    let p4 = (e4 - e3)*fin
    let dev = vector(4)
    let dev[0] = abs(p1 - nmod)
    let dev[1] = abs(p2 - nmod)
    let dev[2] = abs(p3 - nmod)
    let dev[3] = abs(p4 - nmod)
    let worst = vecmax(dev)
    if e4 < 0
      let worst = 99
    end
    let fghz = fin/1e9
    echo "ratio_at_$&fghz ghz_n$&nmod = $&p1 $&p2 $&p3 $&p4"
    if worst > 0.25
      let ok_all = 0
    end
    destroy all
    let mode = mode + 1
  end
  if ok_all > 0
    let fmax = fin/1e9
  end
  let k = k + 1
end
echo "f_in_max_ghz = $&fmax"
.endc

.end
