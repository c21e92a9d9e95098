import numpy as np
import pytest
from records import write_wrdata

from auccfd_measure import post
from auccfd_measure.wave import MeasureError

VDD = 1.2
TQ = 10e-9
HIT = 7.3e-9
FALLS = {"20fc": 400e-9, "2p4fc": 100e-9}
LABELS = [f"{name}_{offset}ns" for _, name, offset in post.WINDOW_SEQUENCES]


def pulse(t, start, stop, rise=0.2e-9):
    return VDD * np.clip((t - start) / rise, 0, 1) * np.clip((stop - t) / rise, 0, 1)


def times():
    """Charge times as the deck places them."""
    meta, start = {"tq": TQ, "fall_small": FALLS["2p4fc"], "fall_large": FALLS["20fc"]}, 50e-9
    for number, name, offset in post.WINDOW_SEQUENCES:
        if name == "20fc":
            meta[f"first{number}"] = start
        else:
            start = meta[f"later{number - 1}"]
        meta[f"inside{number}"] = start + FALLS[name] + offset * 1e-9
        meta[f"later{number}"] = meta[f"inside{number}"] + 1.5e-6
        start = meta[f"later{number}"] + 200e-9
    return meta


def grid(edges, stop):
    return np.unique(np.concatenate([np.arange(0, stop, 1e-9),
                                     *[np.arange(edge - 2e-9, edge + 12e-9, 0.01e-9) for edge in edges]]))


def charge(t, start, fall, shift=0.0):
    """Arm from 2 ns after the charge to its fall, and a 50 ns hit shift after the lone one's."""
    return pulse(t, start + 2e-9, start + fall), pulse(t, start + HIT - 0.1e-9 + shift, start + HIT + 50e-9)


def write_run(folder, shifts=None, meta=None, missing=None, extra_hit=None, residue=None):
    meta = times() if meta is None else meta
    shifts = shifts or {}
    (folder / "window_meta.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in meta.items()))

    lines, code = ["trial arm_peak arm_before t_end"], 0
    for weight in (16, 8, 4, 2, 1):
        fires = code + weight <= 13
        lines.append(f"{code + weight} {VDD if fires else 0.0} 0 6e-08")
        code += weight if fires else 0
    (folder / "window_trim.txt").write_text("\n".join(lines + [f"code {code}"]) + "\n")

    t = grid([TQ], 1e-6)
    arm, hit = charge(t, TQ, FALLS["2p4fc"])
    flat = np.full_like(t, 0.8)
    write_wrdata(folder / "window_ref.txt", {"time": t, "v(hit)": hit, "v(arm)": arm, "v(xpix.dp)": flat,
                                             "v(xpix.dn)": flat, "v(xpix.zp)": flat, "v(xpix.zn)": flat})

    charges = []
    for number, name, offset in post.WINDOW_SEQUENCES:
        label = f"{name}_{offset}ns"
        if name == "20fc":
            charges.append((meta[f"first{number}"], FALLS["20fc"], 0.0))
        for role in ("inside", "later"):
            if (role, label) != missing:
                charges.append((meta[f"{role}{number}"], FALLS["2p4fc"], shifts.get((role, label), 0.0)))
    t = grid([start for start, _, _ in charges], meta["later5"] + 30e-9)
    arm, hit = np.zeros_like(t), np.zeros_like(t)
    for start, fall, shift in charges:
        arm_one, hit_one = charge(t, start, fall, shift)
        arm, hit = arm + arm_one, hit + hit_one
    if extra_hit is not None:
        hit += pulse(t, extra_hit, extra_hit + 5e-9)
    zp = np.full_like(t, 0.8)
    if residue is not None:
        zp += np.where(t > residue[0], residue[1], 0.0)
    write_wrdata(folder / "window.txt", {"time": t, "v(hit)": hit, "v(arm)": arm, "v(xpix.dp)": np.full_like(t, 0.8),
                                         "v(xpix.dn)": np.full_like(t, 0.8), "v(xpix.zp)": zp,
                                         "v(xpix.zn)": np.full_like(t, 0.8)})


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_shifts_against_the_lone_charge(folder):
    write_run(folder, shifts={("inside", "20fc_420ns"): 150e-12, ("later", "2p4fc_580ns"): -230e-12})
    values = post.settle_window(folder)
    assert values["hit_lone_ns"] == pytest.approx(7.3, abs=0.002)
    assert values["inside_20fc_420ns_ps"] == pytest.approx(150, abs=2)
    assert values["later_2p4fc_580ns_ps"] == pytest.approx(-230, abs=2)
    assert values["later_20fc_250ns_ps"] == pytest.approx(0, abs=2)
    assert values["shift_ps"] == pytest.approx(230, abs=2)
    assert values["trim_code"] == 13


@pytest.mark.parametrize("worst, other", [(("inside", LABELS[0]), ("later", LABELS[4])),
                                          (("later", LABELS[4]), ("inside", LABELS[0]))])
def test_worst_shift_in_either_order(folder, worst, other):
    write_run(folder, shifts={worst: -310e-12, other: 120e-12})
    assert post.settle_window(folder)["shift_ps"] == pytest.approx(310, abs=2)


def test_residue_before_the_later_charge(folder):
    meta = times()
    write_run(folder, residue=(meta["later3"] - 0.5e-6, 4e-3))
    values = post.settle_window(folder)
    assert values["residue_20fc_420ns_mv"] == pytest.approx(4, abs=0.01)
    assert values["residue_20fc_250ns_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("role", ["inside", "later"])
def test_a_charge_without_a_hit_fails(folder, role):
    write_run(folder, missing=(role, "2p4fc_580ns"))
    with pytest.raises(MeasureError, match="0 hit edges"):
        post.settle_window(folder)


def test_a_second_hit_fails(folder):
    meta = times()
    write_run(folder, extra_hit=meta["first3"] + 200e-9)
    with pytest.raises(MeasureError, match="2 hit edges"):
        post.settle_window(folder)


def test_a_charge_on_the_first_ones_tail_fails(folder):
    meta = times()
    meta["inside1"] = meta["first1"] + FALLS["20fc"] + 100e-9
    write_run(folder, meta=meta)
    with pytest.raises(MeasureError, match="pile-up"):
        post.settle_window(folder)


@pytest.mark.parametrize("damage", ["no_reference", "no_fall", "no_time", "garbled"])
def test_missing_or_garbled_input_fails(folder, damage):
    write_run(folder)
    meta = folder / "window_meta.txt"
    if damage == "no_reference":
        (folder / "window_ref.txt").unlink()
    elif damage == "no_fall":
        meta.write_text(meta.read_text().replace("fall_large", "fall_other"))
    elif damage == "no_time":
        meta.write_text("\n".join(line for line in meta.read_text().split("\n") if not line.startswith("inside3")))
    else:
        meta.write_text(meta.read_text().replace("later2 ", "later2 x"))
    with pytest.raises(MeasureError):
        post.settle_window(folder)
