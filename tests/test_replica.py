import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import replica  # noqa: E402

CELL = """.subckt ring_bias vdda vss isum vtail vload icpi icpp settle

* REPLICA
xpl rep vload vdda vdda sg13_hv_pmos w=84u l=0.4u ng=14  ; load

* AMPLIFIER
xna1 da vref ea vss sg13_hv_nmos w=400u l=0.5u ng=40  ; pair
xna2 db rep ea vss sg13_hv_nmos w=400u l=0.5u ng=40  ; as xna1

.ends ring_bias
"""


def single_pole(gain, pole_hz, delay_s):
    freq = numpy.logspace(1, 10, 2000)
    loop = gain / (1 + 1j * freq / pole_hz) * numpy.exp(-2j * numpy.pi * freq * delay_s)
    return freq, numpy.abs(loop), numpy.degrees(numpy.unwrap(numpy.angle(loop)))


# LOOP BREAK

def test_only_the_amplifier_gate_on_rep_moves():
    text = replica.broken_cell(CELL)
    assert ".subckt ring_bias_break vdda vss isum vtail vload icpi icpp settle rep repb" in text
    assert "xna2 db repb ea vss" in text
    assert "xpl rep vload vdda vdda" in text
    assert text.rstrip().endswith(".ends ring_bias_break")


def test_the_project_cell_breaks():
    text = replica.broken_cell((ROOT / "spice/ring_bias.spice").read_text())
    assert text.count(" repb ") == 1


def test_no_gate_on_rep_fails():
    with pytest.raises(replica.BenchError):
        replica.broken_cell(CELL.replace("xna2 db rep ea", "xna2 db rap ea"))


# MARGIN AND SETTLING

def test_margin_of_a_pole_and_a_delay():
    gain, pole, delay = 1000.0, 1e5, 1e-9
    crossing, margin = replica.margin(*single_pole(gain, pole, delay))
    assert crossing == pytest.approx(gain * pole, rel=0.01)
    expected = 180 - numpy.degrees(numpy.arctan(crossing / pole)) - 360 * crossing * delay
    assert margin == pytest.approx(expected, abs=0.5)


def test_positive_feedback_fails():
    freq, mag, phase = single_pole(1000.0, 1e5, 0)
    with pytest.raises(replica.BenchError):
        replica.margin(freq, mag, phase - 180)


def test_settling_of_a_first_order_step(tmp_path):
    time = numpy.linspace(0, replica.STEP_STOP_S, 5001)
    tau = 5e-9
    after = numpy.clip(time - replica.STEP_AT_S, 0, None)
    value = 0.7 - 0.04 * (1 - numpy.exp(-after / tau))
    numpy.savetxt(tmp_path / "step.txt", numpy.column_stack([time, value]))
    settle, step = replica.settling(tmp_path / "step.txt")
    assert step == pytest.approx(-0.04, rel=1e-3)
    assert settle == pytest.approx(tau * numpy.log(100), rel=0.02)
