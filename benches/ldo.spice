ldo bench
* cells: ldo

* PIN AND PACKAGE
vpin pin 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rpkg pin pinl 0.2
lpkg pinl vdd18 0.5n

xldo vdd18 vdda 0 ldo

* LOAD
* The analog load of the core is 8 to 15 mA. An hv NMOS mirror of 1:100 draws it,
* so the sink leaves saturation by itself while vdda ramps up.
* In the transient the load steps to 8 mA at 60 us and back to 15 mA at 90 us, 100 ns edges.
iref 0 loadgate dc 150u pwl(0 150u 60u 150u 60.1u 80u 90u 80u 90.1u 150u)
xmloadref loadgate loadgate 0 0 sg13_hv_nmos w=10u l=1u
xmload vdda loadgate 0 0 sg13_hv_nmos w=10u l=1u m=100
cwire vdda 0 2p ; wire

* LOOP BREAK
* A large capacitor to an AC source forces the amplifier's feedback input, and the
* return is the divider's ratio measured in the closed loop.
vinj inj 0 dc 0 ac 0
cbreak xldo.fb inj 1e-18
iprobe 0 vdda dc 0 ac 0

.control
set noaskquit

* DROPOUT AT FULL LOAD
op
let dropout_mv = 1000*(v(pin)-v(vdda))
echo "dropout_mv = $&dropout_mv"
echo "vdda_v = $&v(vdda)"

* REJECTION AT 20 MHZ, FULL AND LIGHT LOAD
ac lin 1 20meg 20meg
let psrr_full = -db(v(vdda)/v(pin))
alter iref dc=80u
ac lin 1 20meg 20meg
let psrr_light = -db(v(vdda)/v(pin))
let psrr_20mhz_db = min(ac1.psrr_full, psrr_light)
echo "psrr_20mhz_full_db = $&ac1.psrr_full"
echo "psrr_20mhz_light_db = $&psrr_light"
echo "psrr_20mhz_db = $&psrr_20mhz_db"

* LOOP GAIN, LIGHT LOAD
alter vpin acmag=0
alter iref dc=80u
alter iprobe acmag=1
alter vinj acmag=0
alter cbreak 1e-18
ac dec 20 1k 1g
let hdiv = v(xldo.fb)/v(vdda)
set divider = "$curplot"
alter iprobe acmag=0
alter vinj acmag=1
alter cbreak 1
ac dec 20 1k 1g
let loop = -v(vdda)/v(xldo.fb)*{$divider}.hdiv
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover_hz
meas ac loop_dc_db find loop_db at=1k
let phase_margin_light_deg = 180 + crossover_deg
let crossover_light_khz = crossover_hz/1000
echo "phase_margin_light_deg = $&phase_margin_light_deg"
echo "crossover_light_khz = $&crossover_light_khz"
echo "loop_dc_light_db = $&loop_dc_db"

* LOOP GAIN, FULL LOAD
alter iref dc=150u
alter iprobe acmag=1
alter vinj acmag=0
alter cbreak 1e-18
ac dec 20 1k 1g
let hdiv = v(xldo.fb)/v(vdda)
set divider = "$curplot"
alter iprobe acmag=0
alter vinj acmag=1
alter cbreak 1
ac dec 20 1k 1g
let loop = -v(vdda)/v(xldo.fb)*{$divider}.hdiv
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover_hz
meas ac loop_dc_db find loop_db at=1k
let phase_margin_full_deg = 180 + crossover_deg
let crossover_full_khz = crossover_hz/1000
echo "phase_margin_full_deg = $&phase_margin_full_deg"
echo "crossover_full_khz = $&crossover_full_khz"
echo "loop_dc_full_db = $&loop_dc_db"

* QUIESCENT CURRENT, BLEED INCLUDED
alter iref dc=0
op
let iq_ua = -1e6*i(vpin)
echo "iq_ua = $&iq_ua"

* START-UP AND LOAD STEPS
alter iref dc=150u
alter vinj acmag=0
alter cbreak 1e-18
tran 5n 120u 0 20n
meas tran vdda_final find v(vdda) at=59u
let settle_error = abs(v(vdda) - vdda_final)
meas tran startup_end when settle_error=10m fall=last from=0 to=59u
let startup_us = 1e6*startup_end
echo "startup_us = $&startup_us"
meas tran vdda_overshoot max v(vdda) from=0 to=59u
let startup_overshoot_mv = 1000*(vdda_overshoot - vdda_final)
echo "startup_overshoot_mv = $&startup_overshoot_mv"
meas tran vdda_light find v(vdda) at=89.9u
meas tran vdda_step_min min v(vdda) from=90u to=120u
let step_undershoot_mv = 1000*(vdda_light - vdda_step_min)
echo "step_undershoot_mv = $&step_undershoot_mv"
shell cat /proc/$$/stat
.endc
.end
