.subckt bgr vdda vss settle ib0 ib1 ib2 ib3 ib4

* CORE MIRROR
XMa na pg vdda vdda sg13_lv_pmos w=1u l=1u           ; 10 uA at about 0.3 V overdrive
XMac a pc na vdda sg13_hv_pmos w=8u l=0.45u          ; thick-oxide cascode, same Vsd on core and outputs
XMb nb pg vdda vdda sg13_lv_pmos w=1u l=1u           ; as XMa
XMbc b pc nb vdda sg13_hv_pmos w=8u l=0.45u          ; as XMac

* PTAT AND VBE BRANCHES
XQa a a vss vss npn13G2 Nx=1                         ; unit diode, about 3.5 uA
XQb qb qb vss vss npn13G2 Nx=1 m=8                   ; eight units for VT ln(8)
XR0 b qb vss rppd w=0.5u l=30u                       ; 15.4 kohm, trimmed for zero slope at tt
XR1a a vss vss rppd w=0.5u l=230u                    ; 118 kohm, VBE over R
XR1b b vss vss rppd w=0.5u l=230u                    ; as XR1a

* PTAT COPY
* A unit npn on the core diode carries the PTAT part alone, so the DAC reference can
* take its temperature coefficient from it.
XQp pp a vss vss npn13G2 Nx=1                         ; as XQa, VT ln(8)/XR0
XMpd np pp vdda vdda sg13_lv_pmos w=1u l=1u          ; PTAT diode, cascoded like the core
XMpdc pp pc np vdda sg13_hv_pmos w=8u l=0.45u        ; as XMac

* AMPLIFIER
XMt tail pg vdda vdda sg13_lv_pmos w=1u l=1u         ; 10 uA tail, tracks the core current
XPa pg a tail vdda sg13_lv_pmos w=4u l=1u            ; weak inversion, low Vsg for headroom at cold
XPb ob b tail vdda sg13_lv_pmos w=4u l=1u            ; as XPa
XNb ob ob vss vss sg13_lv_nmos w=1u l=4u             ; 5 uA load
XNa pg ob vss vss sg13_lv_nmos w=1u l=4u             ; as XNb
XCc pg vdda cap_cmim w=20u l=20u                     ; 0.6 pF, dominant pole on the gate line

* CASCODE BIAS
* The cascodes are thick-oxide because pc sits more than 1.32 V under vdda at fast and
* their drains reach vss at power-up. Their wide gates keep the mirrors at 0.5 V of Vsd.
XMcb pc pc vdda vdda sg13_hv_pmos w=0.5u l=4u        ; long, pc about 0.15 V with XRcb
XRcb pc vss vss rppd w=0.5u l=200u                   ; 103 kohm, about 4 uA

* START-UP
XSu kick vss vdda vdda sg13_hv_pmos w=0.5u l=10u     ; weak pull-up, under 1 uA
XSc kick vdda ks vss sg13_hv_nmos w=1u l=0.45u       ; keeps vdda off the thin-oxide sensor
XSs ks a vss vss sg13_lv_nmos w=2u l=0.5u            ; overpowers XSu once VBE appears on a
XSk pg kick vss vss sg13_hv_nmos w=0.5u l=2u         ; pulls the gate line down while the core is off

* OUTPUT FILTER
XRf pg pgf vss rhigh w=0.5u l=900u                   ; 2.7 Mohm, about 6 kHz with XCf
XCf pgf vdda cap_cmim w=58u l=58u m=2                ; 10 pF to vdda, outputs off while vdda ramps

XRpf pp ppf vss rhigh w=0.5u l=900u                  ; as XRf
XCpf ppf vdda cap_cmim w=58u l=58u m=2               ; as XCf

* SETTLE BYPASS
XLn sb settle vss vss sg13_hv_nmos w=2u l=0.45u      ; 1.2 V input overpowers XLp
XLp sb vss vdda vdda sg13_hv_pmos w=0.5u l=10u       ; weak pull-up, under 1 uA while settle is high
XSw pg sb pgf vdda sg13_lv_pmos w=2u l=0.13u         ; a few kohm across XRf
XSp pp sb ppf vdda sg13_lv_pmos w=2u l=0.13u         ; as XSw, across XRpf

* OUTPUTS
* ib0 feeds the band DAC with a fifth PTAT current, which cancels the ring drift
XM0 n0 pgf vdda vdda sg13_lv_pmos w=1u l=1.19u       ; flat part, 0.84 of XMa
XP0 n0 ppf vdda vdda sg13_lv_pmos w=1.15u l=1u       ; PTAT part, 1.15 of XMpd
XM0c ib0 pc n0 vdda sg13_hv_pmos w=8u l=0.45u        ; as XMac
XM1 n1 pgf vdda vdda sg13_lv_pmos w=1u l=1u          ; as XMa
XM1c ib1 pc n1 vdda sg13_hv_pmos w=8u l=0.45u        ; as XMac
XM2 n2 pgf vdda vdda sg13_lv_pmos w=1u l=1u          ; as XMa
XM2c ib2 pc n2 vdda sg13_hv_pmos w=8u l=0.45u        ; as XMac
XM3 n3 pgf vdda vdda sg13_lv_pmos w=1u l=1u          ; as XMa
XM3c ib3 pc n3 vdda sg13_hv_pmos w=8u l=0.45u        ; as XMac
XM4 n4 pgf vdda vdda sg13_lv_pmos w=1u l=1u          ; as XMa
XM4c ib4 pc n4 vdda sg13_hv_pmos w=8u l=0.45u        ; as XMac
Cw0 ib0 vss 30f                                      ; wire
Cw1 ib1 vss 30f                                      ; wire
Cw2 ib2 vss 30f                                      ; wire
Cw3 ib3 vss 30f                                      ; wire
Cw4 ib4 vss 30f                                      ; wire

.ends bgr
