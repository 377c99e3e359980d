# Draw a ptap_ring beyond LU.b with a copy of the generator

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# The generator refuses a device farther from the ring than this procedure returns
REACH_PROC = "proc jabs::ptap_ring_reach {} {\n    return 20.0\n}"
LIFTED_PROC = "proc jabs::ptap_ring_reach {} {\n    return 1000.0\n}"


def lifted_generator(folder):
    """A copy of primitives/ in folder whose ptap_ring allows any reach."""
    copy = Path(folder) / "primitives"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT / "primitives", copy)
    source = copy / "ptap_ring.tcl"
    text = source.read_text()
    if text.count(REACH_PROC) != 1:
        raise RuntimeError(f"{source} does not hold the reach procedure once as expected; update this script")
    source.write_text(text.replace(REACH_PROC, LIFTED_PROC))
    return copy


def draw(folder, params):
    """Draw the instance of a parameter file into folder as CELL.gds, CELL being the file's name."""
    folder = Path(folder)
    cell = Path(params).stem
    copy = lifted_generator(folder / "lifted")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, CELL=cell, OUT=str(folder),
                       PARAMS=str(Path(params).resolve()))
    print(f"latchup_ptap_ring: drawing {cell} from {params} with the reach check lifted", flush=True)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(copy / "build.tcl")],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not (folder / f"{cell}.gds").is_file():
        raise RuntimeError(f"magic failed on {cell}:\n{result.stdout}{result.stderr}")
    return folder / f"{cell}.gds"


def main(argv):
    if len(argv) != 2:
        print("usage: latchup_ptap_ring.py FOLDER PARAMS")
        return 1
    Path(argv[0]).mkdir(parents=True, exist_ok=True)
    print(f"latchup_ptap_ring: wrote {draw(argv[0], argv[1])}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
