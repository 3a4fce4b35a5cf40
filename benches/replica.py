#!/usr/bin/env python3
"""Replica loop of ring_bias: phase margin at the band currents and settling after a band change."""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import run as runner  # noqa: E402

# isum from below the lowest band at fast to above the top band at slow
CURRENTS_UA = (600, 900, 1500, 2650, 3000)
# band changes: steps of isum on the lowest, middle and top bands, timed until vload is
# within 1 % of its step
STEPS_UA = ((600, 700), (1200, 1400), (2600, 2800))
STEP_AT_S = 100e-9
STEP_RISE_S = 10e-9
STEP_STOP_S = 1.1e-6
SETTLE_SHARE = 0.01
# the ring's gate loads on the bias lines, as in the ring testbench's noise copy
LOAD_CAP = {"vtail": "8p", "vload": "1.5p"}


class BenchError(RuntimeError):
    pass


# LOOP BREAK

def broken_cell(text):
    """ring_bias with the amplifier's gate on the replica node moved to a port of its own.

    The cell gains the ports rep (the replica node) and repb (that gate)."""
    match = re.search(r"^\.subckt\s+ring_bias\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("spice/ring_bias.spice has no ring_bias")
    lines = text.splitlines()
    section, hits = None, []
    for index, line in enumerate(lines):
        label = re.match(r"^\*\s+([A-Z][A-Z ]+)$", line)
        if label:
            section = label.group(1)
            continue
        words = line.split(";")[0].split()
        if section == "AMPLIFIER" and len(words) > 4 and words[0].lower().startswith("x") and words[2] == "rep":
            hits.append(index)
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} amplifier gates on rep, one expected")
    words = lines[hits[0]].split(";")[0].split()
    words[2] = "repb"
    lines[hits[0]] = " ".join(words)
    text = "\n".join(lines)
    text = re.sub(r"^\.subckt\s+ring_bias\s+(.*)$", r".subckt ring_bias_break \1 rep repb", text,
                  count=1, flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(r"^\.ends\s+ring_bias\s*$", ".ends ring_bias_break", text, flags=re.MULTILINE | re.IGNORECASE)


# DECK

def copy(tag, vinj, iinj):
    loads = "\n".join(f"c{net}{tag} {net}{tag} 0 {value}" for net, value in LOAD_CAP.items())
    return f"""vreg{tag} vreg{tag} 0 {{vdd-0.12}}
rdd{tag} vreg{tag} vdda{tag} 1
isum{tag} vdda{tag} isum{tag} dc 1.5m
rsum{tag} vdda{tag} isum{tag} 1meg
cisum{tag} isum{tag} 0 1p
xbias{tag} vdda{tag} 0 isum{tag} vtail{tag} vload{tag} icpi{tag} icpp{tag} 0 rep{tag} repb{tag} ring_bias_break
vsy{tag} rep{tag} ya{tag} 0
vinj{tag} xa{tag} ya{tag} dc 0 ac {vinj}
vsx{tag} xa{tag} repb{tag} 0
iinj{tag} 0 xa{tag} dc 0 ac {iinj}
{loads}
xdci{tag} icpi{tag} icpi{tag} vdda{tag} vdda{tag} sg13_hv_pmos w=6u l=2u ng=1 m=8
xdcp{tag} icpp{tag} icpp{tag} vdda{tag} vdda{tag} sg13_hv_pmos w=6u l=2u ng=1 m=8
"""


def deck():
    points = " ".join(str(value) for value in CURRENTS_UA)
    steps = "\n".join(f"""alter isumv pwl = [ 0 {low}u {STEP_AT_S} {low}u {STEP_AT_S + STEP_RISE_S} {high}u ]
alter isumi dc = {low}u
tran 0.2n {STEP_STOP_S} 0 0.2n
wrdata step_{low}.txt v(vloadv)""" for low, high in STEPS_UA)
    return f"""replica loop of ring_bias
.include header.spice
.include cells.spice
.option rshunt=1e10

* VOLTAGE INJECTION
* Middlebrook's two injections at the amplifier's gate on the replica node, each in a copy
* of its own, with the summing current, the supply and the ring's gate loads
{copy("v", 1, 0)}
* CURRENT INJECTION
{copy("i", 0, 1)}
.control
set noaskquit
foreach ua {points}
  let amps = $ua*1e-6
  alter isumv dc = $&amps
  alter isumi dc = $&amps
  op
  let vload_v = v(vloadv)
  let drop_mv = (v(vddav) - v(repv))*1e3
  echo "vload_v_$ua = $&vload_v"
  echo "replica_drop_mv_$ua = $&drop_mv"
  ac dec 40 10 1e10
  let tv = -v(yav)/v(xav)
  let ti = -i(vsyi)/i(vsxi)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tloop)
  let tph = cph(tloop)*180/pi
  let tdc = db(tmag[0])
  echo "loop_gain_dc_db_$ua = $&tdc"
  wrdata loop_$ua tmag tph
end

* BAND CHANGES
{steps}
shell cat /proc/$$/stat
.endc
.end
"""


# FIGURES

def read_loop(path):
    table = numpy.loadtxt(path)
    if table.ndim != 2 or table.shape[1] < 4:
        raise BenchError(f"{path.name}: unreadable")
    return table[:, 0], table[:, 1], table[:, 3]


def margin(freq, mag, phase):
    """Crossover (Hz) and phase margin (degrees) at the last fall of |T| through 1."""
    if not mag[0] > 1:
        raise BenchError("loop gain under 1 at the lowest frequency")
    if abs(phase[0]) > 30:
        raise BenchError(f"loop gain's phase {phase[0]:.0f} degrees at the lowest frequency, not negative feedback")
    falls = numpy.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(falls) == 0:
        raise BenchError("loop gain never falls through 1")
    k = falls[-1]
    share = numpy.log(mag[k]) / (numpy.log(mag[k]) - numpy.log(mag[k + 1]))
    crossing = numpy.exp(numpy.log(freq[k]) + share * (numpy.log(freq[k + 1]) - numpy.log(freq[k])))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return crossing, 180 + phase_at - phase[0]


def settling(path, start=STEP_AT_S, share=SETTLE_SHARE):
    table = numpy.loadtxt(path)
    time, value = table[:, 0], table[:, 1]
    before = value[numpy.searchsorted(time, start) - 1]
    final = value[-1]
    step = final - before
    if abs(step) < 1e-3:
        raise BenchError(f"vload moved by {step * 1e3:.2f} mV, too little to time")
    outside = numpy.nonzero(numpy.abs(value - final) > share * abs(step))[0]
    last = time[outside[-1]] if len(outside) else start
    if last > 0.8 * time[-1]:
        raise BenchError("vload had not settled by the end of the run")
    return (last - start), step


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(runner.CORNERS))
    parser.add_argument("--folder")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder) if args.folder else ROOT / "build/bench/replica" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(runner.header(args.corner))
    (folder / ".spiceinit").write_text(runner.spiceinit())
    (folder / "cells.spice").write_text(broken_cell((ROOT / "spice/ring_bias.spice").read_text()))
    (folder / "replica.spice").write_text(deck())
    for stale in list(folder.glob("*.txt")) + list(folder.glob("loop_*")):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", "replica.spice"], cwd=folder,
                            stdout=open(folder / "run.log", "w"), stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "Simulation interrupted" in log:
        print(f"replica: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    try:
        for line in log.splitlines():
            if re.match(r"^(vload_v|replica_drop_mv|loop_gain_dc_db)_\d+ = ", line):
                print(line.strip())
        margins = []
        for ua in CURRENTS_UA:
            crossing, phase_margin = margin(*read_loop(folder / f"loop_{ua}"))
            margins.append(phase_margin)
            print(f"crossover_mhz_{ua} = {crossing / 1e6:.2f}")
            print(f"phase_margin_deg_{ua} = {phase_margin:.1f}")
        print(f"phase_margin_min_deg = {min(margins):.1f}")
        for low, _ in STEPS_UA:
            time, step = settling(folder / f"step_{low}.txt")
            print(f"band_step_vload_mv_{low} = {step * 1e3:.2f}")
            print(f"band_settle_ns_{low} = {time * 1e9:.1f}")
    except (BenchError, OSError, ValueError) as error:
        print(f"replica: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
