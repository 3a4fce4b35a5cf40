.subckt ring_core vdda vss vtail vload o1p o1n o2p o2n o3p o3n o4p o4n

* STAGE 1
xq1a o1n o4n e1 vss npn13G2 Nx=1  ; 80 to 235 uA, well below the fT peak
xq1b o1p o4p e1 vss npn13G2 Nx=1  ; as xq1a
xp1a o1n vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; triode, vload 0.41 V at slow, 530 uA
xp1b o1p vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; as xp1a
xn1 e1 vtail s1 vss sg13_lv_nmos w=64u l=1u ng=8  ; 0.44 isum, 131 uA at isum 300 uA
xr1 s1 vss vss rppd w=1u l=6.8u  ; 250 mV at 0.44 isum, as xrd

* STAGE 2
xq2a o2n o1p e2 vss npn13G2 Nx=1  ; as xq1a
xq2b o2p o1n e2 vss npn13G2 Nx=1  ; as xq1a
xp2a o2n vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; as xp1a
xp2b o2p vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; as xp1a
xn2 e2 vtail s2 vss sg13_lv_nmos w=64u l=1u ng=8  ; as xn1
xr2 s2 vss vss rppd w=1u l=6.8u  ; as xr1

* STAGE 3
xq3a o3n o2p e3 vss npn13G2 Nx=1  ; as xq1a
xq3b o3p o2n e3 vss npn13G2 Nx=1  ; as xq1a
xp3a o3n vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; as xp1a
xp3b o3p vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; as xp1a
xn3 e3 vtail s3 vss sg13_lv_nmos w=64u l=1u ng=8  ; as xn1
xr3 s3 vss vss rppd w=1u l=6.8u  ; as xr1

* STAGE 4
xq4a o4n o3p e4 vss npn13G2 Nx=1  ; as xq1a
xq4b o4p o3n e4 vss npn13G2 Nx=1  ; as xq1a
xp4a o4n vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; as xp1a
xp4b o4p vload vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2  ; as xp1a
xn4 e4 vtail s4 vss sg13_lv_nmos w=64u l=1u ng=8  ; as xn1
xr4 s4 vss vss rppd w=1u l=6.8u  ; as xr1

* DUMMY LOADS
xd2p o2p vss cap_cmim w=2.53u l=2.53u  ; 10 fF, equal to a pre-driver input
xd2n o2n vss cap_cmim w=2.53u l=2.53u  ; as xd2p
xd4p o4p vss cap_cmim w=2.53u l=2.53u  ; as xd2p
xd4n o4n vss cap_cmim w=2.53u l=2.53u  ; as xd2p

* WIRING
cw1p o1p vss 3f  ; wire
cw1n o1n vss 3f  ; wire
cw2p o2p vss 3f  ; wire
cw2n o2n vss 3f  ; wire
cw3p o3p vss 3f  ; wire
cw3n o3n vss 3f  ; wire
cw4p o4p vss 3f  ; wire
cw4n o4n vss 3f  ; wire

.ends ring_core
