.subckt cml_div4 vdda vss inp inn outp outn ibias

* BIAS
Xbias ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1  $ 10 uA unit, long for mirror accuracy
Xref pref ibias vss vss sg13_lv_nmos w=2u l=1u ng=1  $ 10 uA copy for the gate bias
Xpref pref pref vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1  $ 10 uA diode, 0.6 V from vdda
Xpcm vcm pref vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1  $ 10 uA into the gate bias diodes
Xcm vcm vcm vcmlo vss sg13_lv_nmos w=0.4u l=0.13u ng=1  $ switch replica at half its balanced density
Xcmlo vcmlo vcmlo vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ about 0.35 V, stands in for the tail headroom
Cwcm vcm vss 20f  $ wire

* PRE-DRIVER
Xpr1 ppn inp epr1 vss npn13G2 Nx=1  $ smallest HBT keeps the ring load under 10 fF
Xpr2 ppp inn epr2 vss npn13G2 Nx=1  $ smallest HBT keeps the ring load under 10 fF
Xpre1 epr1 epr vss rppd w=1u l=0.5u  $ 190 ohm cuts the Miller gain, costs 65 mV of the input
Xpre2 epr2 epr vss rppd w=1u l=0.5u  $ 190 ohm cuts the Miller gain, costs 65 mV of the input
Xprl1 vdda ppp vss rppd w=1u l=2.4u  $ 0.45 V at 680 uA
Xprl2 vdda ppn vss rppd w=1u l=2.4u  $ 0.45 V at 680 uA
Xprt epr ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=60  $ 600 uA, ratio 60

* STAGE 1 CLOCK COUPLING
* The switch gates are coupled through capacitors and biased from the replica,
* because a direct drive at the vdda level leaves no room for the tail when cold.
Xcc1a ppp g1a cap_cmim w=5.2u l=5.2u  $ 40 fF, 5x the switch gate load
Xcc1b ppn g1b cap_cmim w=5.2u l=5.2u  $ 40 fF, 5x the switch gate load
Xrb1a g1a vcm vss rhigh w=0.5u l=20u  $ 65 kOhm, 2.6 ns with the coupling cap
Xrb1b g1b vcm vss rhigh w=0.5u l=20u  $ 65 kOhm, 2.6 ns with the coupling cap

* STAGE 1 MASTER
Xm1l1 vdda m1p vss rppd w=1u l=2.7u  $ 300 mV at 400 uA
Xm1l2 vdda m1n vss rppd w=1u l=2.7u  $ 300 mV at 400 uA
Xm1t1 m1n s1n m1et vss npn13G2 Nx=1  $ 400 uA, below the high-injection knee
Xm1t2 m1p s1p m1et vss npn13G2 Nx=1  $ 400 uA, below the high-injection knee
Xm1h1 m1n m1p m1eh vss npn13G2 Nx=1  $ 400 uA, below the high-injection knee
Xm1h2 m1p m1n m1eh vss npn13G2 Nx=1  $ 400 uA, below the high-injection knee
Xm1st m1et g1a m1tl vss sg13_lv_nmos w=4u l=0.13u ng=4  $ steers 400 uA with 0.3 V gate swing
Xm1sh m1eh g1b m1tl vss sg13_lv_nmos w=4u l=0.13u ng=4  $ steers 400 uA with 0.3 V gate swing
Xm1tail m1tl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=40  $ 400 uA, ratio 40

* STAGE 1 SLAVE
Xs1l1 vdda s1p vss rppd w=1u l=2.7u  $ 300 mV at 400 uA
Xs1l2 vdda s1n vss rppd w=1u l=2.7u  $ 300 mV at 400 uA
Xs1t1 s1n m1p s1et vss npn13G2 Nx=1  $ 400 uA, below the high-injection knee
Xs1t2 s1p m1n s1et vss npn13G2 Nx=1  $ 400 uA, below the high-injection knee
Xs1h1 s1n s1p s1eh vss npn13G2 Nx=1  $ 400 uA, below the high-injection knee
Xs1h2 s1p s1n s1eh vss npn13G2 Nx=1  $ 400 uA, below the high-injection knee
Xs1st s1et g1b s1tl vss sg13_lv_nmos w=4u l=0.13u ng=4  $ steers 400 uA with 0.3 V gate swing
Xs1sh s1eh g1a s1tl vss sg13_lv_nmos w=4u l=0.13u ng=4  $ steers 400 uA with 0.3 V gate swing
Xs1tail s1tl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=40  $ 400 uA, ratio 40

* STAGE 2 CLOCK COUPLING
Xcc2a s1p g2a cap_cmim w=6.4u l=6.4u  $ 60 fF, 8x the switch gate load, full steering
Xcc2b s1n g2b cap_cmim w=6.4u l=6.4u  $ 60 fF, 8x the switch gate load, full steering
Xrb2a g2a vcm vss rhigh w=0.5u l=20u  $ 65 kOhm, 4 ns with the coupling cap
Xrb2b g2b vcm vss rhigh w=0.5u l=20u  $ 65 kOhm, 4 ns with the coupling cap

* STAGE 2 MASTER
Xm2l1 vdda m2p vss rppd w=1u l=5.9u  $ 400 mV at 250 uA, margin at under 1 GHz
Xm2l2 vdda m2n vss rppd w=1u l=5.9u  $ 400 mV at 250 uA, margin at under 1 GHz
Xm2t1 m2n outn m2et vss npn13G2 Nx=1  $ 250 uA
Xm2t2 m2p outp m2et vss npn13G2 Nx=1  $ 250 uA
Xm2h1 m2n m2p m2eh vss npn13G2 Nx=1  $ 250 uA
Xm2h2 m2p m2n m2eh vss npn13G2 Nx=1  $ 250 uA
Xm2st m2et g2a m2tl vss sg13_lv_nmos w=3u l=0.13u ng=3  $ steers 250 uA with 0.3 V gate swing
Xm2sh m2eh g2b m2tl vss sg13_lv_nmos w=3u l=0.13u ng=3  $ steers 250 uA with 0.3 V gate swing
Xm2tail m2tl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=25  $ 250 uA, ratio 25

* STAGE 2 SLAVE
Xs2l1 vdda outp vss rppd w=1u l=5.9u  $ 400 mV at 250 uA, margin at under 1 GHz
Xs2l2 vdda outn vss rppd w=1u l=5.9u  $ 400 mV at 250 uA, margin at under 1 GHz
Xs2t1 outn m2p s2et vss npn13G2 Nx=1  $ 250 uA
Xs2t2 outp m2n s2et vss npn13G2 Nx=1  $ 250 uA
Xs2h1 outn outp s2eh vss npn13G2 Nx=1  $ 250 uA
Xs2h2 outp outn s2eh vss npn13G2 Nx=1  $ 250 uA
Xs2st s2et g2b s2tl vss sg13_lv_nmos w=3u l=0.13u ng=3  $ steers 250 uA with 0.3 V gate swing
Xs2sh s2eh g2a s2tl vss sg13_lv_nmos w=3u l=0.13u ng=3  $ steers 250 uA with 0.3 V gate swing
Xs2tail s2tl ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=25  $ 250 uA, ratio 25
Cwoutp outp vss 10f  $ wire
Cwoutn outn vss 10f  $ wire

.ends
