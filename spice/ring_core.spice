.subckt ring_core vdda vss vtail vload o1p o1n o2p o2n o3p o3n o4p o4n

* STAGE 1
xq1a o1n o4n e1 vss npn13G2 Nx=9  ; 0.4 to 1.5 mA, below the fT peak
xq1b o1p o4p e1 vss npn13G2 Nx=9  ; as xq1a
xp1a o1n vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; triode, vload stays above 0.3 V at slow on the top band
xp1b o1p vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; as xp1a
xf1a vdda o1n vss rppd w=1u l=6.9u  ; 2 kohm linear part of the load, keeps the PMOS on down to isum 0.5 mA at fast
xf1b vdda o1p vss rppd w=1u l=6.9u  ; as xf1a
xc1 e1 vcas t1 vss sg13_lv_nmos w=100u l=0.5u ng=10  ; cascode, as e1 follows vdda
xn1 t1 vtail s1 vss sg13_lv_nmos w=400u l=1u ng=40  ; half of xnd, 0.5 isum
xr1 s1 vss vss rppd w=5u l=3.8u  ; 225 ohm, 0.15 V at 0.65 mA
cw1a o1n vss 3f  ; wire
cw1b o1p vss 3f  ; wire

* STAGE 2
xq2a o2n o1p e2 vss npn13G2 Nx=9  ; as xq1a
xq2b o2p o1n e2 vss npn13G2 Nx=9  ; as xq1a
xp2a o2n vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; as xp1a
xp2b o2p vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; as xp1a
xf2a vdda o2n vss rppd w=1u l=6.9u  ; as xf1a
xf2b vdda o2p vss rppd w=1u l=6.9u  ; as xf1a
xc2 e2 vcas t2 vss sg13_lv_nmos w=100u l=0.5u ng=10  ; as xc1
xn2 t2 vtail s2 vss sg13_lv_nmos w=400u l=1u ng=40  ; as xn1
xr2 s2 vss vss rppd w=5u l=3.8u  ; as xr1
cw2a o2n vss 3f  ; wire
cw2b o2p vss 3f  ; wire

* STAGE 3
xq3a o3n o2p e3 vss npn13G2 Nx=9  ; as xq1a
xq3b o3p o2n e3 vss npn13G2 Nx=9  ; as xq1a
xp3a o3n vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; as xp1a
xp3b o3p vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; as xp1a
xf3a vdda o3n vss rppd w=1u l=6.9u  ; as xf1a
xf3b vdda o3p vss rppd w=1u l=6.9u  ; as xf1a
xc3 e3 vcas t3 vss sg13_lv_nmos w=100u l=0.5u ng=10  ; as xc1
xn3 t3 vtail s3 vss sg13_lv_nmos w=400u l=1u ng=40  ; as xn1
xr3 s3 vss vss rppd w=5u l=3.8u  ; as xr1
cw3a o3n vss 3f  ; wire
cw3b o3p vss 3f  ; wire

* STAGE 4
xq4a o4n o3p e4 vss npn13G2 Nx=9  ; as xq1a
xq4b o4p o3n e4 vss npn13G2 Nx=9  ; as xq1a
xp4a o4n vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; as xp1a
xp4b o4p vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; as xp1a
xf4a vdda o4n vss rppd w=1u l=6.9u  ; as xf1a
xf4b vdda o4p vss rppd w=1u l=6.9u  ; as xf1a
xc4 e4 vcas t4 vss sg13_lv_nmos w=100u l=0.5u ng=10  ; as xc1
xn4 t4 vtail s4 vss sg13_lv_nmos w=400u l=1u ng=40  ; as xn1
xr4 s4 vss vss rppd w=5u l=3.8u  ; as xr1
cw4a o4n vss 3f  ; wire
cw4b o4p vss 3f  ; wire

* CASCODE BIAS
* The cascode gate sits one Vgs above a drop equal to the tail degeneration, so the
* tails keep 0.1 to 0.2 V across them over the whole band range.
xbn bp vtail bs vss sg13_lv_nmos w=10u l=1u ng=1  ; isum/80
xbr bs vss vss rppd w=1u l=32u  ; 80 times xrd
xbp bp bp vdda vdda sg13_hv_pmos w=20u l=2u ng=2  ; long, low output conductance
xbm vcas bp vdda vdda sg13_hv_pmos w=20u l=2u ng=2  ; as xbp
xbd vcas vcas bd vss sg13_lv_nmos w=0.7u l=0.5u ng=1  ; 3.6 times the cascode density, splits the room under e1 at slow and -40 C
xbdr bd vss vss rppd w=1u l=32u  ; same drop as a tail degeneration
cwcas vcas vss 50f  ; wire

* DUMMY LOADS
xd2a o2n vss cap_cmim w=2.12u l=2.12u  ; 7 fF, equal to a pre-driver input
xd2b o2p vss cap_cmim w=2.12u l=2.12u  ; as xd2a
xd4a o4n vss cap_cmim w=2.12u l=2.12u  ; as xd2a
xd4b o4p vss cap_cmim w=2.12u l=2.12u  ; as xd2a

.ends ring_core
