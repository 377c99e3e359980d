# Build and netlist script tests

import pytest

from primitive_runs import draw, netlist

BAD_INPUTS = {
    "unknown_cell": (None, "no instance named 'unknown_cell'"),
    "unknown_generator": ("nokit_generator {width 1}", "nokit_generator.tcl"),
    "missing_file": ("", "couldn't"),
}


def parameters(tmp_path, name):
    """The parameter file of a bad input, or None to read the sweep."""
    text = BAD_INPUTS[name][0]
    if text is None:
        return None
    path = tmp_path / f"{name}.params"
    if text:
        path.write_text(text + "\n")
    return path


@pytest.mark.parametrize("name", BAD_INPUTS)
def test_build_refuses(tmp_path, name):
    result = draw(tmp_path, name, "ptap_ring", parameters(tmp_path, name))
    print(f"{name}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert BAD_INPUTS[name][1] in result.stderr
    assert not (tmp_path / f"{name}.gds").exists()


@pytest.mark.parametrize("name", BAD_INPUTS)
def test_netlist_refuses(tmp_path, name):
    result = netlist(tmp_path, name, "ptap_ring", parameters(tmp_path, name))
    print(f"{name}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert BAD_INPUTS[name][1] in result.stderr
    assert result.stdout == ""
