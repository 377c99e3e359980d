# Pedestal figures

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import pedestal  # noqa: E402

LEVELS = [0.25 + 0.35 * index for index in range(9)]


def curve(values):
    """Pedestals in mV by tag for the nine levels, in order."""
    return dict(zip(pedestal.NINE_LEVELS, values))


# Reading the log

def test_good_log_read():
    values, settle = pedestal.read_log((CASES / "pedestal_log_good.txt").read_text(), pedestal.NINE_LEVELS)
    print(values, settle)
    assert list(values) == list(pedestal.NINE_LEVELS)
    assert values["0p25"] == pytest.approx(30.65289) and values["3p05"] == pytest.approx(21.34726)
    assert settle == pytest.approx(0.02989)


def test_end_levels_read_from_a_log_of_two():
    log = "pedestal_3p05_mv = 2.1e+01\npedestal_0p25_mv = 3.0e+01\nsettle_mv = 1e-03\n"
    values, settle = pedestal.read_log(log, pedestal.END_LEVELS)
    assert values == {"0p25": 30.0, "3p05": 21.0} and settle == 0.001


@pytest.mark.parametrize("case, message", [
    ("missing_level", "no pedestal printed for level 1p65"),
    ("garbled", "is not a number"),
    ("nan", "the value is nan"),
    ("no_settle", "no settle_mv printed"),
    ("other_level", "level 0p65 is not one of the deck's levels"),
    ("twice", "pedestal_3p05_mv printed twice"),
    ("trailing", "does not read as a figure"),
])
def test_bad_log_fails(case, message):
    log = (CASES / f"pedestal_log_{case}.txt").read_text()
    with pytest.raises(pedestal.PedestalError, match=message):
        pedestal.read_log(log, pedestal.NINE_LEVELS)


def test_empty_log_fails():
    with pytest.raises(pedestal.PedestalError, match="no pedestal printed for level 0p25, 0p60"):
        pedestal.read_log("", pedestal.NINE_LEVELS)


def test_nine_level_log_against_the_reduced_levels_fails():
    log = (CASES / "pedestal_log_good.txt").read_text()
    with pytest.raises(pedestal.PedestalError, match="level 0p60 is not one of the deck's levels"):
        pedestal.read_log(log, pedestal.END_LEVELS)


@pytest.mark.parametrize("tag, volts", [("0p25", 0.25), ("3p05", 3.05), ("2p00", 2.0), ("12p5", 12.5)])
def test_level_tags(tag, volts):
    assert pedestal.level_volts(tag) == volts


@pytest.mark.parametrize("tag", ["0.25", "p25", "0p", "ap25"])
def test_level_tag_garbled(tag):
    with pytest.raises(pedestal.PedestalError, match="does not read as a voltage"):
        pedestal.level_volts(tag)


# Spread

@pytest.mark.parametrize("high", [24.999, 25.001])
@pytest.mark.parametrize("where", [0, 8])
def test_spread_either_side_of_5_mv(high, where):
    values = [20.0] * 9
    values[where] = high
    spread = pedestal.spread(curve(values))
    print(f"high {high} mV at level {where}: spread {spread:.4f} mV")
    assert spread == pytest.approx(high - 20.0, abs=1e-9)
    assert (spread <= 5) is (high < 25)


def test_spread_largest_and_smallest_in_both_orders():
    values = [22.0, 21.0, 26.5, 23.0, 19.5, 24.0, 22.0, 25.0, 20.0]
    assert pedestal.spread(curve(values)) == pytest.approx(7.0)
    assert pedestal.spread(curve(values[::-1])) == pytest.approx(7.0)


def test_spread_of_one_level_fails():
    with pytest.raises(pedestal.PedestalError, match="needs two levels"):
        pedestal.spread({"0p25": 20.0})


# Straight-line deviation

def test_line_deviation_of_a_kink_by_hand():
    # a line (20 mV plus 4 mV per V) and a hinge of 1 mV per level above 1.65 V. Over the level
    # index k = 0..8 the hinge h = 0,0,0,0,0,1,2,3,4 has mean 10/9 and slope
    # sum((k-4) h) / sum((k-4)^2) = 30/60 = 1/2, so its residual is h - 10/9 - (k-4)/2:
    # 8/9 at both ends and -10/9 at k = 4, the kink at 1.65 V, the largest. The line adds nothing.
    hinge = [max(0, index - 4) for index in range(9)]
    values = [20 + 4 * level + bend for level, bend in zip(LEVELS, hinge)]
    deviation, level = pedestal.line_deviation(curve(values))
    print(f"deviation {deviation:.6f} mV at {level} V")
    assert deviation == pytest.approx(10 / 9, abs=1e-9)
    assert level == 1.65


def test_levels_in_any_order():
    values = [20 + 4 * level + max(0, index - 4) for index, level in enumerate(LEVELS)]
    shuffled = dict(reversed(list(curve(values).items())))
    assert pedestal.line_deviation(shuffled) == pytest.approx((10 / 9, 1.65), abs=1e-9)


def test_straight_curve_has_no_deviation():
    deviation, level = pedestal.line_deviation(curve([30 - 3 * level for level in LEVELS]))
    assert deviation == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("reverse, where", [(False, 2.35), (True, 0.95)])
def test_largest_of_two_unequal_deviations(reverse, where):
    # bumps of +1 mV at k = 2 and -1.5 mV at k = 6 on a flat 25 mV: mean -0.5/9, slope
    # (-2 * 1 + 2 * -1.5) / 60 = -1/12 per level. Residual at k = 2: 1 - (-1/18 + 1/6) = 8/9;
    # at k = 6: -1.5 - (-1/18 - 1/6) = -23/18, the largest; at the ends 5/18 and 7/18. Reversed,
    # the -1.5 mV bump sits at k = 2 (0.95 V) and is still the largest.
    bumps = [0, 0, 1, 0, 0, 0, -1.5, 0, 0]
    if reverse:
        bumps = bumps[::-1]
    deviation, level = pedestal.line_deviation(curve([25 + bump for bump in bumps]))
    print(f"deviation {deviation:.6f} mV at {level} V")
    assert deviation == pytest.approx(23 / 18, abs=1e-9)
    assert level == where


def test_v_shape_by_hand():
    # |k - 4| about 1.65 V: no slope, mean 20/9, residuals 16/9 at both ends and -20/9 at 1.65 V
    deviation, level = pedestal.line_deviation(curve([abs(index - 4) for index in range(9)]))
    assert deviation == pytest.approx(20 / 9, abs=1e-9) and level == 1.65


def test_equal_deviations_give_the_lowest_level():
    # bumps of +1 mV at k = 2 and -1 mV at k = 6: mean 0, slope -4/60 per level, residuals
    # 1 - 2/15 = 13/15 and -1 + 2/15 = -13/15, equal; the lower level (0.95 V) is named
    for bumps in ([0, 0, 1, 0, 0, 0, -1, 0, 0], [0, 0, -1, 0, 0, 0, 1, 0, 0]):
        deviation, level = pedestal.line_deviation(curve([25 + bump for bump in bumps]))
        assert deviation == pytest.approx(13 / 15, abs=1e-9) and level == 0.95


def test_line_deviation_needs_three_levels():
    with pytest.raises(pedestal.PedestalError, match="needs three levels"):
        pedestal.line_deviation({"0p25": 20.0, "3p05": 21.0})


# Printed figures

def test_figure_lines_of_nine_levels():
    values, settle = pedestal.read_log((CASES / "pedestal_log_good.txt").read_text(), pedestal.NINE_LEVELS)
    lines = pedestal.figure_lines(values, settle)
    print("\n".join(lines))
    figures = {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}
    assert len(figures) == 9 + 4 and lines[0].startswith("pedestal_0p25_mv")
    assert figures["spread_mv"] == pytest.approx(30.65289 - 21.34726, abs=1e-4)
    # the curve of the tt run, with its bump at 2.35 V (numpy's fit of the same nine points)
    assert figures["line_dev_mv"] == pytest.approx(3.4148, abs=1e-4)
    assert figures["line_dev_level_v"] == 2.35


def test_figure_lines_of_the_ends_have_no_line():
    lines = pedestal.figure_lines({"0p25": 30.0, "3p05": 21.0}, 0.001, line=False)
    assert lines == ["pedestal_0p25_mv = 30.0000", "pedestal_3p05_mv = 21.0000", "settle_mv = 0.0010",
                     "spread_mv = 9.0000"]
