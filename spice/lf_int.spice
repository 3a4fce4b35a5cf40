.subckt lf_int vdda vss vc iout clamp_lo clamp_hi

* INTEGRAL CAPACITOR
xcint vc vss cap_cmim w=126.2u l=126.2u  ; 23.9 pF at 1.5 fF/um^2, zeta 1.01 to 1.19 over the corners with Kmir 13.2
Cwvc vc vss 20f  ; wire
Cwout iout vss 20f  ; wire

* BIAS
xbp pb pb vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=10  ; 10 uA per unit, long for mirror match, pulls pbf down at power-up
xrb pb vss vss rppd w=5u l=230.4u  ; about 12 kohm, trimmed for V0 within 0.2 %, so that I0 x Ri tracks the rppd corner
xcn nd pb vdda vdda sg13_lv_pmos w=4u l=2u ng=1  ; 10 uA into the NMOS diode
xrn nd nb vss rppd w=0.5u l=58u  ; 30 kohm takes 0.3 V off the Vsd of xcn
xbn nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2  ; 5 uA per unit

* I0 GATE FILTER
* The filter keeps the noise of xbp and xrb, copied 6.3 times into I0, out above about
* 40 kHz, where the loop passes the summing node's noise.
xrf pb pbf vdda rhigh w=0.5u l=67.6u  ; 200 kohm, body on vdda with the capacitor
xcf pbf vdda cap_cmim w=115u l=115u  ; 20 pF, 40 kHz with xrf
* At power-up pbf would lag near vdda with xi0 off and src near 0 V, which puts the whole
* supply across xi0, xm2 and xcn. The hv switch shorts xrf until src rises to V0, and it
* stays off while vc is above Vl. The reference runs at 100 uA so that pb, which then
* carries xcf, still follows the supply ramp.
xsu pbf src pb vdda sg13_hv_pmos w=10u l=0.45u ng=2  ; thick oxide, its gate sees the supply at power-up, wide to discharge xcf after the supply step

* V TO I
* The amplifier forces src to vc, so the current in xri is vc/Ri. I0 supplies V0/Ri of it
* and xm2 the rest, a third of which xm3 copies to iout, so gm is 1/(3 Ri). Only the matched
* input pair sees the body effect, so the gain stays set by Ri.
* Ri, I0 and xm2 run at three times the output current because the noise of each reaches
* iout divided by that ratio, while only xm3 puts its own noise there in full.
xi0 src pbf vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=63  ; I0 of about 0.54 mA at tt, holds V0 near 0.35 V on Ri
xri src vss vss rppd w=31.52u l=76.9u  ; Ri = 633 ohm, a third of 1/gm (1.9 kohm), so gm x Kvco stays in Hz/V
xtail tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=20  ; 100 uA, halves the amplifier's input noise against 50 uA
xma ga vc tail vss sg13_lv_nmos w=100u l=1u ng=20  ; weak inversion, tail above 0.1 V at vc = 0.4 V
xmb db src tail vss sg13_lv_nmos w=100u l=1u ng=20  ; matches xma
* The hv cascodes keep the input pair below 1.3 V while g2 rises to vdda for vc below V0.
xka g2 vdda ga vss sg13_hv_nmos w=400u l=0.45u ng=40  ; wide for low Vgs, headroom at vc = 1.3 V, slow
xkb dm vdda db vss sg13_hv_nmos w=400u l=0.45u ng=40  ; matches xka
xla dm dm vdda vdda sg13_lv_pmos w=40u l=1u ng=8  ; low Vsg keeps xmb saturated at vc = 1.3 V
xlb g2 dm vdda vdda sg13_lv_pmos w=40u l=1u ng=8  ; matches xla
xm2 src g2 vdda vdda sg13_lv_pmos w=1260u l=2u ng=126  ; 1.5 mA at 0.3 V Vsd, three units of xm3
xm3 iout g2 vdda vdda sg13_lv_pmos w=420u l=2u ng=42  ; a third of xm2, long for match
xcc g2 cz cap_cmim w=50u l=50u  ; 3.75 pF Miller against the wider xm2, 75 % of a step at 10 ns
xrz cz src vss rppd w=1.5u l=20u  ; 3.3 kohm moves the Miller zero into the left half plane

* CLAMP LEVELS
xrt vdda th vss rhigh w=1u l=174u  ; divider of about 3 uA
xrm th tl vss rhigh w=1u l=62u  ; Vh - Vl = 0.15 VDDA, 135 uA of iout
xrl tl vss vss rhigh w=1u l=160u  ; Vl = 0.41 VDDA

* LEVEL SHIFT
* A ratioed stage replaces the usual cross-coupled shifter because no 1.2 V rail
* enters the block.
xslo lob clamp_lo vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; strong against xplo at 1.14 V gate
xplo lob vss vdda vdda sg13_hv_pmos w=0.3u l=8u ng=1  ; under 1 uA static while clamped
xnlo lo lob vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; minimum inverter
xpl2 lo lob vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1  ; minimum inverter
xshi hib clamp_hi vss vss sg13_hv_nmos w=1u l=0.45u ng=1  ; strong against xphi at 1.14 V gate
xphi hib vss vdda vdda sg13_hv_pmos w=0.3u l=8u ng=1  ; under 1 uA static while clamped
xnhi hi hib vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; minimum inverter
xph2 hi hib vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1  ; minimum inverter

* REFERENCE SELECT
* The low tap is selected whenever clamp_hi is low, so vref never floats up to vdda
* across the thin gate of xca while both clamps are off.
xtln tl hib vref vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives only a gate
xtlp tl hi vref vdda sg13_hv_pmos w=1u l=0.45u ng=1  ; drives only a gate
xthn th hi vref vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives only a gate
xthp th hib vref vdda sg13_hv_pmos w=1u l=0.45u ng=1  ; drives only a gate

* CLAMP BUFFER
xcs cs nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=6  ; 30 uA slews 10.5 pF at 2.9 V/us
xenl ct lo cs vss sg13_hv_nmos w=2u l=0.45u ng=1  ; tail switch
xenh ct hi cs vss sg13_hv_nmos w=2u l=0.45u ng=1  ; tail switch
xca pc vref ct vss sg13_lv_nmos w=10u l=1u ng=2  ; weak inversion, 0.3 mS gives 35 ns on Cint
xkc pg vdda pc vss sg13_hv_nmos w=4u l=0.45u ng=1  ; narrow, holds the drain of xca at 1.31 V at fast while xoff pulls pg to vdda
xcb vc vc ct vss sg13_lv_nmos w=10u l=1u ng=2  ; matches xca
xcla pg pg vdda vdda sg13_hv_pmos w=20u l=0.5u ng=2  ; wide for low Vsg, keeps xca saturated at Vh
xclb vc pg vdda vdda sg13_hv_pmos w=20u l=0.5u ng=2  ; hv, vc can sit 1.4 V below vdda
* The series pull-ups hold the mirror gate at vdda while both clamps are off, so the
* buffer adds only junction leakage to vc.
xoff1 pg lo pm vdda sg13_hv_pmos w=1u l=0.45u ng=1  ; off switch
xoff2 pm hi vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1  ; off switch

.ends
