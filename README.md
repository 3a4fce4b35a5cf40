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

Every figure comes from the schematic with estimated wire loads (no block is drawn yet) or from the behavioural model where the row says so. Run G is the whole `.ci/run` in a clean clone of the code with the 3 MHz loop at Kmir 13.2, the quieter `lf_int` and the ripple deck on the real supply path (`signoff run signoff/pll.toml`, 63 minutes on 8 cores). Its rows ended SIGNOFF OPEN, 31 of 41 met and the rest listed, but the planted mirror fault was not caught: under it the model fit's search deck at tt found no operating point, so that corner gave no figure (slow and fast read damping 0.030 and 0.028). The solver's last option now skips the first Newton step, which finds that point, and the fault's model bench at tt, rerun alone after the change, reads 0.031. Where the tt, slow and fast columns give a figure that run G printed only as its extremes, they come from `signoff sim` of the same bench on the same netlist (marked sim), which gave the same extremes. Rows marked E or D are from the earlier clean-clone runs E and D, where the blocks behind them have not changed since. tt is 1.8 V and 27 C, slow is ss with wcs passives at 1.71 V and 105 C, fast is ff with bcs passives at 1.89 V and -40 C.

| Row | Limit | tt | slow | fast | Worst margin | Source, run | State |
|---|---|---|---|---|---|---|---|
| lowest band at its low clamp, -40 / 105 C | at most 2.4 GHz | 1.45 / 1.63 GHz | 1.18 / 1.31 GHz | 1.82 / 2.08 GHz | 0.32 GHz | schematic, `range`, E | met |
| highest band at its high clamp, -40 / 105 C | at least 3.3 GHz | 7.40 / 6.69 GHz | 6.00 / 5.32 GHz | 9.22 / 8.59 GHz | 2.02 GHz | schematic, `range`, E | met |
| least band overlap, -40 / 105 C | at least 25% | 101 / 65% | 95 / 62% | 104 / 62% | 37 points | schematic, `range`, E | met |
| fixed-code drift, lowest / middle / top band | within 1.5% | 5.10 / -3.00 / -4.78% | 5.18 / -3.35 / -5.85% | 5.54 / -1.84 / -3.25% | -4.35 points | schematic, `range`, E | missed, listed |
| ring deviation, 20 mV at 20 MHz on the pin | at most 320 ppm | 141.6 ppm (model's deck run) | 178.6 ppm (model's deck run) | 114.0 ppm (model's deck run) | 139.3 ppm | schematic, `ripple` in run G at most 180.7 ppm; per corner the same deck run by the model bench from its fit's lock point (sim) | met, with the LDO, bias, DAC, loop filter, pumps on VCP and ring on their supplies; the divider's and pre-driver's inputs are capacitors and the loop is held open at no error with Cint on the control node |
| the same with 50 mV (stretch) | at most 320 ppm | | | | -227.4 ppm | schematic, `ripple`, G: 423.8 to 547.4 ppm, worst at slow | missed |
| LDO dropout at 6.5 mA | at most 150 mV | | | 119.8 mV | 30.2 mV | schematic, `ldo`, G: 111.9 to 119.8 mV | met |
| ripple jitter, N = 16 and 20 | at most 6 ps | 2.44 ps | 3.02 ps | 1.98 ps | 2.98 ps | model, `model`, G (sim per corner) | met |
| random jitter, 10 kHz to 78 MHz | at most 6 ps | 7.07 ps | 6.96 ps | 7.02 ps | -1.07 ps | estimate, every source shaped by the model's loop, `model`, G | missed, listed |
| reference spur | at most -35 dBc | -50.4 dBc | -52.3 dBc | -47.8 dBc | 12.8 dB | schematic, `pfdcp`, G (sim per corner) | met |
| static phase error | at most 50 ps | 5.29 ps | 4.40 ps | 0.85 ps | 44.7 ps | schematic, `pfdcp`, G (sim per corner) | met |
| static phase error, 10 mismatch samples | at most 50 ps | | at most 31.3 ps | | 18.7 ps | schematic, `pfdcp`, G: worst sample 5 at slow | met |
| detector slope within +-50 ps over the large-signal slope (project row) | 0.95 to 1.05 | | | 1.039 | 0.011 | schematic, `pfd`, G (worst at fast) | met; the bench drives the detector from ideal reference and feedback edges and holds the pump outputs at 0.8 and 1.0 V in place of lf_int and lf_prop |
| damping, least of small-step overshoot and peaking | at least 0.8 | 1.106 | 1.130 | 1.015 | 0.215 | model with the ring's lag, `model`, G (sim per corner) | met on the model; read from the small step's undershoot and from peaking on the model's own loop, gains measured on the blocks. The loop on transistors is less damped than the model |
| damping, greatest of the two readings | at most 1.3 | 1.194 | 1.146 | 1.128 | 0.106 | model with the ring's lag, `model`, G (sim per corner) | met on the model; the loop on transistors is less damped |
| phase margin, least over bands and ratios | | 71.8 deg | 71.1 deg | 69.7 deg | | model, `model` (sim) | printed |
| closed-loop -3 dB bandwidth | 2.5 to 3.5 MHz | 2.88 to 2.92 MHz | 2.52 to 2.54 MHz | 3.44 to 3.47 MHz | 0.015 MHz at slow | model, `model`, G (sim per corner), Kmir 13.2 | met on the model, with 0.6% of margin at slow. The loop on transistors is slower than the model, and its bandwidth falls below the window at slow |
| compliance left after a temperature ramp | at least 0% | 13.1% | 9.2% | 9.1% | 9.1 points | model, `model`, G (sim per corner) | met |
| lock time from power-up, N = 16 and 20 | at most 200 us | 46.0 us | 53.4 us | 40.8 us | 147 us | model with the logic through d_cosim, `model`, G (sim per corner) | met |
| divider, highest input | at least 3.3 GHz | | | 3.99 GHz | 0.69 GHz | schematic, `divider`, G (worst at fast, 3.99 to 4.43 GHz) | met |
| divider, lowest input | at most 1.0 GHz | | 0.88 GHz | 1.06 GHz | -0.06 GHz | schematic, `divider`, G | missed at fast, the ring's lowest point |
| lock phase, last 20 edges, worse of both steps | at most 50 ps | 20.09 ps | 14.88 ps | 6.48 ps | 29.9 ps | settling run, `loop`, G (sim per corner) | met; the run locks about 17 ps from the model's lock point at tt, listed as `settling_offset` |
| settling run against the model, worse of a 400 ps and a 50 ps step | at most 20% | 18.65% | 16.31% | 13.93% | 1.35 points | settling run and model, `loop`, G (sim per corner) | met |
| feedback periods not holding N ring cycles | 0 | 0 | 0 | 0 | 0 | schematic, `cycles`, G | met |
| cycles correcting with the wrong sign | 0 | 0 | 0 | 0 | 0 | schematic, `cycles`, G | met |
| ten-cycle correction against the model's | at most 20% | 10.3% | 7.4% | 11.1% | 8.9 points | schematic and model, `cycles`, G (sim per corner) | met |
| power from the pin, N = 20, 200 fF per side | at most 45 mW | 31.7 mW | 29.1 mW | 36.7 mW | 13.3 mW at tt | schematic, `cycles`, G (slow and fast sim) | met at tt, where the specification sets it |
| logic bench failures, reset unknowns | 0 | 0, 0 | | | 0 | `logic_bench`, `logic_reset`, D | met |
| flow slack and routing, C bring-up | | | | |  | | not built yet, listed |

The project's own rows add the LDO's rejection at 20 MHz (27.4 to 32.0 dB against 20 dB) and its phase margin at 4.5 and 6.5 mA (86.9 to 94.2 degrees against 45), the divider's swing margin (1.11 to 1.15) and ring load (8.3 to 9.1 fF against 15 fF), all met in run G, and the detector slope above. Two planted faults are caught in run G: the band search stepping on the wrong sign by `logic_bench`, and a pump's matching amplifier with its inputs swapped by `static_phase_error`. The third, the proportional mirror written as one device, is judged on `damping_min`, met at every corner without it. Under it run G read 0.030 at slow and 0.028 at fast, but its model bench at tt stopped when the fit's search deck found no operating point, so signoff did not count the fault as caught. With the solver's added last option (`noopiter`) that deck solves, and the fault's model bench at tt, rerun alone (`signoff sim` of the patched copy), reads 0.031 with 3.7 degrees of phase margin. The whole CI was not run again after the change.

The settling run keeps every block but the ring and the dividers on transistors, and its behavioural oscillator draws the supply current that the model's fit measures at the same corner. It takes a 400 ps step and then a 50 ps step in one run, and each response is read about its own lock point. The ten-cycle bench runs every block on transistors, three runs at each ratio from the same start (no offset, 150 ps late, 150 ps early), and reads the two offset runs against the one without offset, while each model run carries the dividers' delay drift of its transistor run (`doc/notes/loop.rst`). The model carries the ring's measured lag, its detector and Kmir are measured under the loop's pulses, and damping is read both from a small step's overshoot and from the closed loop's peaking.

Run G took 63 minutes on 8 cores: 45 minutes for the rows and 17.5 minutes for the planted faults, against the aim of 30 minutes (listed under `ci_time`). Its closed-loop benches printed:

| Bench | CPU, three corners | Runs |
|---|---|---|
| `cycles` | 5395 s | tt 1290, slow 1850, fast 2255 s (fast with 40 failed operating points) |
| `model` | 3140 s | tt 996, slow 725, fast 1419 s, with the fit that the other closed-loop benches share and the ripple deck |
| `loop` | 2935 s | tt 1089, slow 780, fast 1066 s |
| `stress` | 1473 s | tt 153, slow 422, fast 898 s (34 failed operating points at fast) |
| `divider` | 361 s | one run a corner |

The range, detector, static-phase and ripple benches were not read out of run G. Those above already make 221 CPU minutes, over the 180-minute aim. Six copies of one ten-cycle transient run side by side took 94 to 99 s of CPU each against 97 s alone, so the total follows the work rather than the machine's load.

The whole transistor settle (`make loop-full`, every block on transistors, N = 20, 400 ps step, 200 reference cycles) was run by hand once at each corner on the first ring and detector, before this loop:

| Figure | tt | slow | fast |
|---|---|---|---|
| lock phase, last 20 edges | 3.10 ps | 3.57 ps | 3.50 ps |
| drift over the last 20 edges | 0.28 ps | 0.70 ps | 2.43 ps |
| settling to 50 ps | 314 ns | 179 ns | 307 ns |
| power from the pin | 18.75 mW | 15.93 mW | 22.67 mW |
| CPU | 1631 s | 1733 s | 2363 s |

The drift is the change of the offset from the 20th-last edge to the last. At fast it is 2.43 ps, more than the 2 ps that the settling run takes as settled, so the fast settle had not quite ended after 200 cycles. These runs shared the machine with a CI run.

![Phase error of the settling run at tt](doc/lock_transient.png)

The plot is made by `benches/plot_lock.py` from the phase errors of run C at tt, on the first ring and detector.

Every row that is unmet or not built yet stands in `signoff/pending` with its best figure, and the attempts on each unmet row are in `doc/notes/unmet.rst`. No block is drawn yet, so no figure comes from an extracted layout.

## Running

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, Verilator, Icarus Verilog and Yosys, Python 3 with NumPy and pytest, GNU make, and `signoff`, the sign-off tool installed on this machine (`signoff help`). `signoff run` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the behavioural oscillator and runs the settling run at tt (`benches/loop.py`) |
| `make test` | the CI check: unit tests of the measurements and fits, then `signoff run signoff/pll.toml`, then the pending list |
| `make cycles CORNER=slow` | ten reference cycles on transistors at one corner |
| `make loop-full CORNER=tt` | the whole transistor settle at one corner, about an hour |
| `make stress CORNER=tt` | least margin of every kit MOSFET to its rating in lock, with the pumps off and over pin ramps (the `stress` bench of CI, `doc/notes/stress.rst`) |
| `make logic` | the logic bench and the reset test |
| `make replica CORNER=fast` | phase margin of the ring bias's replica loop at five summing currents and its settling after a band change (`doc/notes/ring.rst`) |
| `make bench DECK=benches/ring.spice CORNER=fast` | one hand block testbench at one corner |

`.ci/run` installs what the checks use and calls `make test`. Signoff decks (`benches/ldo.spice`, `ripple.spice`, `pfdcp.spice`, `pfd.spice`) carry no includes and run with `signoff sim signoff/pll.toml BENCH --corner C`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top level `pll_core.spice` |
| `benches/` | block testbenches, the closed-loop benches (`loop.py`, `cycles.py`, `loop_full.py` on `core.py`), the range, divider and replica-loop benches, and the waveform measurements |
| `model/` | the behavioural loop model: the OpenVAF oscillator, the block fits, the loop deck, the bench `model` and the random-jitter budget |
| `rtl/`, `tb/` | the logic, its self-checking bench and its reset test |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `cases/`, and the planted faults in `faults/` |
| `doc/` | datasheet, review table, design notes |
