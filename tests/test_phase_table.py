# Phase table of the track-and-hold devices

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "benches"))

import phase_table  # noqa: E402
import stress  # noqa: E402

# A flat threshold of 0.7 V with a body effect of 0.1 V per volt of source-body bias
VTH = 0.7 + 0.1 * phase_table.VSB_GRID


@pytest.mark.parametrize("gate, expected", [(0.25 + 0.7 + 0.025 + 0.11, "on"), (0.25 + 0.7 + 0.025 + 0.09, "near threshold"),
                                            (0.25 + 0.7 + 0.025 - 0.11, "off")])
def test_nmos_margin_either_side(gate, expected):
    # source at 0.25 V over a grounded body: threshold 0.7 V + 0.025 V of body effect
    pins = {"d": 0.25, "g": gate, "s": 0.25, "b": 0.0}
    assert phase_table.state("nmos", pins, VTH) == expected


@pytest.mark.parametrize("gate, expected", [(3.3 - 0.7 - 0.11, "on"), (3.3 - 0.7 + 0.11, "off")])
def test_pmos_margin_either_side(gate, expected):
    pins = {"d": 3.3, "g": gate, "s": 3.3, "b": 3.3}
    assert phase_table.state("pmos", pins, VTH) == expected


@pytest.mark.parametrize("drain, source, text", [(1.0, 0.2, "n1 to n2"), (0.2, 1.0, "n2 to n1")])
def test_direction_in_both_orders(drain, source, text):
    pins = {"d": drain, "g": 3.3, "s": source, "b": 0.0}
    assert phase_table.state("nmos", pins, VTH) == "on, conducting"
    assert phase_table.direction(pins, {"d": "n1", "s": "n2"}) == text


def test_idle_switch_is_on_without_current():
    pins = {"d": 1.0, "g": 3.3, "s": 1.0 + 0.9 * phase_table.IDLE_V, "b": 0.0}
    assert phase_table.state("nmos", pins, VTH) == "on"


def waves():
    """Node waves of one copy through a hold, a pre-charge, a track and a hold edge."""
    time = np.arange(0, 120e-9, 0.1e-9)
    step = lambda at, rising: (time >= at) if rising else (time < at)  # noqa: E731
    nodes = {
        "xdut.h": np.where(step(50e-9, False) | step(100e-9, True), 3.3, 0.0),
        "xdut.vs2": np.where(step(54e-9, False) | step(100.5e-9, True), 3.3, 0.0),
        "xdut.k": np.where(step(100e-9, True) & step(108e-9, False), 0.0, 3.3),
        "xdut.s": np.where(step(100.2e-9, True) & step(103e-9, False), 0.0, 3.3),
    }
    return time, nodes


def test_instants_by_hand():
    time, nodes = waves()
    instants = dict(phase_table.phase_instants(time, nodes, "xdut", 20e-9))
    print(instants)

    # each crossing falls half a 0.1 ns step before its switch: h falls at 49.95 ns and VS2 at
    # 53.95 ns, h rises at 99.95 ns, s at 102.95 ns and k at 107.95 ns; the return instants lie
    # 0.3 ns before s and k rise, and 4 ns after k
    assert instants["hold"] == pytest.approx(44.95e-9, abs=1e-12)
    assert instants["pre-charge"] == pytest.approx(51.95e-9, abs=1e-12)
    assert instants["track"] == pytest.approx(94.95e-9, abs=1e-12)
    assert instants["return, cut off"] == pytest.approx(102.65e-9, abs=1e-12)
    assert instants["return, b grounded"] == pytest.approx(107.65e-9, abs=1e-12)
    assert instants["return, g discharged"] == pytest.approx(111.95e-9, abs=1e-12)


def test_missing_edge_refused():
    time, nodes = waves()
    nodes["xdut.vs2"] = np.full_like(time, 3.3)
    with pytest.raises(phase_table.PhaseError, match="xdut.vs2: no fall"):
        phase_table.phase_instants(time, nodes, "xdut", 20e-9)


def test_no_device_at_the_top_level_refused():
    device = stress.Device("xdut.xcell.xm1", "nmos", {"d": "a", "g": "b", "s": "0", "b": "0"})
    time = np.array([0.0, 1e-9])
    with pytest.raises(phase_table.PhaseError, match="no device of xdut"):
        phase_table.table([device], time, {"a": time, "b": time}, {"nmos": VTH}, "xdut", [("hold", 0.5e-9)])
