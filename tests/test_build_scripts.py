# Build and netlist script tests

import pytest

from primitive_runs import draw, netlist

BAD_INPUTS = {
    "unknown_cell": (None, "no instance named 'unknown_cell'"),
    "unknown_generator": ("nokit_generator {width 1}", "nokit_generator.tcl"),
    "missing_file": ("", "couldn't"),
    "extra_words": ("ptap_ring {width 4 height 4} {ring 1}", "one parameter dict"),
    "open_brace": ("ptap_ring {width 4 height 4", "one parameter dict"),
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


@pytest.mark.parametrize("runner", [draw, netlist], ids=["build", "netlist"])
@pytest.mark.parametrize("name", BAD_INPUTS)
def test_refuses(tmp_path, runner, name):
    result = runner(tmp_path, name, "ptap_ring", parameters(tmp_path, name))
    print(f"{name}: {result.stderr.strip()[-300:]}")
    assert result.returncode != 0
    assert BAD_INPUTS[name][1] in result.stderr
    assert not (tmp_path / f"{name}.gds").exists()
    assert result.stdout.count(".subckt") == 0
