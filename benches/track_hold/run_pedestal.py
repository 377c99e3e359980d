# Pedestal bench runner

"""Run the pedestal deck at nine DC levels, or at both ends of the range on one copy for a mismatch sample.

Sign-off runs this as a command bench, once for each corner and each mismatch sample, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. A sample is known by its header, which takes
the kit's mismatch model sections. Nine copies for each of 30 samples cost too much time, so a
sample runs the reduced deck, one copy that sees 0.25 V and then 3.05 V, and its spread is over
those two levels only. The kit draws the mismatch of each device instance on its own, so the
reduced deck uses one copy for both levels: in a tt sample (seed 3) two copies at the same input
held values 0.19 mV apart. Times at tt on one core of a shared machine (load 3 to 5 on 8 cores):
the nine-level deck 312 s, the reduced deck 34 s (32 s to 65 s for the mismatch samples).

Both decks print the pedestal of each level and settle_mv, the largest change of a pedestal from
the second to the third hold edge of its level; a change above the bound means that the run is
too short to judge, and fails it. The nine-level form adds the deviation of the pedestal curve
from its least-squares straight line.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from deck_runner import RunError, is_mismatch, read, sign_off_files, simulate, with_includes  # noqa: E402
from pedestal import END_LEVELS, NINE_LEVELS, PedestalError, figure_lines, read_log  # noqa: E402

DECK = ROOT / "benches" / "track_hold" / "pedestal.sp"
ENDS_DECK = ROOT / "benches" / "track_hold" / "pedestal_ends.sp"
SETTLE_MAX_MV = 0.1


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the pedestal deck for one corner or mismatch sample")
    parser.add_argument("--deck", default=str(DECK), help="deck of the nine levels, for the corners")
    parser.add_argument("--ends-deck", default=str(ENDS_DECK),
                        help="deck of both ends on one copy, for mismatch samples")
    parser.add_argument("--settle-max-mv", type=float, default=SETTLE_MAX_MV,
                        help="largest change from the second to the third hold edge (default 0.1 mV)")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = sign_off_files()
        sample = is_mismatch(read(header, "SIGNOFF_HEADER"))
        tags = END_LEVELS if sample else NINE_LEVELS
        deck = read(options.ends_deck if sample else options.deck, "deck")
        log = simulate(folder, with_includes(deck, header, netlist))

        # the figures, after the check that the held values had settled
        try:
            pedestals, settle = read_log(log, tags)
            if settle > options.settle_max_mv:
                raise PedestalError(f"a pedestal changed by {settle:.4f} mV from the second to the third hold "
                                    f"edge, more than {options.settle_max_mv} mV; the run is too short to judge")
            lines = figure_lines(pedestals, settle, line=not sample)
        except PedestalError as error:
            raise RunError(f"{error}; see {folder / 'run.log'}") from None
    except RunError as error:
        print(f"run_pedestal: {error}", file=sys.stderr)
        return 1
    print("# mismatch sample, reduced form: 0.25 V and 3.05 V only, on one copy" if sample else "# every level")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
