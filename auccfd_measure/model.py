import os
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from .wave import MeasureError, column, crossings, first_crossing, read_wrdata, run_main

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "auccfd_pixel.osdi"

TQ = 10e-9                            # start of the sensor current
CHARGE = 2.4e-15
LARGE = 20e-15
STEP = 5e-12                          # grid of the fits
DRIFT = 3e-9                          # triangular hole current


# SIMULATION

def ngspice(folder, name, text, tables=None):
    """Run one deck in folder and return its wrdata table (or the named tables); any failure raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=900)
    lines = log.read_text(errors="replace").splitlines()
    # gmin and source stepping print 'failed' for steps that the next method recovers from
    failed = [line for line in lines if line.lower().startswith(("error", "fatal"))
              or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{name}: ngspice failed: {(failed or lines[-3:])}")
    if tables is not None:
        return {table: read_wrdata(folder / f"{table}.txt") for table in tables}
    table = read_wrdata(folder / f"{name}.txt")
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1).replace("n", "e-9").replace("u", "e-6"))
    if column(table, "time")[-1] < 0.999 * stop:
        raise MeasureError(f"{name}: the transient stopped at {column(table, 'time')[-1]:.4g} s")
    return table


def transistor_header():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return f".include {header}\n.include {netlist}\n.include {ROOT}/benches/supply.inc\n"


def control(vectors, stop, step="10p", extra=""):
    names = " ".join(vectors)
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{extra}
save {names}
tran {step} {stop}
wrdata {{name}}.txt {names}
.endc
.end
"""


def code_sources(code, vdd_expr="{vdd}"):
    lines = []
    for bit in range(5):
        level = vdd_expr if (code >> bit) & 1 else "0"
        lines.append(f"vthr{bit} thr{bit} 0 {level}")
    return "\n".join(lines)


# TRANSISTOR BENCHES

# The pixel and core runs step at most 40 ps, as the walk bench's charges do: there the hits
# moved by at most 2 ps against 10 ps steps (tt, no mismatch) for half the CPU, and here
# model_match moved from 29.7 to 30.2 ps at tt.
SIM_STEP = "40p"


def pixel_deck(code):
    """Whole pixel at 2.4 fC: the preamplifier's pulse with its real loads, and the reference hit."""
    return (f"model: whole pixel at 2.4 fC, code {code}\n" + transistor_header() + f"""
.include {ROOT}/cells/auccfd_pixel.spice
csensor in 0 200f
isignal 0 in pwl(0 0 {TQ} 0 {TQ + 10e-12} {2 * CHARGE / DRIFT} {TQ + DRIFT} 0)
xpix in vcal strobe dly1 dly0 thr4 thr3 thr2 thr1 thr0 hit arm
+ ib_pa ib_amp ib_disc ib_fb ib_dac vdd 0 auccfd_pixel
.include {ROOT}/benches/pixel_guess.inc
vcal vcal 0 0
vstrobe strobe 0 0
vdly1 dly1 0 0
vdly0 dly0 0 {{vdd}}
{code_sources(code)}
chit hit 0 23f
carm arm 0 23f
""" + control(["v(xpix.pa)", "v(arm)", "v(hit)"], "40n", step=SIM_STEP).replace("{name}", "pixel"))


def core_deck(baseline, shape, amplitude, name):
    """Filter, post-amplifier and discriminator alone, driven by an ideal preamplifier pulse."""
    pairs = [f"{t:.6g} {baseline - amplitude * v:.6g}" for t, v in shape]
    points = "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
    return (f"model: core alone, {name}\n" + transistor_header() + f"""
vpa pa 0 pwl({points})
varm arm 0 pwl(0 0 {TQ - 2e-9} 0 {TQ - 1.8e-9} {{vdd}})
vdly1 dly1 0 0
vdly0 dly0 0 {{vdd}}
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
xcfd pa dp dn vcm dly1 dly0 vdd 0 auccfd_cfd
xpostamp dp dn zp zn vcm vdd 0 ib_amp arm auccfd_postamp
xzcd zp zn arm hit vdd 0 ib_disc auccfd_zcd
chit hit 0 23f
.nodeset v(dp)={{0.56 * vdd}} v(dn)={{0.56 * vdd}} v(zp)={{vdd - 0.42}} v(zn)={{vdd - 0.42}}
.nodeset v(xpostamp.filt_p)={{vdd - 0.42}} v(xpostamp.filt_n)={{vdd - 0.42}}
.nodeset v(xpostamp.mid_p)={{vdd - 0.38}} v(xpostamp.mid_n)={{vdd - 0.38}}
""" + control(["v(dp)", "v(dn)", "v(zp)", "v(zn)", "v(hit)"], "40n", step=SIM_STEP).replace("{name}", name))


def zcd_deck(common):
    """Discriminator alone on a slow differential ramp, for its firing and return levels."""
    return ("model: discriminator levels\n" + transistor_header() + f"""
vdiff diff 0 pwl(0 -0.03 50n -0.03 450n 0.09 850n -0.06)
ezp zp 0 vol='{common} + v(diff) / 2'
ezn zn 0 vol='{common} - v(diff) / 2'
varm arm 0 {{vdd}}
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
xzcd zp zn arm hit vdd 0 ib_disc auccfd_zcd
chit hit 0 23f
""" + control(["v(diff)", "v(xzcd.trig)"], "850n", step="1n").replace("{name}", "zcd"))


def arm_deck(code, baseline, name):
    """Arming discriminator alone on a slow ramp of pa, for its static threshold."""
    return (f"model: arming threshold, code {code}\n" + transistor_header() + f"""
vpa pa 0 pwl(0 {baseline} 20n {baseline} 220n {baseline + 0.05} 1.22u {baseline - 0.45})
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
xarm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd 0 ib_disc auccfd_arm
{code_sources(code)}
carm arm 0 23f
""" + control(["v(pa)", "v(arm)"], "1.22u", step="5n").replace("{name}", name))


# FITS

def uniform(t, v, start, stop):
    grid = np.arange(start, stop, STEP)
    return grid, np.interp(grid, t, v)


def lag(x, taus):
    """x through first-order lags with time constants taus, on the fit grid."""
    y = np.asarray(x, dtype=float)
    for tau in taus:
        a = STEP / (tau + STEP)
        y = signal.lfilter([a], [1, a - 1], y, zi=[y[0] * (1 - a)])[0]
    return y


def fit_preamplifier(t, pa):
    """Gain in V/fC, two rise lags and the reset's decay from the pulse at pa."""
    baseline = float(np.mean(pa[(t > TQ - 3e-9) & (t < TQ)]))
    grid, pulse = uniform(t, baseline - pa, TQ - 1e-9, 40e-9)
    current = np.clip((grid - TQ) / DRIFT, 0, None)
    current = np.where((grid >= TQ) & (grid <= TQ + DRIFT), 2 * CHARGE / DRIFT * (1 - current), 0) * 1e15

    # times in ns and the gain in mV/fC, so that the parameters are of one order
    def response(p):
        gain, rise1, rise2, reset = p
        charge = signal.lfilter([STEP], [1, -(1 - STEP / (reset * 1e-9))], current)
        return gain * 1e-3 * lag(charge, (rise1 * 1e-9, rise2 * 1e-9))

    fit = optimize.least_squares(lambda p: (response(p) - pulse) * 1e3, (10, 1, 0.3, 200),
                                 bounds=([1, 0.02, 0.005, 5], [50, 10, 5, 10000]))
    if not fit.success:
        raise MeasureError(f"preamplifier fit: {fit.message}")
    gain, rise1, rise2, reset = fit.x * np.array([1e-3, 1e-9, 1e-9, 1e-9])
    rms = float(np.sqrt(np.mean((response(fit.x) - pulse) ** 2)))
    return {"baseline": baseline, "gain": gain, "tau_rise1": max(rise1, rise2), "tau_rise2": min(rise1, rise2),
            "tau_reset": reset, "fit_pa_rms_mv": rms * 1e3}


def fit_filter(grid, drive, difference):
    """Prompt and delayed shares and the section time constant of the filter."""
    def response(p):
        prompt, delayed, tau = p
        return prompt * drive - delayed * lag(drive, (tau * 1e-9,) * 4)

    fit = optimize.least_squares(lambda p: (response(p) - difference) * 1e3, (0.55, 0.9, 0.5),
                                 bounds=([0.05, 0.05, 0.01], [2.0, 2.0, 5]))
    if not fit.success:
        raise MeasureError(f"filter fit: {fit.message}")
    prompt, delayed, tau = fit.x
    tau *= 1e-9
    rms = float(np.sqrt(np.mean((response(fit.x) - difference) ** 2)))
    return {"scale_prompt": prompt, "scale_delayed": delayed, "ladder_tau": tau, "fit_filter_rms_mv": rms * 1e3}


def fit_amplifier(small, large):
    """Gain and two lags of the post-amplifier from the small pulse, then its limit from the large one."""
    def response(p, difference, limit):
        gain, tau1, tau2 = p
        return lag(limit * np.tanh(gain * difference / limit), (tau1 * 1e-9, tau2 * 1e-9))

    difference, output = small
    fit = optimize.least_squares(lambda p: (response(p, difference, 10.0) - output) * 1e3, (30, 0.6, 0.3),
                                 bounds=([1, 0.005, 0.005], [300, 10, 10]))
    if not fit.success:
        raise MeasureError(f"post-amplifier fit: {fit.message}")
    rms_small = float(np.sqrt(np.mean(fit.fun ** 2))) * 1e-3

    difference, output = large
    bound = optimize.least_squares(lambda p: (response(fit.x, difference, p[0]) - output) * 1e3, (0.3,),
                                   bounds=([0.02], [2.0]))
    if not bound.success:
        raise MeasureError(f"post-amplifier limit fit: {bound.message}")
    rms_large = float(np.sqrt(np.mean(bound.fun ** 2))) * 1e-3
    gain, tau1, tau2 = fit.x
    return {"amp_gain": gain, "amp_limit": bound.x[0], "amp_tau1": max(tau1, tau2) * 1e-9,
            "amp_tau2": min(tau1, tau2) * 1e-9, "fit_amp_rms_mv": rms_small * 1e3,
            "fit_amp_large_rms_mv": rms_large * 1e3}


def levels(table):
    t = column(table, "time")
    diff = column(table, "v(diff)")
    trig = column(table, "v(xzcd.trig)")
    half = (trig.max() + trig.min()) / 2
    fire = first_crossing(t, trig, half, "rise", after=50e-9, before=450e-9)
    back = first_crossing(t, trig, half, "fall", after=450e-9, before=850e-9)
    return float(np.interp(fire, t, diff)), float(np.interp(back, t, diff))


def arm_threshold(table, baseline, gain):
    """Static threshold in fC: pa first rises 50 mV, which releases a code that rests fired,
    then falls through the threshold; a code still fired at the top lies below -4 fC."""
    t = column(table, "time")
    arm = column(table, "v(arm)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if float(np.interp(220e-9, t, arm)) > vdd / 2:
        raise MeasureError("arming still fired 50 mV above the resting pa")
    fire = first_crossing(t, arm, vdd / 2, "rise", after=220e-9)
    return (baseline - float(np.interp(fire, t, column(table, "v(pa)")))) / gain


# MODEL

def model_deck(parameters, charge, code, name, stop="40n", step="10p"):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f"""model: behavioural pixel at {charge * 1e15:.3g} fC
.param vdd={os.environ.get("SIGNOFF_VDD", "1.2")}
vdd vdd 0 {{vdd}}
isig 0 in pwl(0 0 {TQ} 0 {TQ + 10e-12} {2 * charge / DRIFT} {TQ + DRIFT} 0)
{code_sources(code)}
vnz nzcd 0 0
vna narm 0 0
npix in thr4 thr3 thr2 thr1 thr0 nzcd narm pa dif zd arm hit vdd 0 pixel
.model pixel auccfd_pixel {values}
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop}
wrdata {name}.txt v(pa) v(dif) v(zd) v(arm) v(hit)
.endc
.end
"""


def hit_time(table, after=TQ):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return first_crossing(column(table, "time"), column(table, "v(hit)"), vdd / 2, "rise", after=after) - TQ


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not OSDI.exists():
        raise MeasureError(f"{OSDI} is missing; run make model")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # WHOLE PIXEL
    # The preamplifier is fitted on its own pulse with its real loads, and the hit and arming
    # edges are the reference. A first run at mid-scale gives the gain, the block alone gives
    # the arming thresholds in fC, and the reference runs at the code nearest 1 fC from below.
    pixel = ngspice(folder, "pixel", pixel_deck(16))
    preamp = fit_preamplifier(column(pixel, "time"), column(pixel, "v(xpix.pa)"))

    # ARMING THRESHOLD
    # static thresholds of the block alone at two codes, clear of those that rest fired
    low = arm_threshold(ngspice(folder, "arm14", arm_deck(14, preamp["baseline"], "arm14")),
                        preamp["baseline"], preamp["gain"])
    high = arm_threshold(ngspice(folder, "arm28", arm_deck(28, preamp["baseline"], "arm28")),
                         preamp["baseline"], preamp["gain"])
    lsb = (high - low) / 14
    offset = low - 14 * lsb
    if lsb <= 0:
        raise MeasureError(f"arming threshold does not rise with the code ({low:.3g} and {high:.3g} fC)")
    pixel_code = int(np.clip(np.floor((1.0 - offset) / lsb), 0, 31))
    if pixel_code != 16:
        pixel = ngspice(folder, "pixel", pixel_deck(pixel_code))
        preamp = fit_preamplifier(column(pixel, "time"), column(pixel, "v(xpix.pa)"))
    t = column(pixel, "time")
    reference = hit_time(pixel)
    reference_arm = first_crossing(t, column(pixel, "v(arm)"), vdd / 2, "rise", after=TQ) - TQ

    # CORE ALONE
    # filter, post-amplifier and discriminator on the fitted preamplifier's pulse at 2.4 and 20 fC
    grid = np.arange(0, 40e-9, 50e-12)
    current = np.where((grid >= TQ) & (grid <= TQ + DRIFT), 2 / DRIFT * (1 - (grid - TQ) / DRIFT), 0)
    unit = signal.lfilter([50e-12], [1, -(1 - 50e-12 / preamp["tau_reset"])], current)
    for tau in (preamp["tau_rise1"], preamp["tau_rise2"]):
        a = 50e-12 / (tau + 50e-12)
        unit = signal.lfilter([a], [1, a - 1], unit)
    shape = list(zip(grid, unit))
    runs, drives, differences = [], [], []
    for charge, name in ((CHARGE, "core_small"), (LARGE, "core_large")):
        amplitude = preamp["gain"] * charge * 1e15
        table = ngspice(folder, name, core_deck(preamp["baseline"], shape, amplitude, name))
        tt = column(table, "time")
        g, difference = uniform(tt, column(table, "v(dp)") - column(table, "v(dn)"), TQ - 2e-9, 30e-9)
        _, output = uniform(tt, column(table, "v(zp)") - column(table, "v(zn)"), TQ - 2e-9, 30e-9)
        base = (g < TQ)
        difference = difference - difference[base].mean()
        output_base = output[base].mean()
        drive = amplitude * np.interp(g, grid, unit)
        runs.append((difference, output - output_base))
        drives.append(drive)
        differences.append(difference)
        if charge == CHARGE:
            small = {"output_base": output_base, "hit": hit_time(table), "grid": g}
        else:
            large_hit = hit_time(table)
    filt = fit_filter(small["grid"], drives[0], differences[0])
    amp = fit_amplifier(*runs)

    common = vdd - 0.42
    fire, back = levels(ngspice(folder, "zcd", zcd_deck(common)))

    parameters = {
        "gain": preamp["gain"], "baseline": preamp["baseline"], "tau_rise1": preamp["tau_rise1"],
        "tau_rise2": preamp["tau_rise2"], "tau_reset": preamp["tau_reset"],
        "ladder_tau": filt["ladder_tau"], "scale_prompt": filt["scale_prompt"],
        "scale_delayed": filt["scale_delayed"],
        "amp_gain": amp["amp_gain"], "amp_limit": amp["amp_limit"], "amp_tau1": amp["amp_tau1"],
        "amp_tau2": amp["amp_tau2"], "amp_out_offset": small["output_base"],
        "zcd_fire": fire, "zcd_return": back,
        "arm_offset_fc": offset,
    }
    parameters.update({f"arm_step{bit}": lsb * 2 ** bit for bit in range(5)})

    # DISCRIMINATOR AND ARMING DELAYS
    # Armed at the pulse's start, as in the core's own runs, the model must time the 2.4 and the
    # 20 fC pulse as the transistors' core does. The comparator's input width sets how much
    # sooner the steeper pulse fires, and the lag after it the delay at 2.4 fC. The hit moves
    # linearly with the lag, so for each width two runs set the lag; the width is then taken
    # where the 20 fC error changes sign. The arming delay is set from the pixel's arming edge.
    def held_hits(delay, width):
        held = dict(parameters, zcd_delay=delay, zcd_width=width, arm_delay=10e-12, arm_offset_fc=0.2)
        held.update({f"arm_step{bit}": 0.0 for bit in range(5)})
        hits = []
        for charge in (CHARGE, LARGE):
            table = ngspice(folder, "model_held", model_deck(held, charge, pixel_code, "model_held"))
            hits.append(hit_time(table))
        return hits

    def lag_for(width):
        low, high = held_hits(0.5e-9, width), held_hits(1.5e-9, width)
        per_second = (high[0] - low[0]) / 1e-9
        if per_second <= 0:
            raise MeasureError("zcd_delay: the model's hit does not move with it")
        delay = 0.5e-9 + (small["hit"] - low[0]) / per_second
        large = low[1] + (delay - 0.5e-9) * (high[1] - low[1]) / 1e-9
        return delay, large - large_hit

    widths = (2e-3, 40e-3, 70e-3, 100e-3, 150e-3)
    solutions = [lag_for(width) for width in widths]
    errors = np.array([error for _, error in solutions])
    change = np.nonzero(np.sign(errors[:-1]) != np.sign(errors[1:]))[0]
    if change.size:
        k = int(change[0])
        width = float(np.interp(0.0, sorted([errors[k], errors[k + 1]]),
                                [widths[k], widths[k + 1]] if errors[k] < errors[k + 1] else [widths[k + 1], widths[k]]))
    else:
        width = widths[int(np.argmin(np.abs(errors)))]
    parameters["zcd_width"] = width
    parameters["zcd_delay"], residual = lag_for(width)
    if not 0 < parameters["zcd_delay"] < 20e-9:
        raise MeasureError(f"zcd_delay fitted to {parameters['zcd_delay']:.3g} s")

    arms = []
    for delay in (0.5e-9, 1.5e-9):
        trial = dict(parameters, arm_delay=delay)
        table = ngspice(folder, "model_trial", model_deck(trial, CHARGE, pixel_code, "model_trial"))
        arms.append(first_crossing(column(table, "time"), column(table, "v(arm)"), vdd / 2, "rise", after=TQ) - TQ)
    if arms[1] <= arms[0]:
        raise MeasureError("arm_delay: the model's arming edge does not move with it")
    parameters["arm_delay"] = 0.5e-9 + (reference_arm - arms[0]) * 1e-9 / (arms[1] - arms[0])
    if not 0 < parameters["arm_delay"] < 20e-9:
        raise MeasureError(f"arm_delay fitted to {parameters['arm_delay']:.3g} s")

    table = ngspice(folder, "model", model_deck(parameters, CHARGE, pixel_code, "model"))
    model_hit = hit_time(table)

    # the row bounds the disagreement either way
    print(f"dt_ps = {abs(model_hit - reference) * 1e12:.6g}")
    print(f"dt_signed_ps = {(model_hit - reference) * 1e12:.6g}")
    print(f"model_hit_ns = {model_hit * 1e9:.6g}")
    print(f"transistor_hit_ns = {reference * 1e9:.6g}")
    print(f"core_hit_ns = {small['hit'] * 1e9:.6g}")
    print(f"core_walk_ps = {(small['hit'] - large_hit) * 1e12:.6g}")
    print(f"model_core_walk_error_ps = {residual * 1e12:.6g}")
    print(f"trim_code = {pixel_code}")
    for key, value in {**preamp, **filt, **amp}.items():
        if key.startswith("fit_"):
            print(f"{key} = {value:.6g}")
    scale = {"gain": ("preamp_gain_mv_per_fc", 1e3), "tau_rise1": ("tau_rise1_ns", 1e9),
             "tau_rise2": ("tau_rise2_ns", 1e9), "tau_reset": ("tau_reset_ns", 1e9),
             "ladder_tau": ("ladder_tau_ns", 1e9), "amp_tau1": ("amp_tau1_ns", 1e9),
             "amp_tau2": ("amp_tau2_ns", 1e9), "amp_limit": ("amp_limit_mv", 1e3),
             "amp_out_offset": ("amp_out_offset_mv", 1e3), "zcd_fire": ("zcd_fire_mv", 1e3),
             "zcd_return": ("zcd_return_mv", 1e3), "zcd_delay": ("zcd_delay_ns", 1e9),
             "zcd_width": ("zcd_width_mv", 1e3),
             "arm_delay": ("arm_delay_ns", 1e9), "baseline": ("pa_baseline_mv", 1e3),
             "arm_step0": ("arm_lsb_fc", 1.0)}
    for key, value in parameters.items():
        name, factor = scale.get(key, (key, 1.0))
        print(f"{name} = {value * factor:.6g}")
    (folder / "model_parameters.txt").write_text(
        "".join(f"{key} {value:.9g}\n" for key, value in parameters.items()))
    return 0


if __name__ == "__main__":
    run_main("model", main)
