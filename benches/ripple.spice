supply ripple bench, pin through the ldo to the band, loop filter, pumps and ring at 20 MHz
* cells: ldo shunt_reg bgr idac ring_bias ring_core lf_int lf_prop pfd cp

.param ripple=0.02
.param vcset=0.82
.param b4=0 b3=1 b2=0 b1=0 b0=0
* The first Newton step from the bare start takes the npns' self-heating nodes to NaN at
* fast, so the operating point skips it and starts with gmin stepping. The small
* conductance on every node keeps the bandgap out of its off state, as in the core's runs.
.option method=trap rshunt=1e12 noopiter

* PIN AND PACKAGE
vpin pin 0 dc {vdd} sin({vdd} {ripple} 20meg)
rpkg pin pinl 0.2                        ; package, as in the other testbenches
lpkg pinl vdd18 0.5n                     ; package

* SUPPLIES
xldo vdd18 vreg 0 ldo
vldo vreg vdda 0                         ; reads the ldo's load
xshunt vdd18 vlv 0 ib1 shunt_reg
xrcp vdd18 vcp 0 rppd w=4u l=1.5u           ; VCP filter as in the core, 100 ohm
xccp vcp 0 cap_cmim w=163u l=163u          ; and 40 pF

* REST OF THE ANALOG LOAD
* The dividers and the rest of VDDA are a sink, set after the 3.125 GHz search so that
* the ldo carries 15 mA, the top of the analog load, where its rejection is lowest.
.param irestdc=50u
irest 0 restgate dc {irestdc}            ; set by the control section
xmrestref restgate restgate 0 0 sg13_hv_nmos w=10u l=1u     ; reference of the sink
vrest vdda restdrain 0                   ; reads the sink
xmrest restdrain restgate 0 0 sg13_hv_nmos w=10u l=1u m=100      ; gain of 100

* BIAS
xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr
xdac vdda 0 ib0 settle b4 b3 b2 b1 b0 isumdac ipre idac
vsdac isumdac isum 0                     ; reads the DAC's share of isum
xdivbias ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u                 ; input diode of cml_div4
xconvbias ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u                ; input diode of cml2cmos
xbufbias ib4 ib4 0 0 sg13_hv_nmos w=10u l=1u ng=2           ; input diode of cml_buf

* OSCILLATOR
xrbias vdda 0 isum vtail vload icpi icpp settle ring_bias
xring vdda 0 vtail vload o1p o1n o2p o2n o3p o3n o4p o4n ring_core
xpre1p o1p 0 cap_cmim w=2.12u l=2.12u      ; pre-driver input, as the ring's dummies
xpre1n o1n 0 cap_cmim w=2.12u l=2.12u      ; pre-driver input
xdiv3p o3p 0 cap_cmim w=2.4u l=2.4u        ; divider input, 8.3 to 9.1 fF in the divider bench
xdiv3n o3n 0 cap_cmim w=2.4u l=2.4u        ; divider input

* DETECTOR AND PUMPS
* The loop is held at no error, as between the detector's reset pulses in lock. Both
* pumps are enabled and see the detector's idle outputs on VCP.
vref refs 0 0
rref refs ref 50                         ; reference buffer, as in the core's runs
vfb fbs 0 0
rfb fbs fb 50                            ; as rref
xpfd vcp vlv 0 ref fb up upb dn dnb pfd
xcpi vcp 0 up upb dn dnb icpi vc cp_en cp
xcpp vcp 0 dn dnb up upb icpp vprop cp_en cp

* LOOP FILTER
* The loop is open. The control node keeps lf_int's own Cint to ground, which is what
* the loop presents at 20 MHz, far above its 3 MHz bandwidth. The search sets vc through
* the operating point.
xlfi vdda 0 vc isumint clamp_lo clamp_hi lf_int
xlfp vdda 0 vprop isumprop ipre lf_prop
vsint isumint isum 0                     ; reads lf_int's share
vsprop isumprop isum 0                   ; reads lf_prop's share

* CONTROL BITS from the logic at 1.2 V through 1 kohm
vb4 b4s 0 {b4*vlv}
vb3 b3s 0 {b3*vlv}
vb2 b2s 0 {b2*vlv}
vb1 b1s 0 {b1*vlv}
vb0 b0s 0 {b0*vlv}
vcpen cp_ens 0 {vlv}
vclo clamp_los 0 0
vchi clamp_his 0 0
vsettle settles 0 0
rb4 b4s b4 1k                            ; logic output, as in the core's runs
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
rcpen cp_ens cp_en 1k
rclo clamp_los clamp_lo 1k
rchi clamp_his clamp_hi 1k
rsettle settles settle 1k

* RING START
ikick o1p 0 pulse(0 200u 20p 20p 20p 60p)  ; as in the core's runs, no offset in the operating point

* STARTING STATE
* The detector's reset loop has two DC states, so its dynamic nodes start precharged,
* and VCP starts near its loaded value.
.ic v(vc)={vcset} v(xpfd.rst)=0 v(xpfd.rx)={vlv} v(xpfd.fx)={vlv} v(vcp)={vdd-0.02}
.nodeset v(vdda)={vdd*14/15} v(xldo.gate)={vdd-0.65} v(xldo.zero)={vdd-0.65}

.control
set noaskquit
set target = 3.125e9

* BAND SEARCH
* Bands 8 and 16 at vc 0.82 V give the line of frequency against band code, and the band
* nearest to 3.125 GHz on it is taken, as the core's benches preset it. Each short run
* reads 14 ring cycles from the sixth, with the ripple on, which moves these 4 ns
* averages by under 0.1%.
alterparam vcset=0.82
alterparam b4=0
alterparam b3=1
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
tran 6p 10n 0 6p
meas tran ta when v(o1p)=v(o1n) rise=6
meas tran tb when v(o1p)=v(o1n) rise=20
let f = 14/(tb-ta)
set f_low = "$&f"

alterparam b4=1
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
tran 6p 10n 0 6p
meas tran ta when v(o1p)=v(o1n) rise=6
meas tran tb when v(o1p)=v(o1n) rise=20
let f = 14/(tb-ta)
set f_high = "$&f"

let band = floor(8.5 + 8*($target - $f_low)/($f_high - $f_low))
if band < 0
  let band = 0
end
if band > 31
  let band = 31
end
let vc_a = 0.82

* 3.125 GHZ POINT
* Secant steps on vc from vc_a and 0.1 V above it, set through the operating point.
* lf_int is linear over the clamp window, so two steps suffice. The ripple run reads 0.1
* to 0.2% below the target of the short runs.
let b4 = floor(band/16)
let b3 = floor((band - 16*b4)/8)
let b2 = floor((band - 16*b4 - 8*b3)/4)
let b1 = floor((band - 16*b4 - 8*b3 - 4*b2)/2)
let b0 = band - 16*b4 - 8*b3 - 4*b2 - 2*b1
alterparam b4=$&b4
alterparam b3=$&b3
alterparam b2=$&b2
alterparam b1=$&b1
alterparam b0=$&b0
echo "band = $&band"
set band = "$&band"

set vc_a = "$&vc_a"
alterparam vcset=$vc_a
reset
tran 6p 10n 0 6p
meas tran ta when v(o1p)=v(o1n) rise=6
meas tran tb when v(o1p)=v(o1n) rise=20
let f = 14/(tb-ta)
set f_a = "$&f"

let vc_b = $vc_a + 0.1
set vc_b = "$&vc_b"
alterparam vcset=$vc_b
reset
tran 6p 10n 0 6p
meas tran ta when v(o1p)=v(o1n) rise=6
meas tran tb when v(o1p)=v(o1n) rise=20
let f = 14/(tb-ta)
set f_b = "$&f"

let vc_c = $vc_b + ($target - $f_b)*($vc_b - $vc_a)/($f_b - $f_a)
set vc_c = "$&vc_c"
alterparam vcset=$vc_c
reset
tran 6p 10n 0 6p
meas tran ta when v(o1p)=v(o1n) rise=6
meas tran tb when v(o1p)=v(o1n) rise=20
meas tran iload avg i(vldo) from=ta to=tb
meas tran isink avg i(vrest) from=ta to=tb
let f = 14/(tb-ta)
set f_c = "$&f"

let vc = $vc_c + ($target - $f_c)*($vc_c - $vc_b)/($f_c - $f_b)
echo "vc = $&vc"
alterparam vcset=$&vc

* LOAD
* The sink is scaled by its own measured current, since its mirror gain is not exactly 100
let blocks_ma = 1e3*(iload - isink)
let rest = 50e-6*(15e-3 - 1e-3*blocks_ma)/isink
echo "blocks_ma = $&blocks_ma"
if rest < 1e-7
  let rest = 1e-7
end
alterparam irestdc=$&rest
reset

* RIPPLE RUN
tran 6p 190n 0 6p
wrdata ring.txt v(o1p)-v(o1n)
wrdata vdda.txt v(vdda)
wrdata isum.txt i(vsdac) i(vsint) i(vsprop)
meas tran iload avg i(vldo) from=30n to=190n
meas tran ipin avg i(vpin) from=30n to=190n
let ldo_ma = 1e3*iload
let pin_ma = -1e3*ipin
echo "ldo_ma = $&ldo_ma"
echo "pin_ma = $&pin_ma"
shell cat /proc/$$/stat
.endc
.end
