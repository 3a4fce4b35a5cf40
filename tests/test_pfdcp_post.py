import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfdcp_post  # noqa: E402

CASE = ROOT / "tests/cases/pfdcp_run.log"


def test_reads_process_time_not_analysis_time():
    assert pfdcp_post.cpu_seconds(CASE.read_text()) == pytest.approx(24.31)


def test_wall_time_alone_fails():
    with pytest.raises(pfdcp_post.MeasureError):
        pfdcp_post.cpu_seconds("Total analysis time (seconds) = 18.5\n")


@pytest.mark.parametrize("first, second", [(25, 10), (10, 25)])
def test_takes_the_last_count(first, second):
    text = f"ngspice CPU seconds: {first}\nspur_dbc = -60\nngspice CPU seconds: {second}\n"
    assert pfdcp_post.cpu_seconds(text) == pytest.approx(second)


def test_missing_line_fails():
    with pytest.raises(pfdcp_post.MeasureError):
        pfdcp_post.cpu_seconds("static_phase_ps = 0.37\n")


@pytest.mark.parametrize("value", ["1.2.3", "", "nan", "-4"])
def test_garbled_value_fails(value):
    with pytest.raises(pfdcp_post.MeasureError):
        pfdcp_post.cpu_seconds(f"ngspice CPU seconds: {value}\n")


def test_zero_fails():
    with pytest.raises(pfdcp_post.MeasureError):
        pfdcp_post.cpu_seconds("ngspice CPU seconds: 0\n")


def test_command_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches/pfdcp_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.strip() == "cpu_s = 24.31"


def test_command_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/pfdcp_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
