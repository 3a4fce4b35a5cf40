shunt_reg bench
* cells: shunt_reg
.include header.spice
.include cells.spice

* PIN
* The pin ramps from 0 to vdd in 10 us, and the spike run starts with the pin already up.
vramp ramp 0 dc 1 pwl(0 0 10u 1)
vnoramp noramp 0 dc 0
bpin pinsource 0 v = {vdd}*min(1, v(ramp) + v(noramp))
vpin pinsource pin 0
rpkg pin pinl 0.2
lpkg pinl vdd18 0.5n

* IREF
* The bandgap current is a bandgap voltage over an rppd resistor, so the bench scales
* 10 uA by the rppd corner and temperature through a 120 kohm rppd sense resistor.
* The copy into iref draws its current from the pin after the package.
vbg bg 0 1.2
xrbg bg bgsense 0 rppd w=1u l=464u
vbgsense bgsense 0 0
fref vdd18 iref vbgsense 1

xshunt vdd18 vlv 0 iref shunt_reg

* LOAD
* The sink follows vlv linearly below 0.3 V so the pin ramp starts into a resistive load.
* Load 0.3 mA until 30 us, 1.5 mA until 50 us, then 0.3 mA, 100 ns edges.
vload load 0 dc 0.3 pwl(0 0.3 30u 0.3 30.1u 1.5 50u 1.5 50.1u 0.3)
bload vlv 0 i = 1m*v(load)*min(1, max(v(vlv), 0)/0.3)
cload vlv 0 1p

* SPIKES
* PFD and divider edges as 4 mA, 200 ps spikes at 156.25 MHz and 2 mA, 100 ps spikes
* at 781.25 MHz. They start after 1 s here, so the long runs carry no edge breakpoints,
* and the last run moves them to time zero.
vspike156 spike156 0 pulse(0 4 1 50p 50p 100p 6.4n)
vspike781 spike781 0 pulse(0 2 1 30p 30p 40p 1.28n)
bspike vlv 0 i = 1m*(v(spike156)+v(spike781))*min(1, max(v(vlv), 0)/0.3)

.control
op
echo "vlv_v_0p3ma = $&v(vlv)"
let ipin_ma = 1e3*i(vpin)
echo "ipin_ma_0p3ma = $&ipin_ma"
let iref_ua = 1e6*i(vbgsense)
echo "iref_ua = $&iref_ua"

alter vload dc=1.5
op
echo "vlv_v_1p5ma = $&v(vlv)"
let ipin_ma = 1e3*i(vpin)
echo "ipin_ma_1p5ma = $&ipin_ma"
let dipin_ua = 1e3*(op2.ipin_ma - op1.ipin_ma)
echo "dipin_ua = $&dipin_ua"

alter vload dc=0.3
tran 1n 65u 0 1n
meas tran vlv_20us find v(vlv) at=20u
meas tran vlv_max_startup max v(vlv) from=0 to=30u
meas tran vlv_min_step min v(vlv) from=30u to=31u
meas tran vlv_max_step max v(vlv) from=50u to=51u
meas tran ipin_lo avg i(vpin) from=25u to=30u
meas tran ipin_hi avg i(vpin) from=45u to=50u
let dipin_step_ua = 1e6*(ipin_hi - ipin_lo)
echo "dipin_step_ua = $&dipin_step_ua"
meas tran ipin_pp_step pp i(vpin) from=29u to=55u
let settle_error = abs(v(vlv) - v(vlv)[length(v(vlv))-1])
meas tran settle_end when settle_error=6m fall=last from=50u to=64u
let settle_ns = 1e9*(settle_end - 50u)
echo "settle_ns = $&settle_ns"

alter @vspike156[pulse] = [ 0 4 0 50p 50p 100p 6.4n ]
alter @vspike781[pulse] = [ 0 2 0.3n 30p 30p 40p 1.28n ]
alter vnoramp dc=1
tran 10p 250n 0 10p
meas tran vlv_pp_spikes pp v(vlv) from=120n to=248n
meas tran vlv_min_spikes min v(vlv) from=120n to=248n
meas tran ipin_pp_spikes pp i(vpin) from=120n to=248n
.endc
.end
