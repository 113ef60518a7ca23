# ----------------------------------------------------------------------------
# test_views.py    the macro's Verilog and LEF views against its schematic
# ----------------------------------------------------------------------------

import json
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "lef" / "navy_slice.lef"

DIRECTIONS = {"VDD": "inout", "VSS": "inout", "INP": "input", "REF": "input",
              "OUT": "output", "FAST": "input", "MID": "input", "CHOP": "input"}


def subckt_ports():
    text = (ROOT / "cells" / "navy_slice.spice").read_text()
    found = re.search(r"^\.subckt\s+navy_slice\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    assert found, "no .subckt navy_slice line"
    return found.group(1).split()


def verilog_ports(tmp_path):
    netlist = tmp_path / "navy_slice.json"
    subprocess.run(["yosys", "-q", "-p",
                    f"read_verilog -sv {ROOT / 'views' / 'navy_slice.v'}; write_json {netlist}"],
                   check=True)
    ports = json.loads(netlist.read_text())["modules"]["navy_slice"]["ports"]
    return {name: port["direction"] for name, port in ports.items()}


def lef_pins(text):
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1", text, re.MULTILINE | re.DOTALL):
        pins[name] = re.findall(r"DIRECTION (\w+)", body)
    return pins


def test_schematic_ports_are_the_pin_table():
    assert subckt_ports() == list(DIRECTIONS)


def test_verilog_module_has_the_schematic_ports(tmp_path):
    assert verilog_ports(tmp_path) == DIRECTIONS


def test_lef_has_one_pin_for_each_port():
    # make views writes it; a missing file fails here
    pins = lef_pins(LEF.read_text())
    assert pins == {name: [direction.upper()] for name, direction in DIRECTIONS.items()}


def test_lef_reader_finds_pins_and_misses_none():
    sample = ("MACRO navy_slice\n  PIN OUT\n    DIRECTION OUTPUT ;\n  END OUT\n"
              "  PIN VDD\n    USE POWER ;\n  END VDD\nEND navy_slice\n")
    assert lef_pins(sample) == {"OUT": ["OUTPUT"], "VDD": []}
    assert lef_pins(sample.replace("  END OUT\n", "")) == {"VDD": []}
