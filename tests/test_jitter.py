import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import jitter  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ZETA = 1.07
FN = 1.2e6


# LOOP SHAPING

def test_natural_frequency_puts_the_3db_point_at_the_bandwidth():
    fn = jitter.natural_frequency(ZETA, 3e6)
    s = 2j * math.pi * 3e6
    wn = 2 * math.pi * fn
    closed = (2 * ZETA * wn * s + wn ** 2) / (s ** 2 + 2 * ZETA * wn * s + wn ** 2)
    assert abs(closed) ** 2 == pytest.approx(0.5, rel=1e-9)
    assert fn == pytest.approx(1.157e6, rel=1e-3)


def test_paths_add_up_to_the_closed_loop_and_have_the_right_ends():
    f = numpy.array([1e3, 1e9])
    assert jitter.high_pass(f, ZETA, FN) == pytest.approx([(1e3 / FN) ** 4, 1.0], rel=1e-2)
    assert jitter.integral_path(f, ZETA, FN)[0] == pytest.approx(1.0, rel=1e-3)
    assert jitter.proportional_path(f, ZETA, FN)[1] == pytest.approx((2 * ZETA * FN / 1e9) ** 2, rel=1e-3)
    # H and 1 - H are complementary, so |H|^2 + |1 - H|^2 is 1 only where one of them vanishes
    assert jitter.integral_path(f, ZETA, FN)[1] < 1e-11


# INTEGRATION AND UNITS

def white_fm_jitter(density):
    """rms jitter of white frequency noise through the loop's high pass, by the budget's own steps."""
    f = numpy.geomspace(1.0, 1e11, 400)
    phase = jitter.phase_from_fractional_frequency(f, numpy.full_like(f, density)) * jitter.high_pass(f, ZETA, FN)
    return jitter.rms_seconds(jitter.integrate(f, phase, 1.0, 1e11))


def test_white_frequency_noise_through_the_high_pass_matches_the_closed_form():
    density = 1e-15
    # sigma_t^2 = S_y / (16 pi zeta fn)
    expected = math.sqrt(density / (16 * math.pi * ZETA * FN))
    assert white_fm_jitter(density) == pytest.approx(expected, rel=2e-3)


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


def test_pump_noise_is_referred_by_its_own_current_and_multiplied_by_n():
    f = numpy.array([1e3])
    one = jitter.phase_from_pump(f, 1e-24, 10e-6, ZETA, FN, "int", ratio=20)
    assert one[0] == pytest.approx(400 * (2 * math.pi / 10e-6) ** 2 * 1e-24, rel=1e-3)
    assert jitter.phase_from_pump(f, 1e-24, 20e-6, ZETA, FN, "int", ratio=20)[0] == pytest.approx(one[0] / 4, rel=1e-9)
    assert jitter.phase_from_pump(f, 1e-24, 10e-6, ZETA, FN, "prop", ratio=20)[0] < one[0] * 1e-3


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
