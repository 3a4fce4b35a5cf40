.subckt ldo vdd18 vdda vss

* SELF BIAS
Xrbias vdd18 nbias vss rhigh w=1u l=78u                  ; 110 kohm, 10 uA at 1.1 V across
Xmbias nbias nbias vss vss sg13_hv_nmos w=4u l=1u        ; 10 uA diode
Xmtail1 s1 nbias vss vss sg13_hv_nmos w=20u l=1u ng=4    ; 50 uA, 5 times the diode
Xmtail2 s2 nbias vss vss sg13_hv_nmos w=20u l=1u ng=4    ; as Xmtail1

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
* The pair is degenerated so that the gate pole stays dominant below the output pole
* at the lightest load. Past about 0.6 V of error the clamp devices bypass the
* degeneration, so start-up slews the pass gate with the whole 100 uA.
Xmin1 mirror fb s1 vss sg13_hv_nmos w=20u l=1u ng=2      ; 50 uA
Xmin2 gate ref s2 vss sg13_hv_nmos w=20u l=1u ng=2       ; as Xmin1
Xrdeg s1 s2 vss rhigh w=1u l=142u                        ; 200 kohm, about 10 uS for the pair
Xmclamp1 s1 s1 s2 vss sg13_hv_nmos w=2u l=1u             ; slew clamp
Xmclamp2 s2 s2 s1 vss sg13_hv_nmos w=2u l=1u             ; as Xmclamp1
Xmload1 mirror mirror vdd18 vdd18 sg13_hv_pmos w=160u l=2u ng=16  ; 50 uA, Vsg near the pass device's
Xmload2 gate mirror vdd18 vdd18 sg13_hv_pmos w=160u l=2u ng=16  ; as Xmload1

* PASS DEVICE
* Above the loop bandwidth the pass gate must follow the pin, so that only the drain
* conductance couples the pin to vdda. Its capacitance to the pin is therefore many
* times that to vdda, and no compensation capacitor is placed from gate to vdda.
* The kit model puts a fixed gate resistance on each instance whatever its finger count,
* so the pass device and the decoupling are written with m=, one unit per 100 um.
Xmpass vdda gate vdd18 vdd18 sg13_hv_pmos w=100u l=0.45u ng=10 m=740  ; 74 mm, near saturation at 15 mA
Xcgate gate vdd18 cap_cmim w=75u l=75u m=55              ; 460 pF, holds the gate on the pin above the loop bandwidth
Xrzero gate zero vss rppd w=2u l=16u                     ; 2.25 kohm, zero near the output pole at light load
Xczero zero vdd18 cap_cmim w=75u l=75u m=83              ; 690 pF, dominant pole at the gate

* START-UP
* While vdda is more than a threshold below the pin, the detector pulls the pass gate
* down beside the amplifier, so vdda is not left waiting on the amplifier's slew.
Xmdetect kick vdda vdd18 vdd18 sg13_hv_pmos w=2u l=1u    ; on while vdda is below the pin by more than |Vtp|
Xrkick kick vss vss rhigh w=1u l=355u                    ; 500 kohm, holds the helper off in regulation
Xmhelp gate kick vss vss sg13_hv_nmos w=14u l=2u         ; 0.35 to 0.75 mA from the pass gate, off in regulation

* LOAD AND DECOUPLING
Xrbleed vdda vss vss rppd w=2u l=17u                     ; 2.4 kohm, 0.7 mA holds the output pole up at light load
Xcdec vss vdda vss vss sg13_hv_nmos w=20u l=10u ng=4 m=8400  ; 7 nF, 880 mS at 20 MHz against the wider pass device's gds

.ends ldo
