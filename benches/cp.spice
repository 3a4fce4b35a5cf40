cp pump currents, matching and leakage
* cells: cp

.include header.spice
.include cells.spice

* SUPPLIES
Vvcp vcp 0 {vdd-0.02}
Vvss vss 0 0

* BIAS AND ENABLE
* A thin-oxide NMOS sink, as in ring_bias, pulls the bias current.
Ibias vdd_ref biasref 13u
Vref vdd_ref 0 {vdd}
xbref biasref biasref vss vss sg13_lv_nmos w=7u l=1u ng=1
xbout ibias biasref vss vss sg13_lv_nmos w=7u l=1u ng=1
Vvlv vlv 0 {vlv}
Vensel ensel 0 1
Ben en0 0 v=v(vlv)*v(ensel)
Ren en0 en 1k

* FORCED SWITCH STATES
* v(upsel) = 1 closes the up switch, v(dnsel) = 1 closes the dn switch while up is open.
Vupsel upsel 0 1
Vdnsel dnsel 0 0
Bup up 0 v=v(vcp)*v(upsel)
Bupb upb 0 v=v(vcp)*(1-v(upsel))
Bdn dn 0 v=v(vcp)*v(dnsel)*(1-v(upsel))
Bdnb dnb 0 v=v(vcp)*(1-v(dnsel)*(1-v(upsel)))

* OUTPUT HELD
Vout out 0 0.8

Xcp vcp vss up upb dn dnb ibias out en cp

* MATCHING LOOP
* Two more pumps at out = 0.8 V. The loop gain T follows from the impedance at the replica
* node with the loop closed and with the sink gate held by 1 F: Zheld / Zclosed = 1 + T.
Iclosed vdd_ref refclosed 13u
xcref refclosed refclosed vss vss sg13_lv_nmos w=7u l=1u ng=1
xcout ibclosed refclosed vss vss sg13_lv_nmos w=7u l=1u ng=1
xhout ibheld refclosed vss vss sg13_lv_nmos w=7u l=1u ng=1
Vidle vidle 0 0
Vouta outa 0 0.8
Xclosed vcp vss vidle vcp vidle vcp ibclosed outa en cp
Xheld vcp vss vidle vcp vidle vcp ibheld outa en cp
Cheld xheld.vbn vss 1
Iinjc vss xclosed.rep dc 0 ac 1
Iinjh vss xheld.rep dc 0 ac 1

.control
foreach ib 13 7 24 30
  let ibval = $ib * 1e-6
  alter ibias dc = $&ibval
  alter vensel dc = 1

  alter vdnsel dc = 1
  dc vout 0.35 1.3 0.01 vupsel 0 1 1
  let idn = -i(vout)[0,95]
  let iup = i(vout)[96,191]
  let ivcp = -i(vvcp)[96,191]

  let mismatch = 100 * abs(iup - idn) / (0.5 * (iup + idn))
  let mismatch_max = vecmax(mismatch)
  let iup_mid = 1e6 * iup[45]
  let idn_mid = 1e6 * idn[45]
  let iup_lo = 1e6 * vecmin(iup)
  let iup_hi = 1e6 * vecmax(iup)
  let ivcp_ua = 1e6 * ivcp[45]
  echo "i_up_ua_ib$ib = $&iup_mid"
  echo "i_dn_ua_ib$ib = $&idn_mid"
  echo "i_up_span_ua_ib$ib = $&iup_lo $&iup_hi"
  echo "mismatch_pct_ib$ib = $&mismatch_max"
  echo "i_vcp_up_ua_ib$ib = $&ivcp_ua"

  alter vupsel dc = 0
  alter vdnsel dc = 0
  dc vout 0.35 1.3 0.05
  let ivcp_idle = -1e6 * i(vvcp)[9]
  echo "i_vcp_idle_ua_ib$ib = $&ivcp_idle"

  alter vensel dc = 0
  dc vout 0.35 1.3 0.05
  let leak = 1e9 * vecmax(abs(i(vout)))
  let ivcp_off = -1e6 * i(vvcp)[10]
  echo "leak_na_ib$ib = $&leak"
  echo "i_vcp_off_ua_ib$ib = $&ivcp_off"

  alter iclosed dc = $&ibval
  alter vensel dc = 1
  ac dec 20 1k 10g
  let loop = v(xheld.rep) / v(xclosed.rep) - 1
  let loopmag = abs(loop)
  let loopph = 180 / pi * cph(loop)
  meas ac fcross when loopmag=1 fall=1
  meas ac phcross find loopph at=fcross
  let pm_deg = 180 + phcross
  let loop_db = db(loopmag[0])
  let fcross_mhz = fcross / 1e6
  echo "loop_gain_db_ib$ib = $&loop_db"
  echo "loop_crossover_mhz_ib$ib = $&fcross_mhz"
  echo "phase_margin_deg_ib$ib = $&pm_deg"
end
.endc

.end
