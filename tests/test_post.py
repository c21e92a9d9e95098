import numpy as np
import pytest
from records import write_wrdata

from auccfd_measure import post
from auccfd_measure.wave import MeasureError

VDD = 1.2
START = 10e-9


def edge(t, when, vdd=VDD, rise=100e-12):
    return vdd * np.clip((t - when) / rise + 0.5, 0, 1)


def pixel_record(path, hit_at, cross_at, arm_at, underdrive, lag=0.0):
    """A charge's waveforms: hit and arm edges, and a bipolar CFD signal crossing at cross_at
    after the post-amplifier, lag after the filter's own crossing."""
    t = np.arange(0, 30e-9, 5e-12)
    # filter output: a positive lobe up to the crossing, then a negative one held at its peak
    lobe = cross_at - START
    shape = np.where(t > START, np.sin(np.pi * (t - START) / lobe), 0.0)
    shape = np.where(t > cross_at + lobe / 2, -1.0, shape)
    filtered = underdrive * shape
    amplified = 30 * np.interp(t - lag, t, filtered)
    columns = {
        "time": t,
        "v(hit)": edge(t, hit_at),
        "v(arm)": edge(t, arm_at),
        "v(xpix.zp)": 0.85 + amplified / 2,
        "v(xpix.zn)": 0.85 - amplified / 2,
        "v(xpix.dp)": 0.65 + filtered / 2,
        "v(xpix.dn)": 0.65 - filtered / 2,
    }
    write_wrdata(path, columns)


def trim_record(path, known=13, bad_row=None, bad_value=None):
    """The record of a search whose code fires below known; one field of one row may be replaced."""
    lines, code = ["trial arm_peak arm_before t_end"], 0
    for row, weight in enumerate((16, 8, 4, 2, 1)):
        trial = code + weight
        fields = [trial, VDD if trial < known else 0.0, 0.0, 60e-9]
        if row == bad_row:
            fields[bad_value[0]] = bad_value[1]
        if trial < known:
            code = trial
        lines.append(" ".join(f"{value:g}" for value in fields))
    lines.append(f"code {code}")
    path.write_text("\n".join(lines) + "\n")
    return code


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "walk_meta.txt").write_text(f"tq {START}\n")
    trim_record(tmp_path / "walk_trim.txt")
    for leak in (0, 700):
        trim_record(tmp_path / f"leakwalk_trim_{leak}na.txt")
    return tmp_path


@pytest.mark.parametrize("order", [(4.1, 3.7, 3.9, 3.8, 3.75), (3.7, 4.1, 3.75, 3.9, 3.8)])
def test_walk_is_the_spread_of_hit_times(folder, order):
    for charge, hit in zip(post.WALK_CHARGES, order):
        pixel_record(folder / f"walk_q{charge}.txt", START + hit * 1e-9, START + 3.5e-9,
                     START + 2.0e-9, 4e-3 * charge / 2)
    values = post.walk(folder)
    assert values["walk_ps"] == pytest.approx(400, abs=1)
    assert values["hit_2fc_ns"] == pytest.approx(order[0], abs=1e-3)


def test_walk_reports_crossing_underdrive_and_lead(folder):
    for charge in post.WALK_CHARGES:
        pixel_record(folder / f"walk_q{charge}.txt", START + 3.8e-9, START + 3.5e-9,
                     START + 2.0e-9, 4e-3 * charge / 2)
    values = post.walk(folder)
    assert values["crossing_2fc_ns"] == pytest.approx(3.5, abs=0.01)
    assert values["underdrive_2fc_mv"] == pytest.approx(4.0, abs=0.05)
    assert values["arm_lead_2fc_ns"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("lags", [(1.2, 0.4), (0.4, 1.2)])
def test_walk_reports_chain_delay_from_the_filter_crossing(folder, lags):
    for charge in post.WALK_CHARGES:
        lag = lags[0] if charge == 2 else lags[1]
        pixel_record(folder / f"walk_q{charge}.txt", START + 3.5e-9 + lag * 1e-9 + 0.3e-9,
                     START + 3.5e-9, START + 1.0e-9, 4e-3 * charge / 2, lag * 1e-9)
    values = post.walk(folder)
    assert values["chain_delay_2fc_ns"] == pytest.approx(lags[0] + 0.3, abs=0.01)
    assert values["chain_delay_20fc_ns"] == pytest.approx(lags[1] + 0.3, abs=0.01)
    assert values["crossing_2fc_ns"] == pytest.approx(3.5 + lags[0], abs=0.01)


def test_walk_with_a_charge_missing_fails(folder):
    for charge in post.WALK_CHARGES[:-1]:
        pixel_record(folder / f"walk_q{charge}.txt", START + 3.8e-9, START + 3.5e-9,
                     START + 2.0e-9, 4e-3)
    with pytest.raises(MeasureError):
        post.walk(folder)


def test_walk_without_a_hit_fails(folder):
    for charge in post.WALK_CHARGES:
        pixel_record(folder / f"walk_q{charge}.txt", 100e-9, START + 3.5e-9, START + 2.0e-9, 4e-3)
    with pytest.raises(MeasureError):
        post.walk(folder)


@pytest.mark.parametrize("times", [(3.8, 3.95), (3.95, 3.8)])
def test_leakage_walk_in_both_orders(folder, times):
    (folder / "leakwalk_meta.txt").write_text(f"tq {START}\n")
    for leak, hit in zip((0, 700), times):
        pixel_record(folder / f"leakwalk_{leak}na.txt", START + hit * 1e-9, START + 3.5e-9,
                     START + 2.0e-9, 4e-3)
    assert post.leakwalk(folder)["leak_walk_ps"] == pytest.approx(150, abs=1)


def test_garbled_meta_fails(folder):
    (folder / "walk_meta.txt").write_text("tq ten\n")
    with pytest.raises(MeasureError):
        post.walk(folder)


def test_main_fails_without_supply(folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["walk"]) == 1
    assert capsys.readouterr().out == ""


def test_margin_adds_shot_noise_through_the_input_gain(folder):
    freq = np.linspace(1e4, 1e10, 2001)
    output = np.full(freq.size, 1e-7)             # 10 mV over the band
    gain = 1e5                                    # V/A from the input current to zp - zn
    with open(folder / "margin_noise.txt", "w") as handle:
        handle.write("frequency onoise_spectrum inoise_spectrum\n")
        np.savetxt(handle, np.column_stack([freq, output, output / gain]))
    (folder / "margin_meta.txt").write_text(f"threshold 0.04\ntq {START}\nleakage 700e-9\n")
    (folder / "margin_op.txt").write_text("zp 0.8504\nzn 0.8497\n")
    pixel_record(folder / "margin_tran.txt", START + 5e-9, START + 3.5e-9, START + 2e-9, 100e-3 / 30)
    values = post.margin(folder)
    shot = gain * np.sqrt(2 * 1.602176634e-19 * 700e-9) * np.sqrt(1e10 - 1e4)
    total = np.hypot(1e-7 * np.sqrt(1e10 - 1e4), shot)
    assert values["shot_noise_mv"] == pytest.approx(shot * 1e3, rel=1e-6)
    assert values["underdrive_2fc_mv"] == pytest.approx(100, rel=1e-3)
    assert values["margin_sigma"] == pytest.approx(0.06 / total, rel=1e-3)


@pytest.mark.parametrize("recorded", ["zp 0.3575\nzn 0.85\n", "zp 0.85\nzn 0.9475\n", "zp 0.85\nzn 0.847\n"])
def test_noise_operating_point_off_the_transient_start_fails(folder, recorded):
    pixel_record(folder / "tran.txt", START + 5e-9, START + 3.5e-9, START + 2e-9, 4e-3)
    (folder / "op.txt").write_text(recorded)
    with pytest.raises(MeasureError, match="operating point"):
        post.same_operating_point(folder / "op.txt", post.read_wrdata(folder / "tran.txt"))


@pytest.mark.parametrize("recorded", ["", "zp\n", "zp 0.85 0.86\n", "pb 0.85\n"])
def test_noise_operating_point_record_missing_or_garbled_fails(folder, recorded):
    pixel_record(folder / "tran.txt", START + 5e-9, START + 3.5e-9, START + 2e-9, 4e-3)
    (folder / "op.txt").write_text(recorded)
    with pytest.raises(MeasureError):
        post.same_operating_point(folder / "op.txt", post.read_wrdata(folder / "tran.txt"))


# TRIM SEARCH RECORD

@pytest.mark.parametrize("known", [0, 1, 13, 17, 32])
def test_trim_record_gives_the_highest_firing_code(known, tmp_path):
    code = trim_record(tmp_path / "trim.txt", known)
    assert post.trim_code(tmp_path / "trim.txt", VDD) == code == min(max(known - 1, 0), 31)


def test_walk_prints_the_trim_code(folder):
    for charge in post.WALK_CHARGES:
        pixel_record(folder / f"walk_q{charge}.txt", START + 3.8e-9, START + 3.5e-9,
                     START + 2.0e-9, 4e-3)
    assert post.walk(folder)["trim_code"] == 12


@pytest.mark.parametrize("row, value, message", [
    (1, (1, -1), "measure failed"),            # verdict left at its impossible value
    (2, (3, 25e-9), "stopped"),                # transient ended early
    (2, (2, VDD), "final code 12"),            # arm already high at the final code
    (3, (2, VDD), "low after it"),             # arm high before the strobe of a silent trial
    (0, (0, 8), "trial 8"),                    # trial out of the search's order
])
def test_trim_record_with_a_bad_trial_fails(row, value, message, tmp_path):
    trim_record(tmp_path / "trim.txt", 13, row, value)
    with pytest.raises(MeasureError, match=message):
        post.trim_code(tmp_path / "trim.txt", VDD)


@pytest.mark.parametrize("edit", ["drop_code", "drop_trial", "wrong_code", "garbled", "empty"])
def test_trim_record_missing_or_garbled_fails(edit, tmp_path):
    path = tmp_path / "trim.txt"
    trim_record(path, 13)
    lines = path.read_text().split("\n")
    if edit == "drop_code":
        text = "\n".join(lines[:-2])
    elif edit == "drop_trial":
        text = "\n".join(lines[:3] + lines[4:])
    elif edit == "wrong_code":
        text = "\n".join(lines[:-2] + ["code 14"])
    elif edit == "garbled":
        text = "\n".join(lines[:2] + ["8 1.2 zero 6e-08"] + lines[3:])
    else:
        text = ""
    path.write_text(text)
    with pytest.raises(MeasureError):
        post.trim_code(path, VDD)


def test_trim_record_counts_a_code_resting_fired_below_the_final_one(tmp_path):
    # code 8 rests fired, so the search goes on up and keeps 12, which fires on the strobe
    trim_record(tmp_path / "trim.txt", 13, 1, (2, VDD))
    assert post.trim_code(tmp_path / "trim.txt", VDD) == 12


def test_walk_without_a_trim_record_fails(folder):
    for charge in post.WALK_CHARGES:
        pixel_record(folder / f"walk_q{charge}.txt", START + 3.8e-9, START + 3.5e-9,
                     START + 2.0e-9, 4e-3)
    (folder / "walk_trim.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.walk(folder)
