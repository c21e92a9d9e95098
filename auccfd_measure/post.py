"""Figures of the pixel benches from the data files that each deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from . import figures
from .wave import MeasureError, column, count_edges, crossings, first_crossing, read_wrdata, settling_time, slope_at, window

WALK_CHARGES = (2, 3, 5, 10, 20)


def read_meta(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    meta = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}:{number}: expected a name and a number")
        try:
            meta[parts[0]] = float(parts[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    return meta


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD is not set to a number") from error


# HIT TIMING

def crossing_timing(table, start):
    """Zero crossing, underdrive and slopes of one charge, times from start."""
    t = column(table, "time")
    filtered = column(table, "xpix.dp") - column(table, "xpix.dn")
    amplified = column(table, "xpix.zp") - column(table, "xpix.zn")

    # zero crossing: the first negative-going one after the underdrive's peak
    _, baseline = window(t, amplified, start - 2e-9, start)
    _, filtered_base = window(t, filtered, start - 2e-9, start)
    tw, vw = window(t, amplified, start, start + 15e-9)
    peak_time = tw[int(np.argmax(vw))]
    crossing = first_crossing(t, amplified, float(np.mean(baseline)), "fall", after=peak_time)
    _, fw = window(t, filtered, start, crossing)

    # the filter's own crossing, where the chain after it starts
    tf, vf = window(t, filtered, start, start + 15e-9)
    filter_peak = tf[int(np.argmax(vf))]
    filter_crossing = first_crossing(t, filtered, float(np.mean(filtered_base)), "fall", after=filter_peak)
    return {
        "crossing": crossing - start,
        "filter_crossing": filter_crossing - start,
        "underdrive": float(np.max(fw) - np.mean(filtered_base)),
        "slope_filter": slope_at(t, filtered, crossing, 50e-12),
        "slope": slope_at(t, amplified, crossing, 50e-12),
    }


def hit_timing(table, start, vdd):
    """Hit time and arming lead of one charge, with its crossing figures."""
    t = column(table, "time")
    out = crossing_timing(table, start)
    out["hit"] = first_crossing(t, column(table, "hit"), vdd / 2, "rise", after=start) - start
    arm_time = first_crossing(t, column(table, "arm"), vdd / 2, "rise", after=start) - start
    out["lead"] = out["crossing"] - arm_time
    return out


# TRIM SEARCH RECORD

TRIM_WEIGHTS = (16, 8, 4, 2, 1)
TRIM_STOP = 60e-9


def trim_code(path, vdd):
    """Final code of a bench's trim search, after checking every trial and replaying the search."""
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["trial", "arm_peak", "arm_before", "t_end"]:
        raise MeasureError(f"{path}: not a trim record")
    rows, final = lines[1:-1], lines[-1] if len(lines) > 1 else []
    if len(final) != 2 or final[0] != "code":
        raise MeasureError(f"{path}: no final code")
    if len(rows) != len(TRIM_WEIGHTS):
        raise MeasureError(f"{path}: {len(rows)} trials, expected {len(TRIM_WEIGHTS)}")
    code, rests_fired = 0, set()
    for number, (row, weight) in enumerate(zip(rows, TRIM_WEIGHTS), start=2):
        try:
            trial, peak, before, end = (float(value) for value in row)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if trial != code + weight:
            raise MeasureError(f"{path}:{number}: trial {trial:g} where the search sets {code + weight}")
        if peak < 0 or before < 0:
            raise MeasureError(f"{path}:{number}: the trial's measure failed")
        if end < TRIM_STOP * 0.999:
            raise MeasureError(f"{path}:{number}: the trial's transient stopped at {end:.3g} s")
        if before >= vdd / 2 and peak <= vdd / 2:
            raise MeasureError(f"{path}:{number}: arm was high before the strobe and low after it")
        if before >= vdd / 2:
            rests_fired.add(int(trial))
        if peak > vdd / 2:
            code = int(trial)
    try:
        recorded = float(final[1])
    except ValueError as error:
        raise MeasureError(f"{path}: final code: {error}") from error
    if recorded != code:
        raise MeasureError(f"{path}: final code {recorded:g}, the trials give {code}")
    if code in rests_fired:
        raise MeasureError(f"{path}: arm was high before the strobe at the final code {code}")
    return code


def walk(folder):
    vdd = supply()
    code = trim_code(folder / "walk_trim.txt", vdd)
    start = read_meta(folder / "walk_meta.txt")["tq"]
    results = {q: hit_timing(read_wrdata(folder / f"walk_q{q}.txt"), start, vdd) for q in WALK_CHARGES}
    hit_times = [results[q]["hit"] for q in WALK_CHARGES]
    out = {"walk_ps": figures.spread(hit_times) * 1e12, "trim_code": code}
    for q in WALK_CHARGES:
        out[f"hit_{q}fc_ns"] = results[q]["hit"] * 1e9
    out["crossing_2fc_ns"] = results[2]["crossing"] * 1e9
    out["crossing_20fc_ns"] = results[20]["crossing"] * 1e9
    out["underdrive_2fc_mv"] = results[2]["underdrive"] * 1e3
    out["arm_lead_2fc_ns"] = results[2]["lead"] * 1e9
    for q in (2, 20):
        out[f"chain_delay_{q}fc_ns"] = (results[q]["hit"] - results[q]["filter_crossing"]) * 1e9
    return out


# FUNCTION

FUNCTION_STROBES = 7                  # five trim decisions, then two checks
TRIM_DECISIONS = 5
QUIET = (3.9e-6, 4.5e-6)
CHARGES = ((2.4e-15, 4.5e-6, 6.0e-6), (2e-15, 6.0e-6, 7.5e-6), (20e-15, 7.5e-6, 9.0e-6), (2e-15, 9.0e-6, 9.6e-6))
SMALL, ALONE, LARGE, AFTER_LARGE = range(4)
LINEARITY = 0.03
RECOVERY = 800e-12                    # the walk limit


def pulse_gain(t, pa, charge, start):
    """Drop of pa per charge from its baseline, and the lowest pa of the pulse."""
    _, base = window(t, pa, start - 100e-9, start)
    _, pulse = window(t, pa, start, start + 20e-9)
    return (float(np.mean(base)) - float(np.min(pulse))) / charge, float(np.min(pulse))


def function(folder):
    vdd = supply()
    table = read_wrdata(folder / "function.txt")
    t = column(table, "time")
    hit, arm, done = column(table, "hit"), column(table, "arm"), column(table, "done")
    strobe, pa = column(table, "strobe"), column(table, "xpix.pa")
    half = vdd / 2

    rises = crossings_or_fail(t, strobe, half, "rise", FUNCTION_STROBES)
    falls = crossings_or_fail(t, strobe, half, "fall", FUNCTION_STROBES)

    # trim: done rises after the fifth decision and before the next strobe
    done_rise = first_crossing(t, done, half, "rise")
    done_in_time = falls[TRIM_DECISIONS - 1] <= done_rise <= rises[TRIM_DECISIONS]
    held = window(t, done, done_rise + 5e-9, t[-1])[1]
    done_held = bool(np.min(held) > half)
    code_time = rises[TRIM_DECISIONS] - 10e-9
    code = 0
    for bit in (4, 3, 2, 1, 0):
        level = float(np.interp(code_time, t, column(table, f"thr{bit}")))
        code = 2 * code + int(level > half)
    fires_above = window(t, arm, rises[5], rises[6])[1].max() > half
    quiet_below = window(t, arm, rises[6], falls[6] + 100e-9)[1].max() < half
    trim_ok = done_in_time and done_held and fires_above and quiet_below

    # quiet window: leakage alone
    quiet_hit = window(t, hit, *QUIET)[1].max() < half
    quiet_arm = window(t, arm, *QUIET)[1].max() < half

    # one edge for each charge, the wider for the larger one
    hit_times, widths, gains, edges = [], [], [], []
    lowest = None
    for charge, start, stop in CHARGES:
        edges.append(count_edges(t, hit, half, "rise", start, stop))
        rise = first_crossing(t, hit, half, "rise", after=start, before=stop)
        fall = first_crossing(t, hit, half, "fall", after=rise, before=stop)
        hit_times.append(rise - start)
        widths.append(fall - rise)
        gain, pulse_low = pulse_gain(t, pa, charge, start)
        gains.append(gain)
        if charge == CHARGES[LARGE][0]:
            lowest = pulse_low
    one_edge = all(count == 1 for count in edges)
    wider = widths[LARGE] > widths[SMALL]
    linearity = abs(gains[LARGE] / gains[SMALL] - 1)

    # a small charge while the baseline recovers from a large one
    recovery = hit_times[AFTER_LARGE] - hit_times[ALONE]
    recovered = abs(recovery) <= RECOVERY
    before_large = float(np.mean(window(t, pa, CHARGES[LARGE][1] - 100e-9, CHARGES[LARGE][1])[1]))
    after_large = float(np.mean(window(t, pa, CHARGES[AFTER_LARGE][1] - 100e-9, CHARGES[AFTER_LARGE][1])[1]))

    ok = trim_ok and quiet_hit and quiet_arm and one_edge and wider and linearity <= LINEARITY and recovered
    return {
        "ok": int(ok),
        "trim_ok": int(trim_ok),
        "trim_code": code,
        "hit_2p4fc_ns": hit_times[SMALL] * 1e9,
        "hit_2fc_ns": hit_times[ALONE] * 1e9,
        "hit_20fc_ns": hit_times[LARGE] * 1e9,
        "hit_2fc_after_20fc_ns": hit_times[AFTER_LARGE] * 1e9,
        "recovery_shift_ps": recovery * 1e12,
        "baseline_shift_mv": (after_large - before_large) * 1e3,
        "width_2p4fc_ns": widths[SMALL] * 1e9,
        "width_20fc_ns": widths[LARGE] * 1e9,
        "gain_2p4fc_mv_per_fc": gains[SMALL] * 1e-12,
        "gain_20fc_mv_per_fc": gains[LARGE] * 1e-12,
        "gain_change_pct": linearity * 100,
        "pa_min_mv": lowest * 1e3,
    }


# SETTLING WINDOW

WINDOW_SEQUENCES = ((1, "20fc", 250), (2, "2p4fc", 250), (3, "20fc", 420), (4, "20fc", 580), (5, "2p4fc", 580))
PILEUP = 200e-9                       # two fall times of the pulse after the first charge's arm fall
HIT_WITHIN = 50e-9


def one_hit(t, hit, vdd, start, stop):
    """Time from start to the only hit edge between start and stop."""
    edges = count_edges(t, hit, vdd / 2, "rise", start, stop)
    if edges != 1:
        raise MeasureError(f"{edges} hit edges between {start:.4g} and {stop:.4g} s, expected 1")
    return first_crossing(t, hit, vdd / 2, "rise", after=start) - start


def window_sequences(meta):
    """First, in-window and later charge times of each sequence; a small sequence starts on the later charge before it."""
    try:
        for number, name, offset in WINDOW_SEQUENCES:
            first = meta[f"first{number}"] if name == "20fc" else meta[f"later{number - 1}"]
            yield name, offset, first, meta[f"inside{number}"], meta[f"later{number}"]
    except KeyError as error:
        raise MeasureError(f"window_meta.txt has no {error}") from error


def settle_window(folder):
    vdd = supply()
    code = trim_code(folder / "window_trim.txt", vdd)
    meta = read_meta(folder / "window_meta.txt")
    for name in ("tq", "fall_small", "fall_large"):
        if meta.get(name, -1) <= 0:
            raise MeasureError(f"window_meta.txt: {name} missing or not positive")

    reference = read_wrdata(folder / "window_ref.txt")
    lone = one_hit(column(reference, "time"), column(reference, "hit"), vdd, meta["tq"], meta["tq"] + HIT_WITHIN)

    table = read_wrdata(folder / "window.txt")
    t, hit, arm = column(table, "time"), column(table, "hit"), column(table, "arm")
    amplified = column(table, "xpix.zp") - column(table, "xpix.zn")
    filtered = column(table, "xpix.dp") - column(table, "xpix.dn")
    sequences = list(window_sequences(meta))
    rest = sequences[0][2] - 2e-9
    amplified_rest = float(np.mean(window(t, amplified, 0, rest)[1]))
    filtered_rest = float(np.mean(window(t, filtered, 0, rest)[1]))

    out, shifts = {"trim_code": code, "hit_lone_ns": lone * 1e9}, []
    for name, offset, first, inside, later in sequences:
        label = f"{name}_{offset}ns"
        fall = first_crossing(t, arm, vdd / 2, "fall", after=first)
        if not PILEUP <= inside - fall:
            raise MeasureError(f"{label}: charge {(inside - fall) * 1e9:.0f} ns after arm fell, inside the pile-up time")
        one_hit(t, hit, vdd, first, inside)
        for role, start in (("inside", inside), ("later", later)):
            shift = one_hit(t, hit, vdd, start, start + HIT_WITHIN) - lone
            shifts.append(shift)
            out[f"{role}_{label}_ps"] = shift * 1e12
        before = (later - 30e-9, later - 2e-9)
        out[f"residue_{label}_mv"] = (float(np.mean(window(t, amplified, *before)[1])) - amplified_rest) * 1e3
        out[f"filter_residue_{label}_mv"] = (float(np.mean(window(t, filtered, *before)[1])) - filtered_rest) * 1e3
    out["shift_ps"] = max(abs(shift) for shift in shifts) * 1e12
    return out


def crossings_or_fail(t, v, level, edge, expected):
    times = crossings(t, v, level, edge)
    if times.size != expected:
        raise MeasureError(f"{times.size} {edge} edges of the strobe, expected {expected}")
    return times


# NOISE FIGURES

def noise_rms(path):
    table = read_wrdata(path)
    return figures.rms_from_density(column(table, "frequency"), column(table, "onoise_spectrum"))


# NOISE BENCHES

OPERATING_POINT_AGREES = 2e-3        # V


def same_operating_point(path, table):
    """The operating point of a bench's .noise, recorded by an op just before it, against the
    start of its transient. After failed gmin and source stepping ngspice can settle on another
    state, which .noise takes as it is while the transient recovers from it."""
    recorded = read_meta(path)
    if not recorded:
        raise MeasureError(f"{path}: no node recorded")
    for node, value in recorded.items():
        start = float(column(table, f"xpix.{node}")[0])
        if abs(start - value) > OPERATING_POINT_AGREES:
            raise MeasureError(f"{path}: {node} at {value:.4g} V in the noise analysis's operating point "
                               f"and {start:.4g} V at the transient's start")


def jitter(folder):
    start = read_meta(folder / "jitter_meta.txt")["tq"]
    table = read_wrdata(folder / "jitter_tran.txt")
    same_operating_point(folder / "jitter_op.txt", table)
    timing = crossing_timing(table, start)
    noise = noise_rms(folder / "jitter_noise.txt")
    return {
        "jitter_ps": figures.jitter(noise, timing["slope"]) * 1e12,
        "noise_zcd_mv": noise * 1e3,
        "slope_zcd_mv_per_ns": abs(timing["slope"]) * 1e-6,
        "slope_filter_mv_per_ns": abs(timing["slope_filter"]) * 1e-6,
        "crossing_ns": timing["crossing"] * 1e9,
    }


def enc(folder):
    meta = read_meta(folder / "enc_meta.txt")
    table = read_wrdata(folder / "enc_tran.txt")
    same_operating_point(folder / "enc_op.txt", table)
    t, pa = column(table, "time"), column(table, "xpix.pa")
    _, base = window(t, pa, meta["tq"] - 5e-9, meta["tq"])
    _, pulse = window(t, pa, meta["tq"], t[-1])
    peak = float(np.mean(base) - np.min(pulse))
    noise = noise_rms(folder / "enc_noise.txt")
    return {
        "enc_e": figures.enc(noise, peak, meta["charge"]),
        "noise_pa_mv": noise * 1e3,
        "gain_mv_per_fc": peak / meta["charge"] * 1e-12,
    }


def leakwalk(folder):
    vdd = supply()
    codes = {leak: trim_code(folder / f"leakwalk_trim_{leak}na.txt", vdd) for leak in (0, 700)}
    start = read_meta(folder / "leakwalk_meta.txt")["tq"]
    times = {leak: hit_timing(read_wrdata(folder / f"leakwalk_{leak}na.txt"), start, vdd)["hit"]
             for leak in (0, 700)}
    return {
        "leak_walk_ps": abs(times[700] - times[0]) * 1e12,
        "hit_0na_ns": times[0] * 1e9,
        "hit_700na_ns": times[700] * 1e9,
        "trim_code_0na": codes[0],
        "trim_code_700na": codes[700],
    }


# POWER-UP

POWERUP_LEAKAGES = (0, 700)
SETTLE_BANDS = {"pa": 2e-3, "zcd": 10e-3}  # 0.16 fC at pa, a quarter of the zero-crossing threshold
FINAL_WINDOW = (10e-6, 1e-6)               # before the charge, where the final levels are taken
QUIET_BEFORE = 50e-6                       # settled at least this long before the charge


def powerup(folder):
    vdd = supply()
    start = read_meta(folder / "powerup_meta.txt")["tq"]
    final = (start - FINAL_WINDOW[0], start - FINAL_WINDOW[1])
    out, ok = {}, True
    for leak in POWERUP_LEAKAGES:
        table = read_wrdata(folder / f"powerup_{leak}na.txt")
        t, hit = column(table, "time"), column(table, "hit")
        levels = {"pa": column(table, "xpix.pa"), "zcd": column(table, "xpix.zp") - column(table, "xpix.zn")}
        settled = max(settling_time(t, levels[name], band, *final) for name, band in SETTLE_BANDS.items())

        # arm and hit must have come to rest too, or the pixel can't take the charge
        for name in ("arm", "hit"):
            for edge in ("rise", "fall"):
                times = crossings(t, column(table, name), vdd / 2, edge)
                times = times[times < final[0]]
                if times.size:
                    settled = max(settled, float(times[-1]))
        quiet = settled <= start - QUIET_BEFORE
        quiet = quiet and count_edges(t, hit, vdd / 2, "rise", settled, start) == 0
        quiet = quiet and count_edges(t, column(table, "arm"), vdd / 2, "rise", settled, start) == 0
        edges = count_edges(t, hit, vdd / 2, "rise", start, t[-1])
        ok = ok and quiet and edges == 1
        out[f"settle_{leak}na_us"] = settled * 1e6
        out[f"edges_{leak}na"] = edges
        if edges:
            out[f"hit_{leak}na_ns"] = (first_crossing(t, hit, vdd / 2, "rise", after=start) - start) * 1e9
    out["settle_us"] = max(out[f"settle_{leak}na_us"] for leak in POWERUP_LEAKAGES)
    out["ok"] = int(ok)
    return out


# LOOP GAINS

def loop_gain(path):
    table = read_wrdata(path)
    return column(table, "frequency"), column(table, "loop_re") + 1j * column(table, "loop_im")


def pm(folder):
    margin, crossing = figures.phase_margin(*loop_gain(folder / "pm_loop.txt"))
    return {"pm_deg": margin, "pm_crossing_mhz": crossing * 1e-6}


SERVO_LEAKAGES = (0, 7, 70, 300, 700)


def loops(folder):
    offset_margin, offset_crossing = figures.phase_margin(*loop_gain(folder / "loops_offset.txt"))
    out = {"offset_pm_deg": offset_margin, "offset_crossing_khz": offset_crossing * 1e-3}
    margins = {}
    for leak in SERVO_LEAKAGES:
        freq, loop = loop_gain(folder / f"loops_servo_{leak}na.txt")
        peak = float(np.max(np.abs(loop)))
        if peak <= 1 and leak != SERVO_LEAKAGES[-1]:
            # below unity everywhere: no crossing, nothing to lose margin on
            out[f"servo_peak_gain_{leak}na"] = peak
            continue
        margins[leak], crossing = figures.phase_margin(freq, loop)
        out[f"servo_pm_{leak}na_deg"] = margins[leak]
        out[f"servo_crossing_{leak}na_khz"] = crossing * 1e-3
    out["servo_pm_deg"] = min(margins.values())
    return out


def margin(folder):
    meta = read_meta(folder / "margin_meta.txt")
    noise = read_wrdata(folder / "margin_noise.txt")
    freq = column(noise, "frequency")
    output = column(noise, "onoise_spectrum")
    gain = output / column(noise, "inoise_spectrum")
    shot = figures.rms_from_density(freq, gain * figures.shot_density(meta["leakage"]))
    total = float(np.hypot(figures.rms_from_density(freq, output), shot))
    table = read_wrdata(folder / "margin_tran.txt")
    same_operating_point(folder / "margin_op.txt", table)
    t = column(table, "time")
    amplified = column(table, "xpix.zp") - column(table, "xpix.zn")
    _, base = window(t, amplified, meta["tq"] - 2e-9, meta["tq"])
    _, pulse = window(t, amplified, meta["tq"], meta["tq"] + 15e-9)
    underdrive = float(np.max(pulse) - np.mean(base))
    return {
        "margin_sigma": (underdrive - meta["threshold"]) / total,
        "threshold_mv": meta["threshold"] * 1e3,
        "underdrive_2fc_mv": underdrive * 1e3,
        "noise_700na_mv": total * 1e3,
        "shot_noise_mv": shot * 1e3,
    }


# MAIN

BENCHES = {"walk": walk, "function": function, "jitter": jitter, "enc": enc, "leakwalk": leakwalk, "pm": pm, "loops": loops, "margin": margin, "powerup": powerup,
           "window": settle_window}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m auccfd_measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
