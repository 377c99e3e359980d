# Tests of the bootstrap equations and sizing

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import bootstrap as boot  # noqa: E402

VDD = 3.3
FEMTO = 1e-15


# Equations at hand-computed points

def test_eq12_hand_point():
    # 400 fF against 100 fF shares 4.3 V as 0.8 x 4.3
    value = boot.eq12_gate(400 * FEMTO, 100 * FEMTO, 3.3, 1.0)
    print(f"Eq. 12: {value:.6f} V, hand 3.44 V")
    assert value == pytest.approx(3.44, abs=1e-9)


def test_eq13_hand_point():
    # the pre-charge adds 0.2 x 3.3 V to the Eq. 12 value
    value = boot.eq13_gate(400 * FEMTO, 100 * FEMTO, 3.3, 1.0, VDD)
    print(f"Eq. 13: {value:.6f} V, hand 4.10 V")
    assert value == pytest.approx(4.10, abs=1e-9)


@pytest.mark.parametrize("c_gate_ff, c_conventional_ff, v_in", [
    (25, 300, 3.05), (41, 500, 1.65), (10, 200, 0.25), (60, 1000, 3.3),
])
def test_eq17_matches_direct_solve(c_gate_ff, c_conventional_ff, v_in):
    c_gate, c_conventional = c_gate_ff * FEMTO, c_conventional_ff * FEMTO

    # solve Eq. 13 against Eq. 12 for the same gate voltage
    solved = boot.proposed_for_equal_gate(c_conventional, c_gate, VDD, v_in, VDD)
    ratio = boot.eq17_ratio(c_gate, c_conventional, v_in, VDD)
    print(f"Cg {c_gate_ff} fF, Cconv {c_conventional_ff} fF, vin {v_in} V: "
          f"solve {solved / c_conventional:.9f}, Eq. 17 {ratio:.9f}")
    assert solved / c_conventional == pytest.approx(ratio, abs=1e-9)

    # check both give the same gate voltage
    conventional = boot.eq12_gate(c_conventional, c_gate, VDD, v_in)
    assert boot.eq13_gate(solved, c_gate, VDD, v_in, VDD) == pytest.approx(conventional, abs=1e-9)


def test_eq17_below_zero_when_precharge_is_enough():
    # an input far below the gate share needs no Cboot at all
    ratio = boot.eq17_ratio(100 * FEMTO, 200 * FEMTO, 0.25, VDD)
    solved = boot.proposed_for_equal_gate(200 * FEMTO, 100 * FEMTO, VDD, 0.25, VDD)
    print(f"Eq. 17 {ratio:.4f}, solve {solved / (200 * FEMTO):.4f}")
    assert ratio < 0
    assert solved / (200 * FEMTO) == pytest.approx(ratio, abs=1e-9)


# Sizing

def test_cboot_for_drive_closed_forms():
    c_gate = 25 * FEMTO

    # check each closed form lands on its drive, and the saving against Eq. 17
    proposed = boot.cboot_for_drive(2.8, c_gate, 3.05, VDD)
    conventional = boot.cboot_for_drive(2.8, c_gate, 3.05, VDD, precharged=False)
    print(f"Cboot for 2.8 V: proposed {proposed / FEMTO:.2f} fF, conventional {conventional / FEMTO:.2f} fF")
    assert boot.gate_drive(proposed, c_gate, 3.05, VDD) == pytest.approx(2.8, abs=1e-12)
    assert boot.gate_drive(conventional, c_gate, 3.05, VDD, precharged=False) == pytest.approx(2.8, abs=1e-12)
    assert proposed == pytest.approx(c_gate * 5.1, rel=1e-12)
    assert conventional == pytest.approx(c_gate * 11.7, rel=1e-12)
    assert proposed / conventional == pytest.approx(boot.eq17_ratio(c_gate, conventional, 3.05, VDD), abs=1e-12)


@pytest.mark.parametrize("drive, accepted", [(2.69, False), (2.71, True)])
def test_sizing_check_at_the_row(drive, accepted):
    c_gate = 25 * FEMTO
    c_boot = boot.cboot_for_drive(drive, c_gate, 3.05, VDD)
    print(f"Cboot {c_boot / FEMTO:.2f} fF for {drive} V")
    if accepted:
        assert boot.check_drive(c_boot, c_gate, 3.05, VDD) == pytest.approx(drive, abs=1e-9)
    else:
        with pytest.raises(boot.SizingError, match="below 2.7 V"):
            boot.check_drive(c_boot, c_gate, 3.05, VDD)


def test_unreachable_drive_refused():
    with pytest.raises(boot.SizingError, match="cannot be reached"):
        boot.cboot_for_drive(3.3, 25 * FEMTO, 3.05, VDD)


# Charge budget

def test_budget_with_one_gate_load_is_eq13():
    budget = boot.Budget()
    budget.add("MS gate", "g", 25 * FEMTO)
    for v_in in (0.25, 1.65, 3.05):
        general = boot.boosted_gate(150 * FEMTO, budget, v_in, VDD)
        print(f"vin {v_in} V: budget {general:.6f} V, Eq. 13 {boot.eq13_gate(150 * FEMTO, 25 * FEMTO, VDD, v_in, VDD):.6f} V")
        assert general == pytest.approx(boot.eq13_gate(150 * FEMTO, 25 * FEMTO, VDD, v_in, VDD), abs=1e-12)
        conventional = boot.boosted_gate(150 * FEMTO, budget, v_in, VDD, gate_precharged=False)
        assert conventional == pytest.approx(boot.eq12_gate(150 * FEMTO, 25 * FEMTO, VDD, v_in), abs=1e-12)


def test_well_term_lowers_the_drive():
    # 14 fF of t well from ground enters Eq. 13 like gate capacitance (DR8)
    budget = boot.Budget()
    budget.add("MS gate", "g", 25 * FEMTO)
    without = boot.boosted_gate(130 * FEMTO, budget, 3.05, VDD) - 3.05
    budget.add("t well", "t", 14 * FEMTO)
    with_well = boot.boosted_gate(130 * FEMTO, budget, 3.05, VDD) - 3.05
    hand = VDD - 3.05 * 39 / 169
    print(f"drive without the well {without:.4f} V, with it {with_well:.4f} V, hand {hand:.4f} V")
    assert with_well == pytest.approx(hand, abs=1e-12)
    assert without - with_well == pytest.approx(3.05 * (39 / 169 - 25 / 155), abs=1e-12)


def test_node_charged_from_ground_costs_more():
    # z starts at 0 V, so 10 fF on it draws Vg x 10 fF from t instead of (Vg - VDD) x 10 fF
    budget = boot.Budget()
    budget.add("MS gate", "g", 25 * FEMTO)
    budget.add("z", "t", 10 * FEMTO, start="ground")
    value = boot.boosted_gate(150 * FEMTO, budget, 3.05, VDD)
    hand = (150 * (VDD + 3.05) + 25 * VDD) / 185
    print(f"V(g) {value:.5f} V, hand {hand:.5f} V")
    assert value == pytest.approx(hand, abs=1e-12)


def test_far_node_that_moves():
    # a load to x, which falls from VDD to vin, returns charge to g
    budget = boot.Budget()
    budget.add("MS gate", "g", 25 * FEMTO)
    budget.add("overlap to x", "g", 2 * FEMTO, before=VDD, after=1.0)
    value = boot.boosted_gate(150 * FEMTO, budget, 1.0, VDD)
    hand = (150 * (VDD + 1.0) + 25 * VDD + 2 * (VDD - VDD + 1.0)) / 177
    print(f"V(g) {value:.5f} V, hand {hand:.5f} V")
    assert value == pytest.approx(hand, abs=1e-12)


def test_cboot_for_budget_inverts_boosted_gate():
    budget = boot.Budget()
    budget.add("MS gate", "g", 25 * FEMTO)
    budget.add("t well", "t", 14 * FEMTO)
    c_boot = boot.cboot_for_budget(2.8, budget, 3.05, VDD)
    print(f"Cboot {c_boot / FEMTO:.3f} fF, hand {39 * 5.1:.3f} fF")
    assert c_boot == pytest.approx(39 * 5.1 * FEMTO, rel=1e-9)


# Stress table

def test_device_stress_picks_the_larger_side():
    devices = {"A": ("nmos", "d", "g", "s", "vss")}
    for drain, source in ((1.0, 3.0), (3.0, 1.0)):
        nodes = {"d": drain, "g": 5.0, "s": source, "vss": 0.0}
        stress = boot.device_stress(nodes, devices)["A"]
        print(f"d {drain} V, s {source} V: gate {stress['vg_max']} V")
        assert stress["vg_max"] == pytest.approx(4.0)
        assert stress["vds"] == pytest.approx(2.0)


def test_forward_bias_sense():
    devices = {"N": ("nmos", "d", "g", "s", "vss"), "P": ("pmos", "d", "g", "s", "w")}
    nodes = {"d": -0.4, "g": 0.0, "s": 0.0, "vss": 0.0, "w": -0.3}
    stress = boot.device_stress(nodes, devices)
    print(f"nmos forward {stress['N']['forward']:.2f} V, pmos forward {stress['P']['forward']:.2f} V")
    assert stress["N"]["forward"] == pytest.approx(0.4)
    assert stress["P"]["forward"] == pytest.approx(0.3)


def test_device_stress_missing_node():
    with pytest.raises(KeyError, match="node 'x' has no voltage"):
        boot.device_stress({"g": 1.0}, {"A": ("nmos", "x", "g", "g", "g")})


@pytest.mark.parametrize("values, expected", [
    ({"MNcas": 2.8, "MPchg": 2.5}, ("MNcas", 2.8)),
    ({"MPchg": 2.5, "MNcas": 2.8}, ("MNcas", 2.8)),
])
def test_worst_in_both_orders(values, expected):
    assert boot.worst(values) == expected


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        boot.worst({})


def test_track_table_at_the_top_of_the_range():
    nodes = boot.node_voltages("track", 3.05, 5.85, VDD)
    stress = boot.device_stress(nodes)
    print(f"MNcas {stress['MNcas']}, MPchg {stress['MPchg']}")
    assert stress["MNcas"]["vg_max"] == pytest.approx(2.8)
    assert stress["MNcas"]["vds"] == pytest.approx(2.55)
    assert stress["MPchg"]["vds"] == pytest.approx(2.55)
    with pytest.raises(ValueError, match="unknown phase"):
        boot.node_voltages("sample", 3.05, 5.85, VDD)


def test_square_side():
    # 1.5 fF/um2 and no perimeter term give 1 pF at 25.82 um, rounded up to the grid
    side = boot.square_side_um(1e-12, 1.5e-3, 0.0)
    print(f"side {side:.3f} um")
    assert side == pytest.approx(25.82, abs=1e-9)
