bias start-up: bgr and idac at code 11 from a 2 us vdda ramp, settle high for 10 us
* cells: bgr idac
.include header.spice
.include cells.spice

* SUPPLY AND CONTROL
Vpin vpin 0 dc {vdd-0.12} pwl(0 0 2u {vdd-0.12})
Rsup vpin vdda 1
Vset setsrc 0 dc 0 pwl(0 {vlv} 10u {vlv} 10.00005u 0)
Rset setsrc settle 1k
Vhi hi 0 {vlv}
Rb4 0 b4 1k
Rb3 hi b3 1k
Rb2 0 b2 1k
Rb1 hi b1 1k
Rb0 hi b0 1k

Xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr
Xdac vdda 0 ib0 settle b4 b3 b2 b1 b0 isum ipre idac

* LOADS: THE OTHER BIAS CONSUMERS AS NMOS DIODES, ISUM AT 0.9 V
XD1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
XD2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
XD3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
XD4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
Vsum vsum_src 0 0.9
Rsum vsum_src isum 10
Vpre ipre 0 1.0

.control
op
let ifinal = i(vsum)
let ifinal_ua = ifinal*1e6
set ifinal = "$&ifinal"
echo "isum_final_ua = $&ifinal_ua"

tran 10n 80u 0 20n
meas tran i20 find i(vsum) at=20u
meas tran i40 find i(vsum) at=40u
meas tran i80 find i(vsum) at=80u
let err20_pct = 100*(i20-$ifinal)/$ifinal
let err40_pct = 100*(i40-$ifinal)/$ifinal
let err80_pct = 100*(i80-$ifinal)/$ifinal
echo "err20_pct = $&err20_pct"
echo "err40_pct = $&err40_pct"
echo "err80_pct = $&err80_pct"

* settle held low for comparison
alter @vset[pwl] = [ 0 0 80u 0 ]
tran 10n 20u 0 20n
meas tran j20 find i(vsum) at=20u
let err20_nobypass_pct = 100*(j20-$ifinal)/$ifinal
echo "err20_nobypass_pct = $&err20_nobypass_pct"
.endc
.end
