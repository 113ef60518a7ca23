# ----------------------------------------------------------------------------
# test_burst.py    chopped burst on a stand-in simulator
# ----------------------------------------------------------------------------

import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import burst  # noqa: E402
import burst_figures  # noqa: E402
import burst_results  # noqa: E402
from stand_in import install_ngspice, signoff_run  # noqa: E402

# The stand-in reads the model card and the stimulus of its run, and writes
# HOLD = REF + 4 (INP - REF + vres_slow +/- vos_slow), plus for CHOP low and
# minus for CHOP high, with a flat transfer of -4 and a flat output noise.
FAKE_NGSPICE = """\
import re
from pathlib import Path

def pwl(text, name):
    line = re.search(rf"^{name} .*?(?=^[^+])", text, re.MULTILINE | re.DOTALL).group(0)
    if "pwl(" not in line:
        value = float(line.split("dc", 1)[1].split()[0])
        return [0.0], [value]
    numbers = [float(word) for word in line.split("pwl(", 1)[1].split(")", 1)[0].replace("+", " ").split()]
    return numbers[0::2], numbers[1::2]

def at(points, t):
    times, values = points
    value = values[0]
    for time, level in zip(times, values):
        if time <= t:
            value = level
    return value

deck = Path("run.sp").read_text()
params = dict(re.findall(r"(\\w+)=(\\S+)", re.search(r"^\\.param .*$", deck, re.MULTILINE).group(0)))
card = dict(re.findall(r"(\\w+)=(\\S+)", re.search(r"^\\.model navy_amp_fit .*$", deck, re.MULTILINE).group(0)))
stimulus = Path("stimulus.spice").read_text() + "\\n*\\n"
level, chop = pwl(stimulus, "Vsensor"), pwl(stimulus, "Vchop")
grid, stop = float(params["t_grid"]), float(params["t_stop"])

rows = [" time v(hold)"]
for step in range(round(stop / grid) + 1):
    t = step * grid
    sign = 1 if at(chop, t) < 0.9 else -1
    offset = float(card["vres_slow"]) + sign * float(card["vos_slow"])
    rows.append(f" {t:.12e} {0.6 + 4 * (at(level, t) - 0.6 + offset):.12e}")
Path("burst.dat").write_text("\\n".join(rows) + "\\n")

frequencies = [10 ** (exponent / 10) for exponent in range(0, 91)]
Path("transfer.dat").write_text(" frequency v(hold) v(hold)\\n"
                                + "".join(f" {f:.6e} -4 0\\n" for f in frequencies))
Path("noise.dat").write_text(" frequency onoise_spectrum\\n" + "".join(f" {f:.6e} 1e-9\\n" for f in frequencies))
print("supply_end = -4e-06")
"""

# (CHOP low, CHOP high) in mV of the offset bench's samples; sample 2 is the
# worst, with 2 mV that CHOP flips and -1 mV that it keeps
OFFSETS = {1: (0.5, -0.25), 2: (1.0, -3.0), 3: (-2.0, 1.5)}


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    fit = tmp_path / "fit" / "spec" / "model" / "tt"
    shutil.copytree(CASES / "burst_fit", fit)

    # a compiled model older than the fit
    model = tmp_path / "navy_amp.osdi"
    model.write_bytes(b"model")
    os.utime(model, (1000, 1000))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{model}'\n")

    for number, (low, high) in OFFSETS.items():
        sample = tmp_path / "offset" / "spec" / "offset" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"vos_low_mv = {low}\nvos_high_mv = {high}\n")
        (sample / "cells.spice").write_text("* ota_core\n.subckt ota_core VDD VSS\n.ends\n")

    folder = tmp_path / "chop" / "spec" / "burst_chop" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* fb_string\n.subckt fb_string OUT FB REF VSS\n.ends\n")
    signoff_run(monkeypatch, folder)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path, folder


def chop_args(tmp_path, offset="offset"):
    return ["run", "chop", "--fit", str(tmp_path / "fit"), "--offset", str(tmp_path / offset),
            "--seed", "1", "--samples", "12"]


def test_chopped_burst_carries_the_worst_sample(stand_in, capsys):
    tmp_path, folder = stand_in
    assert burst.main(chop_args(tmp_path)) == 0
    summary = json.loads((folder / "summary.json").read_text())
    figures = summary["figures"]

    # CHOP low gives +1 mV at the input, CHOP high -3 mV, each pair -1 mV
    assert summary["offset"]["sample"] == 2
    assert figures["chop_low_mean_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["chop_high_mean_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["single_mean_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["single_worst_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["single_worst_sample"] % 2 == 1
    assert figures["pair_mean_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["pair_sigma_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pair_worst_mv"] == pytest.approx(1.0, abs=1e-6)
    assert burst_figures.read_samples(folder / "samples.csv", "chop")[:4] == pytest.approx([0, 1, 0, 1])

    # the chunks ran the fitted model with the sample's slow-range offset
    deck = (folder / "model" / "chunk_001" / "run.sp").read_text()
    assert "vos_slow=0.002 " in deck and "vres_slow=-0.001 " in deck
    assert "mismatch sample 2" in deck

    text = burst_results.results("burst-chop", "make burst-chop", [folder], options="--schematic")
    assert "offset    sample 2 of 3 at tt, CHOP low +1 mV, CHOP high -3 mV (flipped +2 mV, kept -1 mV)" in text
    assert f"signoff sim sweeps/burst.toml offset --corner tt --schematic --samples 3 --out {tmp_path / 'offset'}" in text
    assert "where ota_core is a schematic" in text
    assert "burst_chop --corner tt --schematic --out" in text
    assert "referred to the input" in text
    assert "noise_mv is" not in text


def test_chopped_burst_without_its_offset_run_fails(stand_in, capsys):
    tmp_path, folder = stand_in
    assert burst.main(chop_args(tmp_path, offset="none")) == 1
    assert "no mismatch sample" in capsys.readouterr().err
    assert not (folder / "summary.json").exists()


def test_chopped_burst_on_an_old_fit_fails(stand_in, capsys):
    tmp_path, folder = stand_in
    params = tmp_path / "fit" / "spec" / "model" / "tt" / "navy_amp_params.json"
    table = json.loads(params.read_text())
    del table["vos_slow"]
    params.write_text(json.dumps(table))
    assert burst.main(chop_args(tmp_path)) == 1
    assert "model bench must run again" in capsys.readouterr().err


def test_offset_is_refused_for_an_unchopped_burst(stand_in, capsys):
    tmp_path, _ = stand_in
    args = chop_args(tmp_path)
    args[1] = "slow"
    assert burst.main(args) == 1
    assert "takes no --offset" in capsys.readouterr().err
