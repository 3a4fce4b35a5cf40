# Dual-path charge-pump PLL in IHP SG13G2

This IP makes the 2.5 or 3.125 GHz transmit clock of a 5 or 6.25 Gb/s serial link from a 156.25 MHz reference (N = 16 or 20). It runs from one 1.8 V pin shared with a digital core, from -40 to 105 C. The loop is a dual-path charge-pump PLL around a four-stage npn13G2 CML ring. Both pumps and the pre-bias of the proportional mirror are fixed fractions of the band DAC current, so the loop gain K_ICO Icp / N reduces to a multiple of the reference frequency, and damping and bandwidth rest on ratios of currents and on Ri Cint alone. Every block is a hand-written SPICE subcircuit on the kit's devices.

```
 VDD18 pin ──┬── ldo ── VDDA: bgr, idac, ring_bias, ring_core, cml_div4, lf_int, lf_prop
             ├── RC ─── VCP: pfd output stage, cp (two instances)
             ├── shunt_reg ── VLV 1.2 V: pfd inputs, cml2cmos output, tspc_div45
             └── cml_buf ── outp/outn (200 fF per side)

 ref ─► pfd ─up/dn─► cp (integral) ─► Cint, gm = 1/Ri (lf_int) ──┐
          ▲      └─► cp (proportional) ─► mirror x4, Rp Cp (lf_prop) ┤
          │                  idac: band current, pump biases ──────┴─► isum ─► ring_bias ─► ring_core ─► cml_buf
          │                                                                                   │
          └── fb ◄── tspc_div45 (/4, /5) ◄── cml2cmos ◄── cml_div4 (/4) ◄─────────────────────┘
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), at the typical corner (tt, 1.8 V, 27 C).

| Figure | Value | Limit | Run |
|---|---|---|---|
| lock phase, worst of reference edges 61 to 80 after the step | 18.7 ps | at most 50 ps | bench `loop` of `signoff run` at tt, N = 20, every block on transistors (run A below) |
| settling of the 400 ps step to within 50 ps | 179 ns (57 ps undershoot) | | run A |
| power from the 1.8 V pin in lock, 200 fF per output side | 17.4 mW | at most 45 mW | run A |
| band and control voltage found by the open-loop preset | band 9, 0.779 V | | run A |
| oscillator gain at the control node | 772 MHz/V | | run A |
| CPU time of the loop bench, one ngspice thread | 2426 s for 80 cycles (3837 s for 130 cycles) | | run D (run B) |
| ring frequency at isum = 300 uA | 3.13 GHz | | `benches/ring.spice` |
| divider chain counts right at N = 16 and 20 up to | 4.0 GHz (highest tried) | at least 3.3 GHz | `benches/divider.spice` |
| pump source to sink matching, 13 uA, out 0.35 to 1.3 V | 0.4% | 2% | `benches/cp.spice` |
| LDO dropout at 6 mA | 114 mV | at most 150 mV | `benches/ldo.spice` |
| output swing per side at 3.125 GHz into 200 fF | 406 mV | at least 300 mV | `benches/cml_buf.spice` |

Run A is the bench `loop` of a whole `signoff run` at tt with the current start of the step, planned for 100 cycles. ngspice stopped it at 659 ns, its last time point, with "timestep too small" in an npn of `cml2cmos`, after the 100th reference edge; an 80-cycle run in CI stopped the same way at its last time point. The stop time fell on the grid of the solver's 6 ps steps and rounding left a last step of about 1e-20 s (`doc/notes/bringup.rst`); the bench now stops 3 ps off that grid, which leaves the waveform before the stop unchanged. The figures above are taken over the window that the bench measures (80 cycles), which run A had completed. Run B is the same bench at tt with an earlier start of the step and 130 cycles, which completed. The closed loop on transistors takes about 4 s of CPU time per simulated nanosecond, so one corner takes 45 to 60 minutes, over the 30 minutes that the plan allowed.

The slow and fast corners of the loop run in CI too:

| Corner | Band, control voltage | Lock phase, edges 61 to 80 | Settling to 50 ps | Power | Run |
|---|---|---|---|---|---|
| slow (ss, 1.71 V, 105 C) | 19, 0.874 V | 41.9 ps | 237 ns (136 ps undershoot) | 14.9 mW | bench `loop` of `signoff run`, schematic |
| fast (ff, 1.89 V, -40 C) | 1, 0.784 V | 7.8 ps | 205 ns | 20.9 mW | bench `loop` of `signoff run`, schematic |

Run D is the whole `.ci/run` in a clean clone of the commit that stops 3 ps off the step grid: the tt figures above came out unchanged (18.71 ps, 17.40 mW, settling 179.2 ns), and the slow and fast rows of this table come from the same run, SIGNOFF OPEN with `lock_typical`, `lock` and `power` met; the three corners ran in parallel and the whole run took about 61 minutes. At fast the bench fell back to the 0.02 V start kick. At fast the preset lands on band 1 of 0 to 31, which leaves little room below 3.125 GHz at -40 C: the range rows are not built yet and stay listed. Every row of the specification that is not met or not built yet is listed in `signoff/pending`.

![Phase error of the closed loop at tt](doc/lock_transient.png)

The plot is made by `benches/plot_lock.py` from the phase errors of run A.

The block figures come from the hand-run testbenches in `benches/` at the typical corner (`make bench DECK=benches/NAME.spice`); the notes in `doc/notes/` give each block's figures at the slow and fast corners too, and what went wrong on the way.

## Running

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, GNU make, and `signoff`, the sign-off tool installed on this machine (`signoff help`). `signoff run` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs the closed loop on transistors at tt (`benches/loop.py`) and prints its figures |
| `make test` | the CI check: unit tests of the measurements, then `signoff run signoff/pll.toml`, then the pending list |
| `make bench DECK=benches/ring.spice CORNER=slow` | one block testbench at one corner |

`.ci/run` installs what the checks use and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top level `pll_core.spice` |
| `benches/` | block testbenches, the closed-loop bench `loop.py`, the behavioural stand-ins for bring-up |
| `model/` | the behavioural loop model |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements |
| `doc/` | review table, design notes, planned logic |
