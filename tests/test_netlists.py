import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GROUP_ORDER = [8, 4, 8, 2, 8, 4, 8, 1, 8, 4, 8, 2, 8, 4, 8]


def spice_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def subckt_ports(path, name):
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def slice_positions(text_path):
    positions = []
    for line in spice_lines(text_path):
        if re.match(r"xs\d+\s", line):
            positions.append(line.split())
    return positions


def test_every_slice_position_names_the_drawn_cell():
    positions = slice_positions(ROOT / "spice/musaro.spice")
    ports = subckt_ports(ROOT / "spice/slice.spice", "slice")
    assert len(positions) == 15
    for words in positions:
        assert words[-1] == "slice", words[0]
        assert len(words) - 2 == len(ports), words[0]


def test_slice_keeps_its_loop_break_pins():
    ports = subckt_ports(ROOT / "spice/slice.spice", "slice")
    for pin in ["fb_p", "fb_n", "cm_out", "cm_ctl"]:
        assert pin in ports
    names = [line.split()[1] for line in spice_lines(ROOT / "spice/slice.spice")
             if line.lower().startswith(".subckt")]
    assert names == ["slice"]


def test_groups_are_interleaved():
    positions = slice_positions(ROOT / "spice/musaro.spice")
    ports = subckt_ports(ROOT / "spice/slice.spice", "slice")
    select = ports.index("sel0")
    groups = [int(re.match(r"sel(\d+)_0", words[1 + select]).group(1))
              for words in positions]
    assert groups == GROUP_ORDER


@pytest.mark.parametrize("name", ["xs1", "xs8", "xs15"])
def test_slice_loops_are_broken_only_in_the_open_receiver(name):
    positions = {words[0]: words for words in slice_positions(ROOT / "spice/musaro.spice")}
    ports = subckt_ports(ROOT / "spice/slice.spice", "slice")
    nodes = dict(zip(ports, positions[name][1:-1]))
    assert nodes["fb_p"] != nodes["rx_p"]
    assert nodes["cm_out"] != nodes["cm_ctl"]
