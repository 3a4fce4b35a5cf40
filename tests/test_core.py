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
    run.solved = [(True, 8, 0.82, "a", 20), (False, 14, 0.76, "b", 20), (True, 14, 0.92, "c", 20),
                  (True, 14, 0.77, "d", 20)]
    assert [point[3] for point in run.nearest(14, 0.76, True)] == ["d", "c", "a", "b"]
    assert [point[3] for point in run.nearest(14, 0.76, False)][0] == "b"
    run.solved = run.solved[::-1]
    assert [point[3] for point in run.nearest(14, 0.76, True)] == ["d", "c", "a", "b"]


def test_nearest_prefers_the_same_ratio_within_a_band(tmp_path):
    run = core.Core(tmp_path, "", "", 1.8, 1.2, cells="")
    run.solved = [(True, 14, 0.76, "n16", 16), (True, 14, 0.90, "n20", 20)]
    assert run.nearest(14, 0.76, True, 20)[0][3] == "n20"
    assert run.nearest(14, 0.76, True, 16)[0][3] == "n16"


NPN_CELLS = """.subckt bgr vdda vss
XQa a a vss vss npn13G2 Nx=1
XQb qb qb vss vss npn13G2 Nx=1 m=8
xr1 a b vss rppd w=1u l=2u
.ends
.subckt ring o1p o1n
xq1a o1n o4n e1 vss npn13g2 Nx=9
* xq9 a b c d npn13G2 in a comment
.ends
"""


def test_self_heating_is_turned_off_on_every_npn_instance_alone():
    text = core.without_self_heating(NPN_CELLS)
    assert "XQa a a vss vss npn13G2 selft=0 Nx=1" in text
    assert "XQb qb qb vss vss npn13G2 selft=0 Nx=1 m=8" in text
    assert "xq1a o1n o4n e1 vss npn13g2 selft=0 Nx=9" in text
    assert text.count("selft=0") == 3
    assert "xr1 a b vss rppd w=1u l=2u\n" in text


def test_self_heating_of_a_netlist_without_npn_fails():
    with pytest.raises(core.SimulationError):
        core.without_self_heating(".subckt pfd a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n")


OP_RAW = """Title: op
No. Variables: 2
No. Points: 1
Variables:
\t0\ttime\ttime
\t1\tv(xcore.isum)\tvoltage
Values:
 0\t2e-12
\t0.9
"""


class GuidedCore(core.Core):
    """Records each operating point deck and its nodeset, and fails the ones it is told to."""

    def __init__(self, folder, fails):
        super().__init__(folder, "", "", 1.8, 1.2, cells=NPN_CELLS)
        self.runs = []
        self.fails = fails

    def simulate(self, name, text):
        nodeset = self.folder / "nodeset.spice"
        guide = nodeset.read_text() if ".include nodeset.spice" in text and nodeset.exists() else None
        self.runs.append((self.folder.name, "selft=0" in self.cells, guide))
        if self.fails(self.folder.name, guide, len(self.runs)):
            raise core.SimulationError("planted failure")
        (self.folder / "op.raw").write_text(OP_RAW)
        return ""

    def bandgap_nodeset(self):
        self.runs.append(("bandgap", False, None))
        return ".nodeset v(xcore.xbgr.a)=0.7\n"


def test_a_point_at_another_band_is_led_by_the_cool_guide(tmp_path):
    run = GuidedCore(tmp_path, lambda folder, guide, count: False)
    run.solved = [(True, 9, 0.80, ".nodeset v(a)=1\n", 20)]
    run.operating_point(4, 0.84, 16)
    assert run.runs[0][:2] == ("cool", True)
    assert run.runs[1] == (tmp_path.name, False, ".nodeset v(xcore.isum)=0.9\n")
    assert len(run.runs) == 2
    assert run.solved[-1][:3] == (False, 4, 0.84) and run.solved[-1][4] == 16


def test_a_point_at_the_same_band_and_state_is_led_by_it(tmp_path):
    run = GuidedCore(tmp_path, lambda folder, guide, count: False)
    run.solved = [(False, 4, 0.80, ".nodeset v(a)=1\n", 16), (False, 5, 0.84, ".nodeset v(b)=1\n", 16)]
    run.operating_point(4, 0.84, 16)
    assert run.runs == [(tmp_path.name, False, ".nodeset v(a)=1\n")]


def test_a_failed_cool_guide_falls_back_to_the_other_guides(tmp_path):
    run = GuidedCore(tmp_path, lambda folder, guide, count: folder == "cool")
    run.solved = [(True, 9, 0.80, ".nodeset v(a)=1\n", 20)]
    run.operating_point(4, 0.84, 16)
    assert [entry[0] for entry in run.runs] == ["cool"] * len(core.COOL_SOLVERS) + ["bandgap", tmp_path.name]
    assert run.runs[-1][2].startswith(".nodeset v(xcore.xbgr.")
