import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guiska import datasheet  # noqa: E402


def schematic_ports(cell="guiska_macro"):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE).group(1).split()


def symbol_pins(path=ROOT / "symbols" / "guiska_macro.sym"):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=\w+\}", path.read_text(), re.MULTILINE)


def test_symbol_pins_follow_the_schematic():
    assert symbol_pins() == schematic_ports()


def test_abstract_pins_follow_the_schematic():
    # the LEF is written by make layout, which the test command runs first
    _, pins = datasheet.read_lef(ROOT / "build" / "lef" / "guiska_macro.lef")
    assert list(pins) == schematic_ports()
    assert pins["vdd"]["use"] == "POWER" and pins["vss"]["use"] == "GROUND"
    assert {name for name, pin in pins.items() if pin["direction"] == "input"} == {"din", "pol", "trim0", "trim1"}


def test_symbol_reader_sees_a_pin_out_of_order(tmp_path):
    lines = (ROOT / "symbols" / "guiska_macro.sym").read_text().splitlines()
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    lines[pins[0]], lines[pins[1]] = lines[pins[1]], lines[pins[0]]
    swapped = tmp_path / "swapped.sym"
    swapped.write_text("\n".join(lines) + "\n")
    assert symbol_pins(swapped) != schematic_ports()
