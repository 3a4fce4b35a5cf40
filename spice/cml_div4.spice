.subckt cml_div4 vdda vss inp inn outp outn ibias

* BIAS
Xbias ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1  ; 10 uA unit, long for mirror accuracy
Xref pref ibias vss vss sg13_lv_nmos w=2u l=1u ng=1  ; 10 uA copy for the gate bias
Xpref pref pref vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1  ; 10 uA diode, 0.6 V from vdda
Xpcm vcm pref vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1  ; 10 uA into the gate bias diodes
Xcm vcm vcm vcmlo vcmlo sg13_lv_nmos w=0.4u l=0.13u ng=1  ; switch replica at half its balanced density
Xcmlo vcmlo vcmlo vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; about 0.35 V, stands in for the tail headroom
Cwcm vcm vss 20f  ; wire

* INPUT STAGE
Xin1 ian inp ein vss npn13G2 Nx=1  ; smallest HBT, switches fully on 130 mV of ring swing
Xin2 iap inn ein vss npn13G2 Nx=1  ; as Xin1
Xinl1 vdda iap vss rppd w=1u l=2.6u  ; 0.25 V at 300 uA, low gain keeps the Miller load small
Xinl2 vdda ian vss rppd w=1u l=2.6u  ; as Xinl1
Xint ein ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=30  ; 300 uA, ratio 30

* PRE-DRIVER
Xpr1 ppn iap epr vss npn13G2 Nx=1  ; second gain stage, sharp edges keep the latches from running free
Xpr2 ppp ian epr vss npn13G2 Nx=1  ; as Xpr1
Xprl1 vdda ppp vss rppd w=1u l=2.4u  ; 0.47 V at 600 uA
Xprl2 vdda ppn vss rppd w=1u l=2.4u  ; as Xprl1
Xprt epr ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=60  ; 600 uA, ratio 60

* STAGE 1 CLOCK COUPLING
* The switch gates are coupled through capacitors and biased from the replica,
* because a direct drive at the vdda level leaves no room for the tail when cold.
Xcc1a ppp g1a cap_cmim w=7.3u l=7.3u  ; 80 fF, 9x the switch gate load
Xcc1b ppn g1b cap_cmim w=7.3u l=7.3u  ; as Xcc1a
Xrb1a g1a vcm vss rhigh w=0.5u l=20u  ; 65 kohm, 5 ns with the coupling cap
Xrb1b g1b vcm vss rhigh w=0.5u l=20u  ; as Xrb1a
Cwg1a g1a vss 2f  ; wire
Cwg1b g1b vss 2f  ; wire

* SWITCH WELLS
* The switch gates ride on the replica level and peak near 1.45 V above vss at fast and
* cold. Each switch pair sits in an isolated p-well tied to its tail, so the oxide sees the
* gate to source voltage only. The wells' junctions load the tails.
Cwm1 m1tl vss 10f  ; isolation well junction, estimate
Cws1 s1tl vss 10f  ; as Cwm1
Cwm2 m2tl vss 8f  ; as Cwm1, smaller pair
Cws2 s2tl vss 8f  ; as Cwm2

* STAGE 1 MASTER
Xm1l1 vdda m1p vss rppd w=1u l=3.9u  ; 0.48 V at 400 uA, drives the stage 2 gates
Xm1l2 vdda m1n vss rppd w=1u l=3.9u  ; as Xm1l1
Xm1t1 m1n s1n m1et vss npn13G2 Nx=1  ; 400 uA, below the high-injection knee
Xm1t2 m1p s1p m1et vss npn13G2 Nx=1  ; as Xm1t1
Xm1h1 m1n m1p m1eh vss npn13G2 Nx=1  ; as Xm1t1
Xm1h2 m1p m1n m1eh vss npn13G2 Nx=1  ; as Xm1t1
Xm1st m1et g1a m1tl m1tl sg13_lv_nmos w=4u l=0.13u ng=4  ; steers 400 uA with 0.3 V of gate swing
Xm1sh m1eh g1b m1tl m1tl sg13_lv_nmos w=4u l=0.13u ng=4  ; as Xm1st
Xm1tail m1tl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=40  ; 400 uA, ratio 40

* STAGE 1 SLAVE
Xs1l1 vdda s1p vss rppd w=1u l=3.9u  ; as Xm1l1
Xs1l2 vdda s1n vss rppd w=1u l=3.9u  ; as Xm1l1
Xs1t1 s1n m1p s1et vss npn13G2 Nx=1  ; as Xm1t1
Xs1t2 s1p m1n s1et vss npn13G2 Nx=1  ; as Xm1t1
Xs1h1 s1n s1p s1eh vss npn13G2 Nx=1  ; as Xm1t1
Xs1h2 s1p s1n s1eh vss npn13G2 Nx=1  ; as Xm1t1
Xs1st s1et g1b s1tl s1tl sg13_lv_nmos w=4u l=0.13u ng=4  ; as Xm1st
Xs1sh s1eh g1a s1tl s1tl sg13_lv_nmos w=4u l=0.13u ng=4  ; as Xm1st
Xs1tail s1tl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=40  ; 400 uA, ratio 40

* STAGE 2 CLOCK COUPLING
Xcc2a s1p g2a cap_cmim w=10u l=10u  ; 150 fF, 16x the switch gate load
Xcc2b s1n g2b cap_cmim w=10u l=10u  ; as Xcc2a
Xrb2a g2a vcm vss rhigh w=0.5u l=10u  ; 33 kohm, 5 ns with the coupling cap, so a held state clears quickly
Xrb2b g2b vcm vss rhigh w=0.5u l=10u  ; as Xrb2a
Cwg2a g2a vss 2f  ; wire
Cwg2b g2b vss 2f  ; wire

* STAGE 2 MASTER
Xm2l1 vdda m2p vss rppd w=1u l=5.9u  ; 400 mV at 250 uA, margin at under 1 GHz
Xm2l2 vdda m2n vss rppd w=1u l=5.9u  ; as Xm2l1
Xm2t1 m2n outn m2et vss npn13G2 Nx=1  ; 250 uA
Xm2t2 m2p outp m2et vss npn13G2 Nx=1  ; 250 uA
Xm2h1 m2n m2p m2eh vss npn13G2 Nx=1  ; 250 uA
Xm2h2 m2p m2n m2eh vss npn13G2 Nx=1  ; 250 uA
Xm2st m2et g2a m2tl m2tl sg13_lv_nmos w=3u l=0.13u ng=3  ; steers 250 uA with 0.3 V of gate swing
Xm2sh m2eh g2b m2tl m2tl sg13_lv_nmos w=3u l=0.13u ng=3  ; as Xm2st
Xm2tail m2tl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=25  ; 250 uA, ratio 25

* STAGE 2 SLAVE
Xs2l1 vdda outp vss rppd w=1u l=5.9u  ; as Xm2l1
Xs2l2 vdda outn vss rppd w=1u l=5.9u  ; as Xm2l1
Xs2t1 outn m2p s2et vss npn13G2 Nx=1  ; 250 uA
Xs2t2 outp m2n s2et vss npn13G2 Nx=1  ; 250 uA
Xs2h1 outn outp s2eh vss npn13G2 Nx=1  ; 250 uA
Xs2h2 outp outn s2eh vss npn13G2 Nx=1  ; 250 uA
Xs2st s2et g2b s2tl s2tl sg13_lv_nmos w=3u l=0.13u ng=3  ; as Xm2st
Xs2sh s2eh g2a s2tl s2tl sg13_lv_nmos w=3u l=0.13u ng=3  ; as Xm2st
Xs2tail s2tl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=25  ; 250 uA, ratio 25
Cwoutp outp vss 10f  ; wire
Cwoutn outn vss 10f  ; wire

.ends
