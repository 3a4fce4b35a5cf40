.subckt ring_bias vdda vss isum vtail vload icpi icpp

* SUMMING DIODE
xnd isum isum sd vss sg13_lv_nmos w=160u l=1u ng=16  ; wide, so isum stays below 1.0 V at 530 uA, slow
xrd sd vss vss rppd w=1u l=3u  ; 250 mV at 300 uA for noise
cwisum isum vss 10f  ; wire
cwtail vtail vss 20f  ; wire
xrf isum vtail vss rppd w=1u l=4u  ; 1 kohm, filters tail kickback with the tail gates

* SWING REFERENCE
xqr vdda vdda vbe vss npn13G2 Nx=1  ; one Vbe below vdda, Nx=1 at isum/8
xnr vbe vtail sr vss sg13_lv_nmos w=20u l=1u ng=2  ; isum/8, 1/8 of xnd
xrr sr vss vss rppd w=1u l=24u  ; 8 times xrd, isum/8
xr1 vdda vref vss rhigh w=0.5u l=24u  ; 0.39 of the Vbe, 300 mV
xr2 vref vbe vss rhigh w=0.5u l=37u  ; rest of the divider, 5 uA
xcr vdda vref cap_cmim w=20u l=20u  ; holds vref against kickback from the pair, 40 kohm source

* REPLICA
xpl rep vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; same as a ring load
xql rep vdda el vss npn13G2 Nx=1  ; fully on, as a switched ring pair
xnl el vtail sl vss sg13_lv_nmos w=64u l=1u ng=8  ; as a ring tail, 0.44 isum
xrl sl vss vss rppd w=1u l=6.8u  ; same as a ring tail

* AMPLIFIER
xna1 da vref ea vss sg13_lv_nmos w=10u l=0.5u ng=1  ; 0.2 V of headroom to the diodes
xna2 db rep ea vss sg13_lv_nmos w=10u l=0.5u ng=1  ; as xna1
xnat ea vtail sa vss sg13_lv_nmos w=20u l=1u ng=2  ; isum/8, 1/8 of xnd
xrat sa vss vss rppd w=1u l=24u  ; 8 times xrd, isum/8
xpa da da vdda vdda sg13_lv_pmos w=20u l=1u ng=2  ; thin oxide, low drop keeps the pair in saturation
xpb db db vdda vdda sg13_lv_pmos w=20u l=1u ng=2  ; as xpa
xpc vload db vdda vdda sg13_lv_pmos w=5u l=1u ng=1  ; at most 1.2 V across, vload stays above 0.41 V
xpd dm da vdda vdda sg13_lv_pmos w=5u l=1u ng=1  ; quarter mirror sets the loop bandwidth
xnm dm dm vss vss sg13_lv_nmos w=1u l=3u ng=1  ; weak, lifts dm to hold xpd near 1.3 V
xno vload dm vss vss sg13_lv_nmos w=1u l=3u ng=1  ; as xnm
xcc vdda vload cap_cmim w=40u l=40u  ; dominant pole, ties the load gates to vdda above the loop bandwidth

* PUMP BIAS
* The pumps follow the tail current, so the loop gain K_ICO Icp / N stays a multiple of fref.
xnci icpi isum sci vss sg13_lv_nmos w=7u l=1u ng=1  ; about isum/23
xrci sci vss vss rppd w=1u l=69u  ; 23 times xrd
xncp icpp isum scp vss sg13_lv_nmos w=4u l=1u ng=1  ; about isum/40
xrcp scp vss vss rppd w=1u l=120u  ; 40 times xrd
cwci icpi vss 30f  ; wire
cwcp icpp vss 30f  ; wire

.ends ring_bias
