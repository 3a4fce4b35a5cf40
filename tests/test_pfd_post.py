import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfd_post  # noqa: E402

ERRORS = [-500, -400, -300, -200, -150, -100, -70, -50, -30, -20, -10, 0, 10, 20, 30, 50, 70, 100, 150,
          200, 300, 400, 500]
CASE = ROOT / "tests/cases/pfd_run.log"


def table(integral, proportional, errors=ERRORS, cpu=12.5):
    """A log with the charge of each pump given as a function of the error in ps."""
    lines = ["icpi_ua = 13", "icpp_ua = 7.7"]
    lines += [f"pfd_point {error} {integral(error):.6g} {proportional(error):.6g} 250 250 180" for error in errors]
    lines.append(f"ngspice CPU seconds: {cpu}")
    return "\n".join(lines) + "\n"


def linear(slope, offset=0.0):
    return lambda error: offset + slope * error * 1e-3


def steep_near_zero(slope, factor, corner=50):
    def charge(error):
        if abs(error) <= corner:
            return factor * slope * error * 1e-3
        sign = 1 if error > 0 else -1
        return slope * (error + sign * (factor - 1) * corner) * 1e-3
    return charge


def run(text):
    return pfd_post.figures(pfd_post.read_table(text))


def test_linear_table_gives_one():
    result = run(table(linear(13.2, 0.2), linear(-7.7, -0.1)))
    assert result["slope_ratio_int"] == pytest.approx(1.0, abs=1e-6)
    assert result["slope_ratio_prop"] == pytest.approx(1.0, abs=1e-6)
    assert result["slope_ratio_worst"] == pytest.approx(1.0, abs=1e-6)
    assert result["slope_large_int_fc_per_ns"] == pytest.approx(13.2)
    assert result["slope_near_prop_fc_per_ns"] == pytest.approx(-7.7)


def test_doubled_slope_near_zero_gives_two():
    result = run(table(steep_near_zero(13.2, 2.0), linear(-7.7)))
    assert result["slope_ratio_int"] == pytest.approx(2.0, rel=1e-6)
    assert result["slope_ratio_prop"] == pytest.approx(1.0, abs=1e-6)
    assert result["slope_ratio_worst"] == pytest.approx(2.0, rel=1e-6)


def test_dead_zone_gives_less_than_one():
    result = run(table(linear(13.2), steep_near_zero(-7.7, 0.5)))
    assert result["slope_ratio_prop"] == pytest.approx(0.5, rel=1e-6)
    assert result["slope_ratio_worst"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("near_int, near_prop, worst", [(1.2, 0.9, 1.2), (0.9, 1.2, 1.2), (0.7, 1.2, 0.7),
                                                        (1.2, 0.7, 0.7)])
def test_worst_is_farthest_from_one(near_int, near_prop, worst):
    result = run(table(steep_near_zero(13.2, near_int), steep_near_zero(-7.7, near_prop)))
    assert result["slope_ratio_worst"] == pytest.approx(worst, rel=1e-6)


def test_near_slope_of_the_wrong_sign_is_negative():
    result = run(table(steep_near_zero(13.2, -1.0), linear(-7.7)))
    assert result["slope_ratio_int"] == pytest.approx(-1.0, rel=1e-6)
    assert result["slope_ratio_worst"] == pytest.approx(-1.0, rel=1e-6)


@pytest.mark.parametrize("integral, proportional", [(linear(-13.2), linear(-7.7)), (linear(13.2), linear(7.7))])
def test_swapped_pump_fails(integral, proportional):
    with pytest.raises(pfd_post.MeasureError):
        run(table(integral, proportional))


def test_missing_table_fails():
    with pytest.raises(pfd_post.MeasureError):
        pfd_post.read_table("icpi_ua = 13\nngspice CPU seconds: 3\n")


@pytest.mark.parametrize("line", ["pfd_point 10 0.13 -0.077 250 250", "pfd_point 10 0.13 x 250 250 180",
                                  "pfd_point 10 0.13 nan 250 250 180"])
def test_garbled_line_fails(line):
    text = table(linear(13.2), linear(-7.7)) + line + "\n"
    with pytest.raises(pfd_post.MeasureError):
        pfd_post.read_table(text)


@pytest.mark.parametrize("errors", [[-500, -400, -300, -200, 0, 200, 300, 400, 500],
                                    [-50, -30, 0, 30, 50, 200, 300, 400, 500]])
def test_short_table_fails(errors):
    with pytest.raises(pfd_post.MeasureError):
        run(table(linear(13.2), linear(-7.7), errors=errors))


def test_recorded_run():
    result = run(CASE.read_text())
    assert result["slope_ratio_int"] == pytest.approx(1.55, abs=0.01)
    assert result["slope_ratio_prop"] == pytest.approx(1.59, abs=0.01)


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(table(steep_near_zero(13.2, 2.0), linear(-7.7), cpu=41.2))
    result = subprocess.run([sys.executable, str(ROOT / "benches/pfd_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["slope_ratio_worst"]) == pytest.approx(2.0, rel=1e-3)
    assert float(lines["cpu_s"]) == pytest.approx(41.2)


def test_command_fails_without_cpu_line(tmp_path):
    text = table(linear(13.2), linear(-7.7)).replace("ngspice CPU seconds: 12.5\n", "")
    (tmp_path / "run.log").write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "benches/pfd_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/pfd_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
