idac: band current at codes 0, 11 and 31, step, pump bias ratios and compliance
* cells: idac
.include header.spice
.include cells.spice

* SUPPLY AND REFERENCE
Vpin vpin 0 {vdd-0.12}
Rsup vpin vdda 1
Iref vdda iref 10u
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

Xdac vdda 0 iref settle b4 b3 b2 b1 b0 isum ipre idac

* LOADS: SUMMING DIODE AT 0.9 V, PUMP DIODES AT 1.1 V AND 1.0 V
Vsum vsum_src 0 0.9
Rsum vsum_src isum 10
Vpre ipre 0 1.0

.control
* code 0
op
let idac0 = i(vsum)*1e6
let vl = v(lvref)
set vl = "$&vl"
set idac0 = "$&idac0"
echo "idac_code0_ua = $&idac0"

* code 31
alter vb4 dc = $vl
alter vb3 dc = $vl
alter vb2 dc = $vl
alter vb1 dc = $vl
alter vb0 dc = $vl
op
let idac31 = i(vsum)*1e6
set idac31 = "$&idac31"
echo "idac_code31_ua = $&idac31"
let step_ua = (idac31 - $idac0)/31
echo "step_ua = $&step_ua"

* compliance of isum at code 31, against the value at 0.9 V
dc vsum 0.7 1.1 0.1
let isw = i(vsum)*1e6
let isum_0v8_pct = 100*(isw[1]-isw[2])/isw[2]
let isum_1v0_pct = 100*(isw[3]-isw[2])/isw[2]
let isum_1v1_pct = 100*(isw[4]-isw[2])/isw[2]
echo "isum_0v8_pct = $&isum_0v8_pct"
echo "isum_1v0_pct = $&isum_1v0_pct"
echo "isum_1v1_pct = $&isum_1v1_pct"

* code 11 = 01011
alter vb4 dc = 0
alter vb2 dc = 0
op
let idac11 = i(vsum)*1e6
let ratio_cpi = -i(vcpi)*1e6/idac11
let ratio_cpp = -i(vcpp)*1e6/idac11
let ratio_pre = -i(vpre)*1e6/idac11
let idd_ua = -i(vpin)*1e6 - 10
echo "idac_code11_ua = $&idac11"
echo "ratio_cpi = $&ratio_cpi"
echo "ratio_cpp = $&ratio_cpp"
echo "ratio_pre = $&ratio_pre"
echo "idd_code11_ua = $&idd_ua"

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
