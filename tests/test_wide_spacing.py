# Wide metal spacing check tests

import shutil
import sys
from pathlib import Path

import pytest

from layout_probe import BAD_LAYER_FILES, UNREADABLE_GDS, check_exit, layer_file, run_check, write_cases
from primitive_runs import sweep_layouts

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import wide_spacing  # noqa: E402
import wide_spacing_layouts  # noqa: E402
from layout import CheckError, kit_layers, read_cell  # noqa: E402

LAYERS = kit_layers(wide_spacing.LAYERS)
STEP = 0.005

# Rule, required space and drawn space of the cases one grid step each side of a limit
LIMITS = {}
for _layer, _required in wide_spacing_layouts.E_RULE.items():
    _rule = "M1.e" if _layer == "Metal1" else f"M{_layer[-1]}.e"
    LIMITS[f"wide_spacing_{_layer.lower()}_inside"] = (_layer, _rule, _required, _required + STEP)
    LIMITS[f"wide_spacing_{_layer.lower()}_outside"] = (_layer, _rule, _required, _required - STEP)
LIMITS.update({
    "wide_spacing_metal1_limit": ("Metal1", "M1.e", 0.22, 0.22),
    "wide_spacing_metal2_limit": ("Metal2", "M2.e", 0.24, 0.24),
    "wide_spacing_metal1_ten_inside": ("Metal1", "M1.f", 0.6, 0.605),
    "wide_spacing_metal1_ten_outside": ("Metal1", "M1.f", 0.6, 0.595),
    "wide_spacing_metal3_ten_inside": ("Metal3", "M3.f", 0.6, 0.605),
    "wide_spacing_metal3_ten_outside": ("Metal3", "M3.f", 0.6, 0.595),
    "wide_spacing_topmetal2_inside": ("TopMetal2", "TM2.bR", 5.0, 5.005),
    "wide_spacing_topmetal2_outside": ("TopMetal2", "TM2.bR", 5.0, 4.995),
})

# Layer, and rule and margin when the threshold is passed, of the cases at and just past a width or run
THRESHOLDS = {
    "metal1_width": ("Metal1", "M1.e", 0.20 - 0.22),
    "metal2_width": ("Metal2", "M2.e", 0.22 - 0.24),
    "metal1_ten_width": ("Metal1", "M1.f", 0.5 - 0.6),
    "topmetal2_width": ("TopMetal2", "TM2.bR", 4.0 - 5.0),
    "metal1_run": ("Metal1", "M1.e", 0.20 - 0.22),
    "metal4_run": ("Metal4", "M4.e", 0.22 - 0.24),
    "metal1_ten_run": ("Metal1", "M1.f", 0.5 - 0.6),
    "topmetal2_run": ("TopMetal2", "TM2.bR", 4.0 - 5.0),
}


def layer_result(folder, name, layer):
    layout = read_cell(Path(folder) / f"{name}.gds", name, LAYERS)
    note, found = wide_spacing.check_layer(layout, LAYERS, layer)
    print(f"{name}: {layer}: {note if note is not None else ''}", flush=True)
    for facing in found:
        print(f"{name}: {layer}: {facing}", flush=True)
    return note, found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("wide_spacing_cases"), wide_spacing_layouts, "wide spacing")


# Limits

@pytest.mark.parametrize("name", LIMITS)
def test_one_grid_step_around_space(cases, name):
    layer, rule, required, space = LIMITS[name]
    _, found = layer_result(cases, name, layer)
    worst = found[0]

    # The neighbour lies over the wide line from x = 1 um on for the run, and
    # the space between them is centred at half the space above y = 0.
    run = 55.0 if layer == "TopMetal2" else (12.0 if rule.endswith(".f") else 2.0)
    start = 2.5 if layer == "TopMetal2" else 1.0
    assert worst.rule.name == rule
    assert worst.space == pytest.approx(space, abs=1e-9)
    assert worst.margin == pytest.approx(space - required, abs=1e-9)
    assert worst.run == pytest.approx(run, abs=1e-9)
    assert worst.point == pytest.approx((start + run / 2, space / 2), abs=1e-3)

    # check the verdict
    lines, verdict, passed = wide_spacing.check_cell(cases / f"{name}.gds", name, LAYERS)
    assert passed == (space >= required)
    assert verdict.startswith("pass" if passed else "fail")


@pytest.mark.parametrize("name", sorted(THRESHOLDS))
def test_threshold_at_and_past(cases, name):
    layer, rule, margin = THRESHOLDS[name]

    # check a width or run one grid step below or equal to the threshold leaves the rule out
    for suffix in ("below", "at"):
        case = f"wide_spacing_{name}_{suffix}"
        _, found = layer_result(cases, case, layer)
        assert all(facing.rule.name != rule for facing in found)
        assert wide_spacing.check_cell(cases / f"{case}.gds", case, LAYERS)[2]

    # check one grid step more brings it in
    above = f"wide_spacing_{name}_above"
    _, found = layer_result(cases, above, layer)
    assert found[0].rule.name == rule
    assert found[0].margin == pytest.approx(margin, abs=1e-9)
    assert not wide_spacing.check_cell(cases / f"{above}.gds", above, LAYERS)[2]


def test_run_past_threshold_measured(cases):
    # A 1.005 um neighbour centred on a 3 um line starts on the grid at 1 um.
    _, found = layer_result(cases, "wide_spacing_metal1_run_above", "Metal1")
    assert found[0].run == pytest.approx(1.005, abs=1e-9)
    assert found[0].point == pytest.approx((1.0 + 1.005 / 2, 0.1), abs=1e-3)


def test_notes_without_wide_pairs(cases):
    note, found = layer_result(cases, "wide_spacing_metal1_width_at", "Metal1")
    assert found == []
    assert note == "no line wider than 0.3 um"
    note, found = layer_result(cases, "wide_spacing_metal1_run_at", "Metal1")
    assert found == []
    assert note == "nothing within 0.440 um of a line wider than 0.3 um over a run above 1 um (M1.e)"


# Worst of several

@pytest.mark.parametrize("name, y", [("wide_spacing_two_above_worse", 0.11),
                                     ("wide_spacing_two_below_worse", -1.0 - 0.11)])
def test_worse_of_two_neighbours(cases, name, y):
    _, found = layer_result(cases, name, "Metal2")

    # check the 0.22 um neighbour comes first, at the middle of its space
    assert [round(facing.margin, 6) for facing in found] == [-0.02, -0.01]
    assert found[0].point == pytest.approx((2.0, y), abs=1e-3)
    check_exit(run_check("wide_spacing", "--gds-dir", cases, name), 1,
               f"Metal2: smallest margin -0.020 um (M2.e: space 0.220 um, required 0.240 um, run 2.000 um) "
               f"at (2.000, {y:.3f}) um", "Metal2: violation margin -0.010 um")


def test_each_layer_reported(cases):
    margins = (("Metal1", "+0.030"), ("Metal2", "-0.010"), ("Metal3", "+0.020"), ("Metal4", "+0.040"),
               ("Metal5", "+0.050"), ("TopMetal2", "+0.500"))
    check_exit(run_check("wide_spacing", "--gds-dir", cases, "wide_spacing_layers"), 1,
               *(f"wide_spacing_layers: {layer}: smallest margin {margin} um" for layer, margin in margins))


# Geometry

def test_offset_neighbour(cases):
    # The neighbour runs from x = 1.3 um to 3.8 um beside a line from 0 to
    # 3 um: a run of 3 - 1.3 = 1.7 um centred at 2.15 um, 0.3 um off it.
    _, found = layer_result(cases, "wide_spacing_offset", "Metal5")
    assert len(found) == 1
    assert found[0].run == pytest.approx(3.0 - 1.3, abs=1e-9)
    assert found[0].margin == pytest.approx(0.3 - 0.24, abs=1e-9)
    assert found[0].point == pytest.approx(((1.3 + 3.0) / 2, 0.15), abs=1e-3)


def test_two_wide_lines(cases):
    # The deck's shielded separation misses this pair; the check must not.
    _, found = layer_result(cases, "wide_spacing_both_wide", "Metal1")
    assert len(found) == 1
    assert found[0].margin == pytest.approx(0.2 - 0.22, abs=1e-9)


def test_space_across_a_short_line(cases):
    # The far line faces the 12 um line 0.22 + 0.16 + 0.18 = 0.56 um away over
    # 12 um; the short line between does not shorten the run, as in the deck.
    _, found = layer_result(cases, "wide_spacing_through", "Metal1")
    assert found[0].rule.name == "M1.f"
    assert found[0].space == pytest.approx(0.22 + 0.16 + 0.18, abs=1e-9)
    assert found[0].run == pytest.approx(12.0, abs=1e-9)


def test_inductor_left_out(cases):
    note, found = layer_result(cases, "wide_spacing_topmetal2_inductor", "TopMetal2")
    assert found == []
    assert note == "no line wider than 5 um"
    assert wide_spacing.check_cell(cases / "wide_spacing_topmetal2_inductor.gds",
                                   "wide_spacing_topmetal2_inductor", LAYERS)[2]


def test_sweep_passes(tmp_path):
    cells = sweep_layouts(tmp_path)
    check_exit(run_check("wide_spacing", "--gds-dir", tmp_path), 0, f"{len(cells)} of {len(cells)} cells pass")


# Inputs

def test_missing_gds(tmp_path):
    check_exit(run_check("wide_spacing", "--gds-dir", tmp_path, "wide_spacing_metal1_inside"), 2,
               f"{tmp_path / 'wide_spacing_metal1_inside.gds'} is missing")


@pytest.mark.parametrize("content", UNREADABLE_GDS.values(), ids=list(UNREADABLE_GDS))
def test_unreadable_gds(tmp_path, content):
    (tmp_path / "wide_spacing_metal1_inside.gds").write_bytes(content)
    check_exit(run_check("wide_spacing", "--gds-dir", tmp_path, "wide_spacing_metal1_inside"), 2,
               "wide_spacing_metal1_inside.gds is not a readable GDS")


def test_empty_cell(cases):
    check_exit(run_check("wide_spacing", "--gds-dir", cases, "wide_spacing_empty"), 2,
               "cell 'wide_spacing_empty' is empty")


def test_unknown_layer(cases):
    check_exit(run_check("wide_spacing", "--gds-dir", cases, "wide_spacing_unknown_layer"), 2,
               "has layers 8/99 that the kit's sg13g2.lyp does not define")


def test_wrong_top_cell(cases, tmp_path):
    shutil.copy(cases / "wide_spacing_metal1_inside.gds", tmp_path / "wide_spacing_other.gds")
    check_exit(run_check("wide_spacing", "--gds-dir", tmp_path, "wide_spacing_other"), 2,
               "holds top cells ['wide_spacing_metal1_inside'], not the one cell 'wide_spacing_other'")


def test_angled_metal_refused(cases):
    check_exit(run_check("wide_spacing", "--gds-dir", cases, "wide_spacing_angled"), 2,
               "Metal2 edge from (3.000, 4.000) um to (2.000, 3.000) um is not horizontal or vertical")


@pytest.mark.parametrize("text, message", [
    *BAD_LAYER_FILES.values(),
    ("<layer-properties><properties><name>Metal1.drawing</name><source>8/0</source></properties>"
     "</layer-properties>", "has no Metal2.drawing"),
], ids=[*BAD_LAYER_FILES, "no_metal2"])
def test_kit_layer_file_refused(tmp_path, text, message):
    with pytest.raises(CheckError, match=message) as error:
        kit_layers(wide_spacing.LAYERS, layer_file(tmp_path, text))
    print(error.value, flush=True)
