import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stress  # noqa: E402

CASES = ROOT / "tests/cases/stress"


def two_devices():
    return stress.devices((CASES / "two_devices.spice").read_text())


# NETLIST

def test_devices_maps_ports_and_skips_other_kit_cells():
    found = two_devices()
    assert found == {"xblock.xn": ("lv", ("b", "a", "0", "0")),
                     "xblock.xp": ("hv", ("b", "a", "xblock.mid", "top"))}


def test_devices_fails_on_a_wrong_count_of_nodes():
    text = ".subckt pair vdd vss\nXn vdd vss vss sg13_lv_nmos w=1u\n.ends\nxblock top 0 extra pair\n"
    with pytest.raises(stress.StressError):
        stress.devices(text)


def test_devices_fails_without_a_kit_mosfet():
    with pytest.raises(stress.StressError):
        stress.devices("r1 a 0 1k\n")


# RAWFILE

def test_read_raw_keeps_every_point_of_the_voltages():
    voltages = stress.read_raw(CASES / "sweep.raw")
    assert "vsup" not in voltages and "i(vsup)" not in voltages
    assert voltages["a"] == pytest.approx([0.0, 1.4])
    assert voltages["xblock.mid"] == pytest.approx([0.0, 1.0])


@pytest.mark.parametrize("name", ["sweep_garbled.raw", "sweep_short.raw", "absent.raw"])
def test_read_raw_fails_on_a_garbled_short_or_missing_file(name):
    with pytest.raises(stress.StressError):
        stress.read_raw(CASES / name)


# STRESS

def test_known_voltages_give_the_known_margins():
    worst = stress.least_margins(two_devices(), stress.read_raw(CASES / "sweep.raw"))
    margin, name, volts, pair, point = worst["lv"]
    assert (name, pair, point) == ("xblock.xn", ("gate", "source"), 1)
    assert volts == pytest.approx(1.4) and margin == pytest.approx(-0.08)
    margin, name, volts, pair, point = worst["hv"]
    assert (name, pair, point) == ("xblock.xp", ("bulk", "drain"), 1)
    assert volts == pytest.approx(1.7) and margin == pytest.approx(1.93)


@pytest.mark.parametrize("order", [("m1", "m2"), ("m2", "m1")])
@pytest.mark.parametrize("high", ["m1", "m2"])
def test_the_larger_voltage_is_the_worst_in_either_order(order, high):
    terminals = {"m1": ("d1", "g1", "0", "0"), "m2": ("d2", "g2", "0", "0")}
    found = {name: ("lv", terminals[name]) for name in order}
    voltages = {"d1": numpy.array([0.2, 0.3]), "d2": numpy.array([0.2, 0.3])}
    voltages["g1"] = numpy.array([1.0, 1.5 if high == "m1" else 1.1])
    voltages["g2"] = numpy.array([1.0, 1.5 if high == "m2" else 1.1])
    margin, name, volts, _, _ = stress.least_margins(found, voltages)["lv"]
    assert name == high
    assert volts == pytest.approx(1.5) and margin == pytest.approx(-0.18)


def test_only_the_devices_beyond_their_rating_are_listed():
    over = stress.over_rating(two_devices(), stress.read_raw(CASES / "sweep.raw"))
    assert [(name, pair) for _, name, _, pair in over] == [("xblock.xn", ("gate", "source"))]
    assert over[0][0] == pytest.approx(-0.08) and over[0][2] == pytest.approx(1.4)


def test_the_list_beyond_the_rating_runs_worst_first():
    found = {"m1": ("lv", ("d1", "g", "0", "0")), "m2": ("lv", ("d2", "g", "0", "0"))}
    voltages = {"g": numpy.array([0.0]), "d1": numpy.array([1.4]), "d2": numpy.array([1.6])}
    assert [name for _, name, _, _ in stress.over_rating(found, voltages)] == ["m2", "m1"]
    voltages["d1"], voltages["d2"] = voltages["d2"], voltages["d1"]
    assert [name for _, name, _, _ in stress.over_rating(found, voltages)] == ["m1", "m2"]


def test_a_device_with_a_missing_voltage_fails():
    voltages = stress.read_raw(CASES / "sweep.raw")
    del voltages["xblock.mid"]
    with pytest.raises(stress.StressError):
        stress.least_margins(two_devices(), voltages)


def test_a_device_with_no_finite_voltage_fails():
    voltages = stress.read_raw(CASES / "sweep.raw")
    voltages["a"] = numpy.array([0.0, numpy.nan])
    with pytest.raises(stress.StressError):
        stress.least_margins(two_devices(), voltages)


# DECKS

def test_bias_deck_holds_the_lines_by_their_names_outside_the_core():
    held = {"xcore.xbgr.pgf": ("xcore.vdda", 0.0), "xcore.vc": ("0", 0.5)}
    text = stress.bias_deck(1.89, held, "ramp_test")
    assert "vhold0 vc 0 0.5\n" in text and "vhold1 xbgr.pgf vdda 0\n" in text
    assert "pwl(0 0 1.000e-06 1.8900)" in text and "write ramp_test.raw" in text


def test_settled_lines_keep_their_lock_voltage_across_their_capacitors():
    lock = {node: numpy.array([0.5]) for node in stress.FILTERED}
    lock["xcore.vdda"] = numpy.array([1.7])
    lock["xcore.xbgr.pgf"] = numpy.array([0.9])
    lock["xcore.vc"] = numpy.array([0.8])
    holds = stress.settled_holds(lock)
    assert holds["xcore.xbgr.pgf"][0] == "xcore.vdda"
    assert holds["xcore.xbgr.pgf"][1] == pytest.approx(-0.8)
    assert holds["xcore.vc"] == ("0", pytest.approx(0.8))


def test_settled_lines_fail_without_the_lock_supply():
    lock = {node: numpy.array([0.5]) for node in stress.FILTERED}
    with pytest.raises(stress.StressError):
        stress.settled_holds(lock)


def test_bias_deck_without_held_lines_has_no_holds():
    assert "vhold" not in stress.bias_deck(1.8)
