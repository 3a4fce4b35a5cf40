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

RESULTS_TABLE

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
