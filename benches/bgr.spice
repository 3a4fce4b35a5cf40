bgr: output currents, temperature coefficients, supply current and start-up
* cells: bgr
.include header.spice
.include cells.spice

* SUPPLY AND CONTROL
Vpin vpin 0 dc {vdd-0.12} pwl(0 0 5u {vdd-0.12})
Rsup vpin vdda 1
Vset setsrc 0 dc 0 pwl(0 {vlv} 10u {vlv} 10.00005u 0)
Rset setsrc settle 1k

Xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr

* CONSUMER DIODES
Vm0 ib0 d0 0
Vm1 ib1 d1 0
Vm2 ib2 d2 0
Vm3 ib3 d3 0
Vm4 ib4 d4 0
XD0 d0 d0 0 0 sg13_lv_nmos w=2u l=1u
XD1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u
XD2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u
XD3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u
XD4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u

.control
op
let ib0_ua = i(vm0)*1e6
let ib1_ua = i(vm1)*1e6
let ib2_ua = i(vm2)*1e6
let ib3_ua = i(vm3)*1e6
let ib4_ua = i(vm4)*1e6
let idd_ua = -i(vpin)*1e6
let core_ua = idd_ua - ib0_ua - ib1_ua - ib2_ua - ib3_ua - ib4_ua
echo "ib0_ua = $&ib0_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ib4_ua = $&ib4_ua"
echo "vd0 = $&v(d0)"
echo "idd_ua = $&idd_ua"
echo "core_ua = $&core_ua"
set ib27 = "$&ib0_ua"
set if27 = "$&ib1_ua"

* the flat lines drift by the half spread over -40 to 105 C against the value at 27 C
dc temp -40 105 5
let iflat = i(vm1)*1e6
let drift_pct = 50*(vecmax(iflat)-vecmin(iflat))/$if27
echo "drift_pct = $&drift_pct"

* ib0 rises with temperature for the band DAC
let iptat = i(vm0)*1e6
let ib0_cold_ua = iptat[0]
let ib0_hot_ua = iptat[length(iptat)-1]
let ib0_tc_pct_per_k = 100*(ib0_hot_ua/ib0_cold_ua-1)/145
echo "ib0_cold_ua = $&ib0_cold_ua"
echo "ib0_hot_ua = $&ib0_hot_ua"
echo "ib0_tc_pct_per_k = $&ib0_tc_pct_per_k"

* vdda ramps from 0 in 5 us, settle high until 10 us
tran 10n 40u 0 20n
meas tran ib_start_ua find i(vm0) at=40u
let start_err_pct = 100*(ib_start_ua*1e6-$ib27)/$ib27
echo "start_err_pct = $&start_err_pct"
let threshold = 0.9e-6*$ib27
meas tran t_start when i(vm0)=$&threshold rise=1
.endc
.end
