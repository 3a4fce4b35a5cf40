idac: band current at codes 0, 16 and 31, step, pre-bias ratio, headroom and band change
* cells: bgr idac lf_prop ring_bias
.include header.spice
.include cells.spice

* A 10 Gohm shunt on every node lets each operating point converge.
.option rshunt=1e10

* SUPPLY
Vpin vpin 0 dc {vdd-0.12} ac 1
Rsup vpin vdda 1
Vlv lvref 0 {vlv}

* BITS THROUGH 1 KOHM, CODE SET IN THE CONTROL BLOCK
Vset setsrc 0 0
Rset setsrc settle 1k
Vb4 s4 0 dc 0 pwl(0 0 1 0)
Vb3 s3 0 dc 0 pwl(0 0 1 0)
Vb2 s2 0 dc 0 pwl(0 0 1 0)
Vb1 s1 0 dc 0 pwl(0 0 1 0)
Vb0 s0 0 dc 0 pwl(0 0 1 0)
Rb4 s4 b4 1k
Rb3 s3 b3 1k
Rb2 s2 b2 1k
Rb1 s1 b1 1k
Rb0 s0 b0 1k

* REFERENCE FROM THE BGR
Xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr
XD1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
XD2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
XD3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
XD4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
Vref ib0 iref 0

Xdac vdda 0 iref settle b4 b3 b2 b1 b0 isum ipre idac

* LOADS: SUMMING NODE OF THE RING BIAS AND THE PRE-BIAS INPUT OF THE PROPORTIONAL MIRROR
Vsum isum sum 0
Vpre ipre pre 0
Xprop vdda 0 vprop sum pre lf_prop
Xbias vdda 0 sum vtail vload icpi icpp settle ring_bias
XPi icpi icpi vdda vdda sg13_hv_pmos w=6u l=2u m=8
XPp icpp icpp vdda vdda sg13_hv_pmos w=6u l=2u m=8

.control
let iref_ua = 0
* code 0
op
let iref_ua = i(vref)*1e6
let idac0 = i(vsum)*1e6
let vsum0 = v(sum)
let vl = v(lvref)
set vl = "$&vl"
set idac0 = "$&idac0"
echo "iref_ua = $&iref_ua"
echo "idac_code0_ua = $&idac0"
echo "vsum_code0_v = $&vsum0"

* code 31
alter vb4 dc = $vl
alter vb3 dc = $vl
alter vb2 dc = $vl
alter vb1 dc = $vl
alter vb0 dc = $vl
op
let idac31 = i(vsum)*1e6
let vsum31 = v(sum)
let headroom31 = v(vdda) - v(sum)
echo "idac_code31_ua = $&idac31"
echo "vsum_code31_v = $&vsum31"
echo "headroom_code31_v = $&headroom31"
let step_ua = (idac31 - $idac0)/31
echo "step_ua = $&step_ua"
let ratio_pre = -i(vpre)/i(vsum)
echo "ratio_pre_code31 = $&ratio_pre"

* code 16 = 10000
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
op
let idac16 = i(vsum)*1e6
let ratio_pre = -i(vpre)/i(vsum)
echo "idac_code16_ua = $&idac16"
echo "ratio_pre = $&ratio_pre"

* SUPPLY COUPLING AT 20 MHZ, CODE 16
* Ripple on vdda reaches the band current through the bgr, the DAC and the summing node.
ac lin 1 20meg 20meg
let coupling = mag(i(vsum))/mag(v(vdda))*1e6
echo "isum_coupling_20mhz_ua_per_v = $&coupling"

* band change from code 7 to 24 at 1 us, bits 3 and 4 on while bits 0 to 2 go off
alter @vb4[pwl] = [ 0 0 1u 0 1.00005u $vl ]
alter @vb3[pwl] = [ 0 0 1u 0 1.00005u $vl ]
alter @vb2[pwl] = [ 0 $vl 1u $vl 1.00005u 0 ]
alter @vb1[pwl] = [ 0 $vl 1u $vl 1.00005u 0 ]
alter @vb0[pwl] = [ 0 $vl 1u $vl 1.00005u 0 ]
tran 1n 6u 0 5n
meas tran i_end find i(vsum) at=6u
let settle_lo = 0.99*i_end
meas tran t_in when i(vsum)=$&settle_lo rise=last
let band_settle_ns = (t_in-1u)*1e9
echo "band_settle_ns = $&band_settle_ns"
.endc
.end
