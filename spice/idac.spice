.subckt idac vdda vss iref settle b4 b3 b2 b1 b0 isum ipre

* INPUT MIRROR
XRn iref ug vss rppd w=0.5u l=39u                        ; 0.2 V at 10 uA sets the cascode margin
XNrc ug iref xr vss sg13_lv_nmos w=1u l=1u m=43          ; cascode of the input diode
XNr xr ug vss vss sg13_lv_nmos w=0.5u l=4u m=43          ; 43 units carry the 10 uA input
XNs xs ug vss vss sg13_lv_nmos w=0.5u l=4u m=106         ; 106/43 of iref, two cells of reference
XNsc pref iref xs vss sg13_lv_nmos w=1u l=1u m=106       ; cascode, same density as XNrc
XNb xb ug vss vss sg13_lv_nmos w=0.5u l=4u m=160         ; 160/43 of iref, 48 uA pulls pcas back after a band change
XNbc pcas iref xb vss sg13_lv_nmos w=1u l=1u m=160       ; cascode
XNh xh ug vss vss sg13_lv_nmos w=0.5u l=4u m=20          ; 20/43 of iref for the off level
XNhc xk iref xh vss sg13_lv_nmos w=1u l=1u m=20          ; cascode
XNhk pch vdda xk vss sg13_hv_nmos w=2u l=0.45u          ; thick oxide, keeps XNhc about 0.8 V under pch

* REFERENCE CELLS
XRr rr vdda vdda rppd w=1u l=55.7u m=2                   ; two DAC cells, 0.25 V at 16 uA each, body on the vdda well
XMr mr pref rr vdda sg13_lv_pmos w=5u l=0.3u m=2         ; same device as the DAC cells
XMrc pref pcas mr mr sg13_lv_pmos w=2u l=0.5u m=2        ; cascoded diode keeps the cell Vsd equal

* CASCODE BIAS
XRb rb vdda vdda rppd w=1u l=74u m=4                     ; 0.25 V at 48 uA, as the cells
XMb pcas pcas rb vdda sg13_lv_pmos w=2u l=1u m=2         ; dense, leaves about 0.28 V on the cell at code 31, slow
XCp pcas vdda cap_cmim w=30u l=30u m=22                  ; 30 pF, pcas follows vdda at 20 MHz against the cascode gates
XMh pch pch vdda vdda sg13_lv_pmos w=8u l=0.5u m=4       ; wide, pch sits about 0.4 V below vdda
XCh pch vdda cap_cmim w=30u l=30u                        ; 1.4 pF

* REFERENCE FILTER
XRf pref preff vss rhigh w=0.5u l=169u                   ; 500 kohm, with XCf and the cell gates about 6 kHz
XCf preff vdda cap_cmim w=58u l=58u m=10                 ; 50 pF to vdda, cells off while vdda ramps
XSw pref setn preff vdda sg13_lv_pmos w=2u l=0.13u       ; a few kohm, settles 30 pF well under 1 us

* LEVEL SHIFT
XLsn setn settle vss vss sg13_hv_nmos w=2u l=0.45u       ; 1.2 V input overpowers XLsp
XLsp setn vss vdda vdda sg13_hv_pmos w=0.5u l=10u        ; weak pull-up, under 1 uA while settle is high
XL0n n0 b0 vss vss sg13_hv_nmos w=2u l=0.45u             ; ratioed like XLsn
XL0p n0 vss vdda vdda sg13_hv_pmos w=0.5u l=10u          ; weak pull-up
XI0n h0 n0 vss vss sg13_hv_nmos w=1u l=0.45u             ; inverter, small load
XI0p h0 n0 vdda vdda sg13_hv_pmos w=1u l=0.45u           ; inverter
XL1n n1 b1 vss vss sg13_hv_nmos w=2u l=0.45u             ; as XL0n
XL1p n1 vss vdda vdda sg13_hv_pmos w=0.5u l=10u          ; as XL0p
XI1n h1 n1 vss vss sg13_hv_nmos w=1u l=0.45u             ; as XI0n
XI1p h1 n1 vdda vdda sg13_hv_pmos w=1u l=0.45u           ; as XI0p
XL2n n2 b2 vss vss sg13_hv_nmos w=2u l=0.45u             ; as XL0n
XL2p n2 vss vdda vdda sg13_hv_pmos w=0.5u l=10u          ; as XL0p
XI2n h2 n2 vss vss sg13_hv_nmos w=1u l=0.45u             ; as XI0n
XI2p h2 n2 vdda vdda sg13_hv_pmos w=1u l=0.45u           ; as XI0p
XL3n n3 b3 vss vss sg13_hv_nmos w=2u l=0.45u             ; as XL0n
XL3p n3 vss vdda vdda sg13_hv_pmos w=0.5u l=10u          ; as XL0p
XI3n h3 n3 vss vss sg13_hv_nmos w=1u l=0.45u             ; as XI0n
XI3p h3 n3 vdda vdda sg13_hv_pmos w=1u l=0.45u           ; as XI0p
XL4n n4 b4 vss vss sg13_hv_nmos w=2u l=0.45u             ; as XL0n
XL4p n4 vss vdda vdda sg13_hv_pmos w=0.5u l=10u          ; as XL0p
XI4n h4 n4 vss vss sg13_hv_nmos w=1u l=0.45u             ; as XI0n
XI4p h4 n4 vdda vdda sg13_hv_pmos w=1u l=0.45u           ; as XI0p

* STEERING SWITCHES
XS0n c0 h0 pcas vss sg13_hv_nmos w=4u l=0.45u            ; on level at slow, where pcas is low
XS0q c0 n0 pcas c0 sg13_lv_pmos w=2u l=0.13u             ; on level at fast, well tied to c0
XS0p c0 h0 pch vdda sg13_hv_pmos w=1u l=0.45u            ; weak, turns off after the other side is on
XT0n e0 n0 pcas vss sg13_hv_nmos w=4u l=0.45u            ; dump side, as XS0n
XT0q e0 h0 pcas e0 sg13_lv_pmos w=2u l=0.13u             ; as XS0q
XT0p e0 n0 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XS0p
XS1n c1 h1 pcas vss sg13_hv_nmos w=4u l=0.45u            ; as XS0n
XS1q c1 n1 pcas c1 sg13_lv_pmos w=2u l=0.13u             ; as XS0q
XS1p c1 h1 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XS0p
XT1n e1 n1 pcas vss sg13_hv_nmos w=4u l=0.45u            ; as XT0n
XT1q e1 h1 pcas e1 sg13_lv_pmos w=2u l=0.13u             ; as XT0q
XT1p e1 n1 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XT0p
XS2n c2 h2 pcas vss sg13_hv_nmos w=4u l=0.45u            ; as XS0n
XS2q c2 n2 pcas c2 sg13_lv_pmos w=2u l=0.13u             ; as XS0q
XS2p c2 h2 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XS0p
XT2n e2 n2 pcas vss sg13_hv_nmos w=4u l=0.45u            ; as XT0n
XT2q e2 h2 pcas e2 sg13_lv_pmos w=2u l=0.13u             ; as XT0q
XT2p e2 n2 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XT0p
XS3n c3 h3 pcas vss sg13_hv_nmos w=4u l=0.45u            ; as XS0n
XS3q c3 n3 pcas c3 sg13_lv_pmos w=2u l=0.13u             ; as XS0q
XS3p c3 h3 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XS0p
XT3n e3 n3 pcas vss sg13_hv_nmos w=4u l=0.45u            ; as XT0n
XT3q e3 h3 pcas e3 sg13_lv_pmos w=2u l=0.13u             ; as XT0q
XT3p e3 n3 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XT0p
XS4n c4 h4 pcas vss sg13_hv_nmos w=4u l=0.45u            ; as XS0n
XS4q c4 n4 pcas c4 sg13_lv_pmos w=2u l=0.13u             ; as XS0q
XS4p c4 h4 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XS0p
XT4n e4 n4 pcas vss sg13_hv_nmos w=4u l=0.45u            ; as XT0n
XT4q e4 h4 pcas e4 sg13_lv_pmos w=2u l=0.13u             ; as XT0q
XT4p e4 n4 pch vdda sg13_hv_pmos w=1u l=0.45u            ; as XT0p

* BAND DAC, 16 UA CELLS AT 27 C
* Ripple on vdda reaches isum through every junction and resistor body that does not
* follow vdda. The resistor bodies and the cell wells are therefore tied to vdda, pcas is
* held to vdda, and the cascodes, whose drains sit on isum, are small and carry their own
* wells on their sources.
XRo so vdda vdda rppd w=1u l=55.7u m=24                  ; 0.38 mA offset, lowest band near 2.25 GHz at fast, 105 C
XMo do preff so vdda sg13_lv_pmos w=5u l=0.3u m=24       ; short, small gate leakage on the filtered line
XCo isum pcas do do sg13_lv_pmos w=2u l=0.5u m=24        ; small drain on isum, 0.37 V across it at code 31, slow
XR0 s0 vdda vdda rppd w=1u l=55.7u m=4                   ; 4 cells
XM0 d0 preff s0 vdda sg13_lv_pmos w=5u l=0.3u m=4        ; as XMo
XC0 isum c0 d0 d0 sg13_lv_pmos w=2u l=0.5u m=4           ; as XCo
XE0 dump e0 d0 d0 sg13_lv_pmos w=2u l=0.5u m=4           ; steers the cells off to the dump
XR1 s1 vdda vdda rppd w=1u l=55.7u m=8                   ; 8 cells
XM1 d1 preff s1 vdda sg13_lv_pmos w=5u l=0.3u m=8        ; as XMo
XC1 isum c1 d1 d1 sg13_lv_pmos w=2u l=0.5u m=8           ; as XCo
XE1 dump e1 d1 d1 sg13_lv_pmos w=2u l=0.5u m=8           ; steers the cells off to the dump
XR2 s2 vdda vdda rppd w=1u l=55.7u m=16                  ; 16 cells
XM2 d2 preff s2 vdda sg13_lv_pmos w=5u l=0.3u m=16       ; as XMo
XC2 isum c2 d2 d2 sg13_lv_pmos w=2u l=0.5u m=16          ; as XCo
XE2 dump e2 d2 d2 sg13_lv_pmos w=2u l=0.5u m=16          ; steers the cells off to the dump
XR3 s3 vdda vdda rppd w=1u l=55.7u m=32                  ; 32 cells
XM3 d3 preff s3 vdda sg13_lv_pmos w=5u l=0.3u m=32       ; as XMo
XC3 isum c3 d3 d3 sg13_lv_pmos w=2u l=0.5u m=32          ; as XCo
XE3 dump e3 d3 d3 sg13_lv_pmos w=2u l=0.5u m=32          ; steers the cells off to the dump
XR4 s4 vdda vdda rppd w=1u l=55.7u m=64                  ; 64 cells
XM4 d4 preff s4 vdda sg13_lv_pmos w=5u l=0.3u m=64       ; as XMo
XC4 isum c4 d4 d4 sg13_lv_pmos w=2u l=0.5u m=64          ; as XCo
XE4 dump e4 d4 d4 sg13_lv_pmos w=2u l=0.5u m=64          ; steers the cells off to the dump

* QUARTER COPY
XRqo sqo vdda vdda rppd w=1u l=55.7u m=6                 ; a quarter of the offset
XMqo dqo preff sqo vdda sg13_lv_pmos w=5u l=0.3u m=6     ; as XMo
XCqo q pcas dqo dqo sg13_lv_pmos w=2u l=0.5u m=6         ; as XCo
XRq0 sq0 vdda vdda rppd w=1u l=55.7u m=1                 ; a quarter of XR0
XMq0 dq0 preff sq0 vdda sg13_lv_pmos w=5u l=0.3u m=1     ; as XMo
XCq0 q c0 dq0 dq0 sg13_lv_pmos w=2u l=0.5u m=1           ; as XCo
XEq0 dump e0 dq0 dq0 sg13_lv_pmos w=2u l=0.5u m=1        ; steers the cells off to the dump
XRq1 sq1 vdda vdda rppd w=1u l=55.7u m=2                 ; a quarter of XR1
XMq1 dq1 preff sq1 vdda sg13_lv_pmos w=5u l=0.3u m=2     ; as XMo
XCq1 q c1 dq1 dq1 sg13_lv_pmos w=2u l=0.5u m=2           ; as XCo
XEq1 dump e1 dq1 dq1 sg13_lv_pmos w=2u l=0.5u m=2        ; steers the cells off to the dump
XRq2 sq2 vdda vdda rppd w=1u l=55.7u m=4                 ; a quarter of XR2
XMq2 dq2 preff sq2 vdda sg13_lv_pmos w=5u l=0.3u m=4     ; as XMo
XCq2 q c2 dq2 dq2 sg13_lv_pmos w=2u l=0.5u m=4           ; as XCo
XEq2 dump e2 dq2 dq2 sg13_lv_pmos w=2u l=0.5u m=4        ; steers the cells off to the dump
XRq3 sq3 vdda vdda rppd w=1u l=55.7u m=8                 ; a quarter of XR3
XMq3 dq3 preff sq3 vdda sg13_lv_pmos w=5u l=0.3u m=8     ; as XMo
XCq3 q c3 dq3 dq3 sg13_lv_pmos w=2u l=0.5u m=8           ; as XCo
XEq3 dump e3 dq3 dq3 sg13_lv_pmos w=2u l=0.5u m=8        ; steers the cells off to the dump
XRq4 sq4 vdda vdda rppd w=1u l=55.7u m=16                ; a quarter of XR4
XMq4 dq4 preff sq4 vdda sg13_lv_pmos w=5u l=0.3u m=16    ; as XMo
XCq4 q c4 dq4 dq4 sg13_lv_pmos w=2u l=0.5u m=16          ; as XCo
XEq4 dump e4 dq4 dq4 sg13_lv_pmos w=2u l=0.5u m=16       ; steers the cells off to the dump

* DUMP
XRk sk vdda vdda rppd w=1u l=55.7u m=4                   ; 4 cells
XMk dk preff sk vdda sg13_lv_pmos w=5u l=0.3u m=4        ; as the DAC cells
XCk dump pcas dk dk sg13_lv_pmos w=2u l=0.5u m=4         ; 64 uA holds the dump near 0.2 V at code 31
XNd dump dump vss vss sg13_lv_nmos w=140u l=0.5u ng=14   ; 0.45 V at 2 mA, off cascodes see under 1.3 V

* PRE-BIAS SINK
XNqc q iref xq vss sg13_lv_nmos w=2u l=0.5u m=300        ; cascodes share the input diode gate
XNq xq q vss vss sg13_lv_nmos w=0.5u l=8u m=300          ; 0.25 I_dac over 300 units
XNec ipre iref xe vss sg13_lv_nmos w=2u l=0.5u m=10      ; cascode
XNe xe q vss vss sg13_lv_nmos w=0.5u l=8u m=10           ; 10 units, 0.0083 I_dac
Cwi isum vss 100f                                        ; wire
Cwe ipre vss 30f                                         ; wire

.ends idac
