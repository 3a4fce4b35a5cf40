.subckt cp vcp vss up upb dn dnb ibias out en

* ENABLE SHIFT
Xenp enb en vcp vcp sg13_hv_pmos w=0.5u l=5u ng=1 $ weak ratioed pull-up, en high leaves it near threshold
Xenn enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ overpowers the long pull-up at 1.2 V gate drive
Xenip enh enb vcp vcp sg13_hv_pmos w=0.5u l=0.45u ng=1 $ static control line, minimum size
Xenin enh enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static control line, minimum size

* PMOS BIAS
Xbias ibias ibias vcp vcp sg13_hv_pmos w=12u l=2u ng=1 m=8 $ 1:1 with the source
Xbpass ibias enb vbp vcp sg13_hv_pmos w=2u l=0.45u ng=1 $ gate line pass switch, carries no dc current
Xbpoff vbp enh vcp vcp sg13_hv_pmos w=1u l=0.45u ng=1 $ parks the gate line at vcp when disabled
Xbnoff vbn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ parks the sink gate at vss when disabled

* CASCODE BIAS
* Each cascode gate comes from a diode stacked on a triode device of the same gate, so the
* source and sink keep about 0.2 V across them at every pump current and corner.
Xpct pz vpc vcp vcp sg13_hv_pmos w=1.5u l=0.45u ng=1 $ triode, sets the source drain about 0.2 V below vcp
Xpcd vpc vpc pz vcp sg13_hv_pmos w=6u l=0.45u ng=1 m=2 $ a third of the source cascode at a quarter of its current
Xpcs vpc vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 m=1 $ quarter of the sink current
Xncs vnc vbp vcp vcp sg13_hv_pmos w=12u l=2u ng=1 m=2 $ quarter of the source current
Xncd vnc vnc nz vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 $ half of the sink cascode at a quarter of its current
Xnct nz vnc vss vss sg13_lv_nmos w=1u l=1.5u ng=1 $ triode, sets the sink drain about 0.15 to 0.2 V

* SOURCE AND STEERING
Xsrc sx vbp vcp vcp sg13_hv_pmos w=12u l=2u ng=1 m=8 $ 2 um long for matching, moderate inversion, about 0.15 V saturation at 30 uA
Xsrcc su vpc sx vcp sg13_hv_pmos w=6u l=0.45u ng=1 m=6 $ cascode hides the large source drain from the switches
Xupon out upb su vcp sg13_hv_pmos w=6u l=0.45u ng=1 $ 0.1 V across at 30 uA, slow
Xupoff dump up su vcp sg13_hv_pmos w=6u l=0.45u ng=1 $ same as the up switch so su keeps its level
Xsnk nx vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 m=4 $ thin oxide, 2 um long for matching, its drain stays near 0.2 V
Xsnkc sd vnc nx vss sg13_lv_nmos w=5u l=0.5u ng=1 m=2 $ cascode, gate under 0.9 V and drain under 1.35 V, small so sd settles quickly after an edge
Xdnon out dn sd vss sg13_hv_nmos w=2u l=0.45u ng=1 $ 0.1 V across at 30 uA, slow
Xdnoff dump dnb sd vss sg13_hv_nmos w=2u l=0.45u ng=1 $ same as the dn switch so sd keeps its level

* REPLICA
Xrsrc rx vbp vcp vcp sg13_hv_pmos w=12u l=2u ng=1 m=8 $ copy of the source
Xrsrcc ru vpc rx vcp sg13_hv_pmos w=6u l=0.45u ng=1 m=6 $ copy of the source cascode
Xrup rep vss ru vcp sg13_hv_pmos w=6u l=0.45u ng=1 $ copy of the closed up switch
Xrdn rep vcp rd vss sg13_hv_nmos w=2u l=0.45u ng=1 $ copy of the closed dn switch
Xrsnkc rd vnc ry vss sg13_lv_nmos w=5u l=0.5u ng=1 m=2 $ copy of the sink cascode
Xrsnk ry vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 m=4 $ copy of the sink
Xrcap rep vss cap_cmim w=26u l=26u $ 1 pF, dominant pole of the matching loop below the larger sink gate pole
Xrpark rep enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ parks the replica when disabled, else it floats

* SINK GATE
Xbase vbn vbp vcp vcp sg13_hv_pmos w=12u l=2u ng=1 m=4 $ half the sink current as a fixed base
Xndio vbn vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 m=4 $ 1:1 with the sink, low impedance keeps the second pole high

* MATCHING AMPLIFIER
* The tails hang on ibias rather than the switched gate line, so the amplifier and
* buffer stay biased when disabled and their thin-oxide pairs never see the full rail.
Xtailref nb ibias vcp vcp sg13_hv_pmos w=12u l=2u ng=1 m=4 $ half the pump current for the tails
Xtaildio nb nb vss vss sg13_lv_nmos w=10u l=1u ng=1 $ weak inversion diode, tail headroom at out 0.35 V
Xatail ta nb vss vss sg13_lv_nmos w=10u l=1u ng=1 $ half the pump current
Xainp ya rep ta vss sg13_lv_nmos w=4u l=1u ng=1 $ low threshold pair covers out 0.35 to 1.3 V
Xainn yb out ta vss sg13_lv_nmos w=4u l=1u ng=1 $ low threshold pair covers out 0.35 to 1.3 V
Xaload ya ya vcp vcp sg13_lv_pmos w=8u l=1u ng=1 $ diode, keeps the pair drains near 1.3 V
Xaout vbn ya vcp vcp sg13_lv_pmos w=16u l=1u ng=1 $ twice the load, adds the other half to the sink gate
Xadum yb yb vcp vcp sg13_lv_pmos w=8u l=1u ng=1 $ balances the pair drains

* DUMP BUFFER
* The pair drains sit behind cascodes whose gates follow dump, so both input devices see the
* same drain voltage. Without them dump sat 12 mV above out, and every switching edge moved
* that offset through the source and sink nodes into out.
Xbtail tb nb vss vss sg13_lv_nmos w=10u l=1u ng=1 m=2 $ one pump current, enough to absorb the dumped current
Xbinp zp out tb vss sg13_lv_nmos w=4u l=1u ng=1 $ follows out
Xbcp za dump zp vss sg13_lv_nmos w=32u l=1u ng=1 $ wide, so the pair keeps about 0.12 V across it
Xbinn zn dump tb vss sg13_lv_nmos w=4u l=1u ng=1 $ unity feedback
Xbcn dump dump zn vss sg13_lv_nmos w=32u l=1u ng=1 $ as xbcp
Xbload za za vcp vcp sg13_lv_pmos w=2u l=1u ng=1 $ mirror diode
Xbout zc za vcp vcp sg13_lv_pmos w=2u l=1u ng=1 $ mirror output
Xbcasc dump vss zc vcp sg13_hv_pmos w=4u l=0.45u ng=1 $ keeps more than 1.3 V off the thin-oxide mirror when out is low
Xbcap dump vss cap_cmim w=26u l=26u $ 1 pF holds dump through the switching edges

.ends
