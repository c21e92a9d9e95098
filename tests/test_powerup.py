import numpy as np
import pytest
from records import write_wrdata

from auccfd_measure import post
from auccfd_measure.wave import MeasureError, settling_time

VDD = 1.2
START = 200e-6


def pulse(t, start, stop, rise=0.2e-9):
    return VDD * np.clip((t - start) / rise, 0, 1) * np.clip((stop - t) / rise, 0, 1)


def record(path, pa_tau=10e-6, zcd_tau=5e-6, hits=(START + 6e-9,), drift=0.0, width=20e-9):
    """Levels that settle exponentially from the supply ramp, then hit edges."""
    t = np.unique(np.concatenate([np.arange(0, START + 0.1e-6, 20e-9),
                                  np.arange(START - 1e-9, START + 50e-9, 0.05e-9)]))
    pa = 0.73 + 0.3 * np.exp(-t / pa_tau) + drift * t / START
    zcd = 0.2 * np.exp(-t / zcd_tau)
    hit = sum((pulse(t, when, when + width) for when in hits), np.zeros_like(t))
    columns = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(hit)": hit, "v(arm)": hit,
               "v(xpix.pa)": pa, "v(xpix.zp)": 0.85 + zcd / 2, "v(xpix.zn)": 0.85 - zcd / 2,
               "v(xpix.dp)": np.full_like(t, 0.65), "v(xpix.dn)": np.full_like(t, 0.65)}
    write_wrdata(path, columns)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "powerup_meta.txt").write_text(f"tq {START}\n")
    return tmp_path


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 300e-6, 300001)
    v = 1.0 + 0.5 * np.exp(-t / 10e-6)
    assert settling_time(t, v, 1e-3, 250e-6, 299e-6) == pytest.approx(10e-6 * np.log(500), rel=1e-3)


def test_settling_time_of_a_level_that_never_settles_fails():
    t = np.linspace(0, 100e-6, 10001)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(t, t * 1e3, 1e-3, 80e-6, 99e-6)


@pytest.mark.parametrize("taus", [(10e-6, 5e-6), (5e-6, 10e-6)])
def test_powerup_settles_at_the_slower_level_in_both_orders(folder, taus):
    for leak in post.POWERUP_LEAKAGES:
        record(folder / f"powerup_{leak}na.txt", *taus)
    values = post.powerup(folder)
    # pa: 0.3 V to 2 mV; zcd: 0.2 V to 10 mV
    expected = max(taus[0] * np.log(0.3 / 2e-3), taus[1] * np.log(0.2 / 10e-3)) * 1e6
    assert values["settle_us"] == pytest.approx(expected, rel=0.01)
    assert values["ok"] == 1
    assert values["hit_700na_ns"] == pytest.approx(6.1, abs=0.01)


@pytest.mark.parametrize("hits", [(), (START + 6e-9, START + 40e-9), (START - 20e-6, START + 6e-9)])
def test_powerup_without_exactly_one_hit_on_the_charge_fails(folder, hits):
    record(folder / "powerup_0na.txt")
    record(folder / "powerup_700na.txt", hits=hits, width=1e-6 if hits and hits[0] < START else 20e-9)
    assert post.powerup(folder)["ok"] == 0


def test_powerup_waits_for_arm_to_fall(folder):
    record(folder / "powerup_0na.txt")
    record(folder / "powerup_700na.txt", hits=(20e-6, START + 6e-9), width=100e-6)
    assert post.powerup(folder)["settle_700na_us"] == pytest.approx(120, abs=0.1)


def test_powerup_still_drifting_fails(folder):
    record(folder / "powerup_0na.txt")
    record(folder / "powerup_700na.txt", drift=0.1)
    with pytest.raises(MeasureError, match="not settled"):
        post.powerup(folder)


def test_powerup_with_a_run_missing_fails(folder):
    record(folder / "powerup_0na.txt")
    with pytest.raises(MeasureError, match="cannot read"):
        post.powerup(folder)
