.subckt lf_prop vdda vss iin iout ipre

* INPUT
xd iin iin vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4  ; 4 to 30 uA near weak inversion for a low diode resistance
xstrap iin ipre vss rppd w=2u l=2u  ; pre-bias joins the diode current
Cwin iin vss 15f  ; wire
Cwpre ipre vss 15f  ; wire

* RIPPLE FILTER
xrp iin g vss rppd w=1u l=30u  ; 7.8 kohm, in series with the diode 1/gm
xcp g vdda cap_cmim w=13u l=13u  ; 0.25 pF to vdda like the gates, pole near 20 MHz at slow leaves phase for the ring's lag

* OUTPUT
xo1 iout g vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4  ; unit, equal to xd
xo2 iout g vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4  ; unit, equal to xd
xo3 iout g vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4  ; unit, equal to xd
xo4 iout g vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4  ; unit, equal to xd
Cwout iout vss 20f  ; wire

.ends
