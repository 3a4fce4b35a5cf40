.subckt lf_prop vdda vss iin iout ipre

* INPUT
xd iin iin vdda vdda sg13_hv_pmos w=5u l=0.5u ng=1  ; moderate inversion at 4 to 30 uA, 1/gm low enough for the pole while 13.2 units add little gate
xstrap iin ipre vss rppd w=2u l=2u  ; pre-bias joins the diode current
Cwin iin vss 15f  ; wire
Cwpre ipre vss 15f  ; wire

* RIPPLE FILTER
xrp iin g vss rppd w=1u l=30u  ; 7.8 kohm, in series with the diode 1/gm
xcp g vdda cap_cmim w=9.5u l=9.5u  ; 135 fF to vdda like the gates, pole near 17.6 MHz at slow gives back the phase the wider ring no longer lags

* OUTPUT
* Kmir of 13.2 centres the loop's bandwidth between the slow and fast corners (2.5 and
* 3.5 MHz), with the linear detector, whose gain near zero error is its pump current.
xo iout g vdda vdda sg13_hv_pmos w=2.45u l=0.5u ng=1 m=27  ; 27 fingers of 0.49 xd give 13.2, since 13.5 put fast at 3.56 MHz
Cwout iout vss 20f  ; wire

.ends
