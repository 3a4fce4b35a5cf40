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

RESULTS_TABLE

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
| `model/` | waveform measurements and plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements |
| `doc/` | review table, design notes, planned logic |
