# Deck runner for sign-off command benches

"""Shared steps of the command benches: read the sign-off environment, write a deck that includes
the header and the cells, run ngspice on it in the run folder, and collect what it printed.

Sign-off runs a command bench once for each corner and sample, with SIGNOFF_HEADER (models,
temperature, seed, supply), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (the run folder) set.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "analysis"))

from primitive_hand import HandError, run_batch  # noqa: E402

MISMATCH = re.compile(r"^\s*\.lib\s+\S+\s+\w+_mismatch\s*$", re.I | re.M)


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise RunError(f"{name} is not set; run this as a sign-off command bench")
    return value


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"{what} missing or unreadable: {path} ({error.strerror})") from None


def sign_off_files():
    """The header path, the netlist path and the run folder, each checked."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    read(header, "SIGNOFF_HEADER")
    read(netlist, "SIGNOFF_NETLIST")
    if not folder.is_dir():
        raise RunError(f"SIGNOFF_DIR is not a folder: {folder}")
    return header, netlist, folder


def is_mismatch(header_text):
    """Whether the header takes the kit's mismatch model sections, as a mismatch sample does."""
    return bool(MISMATCH.search(header_text))


def with_includes(deck_text, header, netlist):
    """The deck with the header and the cells included after its title line."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise RunError("the deck has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def simulate(folder, deck, expect=()):
    """Run ngspice on the deck as run.sp in folder and return its log; any error, or a missing
    output, fails. The run uses sign-off's start-up file and no time bound of its own."""
    folder = Path(folder)
    for name in expect:
        if (folder / name).exists():
            (folder / name).unlink()
    try:
        log = run_batch(deck, folder, timeout=None, deck_name="run.sp", log_name="run.log", kit_init=False)
    except HandError as error:
        raise RunError(f"{error}; see {folder / 'run.log'}") from None
    for name in expect:
        if not (folder / name).exists():
            raise RunError(f"ngspice wrote no {folder / name}")
    return log


def deck_figures(log):
    """The 'name = value' lines that the deck's measures and prints wrote."""
    return [line.strip() for line in log.splitlines()
            if re.match(r"^\s*\w+\s*=\s*[-+0-9.]", line) and not line.lstrip().startswith("#")]
