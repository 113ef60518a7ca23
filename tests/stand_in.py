# ----------------------------------------------------------------------------
# stand_in.py    stand-in ngspice and signoff run for script tests
# ----------------------------------------------------------------------------

import os
import sys


def install_ngspice(tmp_path, monkeypatch, script):
    """An executable 'ngspice' running script, first on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


def signoff_run(monkeypatch, folder, corner="tt", vdd="1.8"):
    """The environment that signoff gives a command bench working in folder."""
    for name, value in (("DIR", str(folder)), ("HEADER", "header.spice"), ("NETLIST", "cells.spice"),
                        ("CORNER", corner), ("VDD", vdd)):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
