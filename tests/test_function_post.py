import numpy as np
import pytest
from records import write_wrdata

from auccfd_measure import post
from auccfd_measure.wave import MeasureError

VDD = 1.2
STROBES = [0.5e-6 + 0.5e-6 * k for k in range(7)]


def pulse(t, start, stop, rise=0.2e-9):
    return VDD * np.clip((t - start) / rise, 0, 1) * np.clip((stop - t) / rise, 0, 1)


CHARGE_STARTS = (4.5e-6, 6.0e-6, 7.5e-6, 9.0e-6)
HITS = ((4.5e-6 + 5.7e-9, 110e-9), (6.0e-6 + 5.75e-9, 100e-9), (7.5e-6 + 5.8e-9, 360e-9),
        (9.0e-6 + 5.9e-9, 100e-9))


def record(path, code=11, done_at=2.7e-6 + 2e-9, fires_above=True, quiet_below=True,
           quiet_hit=False, hits=HITS, extra_hit=None, gains=(11.0e-3, 11.1e-3)):
    t = np.unique(np.concatenate([np.arange(0, 9.6e-6, 1e-9),
                                  *[np.arange(s - 2e-9, s + 30e-9, 0.05e-9) for s in CHARGE_STARTS],
                                  *[np.arange(s - 2e-9, s + 2e-9, 0.05e-9) for s in STROBES]]))
    strobe = sum(pulse(t, s, s + 200e-9) for s in STROBES)
    done = VDD * np.clip((t - done_at) / 0.1e-9, 0, 1)
    bits = {f"thr{b}": np.where(t > done_at, VDD * ((code >> b) & 1), 0.0) for b in range(5)}
    arm = np.zeros_like(t)
    if fires_above:
        arm += pulse(t, STROBES[5] + 3e-9, STROBES[5] + 40e-9)
    if not quiet_below:
        arm += pulse(t, STROBES[6] + 3e-9, STROBES[6] + 20e-9)
    hit = np.zeros_like(t)
    for rise, width in hits:
        hit += pulse(t, rise, rise + width)
        arm += pulse(t, rise - 2e-9, rise + width)
    if quiet_hit:
        hit += pulse(t, 4.0e-6, 4.01e-6)
    if extra_hit is not None:
        hit += pulse(t, extra_hit, extra_hit + 5e-9)
    pa = np.full_like(t, 0.73)
    charges = ((4.5e-6, 2.4e-15, gains[0]), (6.0e-6, 2e-15, gains[0]), (7.5e-6, 20e-15, gains[1]),
               (9.0e-6, 2e-15, gains[0]))
    for start, charge, gain in charges:
        depth = gain / 1e-15 * charge
        pa -= np.where(t > start, depth * np.clip((t - start) / 3e-9, 0, 1) * np.exp(-(t - start) / 100e-9), 0)
    columns = {"time": t, "v(hit)": hit, "v(arm)": arm, "v(done)": done, **{f"v({k})": v for k, v in bits.items()},
               "v(xpix.pa)": pa, "v(strobe)": strobe}
    write_wrdata(path, columns)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_a_good_run_is_ok(folder):
    record(folder / "function.txt")
    values = post.function(folder)
    assert values["ok"] == 1 and values["trim_ok"] == 1
    assert values["trim_code"] == 11
    assert values["hit_2p4fc_ns"] == pytest.approx(5.8, abs=0.01)        # half of a 0.2 ns edge late
    assert values["width_20fc_ns"] == pytest.approx(360, abs=1)


def test_code_is_read_bit_by_bit(folder):
    record(folder / "function.txt", code=0b10110)
    assert post.function(folder)["trim_code"] == 22


@pytest.mark.parametrize("change", [
    {"done_at": 2.2e-6},                       # done after four decisions
    {"fires_above": False},                    # silent at 1 fC plus one LSB
    {"quiet_below": False},                    # fires at 1 fC minus two LSB
])
def test_trim_failures(folder, change):
    record(folder / "function.txt", **change)
    values = post.function(folder)
    assert values["trim_ok"] == 0 and values["ok"] == 0


def test_hit_on_leakage_alone_fails(folder):
    record(folder / "function.txt", quiet_hit=True)
    assert post.function(folder)["ok"] == 0


def test_chatter_fails(folder):
    record(folder / "function.txt", extra_hit=4.5e-6 + 200e-9)
    assert post.function(folder)["ok"] == 0


def test_narrower_large_hit_fails(folder):
    record(folder / "function.txt", hits=(HITS[0][:1] + (400e-9,), HITS[1], HITS[2][:1] + (100e-9,), HITS[3]))
    assert post.function(folder)["ok"] == 0


def test_small_charge_after_a_large_one_is_timed_against_the_lone_one(folder):
    record(folder / "function.txt")
    values = post.function(folder)
    assert values["hit_2fc_ns"] == pytest.approx(5.85, abs=0.01)
    assert values["hit_2fc_after_20fc_ns"] == pytest.approx(6.0, abs=0.01)
    assert values["recovery_shift_ps"] == pytest.approx(150, abs=5)


@pytest.mark.parametrize("late", [1.0e-9, -1.0e-9])
def test_small_charge_moved_by_a_large_one_fails_in_both_directions(folder, late):
    hits = HITS[:3] + ((HITS[1][0] + 3.0e-6 + late, 100e-9),)
    record(folder / "function.txt", hits=hits)
    values = post.function(folder)
    assert values["recovery_shift_ps"] == pytest.approx(late * 1e12, abs=5)
    assert values["ok"] == 0


def test_chatter_after_a_large_charge_fails(folder):
    record(folder / "function.txt", extra_hit=9.0e-6 + 300e-9)
    assert post.function(folder)["ok"] == 0


def test_missing_hit_after_a_large_charge_fails(folder):
    record(folder / "function.txt", hits=HITS[:3])
    with pytest.raises(MeasureError):
        post.function(folder)


@pytest.mark.parametrize("gains", [(11.0e-3, 10.5e-3), (10.5e-3, 11.0e-3)])
def test_gain_change_over_three_percent_fails_in_both_directions(folder, gains):
    record(folder / "function.txt", gains=gains)
    values = post.function(folder)
    assert values["gain_change_pct"] == pytest.approx(abs(gains[1] / gains[0] - 1) * 100, rel=0.05)
    assert values["ok"] == 0


def test_missing_hit_fails(folder):
    record(folder / "function.txt", hits=HITS[:1] + HITS[2:])
    with pytest.raises(MeasureError):
        post.function(folder)


def test_missing_strobe_fails(folder):
    record(folder / "function.txt")
    text = (folder / "function.txt").read_text().splitlines()
    (folder / "function.txt").write_text("\n".join(text[: len(text) // 3]) + "\n")
    with pytest.raises(MeasureError):
        post.function(folder)
