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
Xrtgn rxd vlv rxg vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ always-on pass gate, sized so up lags upb by 12 to 16 ps at the outputs
Xrtgp rxd vss rxg vlv sg13_lv_pmos w=3u l=0.13u ng=1 $ as xrtgn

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
Xftgn fxd vlv fxg vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as xrtgn
Xftgp fxd vss fxg vlv sg13_lv_pmos w=3u l=0.13u ng=1 $ as xrtgn

* RESET
* A small, quick AND decides once both pulse nodes have fallen, and a separate delay line
* sets the overlap. The slow NOR that did both grew by about 10 ps near zero error, where
* its two input edges arrived together, and the net charge rose too steeply there.
Xrsp rs rx vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ small, sharp edge into the AND without loading rx
Xrsn rs rx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xrsp
Xfsp fs fx vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ as xrsp
Xfsn fs fx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xrsp
Xandp1 nand rs vlv vlv sg13_lv_pmos w=0.5u l=0.13u ng=1 $ release edge, not timed
Xandp2 nand fs vlv vlv sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xandp1
Xandn1 nand rs an1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ rs on top, one of two stacks in swapped order
Xandn2 an1 fs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xandn1
Xandn3 nand fs an2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fs on top, so the delay does not depend on which edge came last
Xandn4 an2 rs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xandn3
Xbothp both nand vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on the AND
Xbothn both nand vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xbothp

* OVERLAP DELAY
* Three long-channel inverters hold the reset until the lagging output and its pump have
* settled (pulses of about 0.54, 0.77 and 1.12 ns in lock at fast, tt and slow).
Xdl1p d1 both vlv vlv sg13_lv_pmos w=0.5u l=0.6u ng=1 $ long channel for delay
Xdl1n d1 both vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 $ long channel for delay
Xdl2p d2 d1 vlv vlv sg13_lv_pmos w=0.5u l=0.6u ng=1 $ as xdl1p
Xdl2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 $ as xdl1n
Xdl3p d3 d2 vlv vlv sg13_lv_pmos w=0.5u l=0.6u ng=1 $ as xdl1p
Xdl3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 $ as xdl1n
Xrstp rst d3 vlv vlv sg13_lv_pmos w=2u l=0.13u ng=1 $ sharp reset edge into both disarm devices
Xrstn rst d3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as xrstp

* UP SHIFT AND DRIVE
* The thick-oxide inverters on vcp take the 1.2 V levels directly. A high input leaves
* their PMOS at about 0.6 V gate drive, below its threshold, so no latch is needed.
* The NMOS is half as wide again as the PMOS, which has the full vcp of gate drive, so the
* rising and falling edges take about the same time and each switch pair crosses together.
Xupp up rxg vcp vcp sg13_hv_pmos w=6u l=0.45u ng=1 $ full swing on a 6u and a 2u pump switch in about 100 ps
Xupn up rxg vss vss sg13_hv_nmos w=9u l=0.45u ng=1 $ edge matched to xupp at 1.2 V gate drive
Xupbp upb rxe vcp vcp sg13_hv_pmos w=6u l=0.45u ng=1 $ as xupp
Xupbn upb rxe vss vss sg13_hv_nmos w=9u l=0.45u ng=1 $ as xupn

* DN SHIFT AND DRIVE
Xdnp dn fxg vcp vcp sg13_hv_pmos w=6u l=0.45u ng=1 $ as xupp
Xdnn dn fxg vss vss sg13_hv_nmos w=9u l=0.45u ng=1 $ as xupn
Xdnbp dnb fxe vcp vcp sg13_hv_pmos w=6u l=0.45u ng=1 $ as xupp
Xdnbn dnb fxe vss vss sg13_hv_nmos w=9u l=0.45u ng=1 $ as xupn

Cwup up vss 5f $ wire
Cwupb upb vss 5f $ wire
Cwdn dn vss 5f $ wire
Cwdnb dnb vss 5f $ wire

.ends
