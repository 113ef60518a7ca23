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


def simulate(tmp_path_factory, name, deck, **fields):
    """Compile the model into a fresh folder, run the deck there and return
    ngspice's output."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp(name)
    osdi = folder / "navy_amp.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "navy_amp.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / "run.sp").write_text(deck.format(osdi=osdi, **fields))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    stdout = simulate(tmp_path_factory, "navy_amp", DECK)
    values = [float(value) for value in re.findall(r"^out = (\S+)", stdout, re.MULTILINE)]
    assert len(values) == 3, stdout
    return values


def test_chop_low_adds_the_chopped_part(outputs):
    assert outputs[0] - 0.6 == pytest.approx(4 * (0.25e-3 + 1e-3), abs=4e-6)


def test_chop_high_subtracts_the_chopped_part(outputs):
    assert outputs[1] - 0.6 == pytest.approx(4 * (0.25e-3 - 1e-3), abs=4e-6)


def test_each_range_has_its_own_offset(outputs):
    assert outputs[2] - 0.6 == pytest.approx(4 * (0.5e-3 + 2e-3), abs=4e-6)


# ----------------------------------------------------------------------------
# Switching charge
# ----------------------------------------------------------------------------
# Two open-loop instances alike but for the charge terms, each with 10 pF on
# OUT and the driver's coupling to X cut (cc of an attofarad), so that the
# difference of their outputs is the charge over the load. A second pair
# holds OUT and sees X alone, 1 pF to OUT with rz at zero, once with the
# charge on X and once on the mirror. FAST rises at 1 us and falls at 3 us.

OPEN = ("ro_slow=1e12 ro_mid=1e12 ro_fast=1e12 cc_slow=1e-18 cc_mid=1e-18 cc_fast=1e-18 "
        "co_slow=0 co_mid=0 co_fast=0")

CHARGE_DECK = """\
navy_amp switching charge
.model plain navy_amp {open}
.model charged navy_amp {open} qout_f_on=1e-12 qout_f_off=-0.4e-12 tq_f_on=5n tq_f_off=20n
.model held navy_amp c1_fast=50f c1_slow=50f cc_fast=0.95p cc_slow=0.95p rz_fast=0 rz_slow=0
.model kicked navy_amp c1_fast=50f c1_slow=50f cc_fast=0.95p cc_slow=0.95p rz_fast=0 rz_slow=0
+ qx_f_on=0.1e-12 tq_f_on=5n
.model mirrored navy_amp c1_fast=50f c1_slow=50f cc_fast=0.95p cc_slow=0.95p rz_fast=0 rz_slow=0
+ qmir_f_on=0.1e-12 tq_f_on=5n
Vdd   vdd  0  1.8
Vin   in   0  0.6
Vchop chop 0  0
Vmid  mid  0  0
Vfast fast 0  pwl(0 0 1u 0 1.01u 1.8 3u 1.8 3.01u 0)
Nplain   vdd 0 in in plain_out fast mid chop plain
Ncharged vdd 0 in in charged_out fast mid chop charged
Cplain   plain_out   0  10p
Ccharged charged_out 0  10p
Vout     held_out    0  0.6
Nheld    vdd 0 in in held_out fast mid chop held
Nkicked  vdd 0 in in held_out fast mid chop kicked
Nmirrored vdd 0 in in held_out fast mid chop mirrored
.control
set num_threads=1
pre_osdi {osdi}
tran 1n 4u 0 2n
let step = v(charged_out) - v(plain_out)
let kick = v(nkicked#x) - v(nheld#x)
let mirrored = v(nmirrored#x) - v(nheld#x)
meas tran early find step at=1.010u
meas tran on find step at=1.2u
meas tran off find step at=3.3u
meas tran kick find kick at=1.1u
meas tran mirror find mirrored at=1.5u
.endc
.end
"""


@pytest.fixture(scope="module")
def charge(tmp_path_factory):
    stdout = simulate(tmp_path_factory, "navy_amp_charge", CHARGE_DECK, open=OPEN)
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", stdout, re.MULTILINE))
    names = ("early", "on", "off", "kick", "mirror")
    assert all(name in values for name in names), stdout
    return {name: float(values[name]) for name in names}


def test_charge_on_out_as_the_group_turns_on_is_q_over_c(charge):
    assert charge["on"] == pytest.approx(1e-12 / 10e-12, rel=0.02)


def test_charge_on_out_as_the_group_turns_off_is_its_own(charge):
    assert charge["off"] == pytest.approx((1e-12 - 0.4e-12) / 10e-12, rel=0.02)


def test_charge_arrives_behind_its_delay(charge):
    assert 0.2 * 0.1 < charge["early"] < 0.9 * 0.1


def test_charge_on_x_is_q_over_its_capacitance(charge):
    assert charge["kick"] == pytest.approx(0.1e-12 / 1e-12, rel=0.05)


def test_charge_on_the_mirror_pulls_x_down_by_q_over_its_capacitance(charge):
    assert charge["mirror"] == pytest.approx(-0.1e-12 / 1e-12, rel=0.05)
