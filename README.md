# Dual-path charge-pump PLL in IHP SG13G2

This IP makes the 2.5 or 3.125 GHz transmit clock of a 5 or 6.25 Gb/s serial link from a 156.25 MHz reference (N = 16 or 20). It runs from one 1.8 V pin shared with a digital core, from -40 to 105 C. The loop is a dual-path charge-pump PLL around a four-stage npn13G2 CML ring. Both pumps are copies of the ring's tail current and the proportional mirror's pre-bias is a copy of the band DAC current, so the loop gain K_ICO Icp / N reduces to a multiple of the reference frequency, and damping and bandwidth rest on ratios of currents and on Ri Cint. An open-loop band search in the logic picks one of 32 bands at start-up. Every block is a hand-written SPICE subcircuit on the kit's devices, and the logic is SystemVerilog.

```
 VDD18 pin ──┬── ldo ── VDDA: bgr, idac, ring_bias, ring_core, cml_div4, lf_int, lf_prop
             ├── RC ─── VCP: pfd output stage, cp (two instances)
             ├── shunt_reg ── VLV 1.2 V: pfd inputs, cml2cmos output, tspc_div45
             └── cml_buf ── outp/outn (200 fF per side)

 ref ─► pfd ─up/dn─► cp (integral) ─► Cint, gm = 1/Ri (lf_int) ──┐
          ▲      └─► cp (proportional) ─► mirror x4, Rp Cp (lf_prop) ┤
          │          idac: band current, pre-bias ─────────────────┴─► isum ─► ring_bias ─► ring_core ─► cml_buf
          │                                          pump biases ◄── ring_bias (tail copies)   │
          └── fb ◄── tspc_div45 (/4, /5) ◄── cml2cmos ◄── cml_div4 (/4) ◄──────────────────────┘
 logic (rtl/pll_logic.sv): sequencer, band search, lock detector, registers ── band, nsel, clamps, cp_en, settle
```

## Results

Every figure comes from the schematic with estimated wire loads (no block is drawn yet) or from the behavioural model where the row says so. Run C is the whole `.ci/run` in a clean clone of the code as committed (`signoff run signoff/pll.toml`), which ended SIGNOFF OPEN with every failing item in `signoff/pending`. tt is 1.8 V and 27 C, slow is ss with wcs passives at 1.71 V and 105 C, fast is ff with bcs passives at 1.89 V and -40 C.

| Row | Limit | tt | slow | fast | Worst margin | Source, run | State |
|---|---|---|---|---|---|---|---|
| lowest band at its low clamp, -40 / 105 C | at most 2.4 GHz | 1.73 / 1.52 GHz | 1.46 / 1.26 GHz | 2.08 / 1.88 GHz | 0.32 GHz | schematic, `range`, C | met |
| highest band at its high clamp, -40 / 105 C | at least 3.3 GHz | 5.06 / 4.88 GHz | 4.21 / 4.00 GHz | 6.12 / 6.09 GHz | 0.70 GHz | schematic, `range`, C | met |
| least band overlap, -40 / 105 C | at least 25% | 187 / 158% | 176 / 153% | 192 / 154% | 128 points | schematic, `range`, C | met |
| ring deviation, 20 mV at 20 MHz on the pin | at most 320 ppm | 127 ppm | 291 ppm | 91 ppm | 29 ppm | schematic, `ripple`, C | met |
| the same with 50 mV (stretch) | at most 320 ppm | 392 ppm | 790 ppm | 313 ppm | -470 ppm | schematic, `ripple`, C | missed at tt and slow |
| LDO dropout at 6.5 mA | at most 150 mV | 115 mV | 110 mV | 118 mV | 32 mV | schematic, `ldo`, C | met |
| reference spur | at most -35 dBc | -62.6 dBc | -53.0 dBc | -51.9 dBc | 16.9 dB | schematic, `pfdcp`, C | met |
| static phase error | at most 50 ps | 0.6 ps | 24.9 ps | 6.8 ps | 25.1 ps | schematic, `pfdcp`, C | met |
| static phase error, 10 mismatch samples | at most 50 ps | at most 16.3 ps (9 of 10) | at most 33.1 ps | at most 17.7 ps (7 of 10) | 16.9 ps | schematic, `pfdcp`, C | 4 samples did not converge, listed |
| divider, highest input | at least 3.3 GHz | 4.22 GHz | 4.41 GHz | 3.96 GHz | 0.66 GHz | schematic, `divider`, C | met |
| divider, lowest input | at most 1.0 GHz | 1.14 GHz | 0.93 GHz | 1.44 GHz | -0.44 GHz | schematic, `divider`, C | missed, ring stops below 42 uA |
| lock phase after a 400 ps step, last 20 edges | at most 50 ps | 17.7 ps | 15.5 ps | 4.2 ps | 32.3 ps | settling run, `loop`, C | met |
| feedback periods not holding N ring cycles | 0 | 0 | 0 | 0 | 0 | schematic, `cycles`, C | met |
| cycles correcting with the wrong sign | 0 | 21 | 11 | 25 | -25 | schematic, `cycles`, C | missed, listed |
| power from the pin, N = 20, 200 fF per side | at most 45 mW | 18.5 mW | 15.8 mW | 22.3 mW | 26.5 mW at tt | schematic, `cycles`, C | met |
| damping, N = 16 and 20, every band | 0.8 to 1.3 | no value | 1.107 to 1.128 | no value | none | model, `model`, C | the bench stops, listed |
| random jitter, 10 kHz to 78 MHz | at most 6 ps | 9.85 ps | 9.65 ps | 10.11 ps | -4.1 ps | estimate, `model/jitter.py` (slow in C, tt and fast by hand) | missed, listed |
| model against transistors on a phase step, ripple jitter, compliance, lock time | | | | |  | model | not measured yet, listed |
| logic bench failures, reset unknowns | 0 | 0, 0 | | | 0 | `logic_bench`, `logic_reset`, C | met |
| flow slack and routing, C bring-up | | | | |  | | not built yet, listed |

The project's own rows add the LDO's rejection at 20 MHz (29.9, 27.2 and 31.8 dB against 20 dB) and its phase margin at 4.5 and 6.5 mA (87.7 to 99.5 degrees against 45), the divider's swing margin (1.10 to 1.14) and ring load (9.8 to 12.1 fF against 15 fF), all met, and the fixed-code drift of the lowest, middle and top bands from -40 to 105 C, which misses +-1.5% (down to -5.3%, -1.6% and -2.6%). The planted fault in the band search is caught by `logic_bench` (62 failures).

The settling run keeps every block but the ring and the dividers on transistors. At tt and fast the model's own fit did not converge in run C, so the settling run fitted the ring on the range bench's runs and its oscillator drew no supply current there (listed). Run C took about 37 minutes on 8 cores; the ten-cycle bench alone took 28 to 37 CPU minutes a corner and the settling run 9 to 14.

![Phase error of the settling run at tt](doc/lock_transient.png)

The plot is made by `benches/plot_lock.py` from the phase errors of run C at tt.

Every row that is unmet or not built yet stands in `signoff/pending` with its best figure. No block is drawn yet, so no figure comes from an extracted layout.

## Running

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, Verilator, Icarus Verilog and Yosys, Python 3 with NumPy and pytest, GNU make, and `signoff`, the sign-off tool installed on this machine (`signoff help`). `signoff run` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the behavioural oscillator and runs the settling run at tt (`benches/loop.py`) |
| `make test` | the CI check: unit tests of the measurements and fits, then `signoff run signoff/pll.toml`, then the pending list |
| `make cycles CORNER=slow` | ten reference cycles on transistors at one corner |
| `make loop-full CORNER=tt` | the whole transistor settle at one corner, about an hour |
| `make logic` | the logic bench and the reset test |
| `make bench DECK=benches/ring.spice CORNER=fast` | one hand block testbench at one corner |

`.ci/run` installs what the checks use and calls `make test`. Signoff decks (`benches/ldo.spice`, `ripple.spice`, `pfdcp.spice`) carry no includes and run with `signoff sim signoff/pll.toml BENCH --corner C`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top level `pll_core.spice` |
| `benches/` | block testbenches, the closed-loop benches (`loop.py`, `cycles.py`, `loop_full.py` on `core.py`), the range and divider benches, and the waveform measurements |
| `model/` | the behavioural loop model: the OpenVAF oscillator, the block fits, the loop deck, the bench `model` and the random-jitter budget |
| `rtl/`, `tb/` | the logic, its self-checking bench and its reset test |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `cases/`, and the planted faults in `faults/` |
| `doc/` | datasheet, review table, design notes |
