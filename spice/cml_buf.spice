.subckt cml_buf vdd18 vss inp inn outp outn ibias

* BIAS MIRROR
* The input diode is kept long and wide so that it sits near 0.75 V, which leaves the bandgap
* cascodes their headroom at the slow corner. A second, dense diode then sets the tail gates.
XMbias ibias ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1  $ 10 uA at low density, about 0.75 V
XMcopy copy ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2  $ 20 uA, ratio 2
XMcopy_in copy copy vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=2 m=1  $ 20 uA diode, wide to hold its drop under 1 V when hot
XMcopy_out dense copy vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=2 m=1  $ 20 uA into the dense diode
XMdense dense dense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2  $ 10 uA per unit at high density, keeps the tails small
XMtail_pre tail_pre dense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=54  $ 0.5 mA, 54 units since the tail sits at lower Vds than the diode
XMtail_out tail_out dense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=260  $ 2.4 mA, 260 units since the tail sits at lower Vds than the diode

* PRE-DRIVER
XRshift vdd18 pre_top vss rppd w=2u l=1.8u  $ 0.13 V common-mode drop keeps the output pair out of saturation
XRpre_p pre_top pre_p vss rppd w=1u l=1.7u  $ 500 ohm, 0.25 V swing at 0.5 mA
XRpre_n pre_top pre_n vss rppd w=1u l=1.7u  $ 500 ohm, 0.25 V swing at 0.5 mA
XQpre_p pre_n inp tail_pre vss npn13G2 Nx=1  $ smallest device for a light ring node
XQpre_n pre_p inn tail_pre vss npn13G2 Nx=1  $ smallest device for a light ring node

* OUTPUT STAGE
XRout_p vdd18 outp vss rppd w=5u l=3u  $ 170 ohm, 0.4 V swing at 2.4 mA
XRout_n vdd18 outn vss rppd w=5u l=3u  $ 170 ohm, 0.4 V swing at 2.4 mA
XQout_p outn pre_p tail_out vss npn13G2 Nx=2  $ 2.4 mA when on, fT peak is near 4 mA
XQout_n outp pre_n tail_out vss npn13G2 Nx=2  $ 2.4 mA when on, fT peak is near 4 mA
Cwoutp outp vss 15f $ wire
Cwoutn outn vss 15f $ wire

.ends cml_buf
