.subckt pfd vcp vlv vss ref fb up upb dn dnb

* REF SIDE
Xrarm1 ra1 ref vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ arms while ref is low
Xrarm2 rarm rst ra1 vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ blocked while reset is asserted
Xrclr rarm rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ disarms on reset
Xrpre rx rarm vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ precharges the pulse node once disarmed
Xrev1 rx ref re1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ evaluates on the ref edge, stacked pair sized 2x
Xrev2 re1 rarm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ only when armed
Xrinvp rxb rx vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1 $ light load on the dynamic node
Xrinvn rxb rx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the dynamic node
Xrbufp rxd rxb vlv vlv sg13_lv_pmos w=10u l=0.13u ng=1 $ drives the wide output stage
Xrbufn rxd rxb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ drives the wide output stage
Xrcmpp rxe rxd vlv vlv sg13_lv_pmos w=5u l=0.13u ng=1 $ same as the true path so the complements line up
Xrcmpn rxe rxd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ same as the true path so the complements line up
Xrtgn rxd vlv rxg vss sg13_lv_nmos w=4u l=0.13u ng=1 $ always-on pass gate, matches the extra inverter of the complement
Xrtgp rxd vss rxg vlv sg13_lv_pmos w=8u l=0.13u ng=1 $ always-on pass gate, matches the extra inverter of the complement

* FB SIDE
Xfarm1 fa1 fb vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ arms while fb is low
Xfarm2 farm rst fa1 vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ blocked while reset is asserted
Xfclr farm rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ disarms on reset
Xfpre fx farm vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ precharges the pulse node once disarmed
Xfev1 fx fb fe1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ evaluates on the fb edge, stacked pair sized 2x
Xfev2 fe1 farm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ only when armed
Xfinvp fxb fx vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1 $ light load on the dynamic node
Xfinvn fxb fx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the dynamic node
Xfbufp fxd fxb vlv vlv sg13_lv_pmos w=10u l=0.13u ng=1 $ drives the wide output stage
Xfbufn fxd fxb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ drives the wide output stage
Xfcmpp fxe fxd vlv vlv sg13_lv_pmos w=5u l=0.13u ng=1 $ same as the true path so the complements line up
Xfcmpn fxe fxd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ same as the true path so the complements line up
Xftgn fxd vlv fxg vss sg13_lv_nmos w=4u l=0.13u ng=1 $ always-on pass gate, matches the extra inverter of the complement
Xftgp fxd vss fxg vlv sg13_lv_pmos w=8u l=0.13u ng=1 $ always-on pass gate, matches the extra inverter of the complement

* RESET
* The NOR alone closes the loop. Its delay plus the disarm and precharge
* sets the overlap of up and dn in lock (about 150 ps at the outputs).
* The pull-up is two series stacks in the two input orders, so the reset
* delay does not depend on which edge came last.
Xnorp1 no1 rx vlv vlv sg13_lv_pmos w=0.3u l=0.13u ng=1 ; rx on top, half width of a single stack
Xnorp2 rst fx no1 vlv sg13_lv_pmos w=0.3u l=0.13u ng=1 ; rx on top, half width of a single stack
Xnorp3 no2 fx vlv vlv sg13_lv_pmos w=0.3u l=0.13u ng=1 ; fx on top, as xnorp1
Xnorp4 rst rx no2 vlv sg13_lv_pmos w=0.3u l=0.13u ng=1 ; fx on top, as xnorp2
Xnorn1 rst rx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; light load on the dynamic node
Xnorn2 rst fx vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; light load on the dynamic node

* UP SHIFT AND DRIVE
* The thick-oxide inverters on vcp take the 1.2 V levels directly. A high input leaves
* their PMOS at about 0.6 V gate drive, below its threshold, so no latch is needed.
Xupp up rxg vcp vcp sg13_hv_pmos w=8u l=0.45u ng=1 $ full swing on the 6u and 2u pump switches within the reset pulse
Xupn up rxg vss vss sg13_hv_nmos w=8u l=0.45u ng=1 $ as wide as the PMOS for only 1.2 V gate drive
Xupbp upb rxe vcp vcp sg13_hv_pmos w=8u l=0.45u ng=1 $ as xupp
Xupbn upb rxe vss vss sg13_hv_nmos w=8u l=0.45u ng=1 $ as wide as the PMOS for only 1.2 V gate drive

* DN SHIFT AND DRIVE
Xdnp dn fxg vcp vcp sg13_hv_pmos w=8u l=0.45u ng=1 $ as xupp
Xdnn dn fxg vss vss sg13_hv_nmos w=8u l=0.45u ng=1 $ as wide as the PMOS for only 1.2 V gate drive
Xdnbp dnb fxe vcp vcp sg13_hv_pmos w=8u l=0.45u ng=1 $ as xupp
Xdnbn dnb fxe vss vss sg13_hv_nmos w=8u l=0.45u ng=1 $ as wide as the PMOS for only 1.2 V gate drive

Cwup up vss 5f $ wire
Cwupb upb vss 5f $ wire
Cwdn dn vss 5f $ wire
Cwdnb dnb vss 5f $ wire

.ends
