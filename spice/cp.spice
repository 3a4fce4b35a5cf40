.subckt cp vcp vss up upb dn dnb ibias out en

* ENABLE SHIFT
Xenp enb en vcp vcp sg13_hv_pmos w=0.5u l=5u ng=1 $ weak ratioed pull-up, en high leaves it near threshold
Xenn enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ overpowers the long pull-up at 1.2 V gate drive
Xenip enh enb vcp vcp sg13_hv_pmos w=0.5u l=0.45u ng=1 $ static control line, minimum size
Xenin enh enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static control line, minimum size

* PMOS BIAS
Xbias ibias ibias vcp vcp sg13_hv_pmos w=6u l=2u ng=1 m=8 $ 1:1 with the source
Xbpass ibias enb vbp vcp sg13_hv_pmos w=2u l=0.45u ng=1 $ gate line pass switch, carries no dc current
Xbpoff vbp enh vcp vcp sg13_hv_pmos w=1u l=0.45u ng=1 $ parks the gate line at vcp when disabled
Xbnoff vbn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ parks the sink gate at vss when disabled

* SOURCE AND STEERING
Xsrc su vbp vcp vcp sg13_hv_pmos w=6u l=2u ng=1 m=8 $ saturated down to 0.35 V across at 24 uA, long channel for output resistance
Xupon out upb su vcp sg13_hv_pmos w=2u l=0.45u ng=1 $ small switch for low injected charge
Xupoff dump up su vcp sg13_hv_pmos w=2u l=0.45u ng=1 $ same as the up switch so su keeps its level
Xsnk sd vbn vss vss sg13_hv_nmos w=5u l=2u ng=1 m=4 $ 0.2 V overdrive at 24 uA, saturated down to out 0.35 V
Xdnon out dn sd vss sg13_hv_nmos w=1u l=0.45u ng=1 $ small switch for low injected charge
Xdnoff dump dnb sd vss sg13_hv_nmos w=1u l=0.45u ng=1 $ same as the dn switch so sd keeps its level

* REPLICA
Xrsrc sr vbp vcp vcp sg13_hv_pmos w=6u l=2u ng=1 m=8 $ copy of the source
Xrup rep vss sr vcp sg13_hv_pmos w=2u l=0.45u ng=1 $ copy of the closed up switch
Xrdn rep vcp dr vss sg13_hv_nmos w=1u l=0.45u ng=1 $ copy of the closed dn switch
Xrsnk dr vbn vss vss sg13_hv_nmos w=5u l=2u ng=1 m=4 $ copy of the sink
Xrcap rep vss cap_cmim w=18u l=18u $ 0.5 pF, dominant pole of the matching loop
Xrpark rep enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ parks the replica when disabled, else it floats

* SINK GATE
Xbase vbn vbp vcp vcp sg13_hv_pmos w=6u l=2u ng=1 m=6 $ three quarters of the sink current as a fixed base
Xndio vbn vbn vss vss sg13_hv_nmos w=5u l=2u ng=1 m=4 $ 1:1 with the sink, low impedance keeps the second pole high

* MATCHING AMPLIFIER
* The tails hang on ibias rather than the switched gate line, so the amplifier and
* buffer stay biased when disabled and their thin-oxide pairs never see the full rail.
Xtailref nb ibias vcp vcp sg13_hv_pmos w=6u l=2u ng=1 m=4 $ half the pump current for the tails
Xtaildio nb nb vss vss sg13_lv_nmos w=10u l=1u ng=1 $ weak inversion diode, tail headroom at out 0.35 V
Xatail ta nb vss vss sg13_lv_nmos w=10u l=1u ng=1 $ half the pump current
Xainp ya rep ta vss sg13_lv_nmos w=4u l=1u ng=1 $ low threshold pair covers out 0.35 to 1.3 V
Xainn yb out ta vss sg13_lv_nmos w=4u l=1u ng=1 $ low threshold pair covers out 0.35 to 1.3 V
Xaload ya ya vcp vcp sg13_lv_pmos w=1u l=1u ng=1 $ diode, keeps the pair drains near 1.3 V
Xaout vbn ya vcp vcp sg13_lv_pmos w=1u l=1u ng=1 $ adds the correction quarter to the sink gate
Xadum yb yb vcp vcp sg13_lv_pmos w=1u l=1u ng=1 $ balances the pair drains

* DUMP BUFFER
Xbtail tb nb vss vss sg13_lv_nmos w=10u l=1u ng=1 m=2 $ one pump current, enough to absorb the dumped current
Xbinp za out tb vss sg13_lv_nmos w=4u l=1u ng=1 $ follows out
Xbinn dump dump tb vss sg13_lv_nmos w=4u l=1u ng=1 $ unity feedback
Xbload za za vcp vcp sg13_lv_pmos w=2u l=1u ng=1 $ mirror diode
Xbout zc za vcp vcp sg13_lv_pmos w=2u l=1u ng=1 $ mirror output
Xbcasc dump vss zc vcp sg13_hv_pmos w=4u l=0.45u ng=1 $ keeps more than 1.3 V off the thin-oxide mirror when out is low
Xbcap dump vss cap_cmim w=14u l=14u $ 0.3 pF holds dump through the switching edges

.ends
