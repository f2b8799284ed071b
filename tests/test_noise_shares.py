"""Split of F - 1 over the blocks, from a noise summary."""

import pytest

from haclna.post import noise_shares
from haclna.spiceio import SimulatorOutputError

# A source-free summary over 2 MHz: inoise_total gives F - 1 = 1.0 exactly
KT4R = 4 * 1.380649e-23 * 290 * 50
SUMMARY = f"""onoise_total = 2.000000e-05
inoise_total = {(KT4R * 2e6) ** 0.5:.9e}
onoise_total_n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos = 1.000000e-05
onoise_total_n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos_idid = 9.000000e-06
onoise_total_n.xdut.xcore.xinput.xm1_2.nsg13_lv_nmos = 1.000000e-05
onoise_total_r.xdut.xlg.r1 = 1.414214e-05
onoise_total_r.xdut.xlg.r1_thermal = 1.414214e-05
"""


def write(tmp_path, text):
    path = tmp_path / "shares_5p7.txt"
    path.write_text(text)
    return path


def test_shares_split_f_minus_1(tmp_path):
    excess, split = noise_shares.shares(noise_shares.read_summary(write(tmp_path, SUMMARY)))
    assert excess == pytest.approx(1.0, rel=1e-6)
    assert split["m1"] == pytest.approx(0.5, rel=1e-5)
    assert split["lg"] == pytest.approx(0.5, rel=1e-5)
    assert split["m3"] == 0.0


def test_sub_sources_are_not_counted_twice(tmp_path):
    totals = noise_shares.device_totals(noise_shares.read_summary(write(tmp_path, SUMMARY)))
    assert sorted(totals) == [
        "n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos",
        "n.xdut.xcore.xinput.xm1_2.nsg13_lv_nmos",
        "r.xdut.xlg.r1",
    ]


@pytest.mark.parametrize("text", [
    SUMMARY.replace("onoise_total = 2.000000e-05\n", ""),
    SUMMARY.replace("1.000000e-05", "1.0e-0x", 1),
])
def test_truncated_or_garbled_summary_fails(tmp_path, text):
    with pytest.raises(SimulatorOutputError):
        noise_shares.read_summary(write(tmp_path, text))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(SimulatorOutputError):
        noise_shares.read_summary(tmp_path / "shares_5p7.txt")
