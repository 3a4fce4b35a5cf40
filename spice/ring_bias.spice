.subckt ring_bias vdda vss isum vtail vload icpi icpp settle

* SUMMING DIODE
xnd isum isum sd vss sg13_lv_nmos w=160u l=1u ng=16  ; wide, so isum stays near 1.0 V at 530 uA, slow
xrd sd vss vss rppd w=1u l=3.6u  ; 1 kohm, 0.3 V at 300 uA for noise
cwisum isum vss 10f  ; wire
cwtail vtail vss 20f  ; wire
xrf isum vtail vss rppd w=1u l=1u  ; 280 ohm, keeps the tail gate pole far above the loop bandwidth

* SWING REFERENCE
xqr vdda vdda vbe vss npn13G2 Nx=1  ; one Vbe below vdda, Nx=1 at isum/8
xnr vbe vtail sr vss sg13_lv_nmos w=20u l=1u ng=2  ; isum/8, 1/8 of xnd
xrr sr vss vss rppd w=1u l=28.8u  ; 8 times xrd
xr1 vdda vtap vss rhigh w=0.5u l=24u  ; 0.39 of the Vbe, 300 mV
xr2 vtap vbe vss rhigh w=0.5u l=37u  ; rest of the divider, 5 uA
xrfl vtap vref vss rhigh w=0.5u l=880u  ; 2.6 Mohm
xcfl vref vdda cap_cmim w=82u l=82u  ; 10 pF to vdda, 6 kHz with xrfl

* SETTLE BYPASS
* The reference filter's time constant (26 us) exceeds the start-up wait, so xsw shorts
* xrfl while settle is high.
xls setn settle vss vss sg13_hv_nmos w=2u l=0.45u  ; 1.2 V input overpowers xlp
xlp setn vss vdda vdda sg13_hv_pmos w=0.5u l=10u  ; weak pull-up, under 1 uA while settle is high
xsw vtap setn vref vdda sg13_hv_pmos w=2u l=0.45u  ; a few kohm, settles xcfl in well under 1 us

* REPLICA
* Three ring stages' worth of load and tail. The replica tail carries 1.5 isum at 0.3 V
* of degeneration, 135 uA V.
xpl1 rep vload vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2  ; same as a ring load
xpl2 rep vload vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2  ; as xpl1
xpl3 rep vload vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2  ; as xpl1
xfl1 vdda rep vss rppd w=1u l=22u  ; same as a ring load resistor
xfl2 vdda rep vss rppd w=1u l=22u  ; as xfl1
xfl3 vdda rep vss rppd w=1u l=22u  ; as xfl1
xql rep vdda el vss npn13G2 Nx=3  ; fully on, as a switched ring pair at three times the current
xcr el vcas ct vss sg13_lv_nmos w=60u l=0.5u ng=6  ; three ring cascodes
xnl ct vtail sl vss sg13_lv_nmos w=240u l=1u ng=24  ; three ring tails, 1.5 isum
xrl sl vss vss rppd w=1.5u l=3.6u  ; 670 ohm, 0.3 V at 450 uA

* CASCODE BIAS
xbn bp vtail bs vss sg13_lv_nmos w=10u l=1u ng=1  ; isum/16, as in the ring core
xbr bs vss vss rppd w=1u l=57.6u  ; 16 times xrd
xbp bp bp vdda vdda sg13_hv_pmos w=20u l=2u ng=2  ; long, low output conductance
xbm vcas bp vdda vdda sg13_hv_pmos w=20u l=2u ng=2  ; as xbp
xbd vcas vcas bd vss sg13_lv_nmos w=1u l=0.5u ng=1  ; 2.5 times the cascode density
xbdr bd vss vss rppd w=1u l=57.6u  ; same drop as a tail degeneration

* AMPLIFIER
* The thick-oxide pair takes inputs near vdda - 0.3 V.
xna1 da vref ea vss sg13_hv_nmos w=200u l=0.5u ng=20  ; 60 uA each at 300 uA, near weak inversion
xna2 db rep ea vss sg13_hv_nmos w=200u l=0.5u ng=20  ; as xna1
xnat ea vtail sa vss sg13_lv_nmos w=64u l=1u ng=6  ; 0.4 isum
xrat sa vss vss rppd w=1u l=9u  ; 0.3 V, as xrd
xpa da da vdda vdda sg13_lv_pmos w=10u l=1u ng=2  ; thin oxide, low drop keeps the pair in saturation
xpb db db vdda vdda sg13_lv_pmos w=10u l=1u ng=2  ; as xpa
xpc kc db vdda vdda sg13_lv_pmos w=2.5u l=1u ng=1  ; quarter mirror sets the loop bandwidth
xkc vload vss kc vdda sg13_hv_pmos w=4u l=0.45u ng=1  ; holds kc near 1.1 V, so xpc sees under 0.7 V
xpd kd da vdda vdda sg13_lv_pmos w=2.5u l=1u ng=1  ; as xpc
xkd dm vss kd vdda sg13_hv_pmos w=4u l=0.45u ng=1  ; as xkc
xnm dm dm vss vss sg13_hv_nmos w=20u l=4u ng=1  ; long, the output conductance sets the supply rejection
xno vload dm vss vss sg13_hv_nmos w=20u l=4u ng=1  ; as xnm
xcc vdda vload cap_cmim w=8u l=8u  ; 0.1 pF dominant pole, loop settles within about 40 ns

* PUMP BIAS
* The pumps follow the tail current, so the loop gain K_ICO Icp / N stays a multiple of fref.
xnci icpi isum sci vss sg13_lv_nmos w=6.86u l=1u ng=1  ; 0.047 isum into the pump diode, a_i over K isum / f
xrci sci vss vss rppd w=1u l=84u  ; 0.3 V, as xrd
xncp icpp isum scp vss sg13_lv_nmos w=4.23u l=1u ng=1  ; 0.028 isum, a_p over K isum / f
xrcp scp vss vss rppd w=1u l=136u  ; 0.3 V, as xrd
cwci icpi vss 30f  ; wire
cwcp icpp vss 30f  ; wire

.ends ring_bias
