import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import sim  # noqa: E402

DECK = """guide test
xq1 c b e 0 npn13G2 Nx=1
xq2 c2 b2 e2 0 npn13g2
vcc c 0 1.2
.nodeset v(b)=0.8
.ic v(c2)=0.5
.option rshunt=1e12
.control
tran 1p 1n
wrdata out.txt v(c)
quit
.endc
.end
"""


# NETLIST WITHOUT SELF-HEATING

def test_every_npn_loses_self_heating():
    text = sim.without_self_heating(DECK)
    assert text.count("selft=0") == 2
    assert "xq1 c b e 0 npn13G2 selft=0 Nx=1" in text


def test_netlist_without_npn_fails():
    with pytest.raises(sim.SimulationError):
        sim.without_self_heating("xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n")


# COOL DECK

def test_cool_deck_is_an_operating_point():
    text = sim.cool_deck(DECK, "klu rshunt=1e9")
    assert "tran" not in text and "wrdata" not in text
    assert "\nop\n" in text and "write cool.raw all" in text
    assert ".nodeset v(c2)=0.5" in text and ".ic" not in text
    assert ".option klu rshunt=1e9\n.control" in text
    assert text.count("selft=0") == 2


def test_cool_deck_without_control_fails():
    with pytest.raises(sim.SimulationError):
        sim.cool_deck(DECK.replace(".control", "").replace(".endc", ""), "klu")


def test_forced_nodes_are_those_held_against_ground():
    assert sim.forced_nodes(DECK + "vdiff a b 1\nvgnd 0 z 1\n") == {"c"}


def test_guide_replaces_the_nodesets_ahead_of_control():
    text = sim.guided(DECK, ".nodeset v(b)=0.7\n.nodeset v(e)=0.1\n")
    assert ".nodeset v(b)=0.8" not in text
    assert text.index(".nodeset v(e)=0.1") < text.index(".control")
    assert ".ic v(c2)=0.5" in text


def test_cool_nodeset_from_a_run(tmp_path):
    deck = """cool point
r1 a b 1k
r2 b 0 3k
vin a 0 4
.option rshunt=1e12
.control
tran 1n 10n
quit
.endc
.end
"""
    # the divider has no npn, so the cool deck must fail
    failures = []
    assert sim.cool_nodeset(tmp_path, "cool", deck, [0.0], failures) is None
    assert len(failures) == len(sim.COOL_SOLVERS)
    deck = deck.replace("r2 b 0 3k", "r2 b 0 3k\nxq1 0 0 0 0 npn13G2")
    header = f".lib {sim.PDK}/libs.tech/ngspice/models/cornerHBT.lib hbt_typ\n"
    guide = sim.cool_nodeset(tmp_path, "cool", deck.replace("cool point\n", "cool point\n" + header), [0.0], [])
    assert guide is not None
    assert ".nodeset v(b)=3" in guide
    assert "v(a)" not in guide


# SOLVER ORDER

def test_a_failed_deck_is_guided_by_its_cool_point_before_other_options(tmp_path, monkeypatch):
    calls = []

    def fake_run(folder, name, text, cpu):
        kind = "cool" if "write cool.raw" in text else "guided" if "* guide:" in text else \
            next(option for option in sim.SOLVERS[::-1] if f".option {option}\n" in text)
        calls.append(kind)
        if kind == "cool":
            return ""
        if kind != "guided":
            raise sim.SimulationError("no convergence")
        return "done"

    monkeypatch.setattr(sim, "run", fake_run)
    monkeypatch.setattr(sim, "read_raw_voltages", lambda path: {"b": 0.7, "c": 1.2})
    assert sim.run_solvers(tmp_path, "deck", DECK, [0.0]) == "done"
    assert calls == sim.SOLVERS[:sim.GUIDE_AFTER] + ["cool", "guided"]


def test_every_failure_is_reported(tmp_path, monkeypatch):
    def fake_run(folder, name, text, cpu):
        raise sim.SimulationError("no convergence")

    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(sim.SimulationError) as error:
        sim.run_solvers(tmp_path, "deck", DECK, [0.0])
    assert str(error.value).count("no convergence") == len(sim.SOLVERS) + len(sim.COOL_SOLVERS)
