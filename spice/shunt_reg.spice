.subckt shunt_reg vdd18 vlv vss iref

* SUPPLY CURRENT SOURCE
Xrsource pbias vss vss rppd w=1u l=174u                  ; 45 kohm, 20 uA at 0.9 V across
Xmpdiode pbias pbias vdd18 vdd18 sg13_hv_pmos w=10u l=1u m=2    ; 20 uA diode on the pin
Xmsource vlv pbias vdd18 vdd18 sg13_hv_pmos w=10u l=1u m=250    ; 2.5 mA, saturated down to 0.45 V drop

* REFERENCE
* The bandgap current flows straight into the rppd resistor, so iref itself is the
* 0.5 V reference and no mirror error enters it.
Xrref iref vss vss rppd w=1u l=194u                      ; 50 kohm, 0.5 V at 10 uA
Xcref iref vss cap_cmim w=30u l=30u                      ; 1.3 pF noise filter

* FEEDBACK DIVIDER
Xrfbtop vlv fb vss rppd w=1u l=271u                      ; 70 kohm, 10 uA
Xrfbbot fb vss vss rppd w=1u l=193u                      ; 50 kohm, fb is 5/12 of vlv

* ERROR AMPLIFIER
Xrtail biaslv vss vss rppd w=1u l=68u                    ; 17.6 kohm, 40 uA from vlv
Xmbiaslv biaslv biaslv vlv vlv sg13_lv_pmos w=8u l=1u m=2       ; 40 uA diode
Xmtail tail biaslv vlv vlv sg13_lv_pmos w=8u l=1u m=2    ; 40 uA tail
Xmin1 mirror fb tail vlv sg13_lv_pmos w=20u l=1u ng=2    ; 20 uA near weak inversion for gm
Xmin2 gate iref tail vlv sg13_lv_pmos w=20u l=1u ng=2    ; as Xmin1
Xmload1 mirror mirror vss vss sg13_lv_nmos w=4u l=2u     ; 20 uA, long for output resistance
Xmload2 gate mirror vss vss sg13_lv_nmos w=4u l=2u       ; as Xmload1

* SHUNT DEVICE
* The Miller capacitor is large against the shunt gate, so a fast load step moves the
* gate with vlv and the shunt current follows before the amplifier reacts.
Xmshunt vlv gate vss vss sg13_lv_nmos w=300u l=0.3u ng=30  ; 0.6 to 3 mA near weak inversion for gm
Xcmiller gate vlv cap_cmim w=45u l=45u                   ; 3 pF

* DECOUPLING
Xcdec vlv vss cap_cmim w=75u l=75u m=8                   ; 67 pF, 10 mV ripple from the PFD spikes

.ends shunt_reg
