ring oscillator with its bias, frequency against isum
* cells: ring_bias ring_core
.include header.spice
.include cells.spice

.option method=trap

* SUPPLY AND BIAS
vdd vpin 0 {vdd-0.12}
vstep vstep vpin 0
rdd vstep vdda 1
iin vdda isum 300u
rsource vdda isum 1meg  ; output resistance of the isum sources, also needed for the op at fast

* RING AND BIAS
xbias vdda 0 isum vtail vload icpi icpp ring_bias
vcpi icpi 0 1.0
vcpp icpp 0 1.0
xring vdda 0 vtail vload o1p o1n o2p o2n o3p o3n o4p o4n ring_core

* PRE-DRIVER INPUTS ON O1 AND O3
c1p o1p 0 10f
c1n o1n 0 10f
c3p o3p 0 10f
c3n o3n 0 10f

.ic v(o1p)=1.2

.control
set noaskquit

* SUPPLY SENSITIVITY
alter iin = 300e-6
alter vstep = 0.01
tran 4p 23n 0 4p
meas tran ta when v(o1p)=v(o1n) rise=1 td=14n
meas tran tb when v(o1p)=v(o1n) rise=16 td=14n
let f = 15/(tb-ta)/1e9
set f_step = "$&f"
alter vstep = 0

* FREQUENCY AGAINST ISUM
foreach isum_ua 180 300 530
  let ia = $isum_ua*1e-6
  alter iin = ia
  tran 4p 23n 0 4p
  meas tran ta when v(o1p)=v(o1n) rise=1 td=14n
  meas tran tb when v(o1p)=v(o1n) rise=16 td=14n
  let f = 15/(tb-ta)/1e9
  echo "f_ghz_$isum_ua = $&f"
  set f_$isum_ua = "$&f"
  meas tran visum_v_$isum_ua avg v(isum) from=14n to=23n
  if $isum_ua = 300
    meas tran vmax max v(o1p) from=14n to=23n
    meas tran vmin min v(o1p) from=14n to=23n
    meas tran vload_v avg v(vload) from=14n to=23n
    meas tran vtail_v avg v(vtail) from=14n to=23n
    meas tran visum_v avg v(isum) from=14n to=23n
    meas tran idd avg i(vdd) from=14n to=23n
    let swing_mv = (vmax-vmin)*1e3
    let ring_ma = -idd*1e3 - 0.3
    echo "swing_mv = $&swing_mv"
    echo "ring_ma = $&ring_ma"
  end
end

* RESULTS
let supply_ppm_per_mv = ($f_step/$f_300 - 1)*1e5
echo "supply_ppm_per_mv = $&supply_ppm_per_mv"
let k_mhz_per_ua = (-0.0054762*$f_180 + 0.0039855*$f_300 + 0.0014907*$f_530)*1e3
echo "k_mhz_per_ua = $&k_mhz_per_ua"
.endc
.end
