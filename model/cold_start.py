#!/usr/bin/env python3
"""Cold start of the behavioural loop with the logic attached through d_cosim: power-up,
start-up wait, band search, acquisition and the lock flag, at N = 16 and 20."""
import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import string
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import behaviour, fit as fitting, sim  # noqa: E402
from model.fit import FitError, SimulationError  # noqa: E402

TEMPLATE = pathlib.Path(__file__).resolve().parent / "cold_start.spice"
RTL = [ROOT / "rtl/pll_fb_counter.sv", ROOT / "rtl/pll_logic.sv"]
F_REF = fitting.F_REF
PERIOD = fitting.PERIOD
RATIOS = (16, 20)
CODES = 32

# RUN LENGTHS, in reference cycles
RESET_CYCLES = 313         # reset held through the 2 us supply ramp
WRITE_CYCLE = 340          # CTRL written during the start-up wait
HOLD_CYCLES = 640          # lock must stay high for 5 lock windows
STOP_CYCLES = 40000        # 256 us, where a run without lock ends
FINE_CYCLES = 640          # fine step through acquisition

# BIAS START-UP
SUPPLY_RAMP = 2e-6
DROPOUT = 0.12
BAND_STEP_AT = 30e-6
BAND_STEP_POINTS = [1e-9, 2e-9, 3e-9, 5e-9, 7e-9, 10e-9, 15e-9, 20e-9, 30e-9, 50e-9, 100e-9, 200e-9, 500e-9]
BAND_STEP_END = 1e-6
BIAS_TOLERANCE = 0.01
BIAS_FLAT = 1e-3

# DECK
MAX_STEP = 0.5e-9
PRINT_STEP = 20e-9
FINE_STEP = 20e-12
RESET_S = behaviour.RESET_S
LEAD_FAR_NS = behaviour.LEAD_FAR_NS

WRAPPER = """`timescale 1ns / 1ps
module cold_start_logic (input wire [4:0] in, output wire [18:0] out);
  wire [7:0] status;
  wire [4:0] band;
  wire nsel, clamp_lo, clamp_hi, cp_en, lock, settle;

  // A write strobe on in[3] writes CTRL with start and the ratio on in[4]; otherwise the
  // port reads STATUS.
  pll_logic core (
    .clk (in[0]), .fb_clk (in[1]), .rst_n (in[2]), .reg_sel (1'b1), .reg_write (in[3]),
    .reg_addr (in[3] ? 2'd0 : 2'd2), .reg_wdata ({6'b0, in[4], 1'b1}), .reg_rdata (status),
    .band (band), .nsel (nsel), .clamp_lo (clamp_lo), .clamp_hi (clamp_hi), .cp_en (cp_en),
    .lock (lock), .settle (settle));

  assign out = {status, settle, lock, cp_en, clamp_hi, clamp_lo, nsel, band};
endmodule
"""


class ColdStartError(RuntimeError):
    pass


# MEASUREMENTS

def _series(time, value):
    try:
        time = numpy.asarray(time, dtype=float)
        value = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ColdStartError(f"not numbers: {error}") from error
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise ColdStartError("time and value must be 1-D lists of equal length, at least 3 points")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(value)):
        raise ColdStartError("values are not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise ColdStartError("time does not increase")
    return time, value


def settled_time(time, value, final, tolerance=BIAS_TOLERANCE):
    """First time after which value stays within tolerance of final, to the end of the record."""
    time, value = _series(time, value)
    if final == 0:
        raise ColdStartError("final value is zero")
    outside = numpy.nonzero(numpy.abs(value - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise ColdStartError(f"not within {tolerance * 100:g}% of the final value at the end of the record")
    # linear crossing of the tolerance band between the last outside point and the next
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    bound = final + numpy.sign(v0 - final) * tolerance * abs(final)
    return float(t0 + (bound - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def bias_settling(time, isum, step_at):
    """Power-up settling time of the DAC current (within 1% of its value just before the band
    step at step_at, which must be flat within 0.1%) and the 63% time of the band step."""
    time, isum = _series(time, isum)
    before = time < step_at
    if before.sum() < 3 or (~before).sum() < 3:
        raise ColdStartError("band step outside the record")
    final = float(isum[before][-1])
    late = before & (time > step_at - 5e-6)
    if late.sum() < 2 or numpy.ptp(isum[late]) > BIAS_FLAT * abs(final):
        raise ColdStartError("DAC current still moving before the band step")
    settle = settled_time(time[before], isum[before], final)
    try:
        tau = fitting.fit_pole(time, isum, step_at)
    except FitError as error:
        raise ColdStartError(f"band step: {error}") from error
    return {"bias_on_s": settle, "tau_dac_s": tau, "idac_a": final,
            "idac_step_a": float(isum[-1] - final)}


def lock_result(run, hold_cycles=None, stop_cycles=None):
    """Lock time of one run from its printed rows: the last rise of lock, which must then have
    stayed high for hold_cycles reference cycles; an exception when it did not."""
    hold_cycles = HOLD_CYCLES if hold_cycles is None else hold_cycles
    stop_cycles = STOP_CYCLES if stop_cycles is None else stop_cycles
    for key in ("time_end", "held_end", "band_end", "fail_max"):
        if key not in run:
            raise ColdStartError(f"run printed no {key}")
    hold_us = hold_cycles * PERIOD * 1e6
    if run["fail_max"] > 0.5:
        raise ColdStartError(f"calibration failed on band {run['band_end']:.0f}")
    if run["held_end"] <= hold_us:
        raise ColdStartError(f"no lock held for {hold_cycles} reference cycles within "
                             f"{stop_cycles} ({run['time_end'] * 1e6:.1f} us)")
    if "lock_rise" not in run:
        raise ColdStartError("run printed no lock time")
    rise = run["lock_rise"]
    if not 0 < rise < run["time_end"] or run["time_end"] - rise < hold_cycles * PERIOD * 0.99:
        raise ColdStartError(f"lock rose at {rise * 1e6:.2f} us, run ended at {run['time_end'] * 1e6:.2f} us")
    band = run["band_end"]
    if abs(band - round(band)) > 0.01 or not 0 <= round(band) < CODES:
        raise ColdStartError(f"band code {band} at the end of the run")
    return {"lock_us": rise * 1e6, "band": int(round(band)),
            "settle_fall_us": run.get("settle_fall", float("nan")) * 1e6,
            "pumps_on_us": run.get("pumps_on", float("nan")) * 1e6}


def trim_trace(path, time_end):
    """Cut the evenly spaced trace of a run at the time it stopped; ngspice fills the rest of
    its grid with zeros."""
    lines = pathlib.Path(path).read_text().splitlines()
    kept = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        try:
            time = float(words[0])
        except ValueError as error:
            raise ColdStartError(f"{path}: unreadable line '{line.strip()}'") from error
        if time > time_end:
            break
        kept.append(line)
    if len(kept) < 3:
        raise ColdStartError(f"{path}: no trace before {time_end * 1e6:.2f} us")
    pathlib.Path(path).write_text("\n".join(kept) + "\n")


def worst_lock(results):
    """Worst lock time over the ratios, and the ratio that gave it."""
    if not results:
        raise ColdStartError("no runs")
    ratio = max(results, key=lambda key: results[key]["lock_us"])
    return results[ratio]["lock_us"], ratio


# DECKS

def bias_deck(header, netlist, vdd, vlv):
    """bgr and idac from a supply ramp with settle held by the logic, on band 0, then one band
    step to band 1. Loads as in the bias start-up bench."""
    step = " ".join(f"{BAND_STEP_AT + t:.6e} {vlv:.4g}" for t in BAND_STEP_POINTS)
    stop = BAND_STEP_AT + BAND_STEP_END
    lines = [
        "Bias start-up and one band step, settle held",
        header.rstrip(), netlist.rstrip(), "",
        "* SUPPLY, SETTLE AND BAND",
        f"vpin vpin 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd - DROPOUT:.4f})",
        "rsup vpin vdda 1",
        f"vsettle settles 0 {vlv:.4g}",
        "rsettle settles settle 1k",
        # the extra corners after the step are breakpoints, so the step is sampled finely
        f"vb0 b0s 0 pwl(0 0 {BAND_STEP_AT:.6e} 0 {step})",
        "rb0 b0s b0 1k",
    ]
    lines += [f"rb{bit} 0 b{bit} 1k" for bit in range(1, 5)]
    lines += [
        "xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr",
        "xdac vdda 0 ib0 settle b4 b3 b2 b1 b0 isum ipre idac", "",
        "* LOADS, the other bias users as diodes and isum at 0.9 V",
    ]
    lines += [f"xd{k} ib{k} ib{k} 0 0 sg13_lv_nmos w=2u l=1u" for k in range(1, 5)]
    lines += ["vsum vsums 0 0.9", "rsum vsums isum 10", "vpre ipre 0 1.0", "",
              ".option method=trap", f".option {sim.SOLVERS[0]}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10n {stop:.6e} 0 20n", "let m_isum = i(vsum)", "wrdata bias.txt m_isum", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_tables(params):
    """Normalised slope tables of the detector, or gain 1 when its characteristic is unusable."""
    detector = params.get("detector", {})
    if "error" in detector or "integral" not in detector:
        flat = f"0, 1, {LEAD_FAR_NS:g}, 1"
        return {"lead_table": flat, "lag_table": flat, "lead_table_p": flat, "lag_table_p": flat}, False
    return behaviour.detector_tables(params), True


def _edge_window(cycle):
    """pwl points of a strobe that is high across the rising reference edge of one cycle."""
    start = (cycle + 0.25 - 0.5) * PERIOD
    stop = (cycle + 0.25 + 0.5) * PERIOD
    return f"0 0 {start:.6e} 0 {start + 1e-10:.6e} 1 {stop:.6e} 1 {stop + 1e-10:.6e} 0"


def deck(params, ratio, bias, library, osdi, name):
    if len(params["bands"]) != CODES:
        raise FitError(f"{len(params['bands'])} bands in the parameters, {CODES} expected")
    tables, measured = detector_tables(params)
    band_table = ", ".join(f"{code}, {behaviour.band_current(params, code) * 1e6:.5f}" for code in range(CODES))
    pre_table = ", ".join(f"{code}, {params['bands'][code]['iprop'] / params['kmir'] * 1e6:.5f}"
                          for code in range(CODES))
    vlv = params["vlv"]
    high = "d_pullup" if ratio == 20 else "d_pulldown"
    values = {
        "ratio": ratio, "name": name, "vlv": f"{vlv:.4g}", "half": f"{vlv / 2:.4g}",
        "sharpness": behaviour.SHARPNESS, "first": behaviour.FIRST_EDGE, "f_ref": f"{F_REF:.8e}",
        "library": str(library),
        "nsel_card": f"aratio nsel20 ratio\n.model ratio {high}",
        "reset_at": f"{RESET_CYCLES * PERIOD:.6e}", "reset_done": f"{RESET_CYCLES * PERIOD + 1e-10:.6e}",
        "write_card": _edge_window(WRITE_CYCLE), "reset_s": f"{RESET_S:.3g}",
        "cint": f"{params['cint']:.5e}", "vl_start": f"{params['bands'][0]['vl']:.4f}",
        "vl_table": ", ".join(f"{code}, {band['vl']:.4f}" for code, band in enumerate(params["bands"])),
        "vh_table": ", ".join(f"{code}, {band['vh']:.4f}" for code, band in enumerate(params["bands"])),
        "v_top": f"{params['v_top']:.4f}", "v_top_near": f"{params['v_top'] - 0.05:.4f}",
        "v_bottom": f"{params['v_bottom']:.4f}", "v_bottom_near": f"{params['v_bottom'] + 0.05:.4f}",
        "gm_table": ", ".join(f"{v:.5g}, {i:.6e}" for v, i in params["iint_table"]),
        "bias_on": f"{bias['bias_on_s']:.6e}", "bias_done": f"{bias['bias_on_s'] + 1e-9:.6e}",
        "band_table": band_table, "pre_table": pre_table, "c_dac": f"{bias['tau_dac_s'] / 1e3:.5e}",
        "kmir": f"{params['kmir']:.5g}", "c_ripple": f"{params['tau_p'] / 1e3:.5e}",
        "vdda": f"{params['bands'][0]['vdda']:.4f}",
        "osc_card": behaviour.osc_model_card(params, ratio, behaviour.FIRST_EDGE), "fine_step": f"{FINE_STEP:.3g}",
        "grid_hz": f"{1 / (2 * FINE_STEP):.4g}", "fine_us": f"{FINE_CYCLES * PERIOD * 1e6:.4f}",
        "hold_us": f"{HOLD_CYCLES * PERIOD * 1e6:.4f}", "osdi": str(osdi),
        "print_step": f"{PRINT_STEP:.3g}", "stop": f"{STOP_CYCLES * PERIOD:.6e}", "max_step": f"{MAX_STEP:.3g}",
    }
    values.update(tables)
    for path in ["icpi_up", "icpi_dn", "icpp_up", "icpp_dn"]:
        slope, intercept = params["pumps"][path]
        values[f"{path}_slope"] = f"{slope:.6e}"
        values[f"{path}_0"] = f"{intercept:.6e}"
    return string.Template(TEMPLATE.read_text()).substitute(values), measured


# RUNS

def vlnggen():
    """ngspice's Verilator build script, installed beside the ngspice binary."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice not found")
    script = pathlib.Path(binary).resolve().parent.parent / "share/ngspice/scripts/vlnggen"
    if not script.exists():
        raise SimulationError(f"no vlnggen at {script}")
    return script


def compile_logic(folder, cpu):
    """pll_logic and its d_cosim wrapper built by Verilator through vlnggen, once per folder."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cold_start_logic.so"
    newest = max(path.stat().st_mtime for path in RTL)
    if target.exists() and target.stat().st_mtime >= newest:
        return target
    (folder / "cold_start_logic.v").write_text(WRAPPER)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "vlnggen.log", "w") as log:
        subprocess.run(["ngspice", "-b", str(vlnggen()), "--", "--top-module", "cold_start_logic",
                        "cold_start_logic.v"] + [str(path) for path in RTL],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if not target.exists():
        raise SimulationError(f"vlnggen built no library, see {folder / 'vlnggen.log'}")
    return target


def bias_run(header, netlist, folder, vdd, vlv, cpu):
    folder = pathlib.Path(folder)
    sim.run_solvers(folder, "bias", bias_deck(header, netlist, vdd, vlv), cpu)
    try:
        data = numpy.loadtxt(folder / "bias.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {folder / 'bias.txt'}: {error}") from error
    if data.shape[1] != 2:
        raise SimulationError(f"{folder / 'bias.txt'}: {data.shape[1]} columns, 2 expected")
    return bias_settling(data[:, 0], data[:, 1], BAND_STEP_AT)


STOPPED = "condition met: stop  when v(held)"
FAILURES = re.compile(r"timestep too small|aborted|^error|could not be simulated|unknown subckt|unknown model"
                      r"|cannot open|can't find", re.IGNORECASE | re.MULTILINE)


def run_deck(folder, name, text, cpu):
    """One ngspice run that ends on its stop condition or at its stop time; SimulationError
    on any other interruption or error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(sim.spiceinit())
    (folder / f"{name}.spice").write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    body = log.read_text(errors="replace")
    check_log(body, result.returncode, f"{name} ({log})")
    return body


def check_log(body, returncode, name):
    """SimulationError unless the run ended normally or on the lock-held stop alone."""
    interrupted = body.count("simulation interrupted")
    bad = FAILURES.search(body)
    if returncode != 0 or bad or interrupted > (1 if STOPPED in body else 0):
        reason = bad.group(0) if bad else ("interrupted" if interrupted else f"exit {returncode}")
        raise SimulationError(f"{name}: ngspice failed ({reason})")


def cold_run(params, ratio, bias, library, osdi, folder, cpu):
    name = f"cold_n{ratio}"
    text, measured = deck(params, ratio, bias, library, osdi, name)
    body = run_deck(folder, name, text, cpu)
    rows = sim.rows(body, "coldrun")
    if len(rows) != 1:
        raise ColdStartError(f"{name}: {len(rows)} result lines")
    run = rows[0]
    locks = sim.rows(body, "coldlock")
    if len(locks) > 1:
        raise ColdStartError(f"{name}: {len(locks)} lock lines")
    if locks:
        run.update(locks[0])
    if "time_end" in run:
        trim_trace(pathlib.Path(folder) / f"{name}.txt", run["time_end"])
    try:
        result = lock_result(run)
    except ColdStartError as error:
        raise ColdStartError(f"N = {ratio}: {error}") from error
    result["detector_measured"] = measured
    return result


def lock_time(header, netlist, params, folder, vdd, vlv):
    """Power-up to lock at N = 16 and 20 in the model with the logic; the worst in lock_time_us.
    Raises ColdStartError, SimulationError or FitError when a run fails or never locks."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cpu = [0.0]
    library = compile_logic(folder / "logic", cpu)
    osdi = sim.compile_osc(folder)
    bias = bias_run(header, netlist, folder / "bias", vdd, vlv, cpu)
    results = {ratio: cold_run(params, ratio, bias, library, osdi, folder, cpu) for ratio in RATIOS}
    worst, _ = worst_lock(results)
    return {"lock_time_us": worst, "n16_us": results[16]["lock_us"], "n20_us": results[20]["lock_us"],
            "band_n16": results[16]["band"], "band_n20": results[20]["band"],
            "bias_on_us": bias["bias_on_s"] * 1e6, "tau_dac_ns": bias["tau_dac_s"] * 1e9,
            "settle_fall_n16_us": results[16]["settle_fall_us"], "settle_fall_n20_us": results[20]["settle_fall_us"],
            "detector_measured": results[16]["detector_measured"], "cpu_s": cpu[0]}


def corner_inputs(corner):
    """Header, bias netlist, supplies and run folder from signoff when it runs the script,
    else from the hand-bench corner."""
    if "SIGNOFF_HEADER" in os.environ:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "cold_start"
        return header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLV"]), folder
    sys.path.insert(0, str(ROOT / "benches"))
    import run as runner
    _, vdd, _, _, vlv = runner.CORNERS[corner]
    netlist = "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in ("bgr", "idac"))
    return runner.header(corner), netlist, vdd, vlv, ROOT / "build/cold_start" / corner


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--params", required=True,
                        help="parameters written by the model bench; {corner} is replaced by the corner")
    parser.add_argument("--folder")
    args = parser.parse_args()
    header, netlist, vdd, vlv, folder = corner_inputs(args.corner)
    folder = pathlib.Path(args.folder) if args.folder else folder
    try:
        params = json.loads(pathlib.Path(args.params.format(corner=args.corner)).read_text())
        result = lock_time(header, netlist, params, folder, vdd, vlv)
    except (OSError, ValueError, KeyError, ColdStartError, SimulationError, FitError) as error:
        print(f"cold_start: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        if key == "detector_measured":
            print("detector gain: " + ("measured" if value else "1, its characteristic is unusable"))
        else:
            print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
