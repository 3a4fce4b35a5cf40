.subckt cml2cmos vdda vlv vss inp inn out ibias

* BIAS
Xbias ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1  $ 10 uA unit, long for mirror accuracy
Xtail tail ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=10  $ 100 uA, ratio 10

* INPUT PAIR
Xq1 ca inp tail vss npn13G2 Nx=1  $ switches 100 uA fully with 0.3 V swing
Xq2 cb inn tail vss npn13G2 Nx=1  $ switches 100 uA fully with 0.3 V swing

* LEVEL SHIFT MIRRORS
* Wide diodes keep the collectors within about 0.5 V of vdda, so the pair stays out of saturation.
Xpa ca ca vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4  $ 100 uA near threshold
Xpb cb cb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4  $ 100 uA near threshold
Xpma ka ca vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4  $ 1:1 copy
Xpmb kb cb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4  $ 1:1 copy
* The copy on the side that the pair has turned off carries no current, so its drain
* would fall to the NMOS diode's leakage level with vdda across its channel. Thick-oxide
* cascodes with grounded gates hold the copies' drains a threshold above vss.
Xkma na vss ka vdda sg13_hv_pmos w=8u l=0.45u ng=4  $ cascode, wide so 100 uA leaves the copy saturated
Xkmb nb vss kb vdda sg13_hv_pmos w=8u l=0.45u ng=4  $ as Xkma
Xna na na vss vss sg13_lv_nmos w=2u l=0.25u ng=1  $ 100 uA, 0.6 V keeps the copies under 1.3 V
Xnb nb nb vss vss sg13_lv_nmos w=2u l=0.25u ng=1  $ 100 uA, 0.6 V keeps the copies under 1.3 V

* VLV OUTPUT NODE
Xnma up na vss vss sg13_lv_nmos w=2u l=0.25u ng=1  $ 1:1 copy of the inp side
Xnmb swing nb vss vss sg13_lv_nmos w=2u l=0.25u ng=1  $ 1:1 copy of the inn side, pulls down
Xpup up up vlv vlv sg13_lv_pmos w=4u l=0.13u ng=2  $ 100 uA diode on vlv
Xpout swing up vlv vlv sg13_lv_pmos w=5u l=0.13u ng=2  $ 1.25:1 copy makes up for the extra mirror on the rising edge

* OUTPUT BUFFER
Xn1 mid swing vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ light load on the current-mode node
Xp1 mid swing vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1  $ light load on the current-mode node
Xn2 out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ drives the divider clock, about 20 fF
Xp2 out mid vlv vlv sg13_lv_pmos w=3u l=0.13u ng=1  $ drives the divider clock, about 20 fF
Cwout out vss 5f  $ wire

.ends
