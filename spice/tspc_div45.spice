.subckt tspc_div45 vlv vss in nsel out

* MODE INPUT
Xseln nselb nsel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum size
Xselp nselb nsel vlv vlv sg13_lv_pmos w=0.6u l=0.13u ng=1  $ static, minimum size

* FLIP-FLOP 1, D = NOR(Q2, Q3)
Xf1pa f1p1 q2 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ three in series, twice the unit width
Xf1pb f1p2 q3 f1p1 vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ three in series, twice the unit width
Xf1pc f1a in f1p2 vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ three in series, twice the unit width
Xf1na f1a q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down
Xf1nb f1a q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down
Xf1pp f1b in vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1  $ precharge
Xf1ne f1b f1a f1n1 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf1nc f1n1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf1po q1 f1b vlv vlv sg13_lv_pmos w=1.5u l=0.13u ng=1  $ drives the next inverter
Xf1no q1 in f1n2 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf1nd f1n2 f1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xi1n q1b q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit inverter
Xi1p q1b q1 vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1  $ unit inverter

* FLIP-FLOP 2, D = Q1
Xf2pa f2p1 q1b vlv vlv sg13_lv_pmos w=1.5u l=0.13u ng=1  $ two in series
Xf2pc f2a in f2p1 vlv sg13_lv_pmos w=1.5u l=0.13u ng=1  $ two in series
Xf2na f2a q1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down
Xf2pp f2b in vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1  $ precharge
Xf2ne f2b f2a f2n1 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf2nc f2n1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf2po q2 f2b vlv vlv sg13_lv_pmos w=1.5u l=0.13u ng=1  $ drives flip-flop 1 and the inverter
Xf2no q2 in f2n2 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf2nd f2n2 f2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xi2n q2b q2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1  $ drives flip-flop 3 and the output buffer
Xi2p q2b q2 vlv vlv sg13_lv_pmos w=1.4u l=0.13u ng=1  $ drives flip-flop 3 and the output buffer

* FLIP-FLOP 3, D = Q2 AND nsel
Xf3pa f3p1 q2b vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ three in series, twice the unit width
Xf3pb f3p2 nselb f3p1 vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ three in series, twice the unit width
Xf3pc f3a in f3p2 vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ three in series, twice the unit width
Xf3na f3a q2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down
Xf3nb f3a nselb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ unit pull-down
Xf3pp f3b in vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1  $ precharge
Xf3ne f3b f3a f3n1 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf3nc f3n1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf3po q3 f3b vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1  $ light load, flip-flop 1 only
Xf3no q3 in f3n2 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width
Xf3nd f3n2 f3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ two in series, twice the unit width

* OUTPUT BUFFER
Xbn out q2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ 5 fF wire plus the phase detector input
Xbp out q2b vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1  $ 5 fF wire plus the phase detector input

.ends
