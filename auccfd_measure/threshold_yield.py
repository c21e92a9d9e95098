import os
from pathlib import Path

import numpy as np
from scipy import integrate

from .model import (CHARGE, DRIFT, OSDI, ROOT, TQ, arm_threshold, code_sources, fit_preamplifier, ngspice,
                    transistor_header)
from .wave import MeasureError, column, run_main

TRIM_LIBRARY = ROOT / "build" / "trim8" / "auccfd_trim.so"
STROBES_PER_BIT = 8
PERIOD = 500e-9
START = 500e-9
NOISE_STEP = 2e-9
# codes whose thresholds give each bit's step against 16; 15 holds the four lower bits, which
# leaves the offset and the top bit's step
CODES = (15, 16, 17, 18, 20, 24)


# TRANSISTOR BENCHES

def preamplifier_deck():
    """Charge gain and input noise at pa of this sample's preamplifier with its loads."""
    return ("yield: preamplifier gain and noise\n" + transistor_header() + f"""
csensor in 0 200f
isignal 0 in dc 0 ac 1 pwl(0 0 {TQ} 0 {TQ + 10e-12} {2 * CHARGE / DRIFT} {TQ + DRIFT} 0)
xcsa in pa vdd 0 ib_pa ib_fb arm auccfd_csa
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
xcfd pa dp dn vcm dly1 dly0 vdd 0 auccfd_cfd
xarm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd 0 ib_disc auccfd_arm
cdp dp 0 15f
cdn dn 0 15f
cvcm vcm 0 100f
vdly1 dly1 0 0
vdly0 dly0 0 {{vdd}}
{code_sources(16)}
carm arm 0 23f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(pa) isignal dec 20 10k 10g
setplot noise1
wrdata preamp_noise.txt onoise_spectrum
tran 40p 40n
wrdata preamp_tran.txt v(pa)
.endc
.end
""")


def arm_deck(baseline):
    """Static arming thresholds of this sample at the codes that give its offset and steps."""
    runs = []
    for code in CODES:
        bits = "\n".join(f"alterparam b{bit} = {(code >> bit) & 1}" for bit in range(5))
        runs.append(f"""{bits}
reset
tran 5n 1.22u
wrdata arm_{code}.txt v(pa) v(arm)
destroy all""")
    sources = "\n".join(f"vthr{bit} thr{bit} 0 {{vdd * b{bit}}}" for bit in range(5))
    return ("yield: arming thresholds\n" + transistor_header() + f"""
.param b4=1 b3=0 b2=0 b1=0 b0=0
vpa pa 0 pwl(0 {baseline} 20n {baseline} 220n {baseline + 0.05} 1.22u {baseline - 0.45})
xbias ib_pa ib_amp ib_disc vdd 0 auccfd_bias
xarm pa arm thr4 thr3 thr2 thr1 thr0 ib_dac vdd 0 ib_disc auccfd_arm
{sources}
carm arm 0 23f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + "\n".join(runs) + """
.endc
.end
""")


# MODEL TRIM

def noise_source(rms, seed, stop):
    rng = np.random.default_rng(seed)
    times = np.arange(0, stop, NOISE_STEP)
    values = rng.normal(0, rms, times.size)
    pairs = [f"{t:.6g} {v:.6g}" for t, v in zip(times, values)]
    return "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def trim_deck(parameters, noise_rms, seed, vdd):
    strobes = 5 * STROBES_PER_BIT
    stop = START + (strobes + 1) * PERIOD
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    edges = []
    charge = []
    for index in range(strobes):
        rise = START + index * PERIOD
        edges.append(f"{rise:.6g} 0 {rise + 0.2e-9:.6g} {vdd} {rise + 200e-9:.6g} {vdd} {rise + 200.2e-9:.6g} 0")
        # 1 fC on each rising edge, as the injection capacitor gives it
        charge.append(f"{rise + 0.5e-9:.6g} 0 {rise + 0.51e-9:.6g} {2e-15 / 1e-9:.6g} {rise + 1.5e-9:.6g} 0")
    return f"""yield: model trim search, K = {STROBES_PER_BIT}
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vstrobe strobe 0 pwl(0 0 {" ".join(edges)})
vstart trim_start 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
isig 0 in pwl(0 0 {" ".join(charge)})
vna narm 0 pwl({noise_source(noise_rms, seed, stop)})
vnz nzcd 0 0
npix in thr4 thr3 thr2 thr1 thr0 nzcd narm pa dif zd arm hit vdd 0 pixel
.model pixel auccfd_pixel {values}
.model trim d_cosim simulation="{TRIM_LIBRARY}"
.model todigital adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ain [arm trim_start strobe] [arm_d start_d strobe_d] todigital
atrim [arm_d start_d strobe_d] [done_d thr4_d thr3_d thr2_d thr1_d thr0_d] trim
aout [done_d thr4_d thr3_d thr2_d thr1_d thr0_d] [done thr4 thr3 thr2 thr1 thr0] toanalog
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n {stop:.6g}
wrdata trim.txt v(done) v(thr4) v(thr3) v(thr2) v(thr1) v(thr0) v(arm)
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for needed in (OSDI, TRIM_LIBRARY):
        if not needed.exists():
            raise MeasureError(f"{needed} is missing; run make model rtl")
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # PREAMPLIFIER
    tables = ngspice(folder, "preamp", preamplifier_deck(), tables=("preamp_tran", "preamp_noise"))
    pulse = tables["preamp_tran"]
    preamp = fit_preamplifier(column(pulse, "time"), column(pulse, "v(pa)"))
    gain = preamp["gain"]
    baseline = preamp["baseline"]
    spectrum = tables["preamp_noise"]
    frequency = column(spectrum, "frequency")
    density = column(spectrum, "onoise_spectrum")
    noise_fc = float(np.sqrt(integrate.trapezoid(density ** 2, frequency))) / gain
    if not 1e-3 < gain < 0.1 or not 0 < noise_fc < 1:
        raise MeasureError(f"preamplifier: gain {gain:.3g} V/fC, noise {noise_fc:.3g} fC")

    # ARMING THRESHOLDS
    runs = ngspice(folder, "arm", arm_deck(baseline), tables=[f"arm_{code}" for code in CODES])
    thresholds = {}
    for code in CODES:
        thresholds[code] = arm_threshold(runs[f"arm_{code}"], baseline, gain)
    steps = [thresholds[17] - thresholds[16], thresholds[18] - thresholds[16], thresholds[20] - thresholds[16],
             thresholds[24] - thresholds[16]]
    offset = thresholds[15] - sum(steps)
    steps.append(thresholds[16] - offset)
    parameters = {key: preamp[key] for key in ("gain", "baseline", "tau_rise1", "tau_rise2", "tau_reset")}
    parameters["arm_offset_fc"] = offset
    parameters.update({f"arm_step{bit}": step for bit, step in enumerate(steps)})

    # MODEL TRIM
    table = ngspice(folder, "trim", trim_deck(parameters, noise_fc, 1000 + seed, vdd))
    t = column(table, "time")
    done = column(table, "v(done)")
    if done[-1] < vdd / 2:
        raise MeasureError("the model's trim search did not finish")
    code = sum(int(column(table, f"v(thr{bit})")[-1] > vdd / 2) << bit for bit in range(5))
    trimmed = offset + sum(step for bit, step in enumerate(steps) if (code >> bit) & 1)

    print(f"trimmed_fc = {trimmed:.6g}")
    print(f"untrimmed_fc = {thresholds[16]:.6g}")
    print(f"trim_code = {code}")
    print(f"noise_fc = {noise_fc:.6g}")
    print(f"lsb_fc = {steps[0]:.6g}")
    for bit, step in enumerate(steps):
        print(f"step{bit}_fc = {step:.6g}")
    return 0


if __name__ == "__main__":
    run_main("yield", main)
