.subckt ldo vdd18 vdda vss

* SELF BIAS
Xrbias vdd18 nbias vss rhigh w=1u l=78u                  ; 110 kohm, 10 uA at 1.1 V across
Xmbias nbias nbias vss vss sg13_hv_nmos w=4u l=1u        ; 10 uA diode
Xmtail tail nbias vss vss sg13_hv_nmos w=48u l=1u ng=12  ; 120 uA tail, 12 times the diode

* REFERENCE DIVIDER
* The reference string has one 50 kohm unit more than the feedback string, so vdda
* settles at 14/15 of the filtered pin and the dropout follows the pin.
Xrreftop vdd18 ref vss rhigh w=1u l=211u                 ; six units, 2 uA in the string
Xrrefbot ref vss vss rhigh w=1u l=317u                   ; nine units
Xcref ref vss cap_cmim w=75u l=75u m=2                   ; 17 pF on 180 kohm, corner near 50 kHz

* FEEDBACK DIVIDER
Xrfbtop vdda fb vss rhigh w=1u l=176u                    ; five units
Xrfbbot fb vss vss rhigh w=1u l=317u                     ; nine units
Xcfb vdda fb cap_cmim w=10u l=10u                        ; 150 fF, flat divider through the crossover

* ERROR AMPLIFIER
Xmin1 mirror fb tail vss sg13_hv_nmos w=40u l=1u ng=4    ; 60 uA, wide for gm
Xmin2 gate ref tail vss sg13_hv_nmos w=40u l=1u ng=4     ; as Xmin1
Xmload1 mirror mirror vdd18 vdd18 sg13_hv_pmos w=24u l=1u ng=4  ; 60 uA, sets the gate near 0.9 V
Xmload2 gate mirror vdd18 vdd18 sg13_hv_pmos w=24u l=1u ng=4    ; as Xmload1

* PASS DEVICE
Xmpass vdda gate vdd18 vdd18 sg13_hv_pmos w=8000u l=0.45u ng=800  ; 6 mA at 0.11 V drop in the slow corner
Xcmiller gate vdda cap_cmim w=50u l=50u                  ; 3.8 pF, above 50 degrees at 1 mA

* LOAD AND DECOUPLING
Xrbleed vdda vss vss rppd w=1u l=100u                    ; 26 kohm, 65 uA keeps the loop closed at no load
Xcdec vdda vss cap_cmim w=75u l=75u m=12                 ; 100 pF

.ends ldo
