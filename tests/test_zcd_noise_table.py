import pytest

from auccfd_measure import zcd_noise_table as noise_table
from auccfd_measure.wave import MeasureError

CELLS = """.subckt auccfd_postamp dp dn zp zn vcm vdd vss nb_amp arm
X13 tail1 dp casc_n vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=6u l=0.2u pre_layout=0
X28 tail1 dp casc_n vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=6u l=0.2u pre_layout=0
X40 tail2 mid_n zp vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.25u pre_layout=0
C1 zp vss 1f
.ends
.subckt auccfd_cfd pa dp dn vcm dly1 dly0 vdd vss
X0 pa lad1 vss rppd l=15.41u w=0.5u
.ends
"""


def totals(first="3e-03", second="3e-03", reset="1e-03", extra=""):
    return f"""inoise_total = 1.0e-03
onoise_total = 5.0e-03
onoise_total_n.xpix.xpostamp.x13.nsg13_lv_nmos = {first}
onoise_total_n.xpix.xpostamp.x13.nsg13_lv_nmos_idid = 2.9e-03
onoise_total_n.xpix.xpostamp.x13.nsg13_lv_nmos_flicker = 7.0e-04
onoise_total_n.xpix.xpostamp.x28.nsg13_lv_nmos = {second}
onoise_total_n.xpix.xpostamp.x40.nsg13_lv_nmos = 2.0e-03
onoise_total_r.xpix.xcfd.x0.nr1 = 1.0e-03
onoise_total_r.xpix.xcfd.x0.nr1_thermal = 1.0e-03
onoise_total_n.xpix.xcsa.xfeedback.xreset.nsg13_lv_pmos = {reset}
{extra}"""


def run(tmp_path, text):
    (tmp_path / "totals.txt").write_text(text)
    (tmp_path / "cells.spice").write_text(CELLS)
    total, devices = noise_table.read_totals(tmp_path / "totals.txt")
    return total, noise_table.table(total, devices, noise_table.read_cells(tmp_path / "cells.spice"))


def test_fingers_merge_and_parts_are_left_out(tmp_path):
    total, (by_device, by_block) = run(tmp_path, totals())
    assert total == pytest.approx(5e-3)
    name, fingers, rms, share = by_device[0]
    assert name == "postamp: sg13_lv_nmos tail1 dp casc_n vss w=6u l=0.2u"
    assert fingers == 2
    # two 3 mV fingers add in power, 4.24 mV; the idid and flicker parts are not counted again
    assert rms == pytest.approx(4.2426e-3, rel=1e-4)
    summed = 2 * 9e-6 + 4e-6 + 1e-6 + 1e-6
    assert share == pytest.approx(18e-6 / summed)
    assert [row[0] for row in by_block] == ["postamp", "cfd", "csa"]
    assert by_block[0][1] == pytest.approx((22e-6) ** 0.5)
    assert sum(row[2] for row in by_block) == pytest.approx(1.0)


def test_largest_first_in_either_order(tmp_path):
    for reset, first in (("9e-03", "1e-03"), ("1e-03", "9e-03")):
        _, (by_device, _) = run(tmp_path, totals(first=first, second="1e-04", reset=reset))
        rms = [row[2] for row in by_device]
        assert rms == sorted(rms, reverse=True)
        assert rms[0] == pytest.approx(9e-3, rel=1e-3)


def test_undrawn_devices_keep_their_path(tmp_path):
    _, (by_device, _) = run(tmp_path, totals(reset="8e-03"))
    assert by_device[0][0] == "xpix.xcsa.xfeedback.xreset"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_table.read_totals(tmp_path / "none.txt")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, totals(first="3e-0x3"))


def test_negative_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, totals(second="-3e-03"))


def test_summary_without_devices_fails(tmp_path):
    (tmp_path / "totals.txt").write_text("onoise_total = 5.0e-03\n")
    with pytest.raises(MeasureError):
        noise_table.read_totals(tmp_path / "totals.txt")


def test_summary_without_total_fails(tmp_path):
    text = "\n".join(line for line in totals().splitlines() if not line.startswith("onoise_total ="))
    (tmp_path / "totals.txt").write_text(text)
    with pytest.raises(MeasureError):
        noise_table.read_totals(tmp_path / "totals.txt")
