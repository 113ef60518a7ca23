# ----------------------------------------------------------------------------
# test_characterise.py    known-answer tests of the characterisation script
# ----------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from wrdata import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "characterise.py"

spec = importlib.util.spec_from_file_location("characterise", SCRIPT)
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)
MeasureError = characterise.MeasureError


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def cli(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def assert_fails(*args):
    code, stdout, stderr = cli(*args)
    assert code != 0
    assert stdout == ""
    assert stderr.startswith("characterise.py: ")
    return stderr


# ----------------------------------------------------------------------------
# open
# ----------------------------------------------------------------------------

OPEN_F = np.logspace(-2, 8, 101)


def open_record(tmp_path, gain):
    return write_wrdata(tmp_path / "open.txt", "frequency", OPEN_F,
                        [("v(out)", gain * 0.5), ("v(inp)", 0.5 + 0 * OPEN_F + 0j)])


def test_open_single_pole(tmp_path):
    gain = 1e5 / (1 + 1j * OPEN_F / 50)
    code, stdout, _ = cli("open", open_record(tmp_path, gain), "--signal", "v(out)", "--input", "v(inp)")
    assert code == 0
    result = figures(stdout)
    assert result["a0_db"] == pytest.approx(100, abs=1e-3)
    assert result["f_3db_hz"] == pytest.approx(50, rel=0.02)
    assert result["f_unity_mhz"] == pytest.approx(5.0, rel=0.02)


def test_open_inverted_fails(tmp_path):
    gain = -1e5 / (1 + 1j * OPEN_F / 50)
    assert "swapped" in assert_fails("open", open_record(tmp_path, gain), "--signal", "v(out)", "--input", "v(inp)")


def test_open_without_plateau_fails(tmp_path):
    # pole below the first point: the DC gain is not in the record
    gain = 1e5 / (1 + 1j * OPEN_F / 0.001)
    assert "not flat" in assert_fails("open", open_record(tmp_path, gain), "--signal", "v(out)", "--input", "v(inp)")


def test_open_real_columns_fail(tmp_path):
    path = write_wrdata(tmp_path / "real.txt", "frequency", OPEN_F, [("v(out)", OPEN_F), ("v(inp)", OPEN_F)])
    assert_fails("open", path, "--signal", "v(out)", "--input", "v(inp)")


# ----------------------------------------------------------------------------
# slew
# ----------------------------------------------------------------------------

def ramp_step(time, start, rate, low, high, rising):
    """A straight ramp at rate (V/s) from one level to the other, starting at start."""
    moved = np.clip((time - start) * rate, 0, high - low)
    return low + moved if rising else high - moved


def slew_record(tmp_path, rise_rate, fall_rate, low=0.35, high=0.85):
    time = np.linspace(0, 14e-6, 14001)
    up = ramp_step(time, 2e-6, rise_rate, low, high, True)
    down = ramp_step(time, 8e-6, fall_rate, low, high, False) - high
    value = np.where(time < 8e-6, up, high + down)
    return write_wrdata(tmp_path / "slew.txt", "time", time, [("v(out)", value)])


@pytest.mark.parametrize("rise, fall", [(2e6, 1e6), (1e6, 2e6)])
def test_slew_each_edge(tmp_path, rise, fall):
    path = slew_record(tmp_path, rise, fall)
    code, stdout, _ = cli("slew", path, "--signal", "v(out)", "--rise", 2e-6, "--fall", 8e-6,
                          "--low", 0.35, "--high", 0.85)
    assert code == 0
    result = figures(stdout)
    assert result["slew_rise_v_us"] == pytest.approx(rise / 1e6, rel=1e-3)
    assert result["slew_fall_v_us"] == pytest.approx(fall / 1e6, rel=1e-3)


def test_slew_overshoot_takes_first_crossing(tmp_path):
    time = np.linspace(0, 14e-6, 14001)
    path = slew_record(tmp_path, 2e6, 1e6)
    # a ring after the rising edge crosses 80 % again; the first crossing counts
    value = characterise.read_wrdata(path).real("v(out)")
    ring = np.where((time > 2.5e-6) & (time < 5e-6), 0.2 * np.sin(2 * np.pi * 1e6 * (time - 2.5e-6)), 0)
    path = write_wrdata(tmp_path / "ring.txt", "time", time, [("v(out)", value + ring)])
    result = characterise.slew(path, "v(out)", 2e-6, 8e-6, 0.35, 0.85)
    assert result["slew_rise_v_us"] == pytest.approx(2.0, rel=1e-3)


def test_slew_dead_output_fails(tmp_path):
    time = np.linspace(0, 14e-6, 1401)
    path = write_wrdata(tmp_path / "dead.txt", "time", time, [("v(out)", 0.6 + 0 * time)])
    assert "level" in assert_fails("slew", path, "--signal", "v(out)", "--rise", 2e-6, "--fall", 8e-6,
                                   "--low", 0.35, "--high", 0.85)


def test_slew_edges_out_of_order_fail(tmp_path):
    path = slew_record(tmp_path, 2e6, 1e6)
    assert_fails("slew", path, "--signal", "v(out)", "--rise", 8e-6, "--fall", 2e-6, "--low", 0.35, "--high", 0.85)


# ----------------------------------------------------------------------------
# density
# ----------------------------------------------------------------------------

def test_density_between_points(tmp_path):
    frequency = np.logspace(2, 4, 17)  # 1 kHz falls between two points
    spectrum = 100e-9 * np.sqrt(1 + 2000 / frequency)
    path = write_wrdata(tmp_path / "noise.txt", "frequency", frequency, [("inoise_spectrum", spectrum)])
    code, stdout, _ = cli("density", path, "--signal", "inoise_spectrum", "--at", 1000)
    assert code == 0
    assert figures(stdout)["vn_density_nv"] == pytest.approx(100 * math.sqrt(3), rel=0.01)


@pytest.mark.parametrize("at", [50, 2e4])
def test_density_outside_record_fails(tmp_path, at):
    frequency = np.logspace(2, 4, 21)
    path = write_wrdata(tmp_path / "noise.txt", "frequency", frequency, [("inoise_spectrum", 1e-7 + 0 * frequency)])
    assert_fails("density", path, "--signal", "inoise_spectrum", "--at", at)


def test_density_missing_file_fails(tmp_path):
    stderr = assert_fails("density", tmp_path / "absent.txt", "--signal", "inoise_spectrum", "--at", 1000)
    assert "cannot read" in stderr


# ----------------------------------------------------------------------------
# swing
# ----------------------------------------------------------------------------

def transfer(vin, low_knee, high_knee, droop=40.0):
    """OUT against INP: gain 4 between the knees, falling by droop per volt beyond them to 0."""
    span = 4 / droop

    def integral(u):
        above = np.clip(u - high_knee, 0, span)
        below = np.clip(low_knee - u, 0, span)
        return 4 * np.clip(u, low_knee - span, high_knee + span) - droop / 2 * above ** 2 + droop / 2 * below ** 2

    return 0.6 + integral(np.asarray(vin)) - integral(0.6)


def swing_record(tmp_path, low_knee, high_knee, up_gain=1.0):
    time = np.linspace(0, 4e-3, 40001)
    vin = np.interp(time, [0, 10e-6, 1e-3, 4e-3], [0.62, 0.62, 0.44, 1.0])
    vout = transfer(vin, low_knee, high_knee)
    vout = np.where(time > 1e-3, 0.6 + up_gain * (vout - 0.6), vout)
    return write_wrdata(tmp_path / "swing.txt", "time", time, [("v(out)", vout), ("v(inp)", vin)])


def expected_edges(low_knee, high_knee, droop=40.0):
    # the gain is 1 % low where droop times the distance past a knee is 0.04
    distance = 0.04 / droop
    return transfer(np.array([low_knee - distance, high_knee + distance]), low_knee, high_knee)


SWING_ARGS = ("--signal", "v(out)", "--input", "v(inp)", "--middle", 0.6, "--start", 10e-6, "--turn", 1e-3)


@pytest.mark.parametrize("low_knee, high_knee", [(0.47, 0.85), (0.50, 0.80)])
def test_swing_edges(tmp_path, low_knee, high_knee):
    code, stdout, _ = cli("swing", swing_record(tmp_path, low_knee, high_knee), *SWING_ARGS)
    assert code == 0
    result = figures(stdout)
    low, high = expected_edges(low_knee, high_knee)
    assert result["swing_low_v"] == pytest.approx(low, abs=1e-3)
    assert result["swing_high_v"] == pytest.approx(high, abs=1e-3)
    assert result["gain_mid"] == pytest.approx(4.0, rel=1e-4)


def test_swing_ramps_disagree_fails(tmp_path):
    path = swing_record(tmp_path, 0.47, 0.85, up_gain=1.01)
    assert "ramp too fast" in assert_fails("swing", path, *SWING_ARGS)


def test_swing_never_leaves_bound_fails(tmp_path):
    path = swing_record(tmp_path, 0.3, 1.2)
    assert "undecided" in assert_fails("swing", path, *SWING_ARGS)


# ----------------------------------------------------------------------------
# collect
# ----------------------------------------------------------------------------

def make_point(folder, corner, vdd, temp, printed, extracted=True, post=None, bias=""):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.temp {temp}\n.param vdd={vdd}\n.end\n")
    core = "* ota_core, extracted by Magic\n" if extracted else "* ota_core\n"
    (folder / "cells.spice").write_text(f"* The cells of bench\n{core}.subckt ota_core VDD VSS\n.ends\n{bias}")
    lines = ["Circuit: * run", "No. of Data Rows : 1"] + [f"{name} = {value}" for name, value in printed.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if post is not None:
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post.items()))


def make_run(root, run, corner, code=0):
    (root / f"{run.name(corner)}.rc").write_text(f"{code}\n")
    return root / run.name(corner) / "spec" / run.bench


SINGLE = characterise.Run("char_open_fast", "single", {"a0_db": ("open_loop_gain", "fast"),
                                                       "f_unity_mhz": ("open_loop_unity", "fast")})
LOWEST = characterise.Run("char_cmrr_slow", "lowest", {"cmrr_db": ("cmrr_lowest", "slow")}, "_mismatch")
OFFSET = characterise.Run("offset", "statistics", {"vos_fast_mv": ("offset", "fast"),
                                                   "vos_mv": ("offset", "slow")})
SUPPLY = characterise.Run("char_supply_fast", "vdd", {"supply_ua": ("supply_current", "fast")}, "_vdd")


def by_figure(results):
    return {(result.corner, result.figure, result.condition): result for result in results}


def test_collect_single_reads_run_and_post(tmp_path):
    spec = make_run(tmp_path, SINGLE, "tt")
    make_point(spec / "tt", "tt", 1.8, 27, {"a0_db": 101.5}, post={"f_unity_mhz": 6.25})
    results = characterise.collect(tmp_path, [SINGLE], ("tt",))
    found = by_figure(results)
    assert found["tt", "open_loop_gain", "1.8 V, 27 C"].value == 101.5
    assert found["tt", "open_loop_unity", "1.8 V, 27 C"].value == 6.25
    assert all(result.source == "extracted ota_core" and result.status == "measured" for result in results)


def test_collect_schematic_core_is_labelled(tmp_path):
    spec = make_run(tmp_path, SINGLE, "tt")
    make_point(spec / "tt", "tt", 1.8, 27, {"a0_db": 101.5, "f_unity_mhz": 6.25}, extracted=False)
    results = characterise.collect(tmp_path, [SINGLE], ("tt",))
    assert {result.source for result in results} == {"schematic ota_core"}


def test_collect_names_every_cell_of_the_run(tmp_path):
    spec = make_run(tmp_path, SINGLE, "tt")
    bias = "* bias_ref\n.subckt bias_ref VDD VSS IREF\n.ends\n* fb_string, extracted by Magic\n" \
           ".subckt fb_string OUT FB REF VSS\n.ends\n"
    make_point(spec / "tt", "tt", 1.8, 27, {"a0_db": 101.5, "f_unity_mhz": 6.25}, bias=bias)
    results = characterise.collect(tmp_path, [SINGLE], ("tt",))
    assert {result.source for result in results} == {"extracted fb_string ota_core; schematic bias_ref"}
    text = " ".join(characterise.rst(results, "build/char", "make characterise", "1234abcd", False,
                                     ("tt",)).split())
    assert ("In every run fb_string and ota_core are Magic's extractions of their layouts (capacitance "
            "only), while bias_ref is a schematic, and the fixture is a schematic.") in text


@pytest.mark.parametrize("cells", ["* The cells of bench\n", "* ota_core, extracted by Magic\n.subckt bias_ref A\n"])
def test_collect_refuses_cells_without_the_core(tmp_path, cells):
    spec = make_run(tmp_path, SINGLE, "tt")
    make_point(spec / "tt", "tt", 1.8, 27, {"a0_db": 101.5, "f_unity_mhz": 6.25})
    (spec / "tt" / "cells.spice").write_text(cells)
    results = characterise.collect(tmp_path, [SINGLE], ("tt",))
    assert all(result.value is None for result in results)


@pytest.mark.parametrize("order", [1, -1])
def test_collect_lowest_and_statistics(tmp_path, order):
    cmrr = np.linspace(80, 109, 30)[::order]
    offset_fast = np.linspace(-3, 3, 30)[::order] + 1.0
    spec_cmrr = make_run(tmp_path, LOWEST, "slow_hot")
    spec_offset = make_run(tmp_path, OFFSET, "slow_hot")
    for number in range(1, 31):
        make_point(spec_cmrr / f"slow_hot_sample_{number}", "slow_hot", 1.62, 85, {"cmrr_db": cmrr[number - 1]})
        make_point(spec_offset / f"slow_hot_sample_{number}", "slow_hot", 1.62, 85,
                   {"vos_mv": -2 * offset_fast[number - 1], "vos_fast_mv": offset_fast[number - 1]})
    results = characterise.collect(tmp_path, [LOWEST, OFFSET], ("slow_hot",))
    found = {(result.speed, result.figure): result.value for result in results}
    assert found["slow", "cmrr_lowest"] == pytest.approx(80)
    assert found["fast", "offset_mean"] == pytest.approx(1.0)
    assert found["slow", "offset_mean"] == pytest.approx(-2.0)
    assert found["fast", "offset_sigma"] == pytest.approx(np.std(offset_fast, ddof=1))
    assert found["slow", "offset_sigma"] == pytest.approx(2 * np.std(offset_fast, ddof=1))


def test_collect_sweep_points(tmp_path):
    spec = make_run(tmp_path, SUPPLY, "fast_hot")
    for vdd, current in zip((1.62, 1.8, 1.98), (17.0, 17.5, 18.25)):
        make_point(spec / f"fast_hot_vdd_{vdd}", "fast_hot", vdd, 85, {"supply_ua": current})
    results = characterise.collect(tmp_path, [SUPPLY], ("fast_hot",))
    assert [(result.point, result.value) for result in results] == [(1.62, 17.0), (1.8, 17.5), (1.98, 18.25)]
    assert results[0].condition == "1.62 V, 85 C"


def test_collect_failures_are_recorded(tmp_path):
    spec = make_run(tmp_path, SINGLE, "tt", code=1)
    make_point(spec / "tt", "tt", 1.8, 27, {"a0_db": 101.5, "f_unity_mhz": 6.25})
    spec = make_run(tmp_path, SINGLE, "slow_cold")
    make_point(spec / "slow_cold", "slow_cold", 1.62, 0, {"a0_db": 99.0, "f_unity_mhz": 5.5})
    spec = make_run(tmp_path, SINGLE, "fast_hot")
    make_point(spec / "fast_hot", "fast_hot", 1.98, 85, {"a0_db": 97.0})
    corners = ("tt", "slow_cold", "fast_hot")
    results = characterise.collect(tmp_path, [SINGLE, OFFSET], corners)
    assert len(results) == 3 * (2 + 4)
    failed = [result for result in results if result.value is None]
    assert len(failed) == 2 + 4 + 4 + 2 + 4
    assert all(result.status.startswith("failed: ") for result in failed)
    reasons = " ".join(result.status for result in failed)
    assert "exited with 1" in reasons
    assert "no figure 'f_unity_mhz'" in reasons
    assert "not run" in reasons
    text = characterise.rst(results, "build/char", "make characterise", "0" * 40, False, corners)
    row = next(line for line in text.splitlines() if line.startswith("Open-loop DC gain"))
    assert row.split()[-3:] == ["failed", "99.0", "failed"]
    assert "The runs listed below failed" in text


def test_collect_garbled_figure_fails(tmp_path):
    spec = make_run(tmp_path, SINGLE, "tt")
    make_point(spec / "tt", "tt", 1.8, 27, {"a0_db": "1.0.5", "f_unity_mhz": 6.25})
    results = characterise.collect(tmp_path, [SINGLE], ("tt",))
    assert all(result.value is None and "not a number" in result.status for result in results)


def test_collect_missing_sample_fails(tmp_path):
    spec = make_run(tmp_path, LOWEST, "tt")
    for number in range(1, 30):
        make_point(spec / f"tt_sample_{number}", "tt", 1.8, 27, {"cmrr_db": 90})
    results = characterise.collect(tmp_path, [LOWEST], ("tt",))
    assert results[0].value is None and "1 of 30 samples missing" in results[0].status


def test_tables_name_the_run_and_commit(tmp_path):
    spec = make_run(tmp_path, SINGLE, "tt")
    make_point(spec / "tt", "tt", 1.8, 27, {"a0_db": 101.54, "f_unity_mhz": 6.25})
    results = characterise.collect(tmp_path, [SINGLE], ("tt",))
    text = characterise.rst(results, "build/char", "make characterise", "1234abcd", True, ("tt",))
    assert text.startswith(".. Generated by scripts/characterise.py from the runs in build/char")
    comment = " ".join(line.strip(". ") for line in text.split("\n\n")[0].splitlines())
    assert "made by 'make characterise' on the work tree at commit 1234abcd with uncommitted changes" in comment
    assert "101.5" in text and "ota_core is Magic's extraction of its layout" in " ".join(text.split())
    characterise.write_csv(tmp_path / "out.csv", results)
    lines = (tmp_path / "out.csv").read_text().splitlines()
    assert lines[0] == "corner,range,figure,condition,value,unit,source,run,status"
    assert lines[1].startswith('tt,fast,open_loop_gain,"1.8 V, 27 C",101.54,dB,extracted ota_core,')


def test_plan_names_every_run_once():
    lines = characterise.plan()
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))
    assert "offset_fast_hot offset --corner fast_hot --samples 30" in lines
    assert "char_supply_slow_tt_temp char_supply_slow --corner tt --at temp=0,27,85" in lines
    assert "char_supply_mid_fast_hot_vdd char_supply_mid --corner fast_hot --at vdd=1.62,1.8,1.98" in lines
    assert "loop_mid_slow_cold loop_mid --corner slow_cold" in lines
    assert len(lines) == 4 * (3 * 10 + 1)


def test_plan_benches_are_configured():
    config = tomllib.loads((ROOT / "sweeps" / "characterise.toml").read_text())
    configured = {bench["name"] for bench in config["bench"]}
    planned = {line.split()[1] for line in characterise.plan()}
    assert planned == configured
    for name in planned - {"offset"}:
        speed = name.rsplit("_", 1)[1]
        deck = next(bench["deck"] for bench in config["bench"] if bench["name"] == name)
        text = (ROOT / deck).read_text()
        pins = {"fast": "range=1 mid=0", "mid": "range=0 mid=1", "slow": "range=0 mid=0"}[speed]
        assert f".param {pins}" in text, deck


def test_mid_range_has_its_own_rows(tmp_path):
    runs = [characterise.Run(f"char_open_{speed}", "single", {"a0_db": ("open_loop_gain", speed)})
            for speed in ("fast", "mid", "slow")]
    for run, gain in zip(runs, (101.0, 103.0, 107.0)):
        make_point(make_run(tmp_path, run, "tt") / "tt", "tt", 1.8, 27, {"a0_db": gain})
    results = characterise.collect(tmp_path, runs, ("tt",))
    assert {result.speed: result.value for result in results} == {"fast": 101.0, "mid": 103.0, "slow": 107.0}
    text = characterise.rst(results, "build/char", "make characterise", "0" * 40, False, ("tt",))
    rows = [line.split() for line in text.splitlines() if line.startswith("Open-loop DC gain")]
    assert [row[-3:] for row in rows] == [["fast", "dB", "101.0"], ["mid", "dB", "103.0"], ["slow", "dB", "107.0"]]


@pytest.mark.parametrize("command", [
    ("open", "--signal", "v(out)", "--input", "v(inp)"),
    ("slew", "--signal", "v(out)", "--rise", 2e-6, "--fall", 8e-6, "--low", 0.35, "--high", 0.85),
    ("swing", *SWING_ARGS),
])
def test_missing_file_fails(tmp_path, command):
    assert "cannot read" in assert_fails(command[0], tmp_path / "absent.txt", *command[1:])


def test_collect_command_records_every_run_as_not_run(tmp_path):
    folder = tmp_path / "char"
    folder.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), "collect", str(folder), "--csv", str(tmp_path / "c.csv"),
                             "--rst", str(tmp_path / "c.rst"), "--command", "make characterise"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "0 figures measured" in result.stdout
    rows = (tmp_path / "c.csv").read_text().splitlines()[1:]
    assert len(rows) > 100 and all(",failed: " in row and "not run" in row for row in rows)
    assert "The runs listed below failed" in (tmp_path / "c.rst").read_text()
