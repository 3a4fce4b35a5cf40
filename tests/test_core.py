import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import core  # noqa: E402

RAW = """Title: op
No. Variables: 5
No. Points: 1
Variables:
\t0\ttime\ttime
\t1\tv(xcore.xdiv4.m1p)\tvoltage
\t2\tv(xcore.vc)\tvoltage
\t3\tv(q.xcore.xdiv45.xq#c)\tvoltage
\t4\tv(xcore.d4n)\tvoltage
Values:
 0\t0
\t1.5
\t0.8
\t0.3
\t1.2
"""


def test_divider_state_keeps_the_dividers_outer_nodes_alone(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    assert core.divider_state(tmp_path / "op.raw") == {"xcore.xdiv4.m1p": 1.5, "xcore.d4n": 1.2}


def test_divider_state_fails_on_a_truncated_rawfile(tmp_path):
    (tmp_path / "op.raw").write_text(RAW.rsplit("\t1.2", 1)[0])
    with pytest.raises(core.SimulationError):
        core.divider_state(tmp_path / "op.raw")


def test_nearest_puts_the_same_pump_state_first_then_band_then_control(tmp_path):
    run = core.Core(tmp_path, "", "", 1.8, 1.2, cells="")
    run.solved = [(True, 8, 0.82, "a"), (False, 14, 0.76, "b"), (True, 14, 0.92, "c"), (True, 14, 0.77, "d")]
    assert [point[3] for point in run.nearest(14, 0.76, True)] == ["d", "c", "a", "b"]
    assert [point[3] for point in run.nearest(14, 0.76, False)][0] == "b"
    run.solved = run.solved[::-1]
    assert [point[3] for point in run.nearest(14, 0.76, True)] == ["d", "c", "a", "b"]
