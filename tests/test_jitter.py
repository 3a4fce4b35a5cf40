import json
import math
import pathlib
import sys
import types

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import jitter  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
ZETA = 1.07
FN = 1.2e6
RATIO = 20


def ideal_loop(zeta=ZETA, fn=FN, ratio=RATIO, **changes):
    """Gains whose open loop is the ideal type-II (wn^2 + 2 zeta wn s) / s^2: no lag, delay or ripple pole."""
    wn = 2 * math.pi * fn
    values = {"ratio": ratio, "k": 1e12, "gm": 2e-4, "cint": 100e-12, "kmir": 3.0, "tau_p": 0.0,
              "ring_lag": 0.0, "ring_delay": 0.0}
    values["icpi"] = wn ** 2 * ratio * values["cint"] / (values["k"] * values["gm"])
    values["icpp"] = 2 * zeta * wn * ratio / (values["k"] * values["kmir"])
    values.update(changes)
    return values


def second_order(f, zeta=ZETA, fn=FN):
    s = 2j * math.pi * numpy.asarray(f, dtype=float)
    wn = 2 * math.pi * fn
    return s, wn, s * s + 2 * zeta * wn * s + wn * wn


# LOOP SHAPING

def test_an_ideal_type_ii_open_loop_gives_the_closed_forms():
    f = numpy.geomspace(1e3, 1e9, 61)
    loop = ideal_loop()
    s, wn, d = second_order(f)
    assert jitter.oscillator_path(loop, f) == pytest.approx(numpy.abs(s * s / d) ** 2, rel=1e-9)
    integral = (2 * math.pi * RATIO / loop["icpi"]) ** 2 * numpy.abs(wn * wn / d) ** 2
    proportional = (2 * math.pi * RATIO / loop["icpp"]) ** 2 * numpy.abs(2 * ZETA * wn * s / d) ** 2
    assert jitter.pump_path(loop, f, "int") == pytest.approx(integral, rel=1e-9)
    assert jitter.pump_path(loop, f, "prop") == pytest.approx(proportional, rel=1e-9)


def test_the_high_pass_fails_with_a_swapped_sign_or_twice_the_gain():
    f = numpy.array([0.3 * FN, FN, 3 * FN])
    s, _, d = second_order(f)
    good = numpy.abs(s * s / d) ** 2
    assert jitter.oscillator_path(ideal_loop(), f) == pytest.approx(good, rel=1e-9)
    doubled = ideal_loop()
    doubled["k"] *= 2
    assert not numpy.allclose(jitter.oscillator_path(doubled, f), good, rtol=0.1)
    # 1 / (1 - G) in place of 1 / (1 + G) peaks many times higher near fn
    gain = ideal_loop()
    open_loop = jitter.behaviour.open_loop(gain, f)
    assert not numpy.allclose(numpy.abs(1 / (1 - open_loop)) ** 2, good, rtol=0.1)


def test_the_ring_lag_and_ripple_pole_add_peaking_and_pass_more_noise():
    f = numpy.geomspace(1e4, 78e6, 400)
    ideal = jitter.oscillator_path(ideal_loop(), f)
    lagged = jitter.oscillator_path(ideal_loop(ring_lag=15e-9, ring_delay=3e-9, tau_p=5e-9), f)
    assert ideal.max() < 1.1
    assert lagged.max() > 1.3
    assert numpy.trapezoid(lagged / f ** 2, f) > 1.2 * numpy.trapezoid(ideal / f ** 2, f)


def test_pump_paths_at_low_frequency_refer_by_the_effective_pump_current():
    f = numpy.array([1e2])
    loop = ideal_loop()
    assert jitter.pump_path(loop, f, "int")[0] == pytest.approx((2 * math.pi * RATIO / loop["icpi"]) ** 2, rel=1e-3)
    twice = ideal_loop(icpi=2 * loop["icpi"])
    assert jitter.pump_path(twice, f, "int")[0] == pytest.approx(jitter.pump_path(loop, f, "int")[0] / 4, rel=1e-3)
    assert jitter.pump_path(loop, f, "prop")[0] < 1e-6 * jitter.pump_path(loop, f, "int")[0]


def test_a_missing_or_garbled_loop_fails():
    f = numpy.array([1e6])
    for key in ("k", "ring_lag", "ratio"):
        loop = ideal_loop()
        del loop[key]
        with pytest.raises(jitter.JitterError):
            jitter.oscillator_path(loop, f)
    for key, value in (("gm", 0.0), ("cint", float("nan")), ("tau_p", -1e-9), ("k", "1e12")):
        with pytest.raises(jitter.JitterError):
            jitter.oscillator_path(ideal_loop(**{key: value}), f)
    with pytest.raises(jitter.JitterError):
        jitter.pump_path(ideal_loop(), f, "integral")


# INTEGRATION AND UNITS

def white_fm_jitter(density, loop=None, low=1.0, high=1e11):
    """rms jitter of white frequency noise through the loop's high pass, by the budget's own steps."""
    f = numpy.geomspace(low, high, 400)
    shaped = jitter.phase_from_fractional_frequency(f, numpy.full_like(f, density))
    return jitter.rms_seconds(jitter.integrate(f, shaped * jitter.oscillator_path(loop or ideal_loop(), f), low, high))


def test_white_frequency_noise_through_the_high_pass_matches_the_closed_form():
    density = 1e-15
    # sigma_t^2 = S_y / (16 pi zeta fn)
    expected = math.sqrt(density / (16 * math.pi * ZETA * FN))
    assert white_fm_jitter(density) == pytest.approx(expected, rel=2e-3)


def test_white_frequency_noise_through_a_first_order_high_pass():
    # proportional path alone: G = fc / (j f), so sigma_t^2 = S_y / (8 pi fc)
    fc = 2e6
    loop = ideal_loop(icpi=1e-30)
    loop["icpp"] = 2 * math.pi * fc * RATIO / (loop["k"] * loop["kmir"])
    density = 1e-15
    expected = math.sqrt(density / (8 * math.pi * fc))
    assert white_fm_jitter(density, loop, 1e-2, 1e13) == pytest.approx(expected, rel=2e-3)
    loop["icpp"] *= 2
    assert white_fm_jitter(density, loop, 1e-2, 1e13) == pytest.approx(expected / math.sqrt(2), rel=2e-3)


def test_twice_the_density_gives_root_two_the_jitter():
    assert white_fm_jitter(2e-15) / white_fm_jitter(1e-15) == pytest.approx(math.sqrt(2), rel=1e-6)


def test_integration_band_limits_are_honoured():
    f = numpy.geomspace(1e3, 1e9, 50)
    flat = numpy.full_like(f, 1e-12)
    assert jitter.integrate(f, flat, 1e4, 78e6) == pytest.approx(1e-12 * (78e6 - 1e4), rel=1e-4)
    falling = 1e-6 / f ** 2
    assert jitter.integrate(f, falling, 1e4, 78e6) == pytest.approx(1e-6 * (1 / 1e4 - 1 / 78e6), rel=1e-4)


def test_rms_seconds_of_a_known_phase():
    sigma_phase = 2 * math.pi * 3.125e9 * 1e-12
    assert jitter.rms_seconds(sigma_phase ** 2) == pytest.approx(1e-12, rel=1e-12)
    assert jitter.rms_seconds(sigma_phase ** 2, 1.5625e9) == pytest.approx(2e-12, rel=1e-12)


def test_pump_noise_takes_its_own_path():
    f = numpy.array([1e3, 1e6, 1e8])
    loop = ideal_loop()
    phase = jitter.phase_from_pump(f, numpy.full(3, 1e-24), loop, "int")
    assert phase == pytest.approx(1e-24 * jitter.pump_path(loop, f, "int"), rel=1e-12)
    assert jitter.phase_from_pump(f, numpy.full(3, 2e-24), loop, "prop") == pytest.approx(
        2e-24 * jitter.pump_path(loop, f, "prop"), rel=1e-12)


def test_integration_rejects_bad_input():
    f = numpy.geomspace(1e3, 1e9, 10)
    good = numpy.full_like(f, 1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f[3:], good[3:])  # starts above 10 kHz
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f, numpy.where(f > 1e6, numpy.nan, good))
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f, -good)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f[::-1], good)
    with pytest.raises(jitter.JitterError):
        jitter.rms_seconds(-1.0)


# IMPULSE SENSITIVITY

def synthetic_edges(period, kicks, steps, count, disturb=0.0):
    """Rising and falling edges of a clock with a slow drift, a falling-edge offset and a step at each kick.
    The three half periods after a kick carry an extra error that the fit must leave out."""
    rising, falling = [], []
    for n in range(2 * count):
        time = n * period / 2 + 1e-9
        time += 2e-13 * (time / 1e-7) ** 2
        time += sum(step for kick, step in zip(kicks, steps) if time > kick)
        recent = [kick for kick in kicks if 0 < time - kick < 1.5 * period]
        if recent:
            time += disturb
        (falling if n % 2 else rising).append(time + (3e-15 if n % 2 else 0.0))
    return numpy.array(rising), numpy.array(falling)


def test_phase_steps_recover_known_shifts_of_both_signs():
    period = 320e-12
    kicks = 1e-9 + period * (numpy.arange(1, 40, 4) + 0.3)
    steps = numpy.array([0.4, -0.2, 0.1, 0.0, -0.5, 0.3, 0.25, -0.05, 0.15, -0.35]) * 1e-12
    rising, falling = synthetic_edges(period, kicks, steps, 45, disturb=2e-12)
    found = jitter.phase_steps(rising, falling, kicks, period)
    assert found == pytest.approx(steps, abs=2e-16)


def test_phase_steps_fail_on_a_missing_edge_or_kicks_out_of_range():
    period = 320e-12
    kicks = 1e-9 + period * (numpy.arange(1, 20, 4) + 0.3)
    rising, falling = synthetic_edges(period, kicks, numpy.zeros(len(kicks)), 25)
    with pytest.raises(jitter.JitterError):
        jitter.phase_steps(numpy.delete(rising, 10), falling, kicks, period)
    with pytest.raises(jitter.JitterError):
        jitter.phase_steps(rising, falling, numpy.append(kicks, 1e-6), period)


def test_kick_phases_and_periodic_interpolation():
    period = 320e-12
    rising = numpy.arange(10) * period
    kicks = numpy.array([0.25, 3.5, 7.9]) * period
    assert jitter.kick_phases(rising, kicks, period) == pytest.approx([0.25, 0.5, 0.9])
    phase = numpy.array([0.9, 0.1, 0.5])
    values = numpy.array([3.0, 1.0, 5.0])
    # wraps from 0.9 to 1.1: halfway is 1.0, where the value is 2
    assert jitter.periodic_interp(phase, values, [0.0, 0.3, 0.95]) == pytest.approx([2.0, 3.0, 2.5])


def test_ring_phase_noise_of_a_known_weighted_table():
    f = numpy.array([1e4, 1e6, 1e9])
    white = numpy.array([1.0, 3.0])[:, None] * numpy.ones((2, 3))
    table = white.copy()
    table[:, 0] += numpy.array([4.0, 16.0])  # flicker at 10 kHz only, amplitudes 2 and 4
    noise = jitter.ring_phase_noise(f, {"device": table}, stages=4)["device"]
    # white: mean 2; flicker bound: mean amplitude 3, squared 9
    assert noise[0] == pytest.approx(4 * (2 + 9) / (2 * math.pi * 1e4) ** 2)
    assert noise[2] == pytest.approx(4 * 2 / (2 * math.pi * 1e9) ** 2)


# NGSPICE OUTPUT

def test_noise_plot_reads_the_case_and_its_parts_add_up():
    f, total, devices, gain = jitter.noise_plot(CASES / "jitter_noise.raw", "case")
    assert f[0] == pytest.approx(1e4) and len(f) == 9
    totals = jitter.device_totals(devices)
    assert sorted(totals) == ["n.xn.nsg13_lv_nmos", "n.xr.nr1", "rl"]
    assert sum(totals.values()) == pytest.approx(total, rel=1e-3)
    assert numpy.all(gain > 0)


def write_variant(tmp_path, change):
    text = (CASES / "jitter_noise.raw").read_text()
    path = tmp_path / "variant.raw"
    path.write_text(change(text))
    return path


def test_missing_or_garbled_noise_output_raises(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.noise_plot(tmp_path / "absent.raw", "case")
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(jitter.JitterError):
        jitter.noise_plot(empty, "case")
    lines = (CASES / "jitter_noise.raw").read_text().splitlines()
    truncated = write_variant(tmp_path, lambda text: "\n".join(lines[:-40]) + "\n")
    with pytest.raises(jitter.JitterError):
        jitter.noise_plot(truncated, "case")
    garbled = write_variant(tmp_path, lambda text: text.replace("e-08", "e-0x", 1))
    with pytest.raises(jitter.JitterError):
        jitter.noise_plot(garbled, "case")
    not_a_number = write_variant(tmp_path, lambda text: text.replace("e-08", "e-08nan", 1).replace("e-08nan", "nan", 1))
    with pytest.raises(jitter.JitterError):
        jitter.noise_plot(not_a_number, "case")


def test_a_device_part_that_does_not_add_up_raises(tmp_path):
    # the MOS device's own total at 10 kHz changed, so the parts no longer add up
    def change(text):
        head, _, values = text.partition("Values:\n")
        rows = values.split("\n")
        rows[2] = "\t9.9e-06"
        return head + "Values:\n" + "\n".join(rows)
    with pytest.raises(jitter.JitterError):
        jitter.noise_plot(write_variant(tmp_path, change), "case")


def test_a_plot_without_device_parts_raises(tmp_path):
    path = tmp_path / "bare.raw"
    path.write_text("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
                    "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
                    "Values:\n 0\t1e4\n\t1e-9\n 1\t1e5\n\t1e-9\n")
    with pytest.raises(jitter.JitterError):
        jitter.noise_plot(path, "case")


def test_scalar_reads_a_printed_value_and_fails_when_it_is_missing():
    assert jitter.scalar("isum_lock = 3.0e-4\nicpi = 1.5e-05\n", "icpi") == pytest.approx(1.5e-5)
    with pytest.raises(jitter.JitterError):
        jitter.scalar("icpi = \n", "icpi")
    with pytest.raises(jitter.JitterError):
        jitter.scalar("isum_lock = 3.0e-4\n", "icpp")


def test_crossing_value_needs_exactly_one_crossing():
    x = numpy.linspace(0, 1, 11)
    assert jitter.crossing_value(x, 2 * x, 0.5) == pytest.approx(0.25)
    with pytest.raises(jitter.JitterError):
        jitter.crossing_value(x, 2 * x, 3.0)
    with pytest.raises(jitter.JitterError):
        jitter.crossing_value(x, numpy.abs(x - 0.5), 0.2)


# NETLIST HANDLING

def test_instances_are_wired_by_port_name_and_a_new_port_fails():
    ports = ["vdda", "vss", "isum", "vtail"]
    line = jitter.instance("xb", "ring_bias", ports, {"vss": "0", "vdda": "a", "isum": "s", "vtail": "t"})
    assert line == "xb a 0 s t ring_bias"
    with pytest.raises(jitter.JitterError):
        jitter.instance("xb", "ring_bias", ports + ["settle"], {"vss": "0", "vdda": "a", "isum": "s", "vtail": "t"})


def test_sections_follow_the_capital_comments():
    netlist = ("* top\n.subckt cell a b vss\n\n* SUMMING DIODE\nxnd a a s vss sg13_lv_nmos w=1u l=1u ; note\n"
               "* The next line is a remark, not a section\nxrd s vss vss rppd w=1u l=3u\n* SWING REFERENCE\n"
               "cw b vss 10f\n.ends cell\n")
    assert jitter.sections(netlist, "cell") == {"xnd": "summing diode", "xrd": "summing diode",
                                                "cw": "swing reference"}
    with pytest.raises(jitter.JitterError):
        jitter.sections(netlist, "other")


# RING BIAS LINES

def test_bias_line_gains_take_the_line_out_of_the_ports_it_follows():
    f0 = 3.0e9
    line_gain, tail_gain = 0.02, 0.5  # per volt
    nominal = {"b_vcas": 1.0}
    freq = {"nominal": f0, "vtail": f0 * (1 + tail_gain * 5e-3 + line_gain * 2e-3),
            "vdda": f0 * (1 - 0.1 * 10e-3 + line_gain * 6e-3), "b_vcas": f0 * (1 + line_gain * 8e-3)}
    level = {"nominal": nominal, "vtail": {"b_vcas": 1.002}, "vdda": {"b_vcas": 1.006},
             "b_vcas": {"b_vcas": 1.008}}
    found_f0, gains = jitter.bias_line_gains(freq, level, {"vtail": 5e-3, "vdda": 10e-3})
    assert found_f0 == f0
    assert list(gains) == ["vtail", "vdda", "b_vcas"]
    assert gains["b_vcas"] == pytest.approx(line_gain, rel=1e-6)
    assert gains["vtail"] == pytest.approx(tail_gain, rel=1e-6)
    assert gains["vdda"] == pytest.approx(-0.1, rel=1e-6)
    # a line pushed the other way gives the same gain
    level["b_vcas"] = {"b_vcas": 0.992}
    freq["b_vcas"] = f0 * (1 - line_gain * 8e-3)
    assert jitter.bias_line_gains(freq, level, {"vtail": 5e-3, "vdda": 10e-3})[1]["b_vcas"] == pytest.approx(
        line_gain, rel=1e-6)


def test_bias_line_gains_fail_on_a_line_that_does_not_move_or_a_missing_run():
    freq = {"nominal": 3e9, "vtail": 3.001e9, "b_vcas": 3.0001e9}
    level = {"nominal": {"b_vcas": 1.0}, "vtail": {"b_vcas": 1.0}, "b_vcas": {"b_vcas": 1.0002}}
    with pytest.raises(jitter.JitterError):
        jitter.bias_line_gains(freq, level, {"vtail": 5e-3})
    level["b_vcas"] = {"b_vcas": 1.01}
    del freq["vtail"]
    with pytest.raises(KeyError):
        jitter.bias_line_gains(freq, level, {"vtail": 5e-3})


RING = """.subckt ring_core vdda vss vtail vload o1p o1n o2p o2n

* STAGE 1
xq1a o1n o2n e1 vss npn13G2 Nx=1
xq1b o1p o2p e1 vss npn13G2 Nx=1
xp1a o1n vload vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2
xp1b o1p vload vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2
xc1 e1 vcas t1 vss sg13_lv_nmos w=20u l=0.5u ng=2
xn1 t1 vtail vss vss sg13_lv_nmos w=80u l=1u ng=8

* STAGE 2
xq2a o2n o1p e2 vss npn13G2 Nx=1
xq2b o2p o1n e2 vss npn13G2 Nx=1
xp2a o2n vload vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2
xp2b o2p vload vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2
xc2 e2 vcas t2 vss sg13_lv_nmos w=20u l=0.5u ng=2
xn2 t2 vtail vss vss sg13_lv_nmos w=80u l=1u ng=8

* CASCODE BIAS
xbm vcas bp vdda vdda sg13_hv_pmos w=20u l=2u ng=2
xbp bp bp vdda vdda sg13_hv_pmos w=20u l=2u ng=2
xbn bp vtail vss vss sg13_lv_nmos w=10u l=1u ng=1
xbd vcas vcas vss vss sg13_lv_nmos w=1u l=0.5u ng=1
cwcas vcas vss 50f
.ends ring_core
"""


def test_the_probe_finds_the_cascode_line_and_its_generator():
    probe = types.SimpleNamespace(netlist=RING)
    cell, tail, stage = jitter.Budget.ring_probe(probe)
    assert (cell, tail) == ("ring_core_probe", "e1")
    assert probe.bias_nets == ["vcas"]
    assert probe.bias_sections == {"cascode bias"}
    assert probe.probe_ports[-2:] == ["e1", "vcas"]
    assert sorted(name for name, *_ in stage) == ["xc1", "xn1", "xp1a", "xp1b", "xq1a", "xq1b"]
    probe.probe_cell, probe.tail_net = cell, tail
    line = jitter.Budget.probe_instance(probe, {port: port for port in ["vdda", "vss", "vtail", "vload", "o1p", "o1n",
                                                                       "o2p", "o2n"]})
    assert line.endswith("tail1 b_vcas ring_core_probe")
    # the same ring with the cascode gates tied to vdda has no bias line
    probe = types.SimpleNamespace(netlist=RING.replace("e1 vcas t1", "e1 vdda t1").replace("e2 vcas t2", "e2 vdda t2"))
    jitter.Budget.ring_probe(probe)
    assert probe.bias_nets == [] and probe.bias_sections == set()


def test_sources_of_the_bias_deck_by_block_and_section():
    maps = {"ring_bias": {"xnd": "summing diode", "xpb": "pump bias"},
            "ring_core": {"xbd": "cascode bias", "xbdr": "cascode bias"}}
    assert jitter.group_of("m.xring.xbd.nsg13_lv_nmos", maps) == "ring_cascode_bias"
    assert jitter.group_of("r.xring.xbdr.rr1", maps) == "ring_cascode_bias"
    assert jitter.group_of("m.xring.xn1.nsg13_lv_nmos", maps) == "ring_core"
    assert jitter.group_of("m.xrbias.xnd.nsg13_lv_nmos", maps) == "ring_bias_summing_diode"
    assert jitter.group_of("m.xrbias.xpb.nsg13_lv_nmos", maps) == "ring_bias_pump_bias"
    assert jitter.group_of("m.xdac.xo.nsg13_lv_nmos", maps) == "idac"
    assert jitter.group_of("r.xbgr.xq1.rt", maps) == "thermal_shunt"
    with pytest.raises(jitter.JitterError):
        jitter.group_of("m.xmystery.xo.nsg13_lv_nmos", maps)


# DETECTOR PULSE

def test_pulse_widths_are_read_and_checked():
    assert jitter.pulse_widths("up_ps = 260.8\ndn_ps = 259.9\n") == pytest.approx([260.8e-12, 259.9e-12])
    # a failed measure leaves the value empty
    with pytest.raises(jitter.JitterError):
        jitter.pulse_widths("up_ps = \ndn_ps = 259.9\n")
    with pytest.raises(jitter.JitterError):
        jitter.pulse_widths("up_ps = 260.8\n")
    with pytest.raises(jitter.JitterError):
        jitter.pulse_widths("up_ps = 260.8\ndn_ps = -3e9\n")
    with pytest.raises(jitter.JitterError):
        jitter.pulse_widths("up_ps = 5\ndn_ps = 5\n")


# PUMP BIAS LINES

def noise_raw(path, f, inoise, devices):
    """An ngspice .noise density plot: inoise, onoise and one part per device (densities in per root Hz)."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + [f"onoise_{name}" for name in devices]
    total = numpy.sqrt(sum(numpy.asarray(value) ** 2 for value in devices.values()))
    columns = [f, inoise, total] + list(devices.values())
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(f)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(f)):
        lines.append(f" {row}\t{columns[0][row]:.10e}")
        lines += [f"\t{column[row]:.10e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


F_CASE = numpy.geomspace(1e4, 1e8, 5)


def test_current_gain_is_the_ratio_of_the_two_referred_gains_in_both_orders(tmp_path):
    out = numpy.full(5, 2e-6)
    # onoise 2 uV; referred to the output current by 1 kohm, to the bias by 4 kohm
    by_output = noise_raw(tmp_path / "out.raw", F_CASE, out / 1e3, {"m.xcpi.xsrc.m": out})
    by_bias = noise_raw(tmp_path / "bias.raw", F_CASE, out / 4e3, {"m.xcpi.xsrc.m": out})
    assert jitter.current_gain(by_bias, by_output, F_CASE) == pytest.approx(numpy.full(5, 16.0), rel=1e-6)
    assert jitter.current_gain(by_output, by_bias, F_CASE) == pytest.approx(numpy.full(5, 1 / 16.0), rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.current_gain(by_bias, by_output, F_CASE * 2)
    with pytest.raises(jitter.JitterError):
        jitter.current_gain(tmp_path / "absent.raw", by_output, F_CASE)


def test_bias_line_density_adds_every_block_and_leaves_out_the_testbench(tmp_path):
    parts = {"m.xrbias.xpb.m": numpy.full(5, 3e-12), "m.xdac.xo.m": numpy.full(5, 4e-12),
             "r.xtbci.rr1": numpy.full(5, 12e-12), "r.xbgr.xq.rt": numpy.full(5, 1e-12)}
    path = noise_raw(tmp_path / "line.raw", F_CASE, numpy.full(5, 1e-9), parts)
    maps = {"ring_bias": {"xpb": "pump bias"}}
    assert jitter.bias_line_density(path, maps, F_CASE) == pytest.approx(numpy.full(5, 25e-24), rel=1e-6)


# PHASE NOISE FILE

def test_phase_noise_file_holds_each_source_and_the_total_in_dbc(tmp_path):
    result = {"phase_noise": {"f_hz": F_CASE, "sources": {"ring_pairs": numpy.full(5, 2e-10),
                                                          "idac": numpy.full(5, 2e-11)}},
              "rj_ps": 5.0, "sources": {"ring_pairs": 4.0, "idac": 3.0}, "held_at_budget": []}
    path = tmp_path / "run/phase_noise.json"
    jitter.write_phase_noise(result, path, "case")
    data = json.loads(path.read_text())
    assert data["offset_hz"] == pytest.approx(list(F_CASE))
    assert data["sources_dbc_hz"]["ring_pairs"] == pytest.approx([-100.0] * 5)
    assert data["sources_dbc_hz"]["idac"] == pytest.approx([-110.0] * 5)
    assert data["total_dbc_hz"] == pytest.approx([10 * math.log10(1.1e-10)] * 5, abs=1e-3)
    assert data["rj_ps"] == 5.0


# MODEL BENCH

def fake_result(rj_ps=9.5):
    f = numpy.geomspace(1e4, 1e8, 5)
    return {"rj_ps": rj_ps, "sources": {"ring_pairs": 4.0, "dividers_detector_buffer": 1.0},
            "held_at_budget": ["dividers_detector_buffer"], "pulse_ps": [260.0, 259.0], "cpu_s": 170.0,
            "band": 15, "vc_v": 0.792, "isum_ua": 250.0,
            "phase_noise": {"f_hz": f, "sources": {"ring_pairs": numpy.full(5, 2e-10)}}}


def test_the_model_bench_shapes_by_its_own_loop_and_prints_each_share(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(CASES))
    from model import bench, behaviour, jitter as bench_jitter
    import model_params
    params = model_params.synthetic()
    params.update({"ring_lag_s": 2e-9, "ring_delay_s": 3e-9})
    seen = {}

    def estimate(header, netlist, folder, vdd, vlv, loop):
        seen["loop"] = loop
        return fake_result()
    monkeypatch.setattr(bench_jitter, "estimate", estimate)
    lines, error = bench.jitter_part("", "", tmp_path, params, True, 1.8, 1.2)
    assert error is None
    middle = behaviour.gains(params, 20, behaviour.operating_point(params, 20)["code"])
    assert seen["loop"]["ring_lag"] == 2e-9 and seen["loop"]["bandwidth"] == pytest.approx(middle["bandwidth"])
    assert "rj_ps = 9.500" in lines and "rj_ring_pairs_ps = 4.000" in lines
    assert "rj_dividers_detector_buffer_ps = 1.000" in lines
    assert "rj_pulse_up_ps = 260.0" in lines
    data = json.loads((tmp_path / "jitter/phase_noise.json").read_text())
    assert data["sources_dbc_hz"]["ring_pairs"] == pytest.approx([-100.0] * 5)


def test_the_model_bench_fails_when_the_estimate_fails_or_returns_nonsense(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(CASES))
    from model import bench, jitter as bench_jitter
    import model_params
    params = model_params.synthetic()
    params.update({"ring_lag_s": 2e-9, "ring_delay_s": 3e-9})

    def failing(*args):
        raise bench_jitter.JitterError("noise_sense.raw: no plot")
    monkeypatch.setattr(bench_jitter, "estimate", failing)
    lines, error = bench.jitter_part("", "", tmp_path, params, True, 1.8, 1.2)
    assert error and "no plot" in error and not any(line.startswith("rj_ps") for line in lines)
    monkeypatch.setattr(bench_jitter, "estimate", lambda *args: fake_result(float("nan")))
    lines, error = bench.jitter_part("", "", tmp_path, params, True, 1.8, 1.2)
    assert error and not lines


def strip_comments(text):
    return "\n".join(line.split(";")[0].split("$")[0].rstrip() for line in text.splitlines()
                     if not line.lstrip().startswith("*"))


def test_a_netlist_without_comments_takes_its_sections_from_the_block_file():
    own = (ROOT / "spice/ring_core.spice").read_text()
    labelled = jitter.sections(own, "ring_core")
    assert len(set(labelled.values())) > 1
    assert jitter.sections(strip_comments(own), "ring_core") == labelled


def test_a_netlist_of_other_elements_keeps_its_own_single_section():
    own = strip_comments((ROOT / "spice/ring_core.spice").read_text())
    other = own.replace("xq1a ", "xq1z ", 1)
    assert set(jitter.sections(other, "ring_core").values()) == {"main"}


# IMPULSE SENSITIVITY KICKS

def test_kick_charge_follows_the_summing_current_per_half_cycle():
    assert jitter.kick_charge(1.2e-3, 3.125e9) == pytest.approx(0.48e-15, rel=1e-6)
    assert jitter.kick_charge(2.4e-3, 3.125e9) == pytest.approx(2 * jitter.kick_charge(1.2e-3, 3.125e9))
    assert jitter.kick_charge(1.2e-3, 2 * 3.125e9) == pytest.approx(jitter.kick_charge(1.2e-3, 3.125e9) / 2)


def test_kick_charge_rejects_a_dead_ring():
    with pytest.raises(jitter.JitterError):
        jitter.kick_charge(0.0, 3.125e9)
    with pytest.raises(jitter.JitterError):
        jitter.kick_charge(1e-3, float("nan"))


# FAILED RUNS

def test_a_failed_run_is_retried_from_its_cool_point(tmp_path, monkeypatch):
    runner = jitter.Runner(tmp_path, "* tt\n")
    (tmp_path / "cells.spice").write_text("xq1 c b e 0 npn13G2\n")
    calls = []

    def once(name, text):
        calls.append("guided" if "* guide:" in text else "plain")
        if "* guide:" not in text:
            raise jitter.JitterError(f"{name}: ngspice failed")
        return "done"

    monkeypatch.setattr(runner, "simulate_once", once)
    monkeypatch.setattr(jitter.sim, "cool_nodeset", lambda *args: ".nodeset v(b)=0.8\n")
    text = "deck\n.include cells.spice\n.control\nop\n.endc\n.end\n"
    assert runner.simulate("op", text) == "done"
    assert calls == ["plain", "guided"]
    monkeypatch.setattr(jitter.sim, "cool_nodeset", lambda *args: None)
    with pytest.raises(jitter.JitterError):
        runner.simulate("op", text)



def test_phase_steps_follow_shifts_that_add_up_past_a_quarter_period():
    period = 320e-12
    kicks = 1e-9 + period * (numpy.arange(1, 40, 4) + 0.3)
    steps = numpy.full(len(kicks), 12e-12)
    rising, falling = synthetic_edges(period, kicks, steps, 45)
    found = jitter.phase_steps(rising, falling, kicks, period)
    assert found == pytest.approx(steps, abs=1e-15)


def test_a_kick_on_a_crossing_leaves_one_edge():
    period = 320e-12
    kicks = 1e-9 + period * (numpy.arange(1, 40, 4) + 0.3)
    steps = numpy.array([0.4, -0.2, 0.1, 0.0, -0.5, 0.3, 0.25, -0.05, 0.15, -0.35]) * 1e-12
    rising, falling = synthetic_edges(period, kicks, steps, 45)
    glitched_rising = numpy.sort(numpy.append(rising, [rising[20] - 7e-12]))
    glitched_falling = numpy.sort(numpy.append(falling, [rising[20] - 3.5e-12]))
    clean_rising, clean_falling = jitter.without_glitches(glitched_rising, glitched_falling, period)
    assert len(clean_rising) == len(rising) and len(clean_falling) == len(falling)
    assert clean_rising == pytest.approx(rising, abs=1e-18)
    # a single close pair is a missing edge, and the count must fail
    lost_rising, lost_falling = jitter.without_glitches(rising, numpy.sort(numpy.append(falling, rising[20] + 3e-12)), period)
    with pytest.raises(jitter.JitterError):
        jitter.phase_steps(lost_rising, lost_falling, kicks, period)
