# Gate drive bench runner

"""Run the gate drive deck at the five DC levels, or at the worst level alone for a mismatch sample.

Sign-off runs this as a command bench, once for each corner and each mismatch sample, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. A sample is known by its header, which takes
the kit's mismatch model sections. The architecture (section Benches) runs the mismatch samples at
the worst level only: vin 3.05 V, where every corner of the five-level deck has its least gate drive.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from deck_runner import RunError, deck_figures, is_mismatch, read, sign_off_files, simulate, with_includes  # noqa: E402

DECK = ROOT / "benches" / "track_hold" / "vgs.sp"
WORST_DECK = ROOT / "benches" / "track_hold" / "vgs_worst.sp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the gate drive deck for one corner or mismatch sample")
    parser.add_argument("--deck", default=str(DECK), help="deck of every level, for the corners")
    parser.add_argument("--worst-deck", default=str(WORST_DECK), help="deck of the worst level, for mismatch samples")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = sign_off_files()
        sample = is_mismatch(read(header, "SIGNOFF_HEADER"))
        deck = read(options.worst_deck if sample else options.deck, "deck")
        lines = deck_figures(simulate(folder, with_includes(deck, header, netlist)))
        if not any(line.startswith("vgs_min_v") for line in lines):
            raise RunError(f"the deck printed no vgs_min_v; see {folder / 'run.log'}")
    except RunError as error:
        print(f"run_vgs: {error}", file=sys.stderr)
        return 1
    print(f"# {'mismatch sample, worst level only' if sample else 'every level'}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
