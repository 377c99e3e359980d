# Deck runner for sign-off command benches

"""Shared steps of the command benches: read the sign-off environment, write a deck that includes
the header and the cells, run ngspice on it in the run folder, and collect what it printed.

Sign-off runs a command bench once for each corner and sample, with SIGNOFF_HEADER (models,
temperature, seed, supply), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (the run folder) set.
"""

import os
import re
import subprocess
from pathlib import Path

# An ngspice message that voids the run although the process may still exit with 0
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|no such vector", re.I | re.M)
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
    """Run ngspice on the deck in folder and return its log; any error, or a missing output, fails."""
    folder = Path(folder)
    (folder / "run.sp").write_text(deck)
    for name in expect:
        if (folder / name).exists():
            (folder / name).unlink()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    fatal = FATAL.search(log)
    if result.returncode != 0 or fatal:
        where = fatal.group(0).strip() if fatal else f"exit status {result.returncode}"
        raise RunError(f"ngspice failed ({where}); see {folder / 'run.log'}")
    for name in expect:
        if not (folder / name).exists():
            raise RunError(f"ngspice wrote no {folder / name}")
    return log


def deck_figures(log):
    """The 'name = value' lines that the deck's measures and prints wrote."""
    return [line.strip() for line in log.splitlines()
            if re.match(r"^\s*\w+\s*=\s*[-+0-9.]", line) and not line.lstrip().startswith("#")]
