# Stress bench runner

"""Write the stress deck with a save list of every device node, run it in ngspice and judge it.

Sign-off runs this as a command bench, once for each corner, with SIGNOFF_HEADER (models,
temperature, supply), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (the run folder) set. Saving
only the nodes that device pins sit on keeps the raw file at about a tenth of 'save all', which
also saves every internal node of the kit's compact models.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402
from deck_runner import RunError, deck_figures, read, sign_off_files, simulate, with_includes  # noqa: E402

DECK = ROOT / "benches" / "track_hold" / "stress.sp"
RAW = "stress.raw"
SAVE_MARK = "save all"
NODES_A_LINE = 8


def write_deck(deck_text, header, netlist, nodes):
    """The deck with the header and cells included and its 'save all' replaced by the node list."""
    lines = deck_text.splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip().lower() == SAVE_MARK]
    if len(marks) != 1:
        raise RunError(f"the deck needs exactly one '{SAVE_MARK}' line in its control block, found {len(marks)}")
    if not nodes:
        raise RunError("no device nodes to save; the netlist holds no sg13_hv device")
    saves = [f"save {' '.join(f'v({node})' for node in nodes[start:start + NODES_A_LINE])}"
             for start in range(0, len(nodes), NODES_A_LINE)]
    return with_includes("\n".join(lines[:marks[0]] + saves + lines[marks[0] + 1:]), header, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the track-and-hold stress deck and judge every device")
    parser.add_argument("--deck", default=str(DECK), help="deck with one 'save all' line in its control block")
    parser.add_argument("--split", type=float, default=None, help="start of the stepped part, in seconds")
    parser.add_argument("--p-node", action="append", default=[], help="node p of a block instance, e.g. xdut_lo.p")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = sign_off_files()
        deck_text = read(options.deck, "deck")

        # save every device node of the block copies that the deck instantiates
        nodes = stress.device_nodes([netlist, options.deck], options.p_node)
        log = simulate(folder, write_deck(deck_text, header, netlist, nodes), expect=[RAW])

        # judge the run: the deck's own figures, then every device
        lines = deck_figures(log)
        lines += stress.run(folder / RAW, [netlist, folder / "run.sp"], options.p_node, split=options.split)
    except (RunError, stress.StressError) as error:
        print(f"run_stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
