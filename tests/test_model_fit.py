import numpy as np
import pytest
from scipy import signal

from auccfd_measure import model
from auccfd_measure.wave import MeasureError


def preamplifier_pulse(gain, rise, reset, baseline=0.73):
    t = np.arange(0, 40e-9, model.STEP)
    current = np.where((t >= model.TQ) & (t <= model.TQ + model.DRIFT),
                       2 * model.CHARGE / model.DRIFT * (1 - (t - model.TQ) / model.DRIFT), 0) * 1e15
    charge = signal.lfilter([model.STEP], [1, -(1 - model.STEP / reset)], current)
    return t, baseline - gain * model.lag(charge, (rise,))


def test_preamplifier_fit_recovers_gain_rise_and_reset():
    t, pa = preamplifier_pulse(11e-3, 0.7e-9, 140e-9)
    fit = model.fit_preamplifier(t, pa)
    assert fit["gain"] == pytest.approx(11e-3, rel=0.01)
    assert fit["tau_rise1"] == pytest.approx(0.7e-9, rel=0.05)
    assert fit["tau_reset"] == pytest.approx(140e-9, rel=0.1)
    assert fit["fit_pa_rms_mv"] < 0.05


def test_filter_fit_recovers_shares_and_section_time():
    grid = np.arange(model.TQ - 2e-9, 30e-9, model.STEP)
    drive = 0.027 * (1 - np.exp(-np.clip(grid - model.TQ, 0, None) / 0.7e-9))
    difference = 0.3 * drive - 0.6 * model.lag(drive, (0.75e-9,) * 4)
    fit = model.fit_filter(grid, drive, difference)
    assert fit["scale_prompt"] == pytest.approx(0.3, rel=0.01)
    assert fit["scale_delayed"] == pytest.approx(0.6, rel=0.01)
    assert fit["ladder_tau"] == pytest.approx(0.75e-9, rel=0.01)


def test_amplifier_fit_takes_gain_from_the_small_pulse_and_limit_from_the_large():
    grid = np.arange(0, 30e-9, model.STEP)
    shape = np.sin(2 * np.pi * grid / 20e-9) * (grid < 15e-9)
    small, large = 4e-3 * shape, 40e-3 * shape

    def amplify(difference):
        return model.lag(0.3 * np.tanh(25 * difference / 0.3), (0.6e-9, 0.3e-9))

    fit = model.fit_amplifier((small, amplify(small)), (large, amplify(large)))
    assert fit["amp_gain"] == pytest.approx(25, rel=0.03)
    assert fit["amp_limit"] == pytest.approx(0.3, rel=0.03)
    assert fit["amp_tau1"] == pytest.approx(0.6e-9, rel=0.1)


@pytest.mark.parametrize("script, reason", [
    ("printf 'time v(hit)\\n0 0\\n1e-8 0\\n' > case.txt\n", "stopped"),
    ("echo 'Error: unknown subckt: xpix'\nexit 1\n", "ngspice failed"),
])
def test_a_deck_that_stops_early_or_errs_fails(tmp_path, monkeypatch, script, reason):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(MeasureError, match=reason):
        model.ngspice(tmp_path, "case", "title\n.control\ntran 10p 40n\n.endc\n")
