ring oscillator with its bias, loaded by the buffer and divider inputs
* cells: ring_bias ring_core cml_buf cml_div4 lf_prop
.include header.spice
.include cells.spice

.option method=trap
* A 10 Gohm shunt on every node lets the operating point converge at every current.
.option rshunt=1e10

* SUPPLIES
* The regulator holds VDDA 0.12 V under the pin, and vstep moves VDDA alone.
vpin vdd18 0 {vdd}
vreg vreg 0 {vdd-0.12}
vstep vstep vreg 0
rdd vstep vdda 1
vring vdda vddr 0
xrvcp vdd18 vcp 0 rppd w=4u l=1.5u

* BAND DAC AND PRE-BIAS
* The DAC output and its pre-bias copy (0.0083 of the DAC current, as in idac) are
* current sources with 1 Mohm and their wire capacitance.
idac vdda isum 1.2m
rdac vdda isum 1meg
ipre ipre 0 10u
rpre ipre 0 1meg
cpre ipre 0 30f

* PROPORTIONAL MIRROR
* The pump is idle, as in lock, so lf_prop adds Kmir Ipre to isum.
cpump iin 0 30f
xprop vdda 0 iin iprop ipre lf_prop
vprop iprop isum 0

* RING AND BIAS
vbias vdda vddb 0
xbias vddb 0 isum vtail vload icpi icpp 0 ring_bias
xring vddr 0 vtail vload o1p o1n o2p o2n o3p o3n o4p o4n ring_core

* PUMP BIAS INPUTS
* Each pump takes its bias through a thick-oxide PMOS diode on VCP.
vcpi icpi_m icpi 0
xdci icpi_m icpi_m vcp vcp sg13_hv_pmos w=6u l=2u ng=1 m=8
vcpp icpp_m icpp 0
xdcp icpp_m icpp_m vcp vcp sg13_hv_pmos w=6u l=2u ng=1 m=8

* BIAS COPY FOR NOISE
* .noise cannot use the ring, whose operating point is its unstable balance, so a second
* bias drives capacitors equal to the ring's gate loads.
inoise vdda isumn dc 1.5m ac 1
rnoise vdda isumn 1meg
xnoise vdda 0 isumn vtailn vloadn icpin icppn 0 ring_bias
ctailn vtailn 0 8p
cloadn vloadn 0 1.5p
vcpin icpin 0 1
vcppn icppn 0 1

* BUFFER ON O1, DIVIDER ON O3
ibuf vdda ibuf 10u
xbuf vdd18 0 o1p o1n outp outn ibuf cml_buf
cbufp outp 0 200f
cbufn outn 0 200f
idiv vdda idiv 10u
xdiv vdda 0 o3p o3n d4p d4n idiv cml_div4
cdivp d4p 0 10f
cdivn d4n 0 10f

* START-UP KICK
ikick o1p 0 pulse(0 250u 0.1n 20p 20p 100p 1)

.control
set noaskquit
let pre = 0.0083
let temp_corner = $temp
let gain = 1.03

* RUN PLAN
* Modes: 0 nominal, 1 VDDA 10 mV up, 2 at -40 C, 3 at 105 C. Points 4 and 5 are set
* once the first three are known. The temperature points come last.
let plan_ua = vector(8)
let plan_mode = vector(8)*0
let plan_ua[0] = 900
let plan_ua[1] = 1500
let plan_ua[2] = 2650
let plan_ua[3] = 1500
let plan_mode[3] = 1
let plan_ua[6] = 1500
let plan_mode[6] = 2
let plan_ua[7] = 1500
let plan_mode[7] = 3
let res_f = vector(8)*0
let res_i = vector(8)*0

* REPLICA NOISE
* Inside the replica loop the drop follows the amplifier input noise and the filtered
* swing reference, so its density at 1 MHz is the noise that sets the load.
noise v(vdda,xnoise.rep) inoise dec 10 100k 10meg
setplot noise1
let rep_noise_nv_1m = onoise_spectrum[10]*1e9
let rep_noise_nv_100k = onoise_spectrum[0]*1e9
echo "replica_noise_nv_1m = $&rep_noise_nv_1m"
echo "replica_noise_nv_100k = $&rep_noise_nv_100k"
setplot const

let n = 0
while n < 8

  * K POINTS
  * A quadratic of ln isum in ln f through the first three points gives the current for
  * 2.5 and 3.125 GHz.
  if n = 4
    let x0 = ln(res_f[0])
    let x1 = ln(res_f[1])
    let x2 = ln(res_f[2])
    let y0 = ln(res_i[0])
    let y1 = ln(res_i[1])
    let y2 = ln(res_i[2])
    let xa = ln(2.5)
    let ya = y0*(xa-x1)*(xa-x2)/((x0-x1)*(x0-x2)) + y1*(xa-x0)*(xa-x2)/((x1-x0)*(x1-x2)) + y2*(xa-x0)*(xa-x1)/((x2-x0)*(x2-x1))
    let xb = ln(3.125)
    let yb = y0*(xb-x1)*(xb-x2)/((x0-x1)*(x0-x2)) + y1*(xb-x0)*(xb-x2)/((x1-x0)*(x1-x2)) + y2*(xb-x0)*(xb-x1)/((x2-x0)*(x2-x1))
    let plan_ua[4] = exp(ya)
    let plan_ua[5] = exp(yb)
  end

  * CONDITIONS
  * A temperature point at the corner's own temperature repeats point 1.
  let mode = plan_mode[n]
  let target = plan_ua[n]*1e-6
  let skip = 0
  if mode = 2
    if temp_corner = -40
      let skip = 1
    end
  end
  if mode = 3
    if temp_corner = 105
      let skip = 1
    end
  end
  if mode = 1
    alter vstep = 0.01
  else
    alter vstep = 0
  end
  if mode = 2
    option temp=-40
  end
  if mode = 3
    option temp=105
  end

  * DAC TRIM
  * The DAC current is set so that the summing diode carries the target. An operating
  * point measures the mirror's share, except at the two lock points, whose slope uses
  * the current they get.
  let idac_a = target/gain
  let ipre_a = pre*idac_a
  alter idac = idac_a
  alter ipre = ipre_a
  let trim = 0
  if n < 3
    let trim = 1
  end
  if mode > 0
    let trim = 1 - skip
  end
  if trim = 1
    if skip = 0
      op
      let gain = (idac_a + i(vprop))/idac_a
      let idac_a = target/gain
      let ipre_a = pre*idac_a
      alter idac = idac_a
      alter ipre = ipre_a
    end
  end

  * RUN
  * About 50 steps a cycle at the fastest corner of each current range
  if skip = 0
    if target > 2e-3
      tran 3p 15n 0 3p
    else
      if target > 1.25e-3
        tran 4p 16n 0 4p
      else
        tran 5p 18.5n 0 5p
      end
    end
    meas tran ta when v(o1p)=v(o1n) rise=1 td=12n
    meas tran tb when v(o1p)=v(o1n) rise=11 td=12n
    meas tran iprop_a avg i(vprop) from=12n to=15n
    let f = 10/(tb-ta)/1e9
    let isum_act = idac_a + iprop_a
    let res_f[n] = f
    let res_i[n] = isum_act*1e6
  else
    let res_f[n] = res_f[1]
    let res_i[n] = res_i[1]
  end

  * FIGURES AT THE BAND POINTS
  if n < 3
    let drop = v(vdda) - v(xbias.rep)
    meas tran vmax max v(o1p) from=12n to=15n
    meas tran vmin min v(o1p) from=12n to=15n
    meas tran vmax3 max v(o3p) from=12n to=15n
    meas tran vmin3 min v(o3p) from=12n to=15n
    meas tran drop_v avg drop from=12n to=15n
    meas tran iring avg i(vring) from=12n to=15n
    meas tran ibias avg i(vbias) from=12n to=15n
    meas tran ici avg i(vcpi) from=12n to=15n
    meas tran icp avg i(vcpp) from=12n to=15n
    let swing_mv = (vmax-vmin)*1e3
    let swing_o3_mv = (vmax3-vmin3)*1e3
    let replica_mv = drop_v*1e3
    let ring_ma = iring*1e3
    let bias_ma = ibias*1e3
    let icpi_ratio = ici/isum_act
    let icpp_ratio = icp/isum_act
    let isum_ua = isum_act*1e6
    let tag = plan_ua[n]
    echo "f_ghz_$&tag = $&f"
    echo "isum_ua_$&tag = $&isum_ua"
    echo "swing_mv_$&tag = $&swing_mv"
    echo "swing_o3_mv_$&tag = $&swing_o3_mv"
    echo "replica_mv_$&tag = $&replica_mv"
    echo "ring_ma_$&tag = $&ring_ma"
    echo "bias_ma_$&tag = $&bias_ma"
    echo "icpi_ratio_$&tag = $&icpi_ratio"
    echo "icpp_ratio_$&tag = $&icpp_ratio"
  end
  let n = n + 1
end

* RESULTS
* K isum / f is the slope of ln f against ln isum, from the quadratic through the points
* at 2.5 GHz, 3.125 GHz and 1.5 mA.
let x0 = ln(res_i[4])
let x1 = ln(res_i[5])
let x2 = ln(res_i[1])
let y0 = ln(res_f[4])
let y1 = ln(res_f[5])
let y2 = ln(res_f[1])
let xa = x0
let k_2g5 = y0*(2*xa-x1-x2)/((x0-x1)*(x0-x2)) + y1*(2*xa-x0-x2)/((x1-x0)*(x1-x2)) + y2*(2*xa-x0-x1)/((x2-x0)*(x2-x1))
let xa = x1
let k_3g125 = y0*(2*xa-x1-x2)/((x0-x1)*(x0-x2)) + y1*(2*xa-x0-x2)/((x1-x0)*(x1-x2)) + y2*(2*xa-x0-x1)/((x2-x0)*(x2-x1))
let isum_2g5_ua = res_i[4]
let isum_3g125_ua = res_i[5]
let f_2g5 = res_f[4]
let f_3g125 = res_f[5]
let f_ghz_m40 = res_f[6]
let f_ghz_105 = res_f[7]
* The supply and temperature points are referred to the current of point 1 through the
* local slope, since the DAC trim leaves up to 0.1% of isum between runs.
let k_300 = y0*(2*x2-x1-x2)/((x0-x1)*(x0-x2)) + y1*(2*x2-x0-x2)/((x1-x0)*(x1-x2)) + y2*(2*x2-x0-x1)/((x2-x0)*(x2-x1))
let supply_ppm_per_mv = (ln(res_f[3]/res_f[1]) - k_300*ln(res_i[3]/res_i[1]))*1e5
let drift_m40_pct = (exp(ln(res_f[6]/res_f[1]) - k_300*ln(res_i[6]/res_i[1])) - 1)*100
let drift_105_pct = (exp(ln(res_f[7]/res_f[1]) - k_300*ln(res_i[7]/res_i[1])) - 1)*100
echo "f_ghz_near_2g5 = $&f_2g5"
echo "f_ghz_near_3g125 = $&f_3g125"
echo "isum_2g5_ua = $&isum_2g5_ua"
echo "k_isum_over_f_2g5 = $&k_2g5"
echo "isum_3g125_ua = $&isum_3g125_ua"
echo "k_isum_over_f_3g125 = $&k_3g125"
echo "supply_ppm_per_mv = $&supply_ppm_per_mv"
echo "f_ghz_300_m40 = $&f_ghz_m40"
echo "f_ghz_300_105 = $&f_ghz_105"
echo "drift_m40_pct = $&drift_m40_pct"
echo "drift_105_pct = $&drift_105_pct"
rusage time elapsed
.endc
.end
