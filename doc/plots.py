# generated doc/vref_temperature.png, trim.png, wake.png, dip.png, psrr.png, loop.png, noise.png and mismatch.png from the runs of make plots
import argparse
import glob
import math
import os
import shlex
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "benches"))
import measure  # noqa: E402

DRIFT_CORNERS = ["tt", "ss", "ff", "sf", "fs"]
WAKE_CORNERS = ["tt", "ss", "ff"]
DIP_CORNERS = ["ss", "ff_passives_high"]
LOOP_CORNERS = ["tt", "ff"]
CONFIG = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "signoff", "sopar.toml")
SIZE = (6.4, 4.0)
DPI = 100
DRIFT_LIMIT = 60.0
PSRR_CODES = (0, 16, 31)


class Failure(Exception):
    pass


def fail(message):
    raise Failure(message)


# reading

def run_file(runs, bench, corner, name):
    pattern = os.path.join(runs, f"{bench}-{corner}", "spec", bench, "*", name)
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        what = "no" if not found else f"{len(found)}"
        fail(f"{what} files match {pattern}; run make plots to make them")
    return found[0]


def read_table(path, names, least=2):
    """named columns of a wrdata table, read by measure.py, with at least `least` rows"""
    try:
        table = measure.read_table(os.path.dirname(path), os.path.basename(path), names)
    except measure.Failure as error:
        fail(str(error))
    rows = len(table[names[0]])
    if rows < least:
        fail(f"{path}: {rows} data rows, need at least {least}")
    return [table[name] for name in names]


def increasing(path, axis, what):
    if np.any(np.diff(axis) <= 0):
        fail(f"{path}: {what} is not strictly increasing")
    return axis


def frequency_axis(path, frequency):
    if frequency[0] <= 0:
        fail(f"{path}: frequency must be positive")
    return increasing(path, frequency, "frequency")


def within(path, values, low, high, what):
    if np.any(values < low) or np.any(values > high):
        fail(f"{path}: {what} from {values.min():g} to {values.max():g}, outside {low:g} to {high:g}")


def finish(figure, axes, args, name, xlabel, ylabel, title, which="major", legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which=which, alpha=0.3)
    if legend:
        axes.legend(fontsize="small")
    save(figure, args.doc, name)


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(figure)
    print(f"wrote {path}")


# curves

def temperature(args):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in DRIFT_CORNERS:
        path = run_file(args.runs, "drift", corner, "temp.dat")
        temp, vref, drop = read_table(path, ["temp-sweep", "vref", "vr2a"], least=20)
        increasing(path, temp, "temperature")
        if temp[0] > -40 + 0.01 or temp[-1] < 85 - 0.01:
            fail(f"{path}: sweep from {temp[0]:g} to {temp[-1]:g} C does not cover -40 to 85 C")
        if np.any(drop <= 0.1):
            fail(f"{path}: {drop.min():g} V across R2a, core not running")
        within(path, vref, 1.0, 1.4, "VREF")
        kept = read_table(run_file(args.runs, "drift", corner, "kept.dat"), ["code"], least=1)[0]
        axes.plot(temp, vref, label=f"{corner}, code {int(kept[0])}")
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.4f"))
    finish(figure, axes, args, "vref_temperature.png", "temperature (°C)",
           "VREF (V)", "VREF over temperature, trimmed at 27 °C, 3.0 V")


def trim(args):
    path = run_file(args.runs, "drift", "tt", "trim_ref.dat")
    code, vref = read_table(path, ["code", "vref"], least=32)
    order = np.argsort(code)
    code, vref = code[order], vref[order]
    if list(np.rint(code).astype(int)) != list(range(32)) or np.any(np.abs(code - np.rint(code)) > 1e-9):
        fail(f"{path}: codes must be 0 to 31, each once")
    within(path, vref, 1.0, 1.4, "VREF")
    kept = int(read_table(run_file(args.runs, "drift", "tt", "kept.dat"), ["code"], least=1)[0][0])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(code, vref, "o-", markersize=3)
    axes.plot([kept], [vref[kept]], "s", color="tab:red", label=f"kept code {kept}")
    axes.axhline(1.2, color="gray", linewidth=0.8)
    finish(figure, axes, args, "trim.png", "trim code (TRIM4..TRIM0)",
           "VREF (V)", "Trim transfer at 27 °C, 3.0 V, tt")


def wake(args):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in WAKE_CORNERS:
        path = run_file(args.runs, "wake", corner, "wake.dat")
        t, vref, en = read_table(path, ["time", "vref", "en"], least=100)
        increasing(path, t, "time")
        threshold = 0.5 * en.max()
        rising = np.flatnonzero((en[:-1] < threshold) & (en[1:] >= threshold))
        if en.max() < 1.0 or not rising.size:
            fail(f"{path}: EN never rises")
        start = t[rising[0]]
        shown = (t >= start - 2e-6) & (t <= start + 14e-6)
        within(path, vref[shown], -0.1, 2.0, "VREF")
        axes.plot(1e6 * (t[shown] - start), vref[shown], label=corner)
    axes.axvline(10, color="gray", linewidth=0.8, linestyle="--")
    finish(figure, axes, args, "wake.png", "time from EN rising (µs)",
           "VREF (V)", "Wake-up after a long power-down, 3 pF load")


def dip_schedule():
    """the dip instants of the sign-off bench, from its post command in signoff/sopar.toml"""
    try:
        with open(CONFIG, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"{CONFIG}: {error}")
    posts = [bench.get("post", "") for bench in benches if bench.get("name") == "dip"]
    if len(posts) != 1:
        fail(f"{CONFIG}: {len(posts)} benches named dip")
    words = shlex.split(posts[0])
    if "dip" not in words:
        fail(f"{CONFIG}: the dip bench's post command is not measure.py dip")
    try:
        args = measure.parser().parse_args(words[words.index("dip"):])
    except SystemExit:
        fail(f"{CONFIG}: the dip bench's post command does not parse")
    return measure.dip_schedule(args)


def dip(args):
    dips = dip_schedule()
    figure, panels = plt.subplots(1, len(DIP_CORNERS), figsize=(SIZE[0] * 1.6, SIZE[1]), sharey=True)
    colors = {depth: color for depth, color in zip(sorted({d.depth for d in dips}), plt.cm.viridis(np.linspace(0, 0.85, 4)))}
    for axes, corner in zip(panels, DIP_CORNERS):
        path = run_file(args.runs, "dip", corner, "dip.dat")
        t, vref, supply = read_table(path, ["time", "vref", "supply"], least=100)
        increasing(path, t, "time")
        for k, item in enumerate(dips):
            if item.stop > t[-1] + 1e-12:
                fail(f"{path}: the record ends before dip {k + 1}")
            shown = (t >= item.up - 2e-6) & (t <= item.up + 12e-6)
            within(path, vref[shown], -0.3, 2.5, "VREF")
            hold, edge = item.back - item.low, item.up - item.back
            style = "-" if edge > 0.5e-6 else ":"
            width = 1.6 if hold < 10e-6 else 0.8
            label = f"{item.depth:g} V, {1e6 * hold:g} µs, return {1e6 * edge:g} µs"
            axes.plot(1e6 * (t[shown] - item.up), vref[shown], style, linewidth=width,
                      color=colors[item.depth], label=label)
        axes.axvline(10, color="gray", linewidth=0.8, linestyle="--")
        axes.set_title(corner)
        axes.set_xlabel("time from the supply's return (µs)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("VREF (V)")
    panels[-1].legend(fontsize="x-small", ncol=1, loc="lower right")
    figure.suptitle("Recovery from supply dips with EN tied to the supply, 3 pF load")
    save(figure, args.doc, "dip.png")


def psrr(args):
    figure, axes = plt.subplots(figsize=SIZE)
    for code in PSRR_CODES:
        path = run_file(args.runs, "psrr", "tt", f"psrr_code{code}.dat")
        frequency, rejection = read_table(path, ["frequency", "rejection"], least=10)
        frequency_axis(path, frequency)
        within(path, rejection, -20, 200, "rejection")
        axes.semilogx(frequency, rejection, label=f"code {code}")
    finish(figure, axes, args, "psrr.png", "frequency (Hz)",
           "PSRR (dB)", "Supply rejection at VREF, tt, 3.0 V", which="both")


def loop_curve(args, corner, code):
    path = run_file(args.runs, "loop", corner, f"loop_code{code}.dat")
    frequency, real, imaginary = read_table(path, ["frequency", "t_re", "t_im"], least=10)
    frequency_axis(path, frequency)
    gain = real + 1j * imaginary
    try:
        margin = measure.loop_margins(path, frequency, gain)[1]
    except measure.Failure as error:
        fail(str(error))
    return frequency, gain, margin


def loop(args):
    """code 16 and the code of least phase margin, at tt and ff"""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in LOOP_CORNERS:
        curves = {code: loop_curve(args, corner, code) for code in range(32)}
        worst = min(curves, key=lambda code: curves[code][2])
        for code in sorted({16, worst}):
            frequency, gain, margin = curves[code]
            label = f"{corner}, code {code}, {margin:.1f}°"
            top.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
            bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    top.axhline(0, color="gray", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_title("Loop gain at the op-amp output, 3 pF at VREF")
    top.legend(fontsize=7)
    bottom.axhline(-180, color="gray", linewidth=0.8)
    bottom.set_ylabel("phase (°)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, args.doc, "loop.png")


def noise(args):
    path = run_file(args.runs, "noise", "tt", "noise_density.dat")
    frequency, density = read_table(path, ["frequency", "density"], least=10)
    frequency_axis(path, frequency)
    if np.any(density <= 0):
        fail(f"{path}: noise density not positive")
    within(path, density, 1e-12, 1e-3, "noise density")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, 1e9 * density)
    finish(figure, axes, args, "noise.png", "frequency (Hz)",
           "noise density at VREF (nV/√Hz)", "Output noise density, tt, 3.0 V", which="both", legend=False)


def drift_values(path, least):
    values = read_table(path, ["drift_ppm"], least=least)[0]
    within(path, values, 0, 1e4, "drift")
    return values


def mismatch(args):
    model = drift_values(os.path.join(args.yields, "model_drift.csv"), 100)
    samples = drift_values(os.path.join(args.yields, "samples_drift.csv"), 10)

    figure, axes = plt.subplots(figsize=SIZE)
    top = max(model.max(), samples.max(), DRIFT_LIMIT) * 1.05
    bins = np.linspace(0, top, 41)
    axes.hist(model, bins=bins, density=True, alpha=0.5, label=f"model, {len(model)} samples")
    axes.hist(samples, bins=bins, density=True, histtype="step", linewidth=1.5,
              label=f"transistors, {len(samples)} samples")
    axes.axvline(DRIFT_LIMIT, color="tab:red", linewidth=0.8, label="limit")
    finish(figure, axes, args, "mismatch.png", "drift after trim at 27 °C (ppm/°C)",
           "density (1/(ppm/°C))", "Mismatch drift, tt, 3.0 V")


# command line

CURVES = {
    "temperature": temperature,
    "trim": trim,
    "wake": wake,
    "dip": dip,
    "psrr": psrr,
    "loop": loop,
    "noise": noise,
    "mismatch": mismatch,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--runs", default="build/plots", help="folder of the signoff sim runs")
    parser.add_argument("--yield", dest="yields", default="build/yield", help="folder of the drift lists")
    parser.add_argument("--doc", default="doc", help="folder for the pictures")
    parser.add_argument("curves", nargs="*", metavar="CURVE",
                        help=f"some of {', '.join(CURVES)}; all when none is given")
    args = parser.parse_args(argv)
    unknown = [name for name in args.curves if name not in CURVES]
    if unknown:
        parser.error(f"unknown curve {', '.join(unknown)}; choose from {', '.join(CURVES)}")

    try:
        for name in args.curves or list(CURVES):
            CURVES[name](args)
    except Failure as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
