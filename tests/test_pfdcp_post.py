import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfdcp_post  # noqa: E402

CASE = ROOT / "tests/cases/pfdcp_run.log"
TWO_LOADS = ROOT / "tests/cases/pfdcp_two_loads.log"


def test_counts_before_and_after_reset():
    assert pfdcp_post.cpu_seconds(CASE.read_text()) == pytest.approx(77.0)


def test_counts_both_loads_with_paused_run():
    assert pfdcp_post.cpu_seconds(TWO_LOADS.read_text()) == pytest.approx(2.54504 + 11.1282)


def test_single_count():
    text = "Total analysis time (seconds) = 12.25\n"
    assert pfdcp_post.cpu_seconds(text) == pytest.approx(12.25)


def test_counts_without_reset_take_the_last():
    text = "Total analysis time (seconds) = 10\nTotal analysis time (seconds) = 25\n"
    assert pfdcp_post.cpu_seconds(text) == pytest.approx(25)


@pytest.mark.parametrize("first, second", [(25, 10), (10, 25)])
def test_counts_across_a_reset_add(first, second):
    text = (f"Total analysis time (seconds) = {first}\nReset re-loads circuit * run\n"
            f"Total analysis time (seconds) = {second}\n")
    assert pfdcp_post.cpu_seconds(text) == pytest.approx(35)


def test_missing_line_fails():
    with pytest.raises(pfdcp_post.MeasureError):
        pfdcp_post.cpu_seconds("static_phase_ps = 0.37\n")


def test_garbled_value_fails():
    with pytest.raises(pfdcp_post.MeasureError):
        pfdcp_post.cpu_seconds("Total analysis time (seconds) = 1.2.3\n")


def test_zero_fails():
    with pytest.raises(pfdcp_post.MeasureError):
        pfdcp_post.cpu_seconds("Total analysis time (seconds) = 0\n")


def test_command_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches/pfdcp_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip() == "cpu_s = 77.00"


def test_command_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/pfdcp_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
