.subckt ring_bias vdda vss isum vtail vload icpi icpp settle

* SUMMING DIODE
xnd isum isum sd vss sg13_lv_nmos w=800u l=1u ng=80  ; wide, so isum stays under 0.8 V on the top band at slow
xrd sd vss vss rppd w=10u l=3.76u  ; 112 ohm, 0.15 V at 1.3 mA for noise and 0.3 V on the top band
cwisum isum vss 10f  ; wire
cwtail vtail vss 40f  ; wire
xrf isum vtail vss rppd w=5u l=1u  ; 70 ohm, keeps the tail gate pole far above the loop bandwidth

* SWING REFERENCE
xqr vdda vdda vbe vss npn13G2 Nx=1  ; one Vbe below vdda, Nx=1 at isum/40
* The thick-oxide cascodes on vdda hold the thin-oxide copies' drains a threshold under
* vdda, since at power-up isum is still low when vdda and vcp are up.
xkr vbe vdda kr vss sg13_hv_nmos w=10u l=0.45u ng=2  ; cascode, near triode at the Vbe level
xnr kr vtail sr vss sg13_lv_nmos w=21.1u l=1u ng=2  ; isum/40, wider than 1/40 of xnd for the lower Vds behind xkr
xrr sr vss vss rppd w=1u l=15.8u  ; 40 times xrd
xr1 vdda vtap vss rhigh w=0.5u l=33.5u  ; 0.55 of the Vbe, 410 mV
xr2 vtap vbe vss rhigh w=0.5u l=27.5u  ; rest of the divider, 5 uA
xrfl vtap vref vss rhigh w=0.5u l=880u  ; 2.6 Mohm
xcfl vref vdda cap_cmim w=82u l=82u  ; 10 pF to vdda, 6 kHz with xrfl

* SETTLE BYPASS
* The reference filter's time constant (26 us) exceeds the start-up wait, so xsw shorts
* xrfl while settle is high.
xls setn settle vss vss sg13_hv_nmos w=2u l=0.45u  ; 1.2 V input overpowers xlp
xlp setn vss vdda vdda sg13_hv_pmos w=0.5u l=10u  ; weak pull-up, under 1 uA while settle is high
xsw vtap setn vref vdda sg13_hv_pmos w=2u l=0.45u  ; a few kohm, settles xcfl in well under 1 us

* REPLICA
* One ring stage's load and tail, with its pair fully switched.
xpl rep vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; same as a ring load
xfl vdda rep vss rppd w=1u l=6.9u  ; same as a ring load resistor
xql rep vdda el vss npn13G2 Nx=9  ; fully on, as a switched ring pair
xcr el vcas ct vss sg13_lv_nmos w=100u l=0.5u ng=10  ; as a ring cascode
xnl ct vtail sl vss sg13_lv_nmos w=400u l=1u ng=40  ; as a ring tail, 0.5 isum
xrl sl vss vss rppd w=5u l=3.8u  ; 225 ohm, as a ring tail

* CASCODE BIAS
xbn bp vtail bs vss sg13_lv_nmos w=10u l=1u ng=1  ; isum/80, as in the ring core
xbr bs vss vss rppd w=1u l=32u  ; 80 times xrd
xbp bp bp vdda vdda sg13_hv_pmos w=20u l=2u ng=2  ; long, low output conductance
xbm vcas bp vdda vdda sg13_hv_pmos w=20u l=2u ng=2  ; as xbp
xbd vcas vcas bd vss sg13_lv_nmos w=0.7u l=0.5u ng=1  ; as in the ring core
xbdr bd vss vss rppd w=1u l=32u  ; same drop as a tail degeneration

* AMPLIFIER
* The thick-oxide pair takes inputs near vdda - 0.4 V.
xna1 da vref ea vss sg13_hv_nmos w=400u l=0.5u ng=40  ; 0.26 mA each at 1.3 mA, small gate on rep keeps its pole high
xna2 db rep ea vss sg13_hv_nmos w=400u l=0.5u ng=40  ; as xna1
xnat ea vtail sa vss sg13_lv_nmos w=320u l=1u ng=32  ; 0.4 isum
xrat sa vss vss rppd w=2u l=1.76u  ; 280 ohm, same drop as xrd
xpa da da vdda vdda sg13_lv_pmos w=50u l=1u ng=10  ; thin oxide, low drop keeps the pair in saturation
xpb db db vdda vdda sg13_lv_pmos w=50u l=1u ng=10  ; as xpa
xpc kc db vdda vdda sg13_lv_pmos w=12.5u l=1u ng=5  ; quarter mirror sets the loop bandwidth
xkc vload vss kc vdda sg13_hv_pmos w=20u l=0.45u ng=5  ; holds kc near 1.1 V, so xpc sees under 0.7 V
xpd kd da vdda vdda sg13_lv_pmos w=12.5u l=1u ng=5  ; as xpc
xkd dm vss kd vdda sg13_hv_pmos w=20u l=0.45u ng=5  ; as xkc
xnm dm dm vss vss sg13_hv_nmos w=100u l=4u ng=5  ; long, the output conductance sets the supply rejection
xno vload dm vss vss sg13_hv_nmos w=100u l=4u ng=5  ; as xnm
xcc vdda vz cap_cmim w=45u l=45u  ; 3 pF dominant pole
xrz vz vload vss rppd w=2u l=3.1u  ; 470 ohm, zero near the crossover at the top band, 65 degrees or more

* PUMP BIAS
* The pumps follow the tail current, so the loop gain K_ICO Icp / N stays a multiple of fref.
xkci icpi vdda kci vss sg13_hv_nmos w=4u l=0.45u ng=1  ; cascode as xkr
xnci kci isum sci vss sg13_lv_nmos w=7.28u l=1u ng=1  ; 0.0090 isum at 3.125 GHz, the first ring's 10.9 uA there, widened as xnr
xrci sci vss vss rppd w=1u l=46.7u  ; same drop as xrd
xkcp icpp vdda kcp vss sg13_hv_nmos w=4u l=0.45u ng=1  ; as xkci
xncp kcp isum scp vss sg13_lv_nmos w=4.56u l=1u ng=1  ; 0.0053 isum at 3.125 GHz, the first ring's 6.5 uA there, widened as xnr
xrcp scp vss vss rppd w=1u l=75.1u  ; same drop as xrd
cwci icpi vss 30f  ; wire
cwcp icpp vss 30f  ; wire

.ends ring_bias
