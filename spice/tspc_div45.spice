.subckt tspc_div45 vlv vss in nsel out

* MODE INPUT
Xseln nselb nsel vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ static, holds nselb against the coupling of Xd3na, Xd3nb
Xselp nselb nsel vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ as Xseln

* CLOCK
* Every node is driven at every phase, so no clock edge can push a node past a rail.
Xcbn cb in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ twelve pass-gate halves and Xckn, Xckp
Xcbp cb in vlv vlv sg13_lv_pmos w=3u l=0.13u ng=1  $ twelve pass-gate halves and Xckn, Xckp
Xckn ck cb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ twelve pass-gate halves
Xckp ck cb vlv vlv sg13_lv_pmos w=3u l=0.13u ng=1  $ twelve pass-gate halves

* FLIP-FLOP 1 INPUT, NOR(Q2, Q3)
Xd1pa d1p q2 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ two in series, twice the unit width
Xd1pb d1 q3 d1p vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ two in series, twice the unit width
Xd1na d1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down
Xd1nb d1 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down

* FLIP-FLOP 1, D = NOR(Q2, Q3)
Xf1tmn d1 cb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master open while the clock is low
Xf1tmp d1 ck m1 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master open while the clock is low
Xf1imn m1b m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ twice the unit, its gate holds the stored node within the rails
Xf1imp m1b m1 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ as the NMOS
Xf1kmn m1k m1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf1kmp m1k m1b vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1
Xf1hmn m1k ck m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master hold
Xf1hmp m1k cb m1 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master hold
Xf1tsn m1b ck s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave open while the clock is high
Xf1tsp m1b cb s1 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave open while the clock is high
Xf1isn q1 s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ twice the unit, its gate holds the stored node within the rails
Xf1isp q1 s1 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ as the NMOS
Xf1ksn s1k q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf1ksp s1k q1 vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1
Xf1hsn s1k cb s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave hold
Xf1hsp s1k ck s1 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave hold

* FLIP-FLOP 2, D = Q1
Xf2tmn q1 cb m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master open while the clock is low
Xf2tmp q1 ck m2 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master open while the clock is low
Xf2imn m2b m2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ twice the unit, its gate holds the stored node within the rails
Xf2imp m2b m2 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ as the NMOS
Xf2kmn m2k m2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf2kmp m2k m2b vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1
Xf2hmn m2k ck m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master hold
Xf2hmp m2k cb m2 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master hold
Xf2tsn m2b ck s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave open while the clock is high
Xf2tsp m2b cb s2 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave open while the clock is high
Xf2isn q2 s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ twice the unit, its gate holds the stored node within the rails
Xf2isp q2 s2 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ as the NMOS
Xf2ksn s2k q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf2ksp s2k q2 vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1
Xf2hsn s2k cb s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave hold
Xf2hsp s2k ck s2 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave hold

* Q2 COMPLEMENT
Xi2n q2b q2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1  $ drives flip-flop 3 and the output buffer
Xi2p q2b q2 vlv vlv sg13_lv_pmos w=1.4u l=0.13u ng=1  $ drives flip-flop 3 and the output buffer

* FLIP-FLOP 3 INPUT, Q2 AND nsel
Xd3pa d3p q2b vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ two in series, twice the unit width
Xd3pb d3 nselb d3p vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ two in series, twice the unit width
Xd3na d3 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down
Xd3nb d3 nselb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down

* FLIP-FLOP 3, D = Q2 AND nsel
Xf3tmn d3 cb m3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master open while the clock is low
Xf3tmp d3 ck m3 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master open while the clock is low
Xf3imn m3b m3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ twice the unit, its gate holds the stored node within the rails
Xf3imp m3b m3 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ as the NMOS
Xf3kmn m3k m3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf3kmp m3k m3b vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1
Xf3hmn m3k ck m3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master hold
Xf3hmp m3k cb m3 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master hold
Xf3tsn m3b ck s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave open while the clock is high
Xf3tsp m3b cb s3 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave open while the clock is high
Xf3isn q3 s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ twice the unit, its gate holds the stored node within the rails
Xf3isp q3 s3 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ as the NMOS
Xf3ksn s3k q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xf3ksp s3k q3 vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1
Xf3hsn s3k cb s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ slave hold
Xf3hsp s3k ck s3 vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave hold

* OUTPUT BUFFER
Xbn out q2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ 5 fF wire plus the phase detector input
Xbp out q2b vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ 5 fF wire plus the phase detector input

.ends
