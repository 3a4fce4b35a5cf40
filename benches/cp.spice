cp pump currents, matching and leakage
* cells: cp

.include header.spice
.include cells.spice

* SUPPLIES
Vvcp vcp 0 {vdd-0.02}
Vvss vss 0 0

* BIAS AND ENABLE
Ibias ibias 0 13u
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

.control
foreach ib 13 7.5 24 7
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
end
.endc

.end
