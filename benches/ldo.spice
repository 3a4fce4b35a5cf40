ldo bench
* cells: ldo
.include header.spice
.include cells.spice

* PIN
vpin pin 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rpin pin pinl 0.5
lpin pinl vdd18 1n

xldo vdd18 vdda 0 ldo

* LOAD
* The sink follows vdda linearly below 0.3 V, so the pin ramp starts into a resistive load.
* Load 6 mA from start-up to 30 us, 1 mA until 50 us, then 6 mA again, 100 ns edges.
vload1 load1 0 dc 1
vload2 load2 0 dc 5 pulse(5 0 30u 100n 100n 20u 1)
bload vdda 0 i = 1m*(v(load1)+v(load2))*min(1, max(v(vdda), 0)/0.3)
cload vdda 0 20p

.control
op
let dropout_mv = 1000*(v(vdd18)-v(vdda))
echo "dropout_mv_6ma = $&dropout_mv"
echo "vdda_v = $&v(vdda)"

ac dec 20 1k 1g
let psrr = -db(v(vdda))
meas ac psrr_db find psrr at=20meg
meas ac psrr_1mhz_db find psrr at=1meg

alter vload2 dc=0
op
let dropout_mv = 1000*(v(vdd18)-v(vdda))
echo "dropout_mv_1ma = $&dropout_mv"

alter vload1 dc=0
op
let iq_ua = -1e6*i(vpin)
echo "iq_ua = $&iq_ua"

alter vload1 dc=1
alter vload2 dc=5
tran 2n 70u 0 2n
meas tran vdda_20us find v(vdda) at=20u
meas tran vdda_max_startup max v(vdda) from=0 to=30u
meas tran vdda_1ma find v(vdda) at=49.9u
meas tran vdda_6ma find v(vdda) at=69.9u
meas tran vdda_min_step min v(vdda) from=50u to=55u
let undershoot_mv = 1000*(vdda_1ma - vdda_min_step)
echo "undershoot_mv = $&undershoot_mv"
let error = abs(v(vdda) - vdda_6ma)
meas tran settle_end when error=5m fall=last from=50u to=69.9u
let settle_ns = 1e9*(settle_end - 50u)
echo "settle_ns = $&settle_ns"
.endc
.end
