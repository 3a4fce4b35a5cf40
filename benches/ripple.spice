supply ripple bench, ldo and ring at 20 MHz
* cells: ldo ring_bias ring_core

.param ripple=0.02
.option method=trap

* PIN AND PACKAGE
vpin pin 0 dc {vdd} sin({vdd} {ripple} 20meg)
rpkg pin pinl 0.2
lpkg pinl vdd18 0.5n

xldo vdd18 vdda 0 ldo

* REST OF THE ANALOG LOAD
* The sink is set after the 3.125 GHz search so that, with the ring, its bias and the
* band current, the ldo carries 15 mA, the top of the analog load, where its
* rejection is lowest.
irest 0 restgate dc 50u
xmrestref restgate restgate 0 0 sg13_hv_nmos w=10u l=1u
xmrest vdda restgate 0 0 sg13_hv_nmos w=10u l=1u m=100

* ISUM
* The band current comes from an hv PMOS mirror on vdda, its gate line filtered to vdda
* as in the DAC. The reference is searched so that the ring runs at 3.125 GHz.
vring vdda ringsupply 0
iband bandgate 0 dc 1300u
xmbandref bandgate bandgate ringsupply ringsupply sg13_hv_pmos w=100u l=2u ng=20
xmband isum bandgate ringsupply ringsupply sg13_hv_pmos w=100u l=2u ng=20
xcband ringsupply bandgate cap_cmim w=30u l=30u

* RING AND BIAS
xbias ringsupply 0 isum vtail vload icpi icpp settle ring_bias
vsettle settlesource 0 0
rsettle settlesource settle 1k
vcpi icpi 0 1.0
vcpp icpp 0 1.0
xring ringsupply 0 vtail vload o1p o1n o2p o2n o3p o3n o4p o4n ring_core

* PRE-DRIVER INPUTS ON O1 AND O3
xc1p o1p 0 cap_cmim w=2.53u l=2.53u
xc1n o1n 0 cap_cmim w=2.53u l=2.53u
xc3p o3p 0 cap_cmim w=2.53u l=2.53u
xc3n o3n 0 cap_cmim w=2.53u l=2.53u

.ic v(o1p)=1.2
* The regulator's own nodes as a nodeset, since the operating point with the ring
* held unbalanced can fail to converge from zero.
.nodeset v(vdda)={vdd*14/15} v(xldo.gate)={vdd-0.65} v(xldo.zero)={vdd-0.65}

.control
set noaskquit

* 3.125 GHZ POINT
* Short runs at 1000 and 1500 uA and two secant steps, each with the ring current read
* for the load. The ripple moves these 4 ns averages by well under 0.1%.
alter iband dc=1000u
tran 6p 10n 0 6p
meas tran ta when v(o1p)=v(o1n) rise=6
meas tran tb when v(o1p)=v(o1n) rise=20
meas tran iring avg i(vring) from=ta to=tb
let f = 14/(tb-ta)
set i_a = 1000
set f_a = "$&f"
set ring_a = "$&iring"

alter iband dc=1500u
tran 6p 10n 0 6p
meas tran ta when v(o1p)=v(o1n) rise=6
meas tran tb when v(o1p)=v(o1n) rise=20
meas tran iring avg i(vring) from=ta to=tb
let f = 14/(tb-ta)
set i_b = 1500
set f_b = "$&f"
set ring_b = "$&iring"

let i_c = $i_b + (3.125e9 - $f_b)*($i_b - $i_a)/($f_b - $f_a)
set i_c = "$&i_c"
let iband = i_c*1e-6
alter iband dc=$&iband
tran 6p 10n 0 6p
meas tran ta when v(o1p)=v(o1n) rise=6
meas tran tb when v(o1p)=v(o1n) rise=20
meas tran iring avg i(vring) from=ta to=tb
let f = 14/(tb-ta)
set i_a = "$i_c"
set f_a = "$&f"
set ring_a = "$&iring"

let iband_ua = $i_a + (3.125e9 - $f_a)*($i_a - $i_b)/($f_a - $f_b)
let ring_ma = 1e3*($ring_a + (iband_ua - $i_a)*($ring_a - $ring_b)/($i_a - $i_b))
let rest_ma = 15 - ring_ma
echo "iband_ua = $&iband_ua"
echo "ring_ma = $&ring_ma"
let iband = iband_ua*1e-6
alter iband dc=$&iband
let irest = rest_ma*1e-5
alter irest dc=$&irest

* RIPPLE RUN
tran 6p 190n 0 6p
wrdata ring.txt v(o1p)-v(o1n)
wrdata vdda.txt v(vdda)
meas tran ipin avg i(vpin) from=30n to=190n
let pin_ma = -1e3*ipin
echo "pin_ma = $&pin_ma"
shell cat /proc/$$/stat
.endc
.end
