import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import supply_post  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "supply_post"
RING_HZ = 3.125e9
RIPPLE_HZ = supply_post.RIPPLE_HZ


def ring_edges(deviation, stop, drift_per_s=0.0, second=0.0, phase=0.3, settle=0.0, tau=2.5e-6):
    """Rising edges of a ring whose frequency is f0 (1 + deviation sin x + second cos 2x + drift t),
    plus a settling term settle (1 - exp(-t / tau))."""
    step = 1 / RING_HZ / 64
    time = numpy.arange(0, stop, step)
    omega = 2 * math.pi * RIPPLE_HZ
    frequency = RING_HZ * (1 + deviation * numpy.sin(omega * time + phase)
                           + second * numpy.cos(2 * (omega * time + phase)) + drift_per_s * time
                           + settle * (1 - numpy.exp(-time / tau)))
    cycles = numpy.cumsum(frequency) * step
    whole = numpy.floor(cycles)
    index = numpy.nonzero(numpy.diff(whole) > 0)[0]
    fraction = (whole[index + 1] - cycles[index]) / (cycles[index + 1] - cycles[index])
    return time[index] + fraction * step


# CPU TIME

def test_cpu_time_is_user_plus_system_ticks():
    assert supply_post.cpu_seconds((CASES / "run.log").read_text()) == pytest.approx(1.52)


def test_cpu_time_takes_the_last_status():
    text = "1 (ngspice) S 0 0 0 0 -1 0 0 0 0 0 500 10 0 0\n2 (ngspice) S 0 0 0 0 -1 0 0 0 0 0 100 20 0 0\n"
    assert supply_post.cpu_seconds(text) == pytest.approx(1.2)


def test_cpu_time_missing_or_garbled_fails():
    with pytest.raises(supply_post.MeasureError):
        supply_post.cpu_seconds("dropout_mv = 115\n")
    with pytest.raises(supply_post.MeasureError):
        supply_post.cpu_seconds("1 (ngspice) S 0 0 0 0 -1 0 0 0 0 0 x y\n")
    with pytest.raises(supply_post.MeasureError):
        supply_post.cpu_seconds("1 (ngspice) S 0 0 0\n")


# CROSSINGS

def test_rising_crossings_of_a_sine():
    time = numpy.linspace(0, 10e-9, 20001)
    value = numpy.sin(2 * math.pi * 1e9 * time - 0.5)
    edges = supply_post.rising_crossings(time, value)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(0.5 / (2 * math.pi * 1e9), abs=1e-14)
    assert numpy.diff(edges) == pytest.approx(numpy.full(9, 1e-9), abs=1e-14)


# DEVIATION

def test_deviation_of_a_known_modulation():
    dev, mean, drift = supply_post.deviation_ppm(ring_edges(300e-6, 200e-9), 20e-9)
    assert dev == pytest.approx(300, rel=0.02)
    assert mean == pytest.approx(RING_HZ, rel=1e-5)


def test_deviation_ignores_a_slow_drift():
    drift = 2e-3 / 1e-6  # 2000 ppm per us
    dev, _, fitted = supply_post.deviation_ppm(ring_edges(100e-6, 200e-9, drift_per_s=drift), 20e-9)
    assert dev == pytest.approx(100, rel=0.03)
    assert fitted * 1e-6 == pytest.approx(2000, rel=0.03)


def test_deviation_ignores_a_regulator_settling():
    dev = supply_post.deviation_ppm(ring_edges(100e-6, 200e-9, settle=-20e-3, tau=1e-6), 20e-9)[0]
    assert dev == pytest.approx(100, rel=0.03)


def test_deviation_takes_the_larger_peak_of_either_sign():
    # 200 sin x + 100 cos 2x swings from -300 to +150 ppm, and its negative from -150 to +300.
    low = supply_post.deviation_ppm(ring_edges(200e-6, 200e-9, second=100e-6), 20e-9)[0]
    high = supply_post.deviation_ppm(ring_edges(-200e-6, 200e-9, second=-100e-6), 20e-9)[0]
    assert low == pytest.approx(300, rel=0.02)
    assert high == pytest.approx(300, rel=0.02)


def test_deviation_of_an_unmodulated_ring_is_near_zero():
    assert supply_post.deviation_ppm(ring_edges(0, 200e-9), 20e-9)[0] < 2


def test_too_few_edges_fail():
    edges = ring_edges(300e-6, 200e-9)
    with pytest.raises(supply_post.MeasureError):
        supply_post.deviation_ppm(edges[edges < 100e-9], 20e-9)
    with pytest.raises(supply_post.MeasureError):
        supply_post.deviation_ppm(edges[::200], 20e-9)
    with pytest.raises(supply_post.MeasureError):
        supply_post.deviation_ppm([], 0)


# RIPPLE AMPLITUDE

def test_ripple_amplitude_of_a_sine_on_a_drifting_rail():
    time = numpy.sort(numpy.concatenate([numpy.linspace(0, 200e-9, 30001), [1.3e-9, 77.7e-9]]))
    value = (1.68 + 2e3 * time + 1e-3 * numpy.sin(2 * math.pi * RIPPLE_HZ * time + 1.0)
             + 0.4e-3 * numpy.sin(2 * math.pi * 3.125e9 * time))
    assert supply_post.ripple_amplitude(time, value, 30e-9) == pytest.approx(1e-3, rel=0.01)


def test_ripple_amplitude_of_too_short_a_wave_fails():
    time = numpy.linspace(0, 100e-9, 1001)
    with pytest.raises(supply_post.MeasureError):
        supply_post.ripple_amplitude(time, numpy.sin(time), 30e-9)


# FILES

def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(supply_post.MeasureError):
        supply_post.read_waveform(tmp_path / "ring.txt")
    (tmp_path / "ring.txt").write_text("0 1\n1e-12 nan\n")
    with pytest.raises(supply_post.MeasureError):
        supply_post.read_waveform(tmp_path / "ring.txt")
    (tmp_path / "ring.txt").write_text("0 1\n2e-12 0\n1e-12 1\n")
    with pytest.raises(supply_post.MeasureError):
        supply_post.read_waveform(tmp_path / "ring.txt")
    (tmp_path / "ring.txt").write_text("0 1 2\n1e-12 0 1\n")
    with pytest.raises(supply_post.MeasureError):
        supply_post.read_waveform(tmp_path / "ring.txt")


def test_ripple_post_without_files_exits_nonzero(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "run.log").read_text())
    monkeypatch.setattr(sys, "argv", ["supply_post.py", "ripple", "--folder", str(tmp_path)])
    assert supply_post.main() == 1
    assert "dev_ppm" not in capsys.readouterr().out


def write_ripple_run(folder, ring_hz=RING_HZ):
    """The files of a ripple run: a ring with 250 ppm of deviation, 1 mV on VDDA, and isum
    parts of 100, 200 and 50 uA/V, the last in antiphase."""
    (folder / "run.log").write_text((CASES / "run.log").read_text())
    edges = ring_edges(250e-6, 230e-9) * RING_HZ / ring_hz
    time = numpy.sort(numpy.concatenate([edges - 5e-12, edges + 5e-12]))
    value = numpy.tile([-1.0, 1.0], len(edges))
    numpy.savetxt(folder / "ring.txt", numpy.column_stack([time, value]))
    rail = numpy.linspace(0, 230e-9, 5001)
    wave = numpy.sin(2 * math.pi * RIPPLE_HZ * rail)
    numpy.savetxt(folder / "vdda.txt", numpy.column_stack([rail, 1.68 + 1e-3 * wave]))
    parts = [400e-6 + 100e-9 * wave, 800e-6 + 200e-9 * wave, 30e-6 - 50e-9 * wave]
    numpy.savetxt(folder / "isum.txt", numpy.column_stack([column for part in parts for column in (rail, part)]))


def test_ripple_post_prints_the_deviation(tmp_path, monkeypatch, capsys):
    write_ripple_run(tmp_path)
    monkeypatch.setattr(sys, "argv", ["supply_post.py", "ripple", "--folder", str(tmp_path)])
    assert supply_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["dev_ppm"]) == pytest.approx(250, rel=0.02)
    assert float(printed["vdda_ripple_mv"]) == pytest.approx(1.0, rel=0.01)
    assert float(printed["isum_dac_ua_per_v"]) == pytest.approx(100, rel=0.01)
    assert float(printed["isum_int_ua_per_v"]) == pytest.approx(200, rel=0.01)
    assert float(printed["isum_prop_ua_per_v"]) == pytest.approx(50, rel=0.01)
    assert float(printed["isum_ua_per_v"]) == pytest.approx(250, rel=0.01)
    assert float(printed["cpu_s"]) == pytest.approx(1.52)


def test_ripple_post_fails_a_ring_off_the_target(tmp_path, monkeypatch, capsys):
    write_ripple_run(tmp_path, ring_hz=3.125e9 * 1.006)
    monkeypatch.setattr(sys, "argv", ["supply_post.py", "ripple", "--folder", str(tmp_path)])
    assert supply_post.main() == 1
    assert "dev_ppm" not in capsys.readouterr().out


def test_ripple_post_without_the_isum_currents_fails(tmp_path, monkeypatch, capsys):
    write_ripple_run(tmp_path)
    (tmp_path / "isum.txt").unlink()
    monkeypatch.setattr(sys, "argv", ["supply_post.py", "ripple", "--folder", str(tmp_path)])
    assert supply_post.main() == 1
    assert "dev_ppm" not in capsys.readouterr().out
