# ----------------------------------------------------------------------------
# test_navy_amp_model.py    input offset of the compiled model against CHOP
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The model closed at a gain of 4 by plain resistors, so that OUT - REF is
# four times the offset in each state. The output of each operating point
# is printed in the order slow CHOP low, slow CHOP high, fast CHOP high.
DECK = """\
navy_amp offset against CHOP
.model amp navy_amp vos_slow=1e-3 vres_slow=0.25e-3 vos_fast=-2e-3 vres_fast=0.5e-3
Vdd   vdd  0  1.8
Vinp  inp  0  0.6
Vref  ref  0  0.6
Vchop chop 0  0
Vfast fast 0  0
Vmid  mid  0  0
Namp  vdd 0 inp inn out fast mid chop amp
Rtop  out  inn  600k
Rbot  inn  ref  200k
.control
set num_threads=1
pre_osdi {osdi}
op
echo "out = $&v(out)"
alter vchop dc=1.8
op
echo "out = $&v(out)"
alter vfast dc=1.8
op
echo "out = $&v(out)"
.endc
.end
"""


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("navy_amp")
    osdi = folder / "navy_amp.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "navy_amp.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / "run.sp").write_text(DECK.format(osdi=osdi))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(value) for value in re.findall(r"^out = (\S+)", result.stdout, re.MULTILINE)]
    assert len(values) == 3, result.stdout
    return values


def test_chop_low_adds_the_chopped_part(outputs):
    assert outputs[0] - 0.6 == pytest.approx(4 * (0.25e-3 + 1e-3), abs=4e-6)


def test_chop_high_subtracts_the_chopped_part(outputs):
    assert outputs[1] - 0.6 == pytest.approx(4 * (0.25e-3 - 1e-3), abs=4e-6)


def test_each_range_has_its_own_offset(outputs):
    assert outputs[2] - 0.6 == pytest.approx(4 * (0.5e-3 + 2e-3), abs=4e-6)
