import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "xschem", "loop_filter.spice")


def drawing():
    spec = importlib.util.spec_from_file_location("loop_filter_drawing", os.path.join(ROOT, "xschem", "loop_filter.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_the_drawing():
    with open(os.path.join(ROOT, "xschem", "loop_filter.sch")) as handle:
        assert handle.read() == drawing().draw()


def test_netlist_has_the_drawn_connections():
    assert drawing().compare(NETLIST) == []


def test_swapped_nets_are_found(tmp_path):
    with open(NETLIST) as handle:
        text = handle.read()
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("XM7 "))
    fields = lines[index].split()
    fields[1], fields[2] = fields[2], fields[1]
    lines[index] = " ".join(fields)
    swapped = tmp_path / "swapped.spice"
    swapped.write_text("\n".join(lines) + "\n")
    problems = drawing().compare(str(swapped))
    assert problems and any("XM7" in problem or "joined" in problem for problem in problems)


def test_missing_device_is_found(tmp_path):
    with open(NETLIST) as handle:
        lines = [line for line in handle if not line.startswith("XM22 ")]
    short = tmp_path / "short.spice"
    short.write_text("".join(lines))
    assert "XM22 missing from the netlist" in drawing().compare(str(short))


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        drawing().compare(os.path.join(ROOT, "build", "xschem", "no_such_cell.spice"))
