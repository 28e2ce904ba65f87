import argparse
import collections
import math
import os
import re
import sys

import numpy as np

TARGET = 1.200
REF_VDD = 3.0
BAND = 1e-3
WINDOW = 1e-6
SUPPLY_TOL = 10e-3
CODES = 32
MIN_R2A = 0.1
MAX_GAP = 5.0
TEMP_TOL = 0.01
NOISE_SPAN = (0.1, 100e3)
NOISE_BANDS = (("0p1_10hz", "0.1 Hz to 10 Hz"), ("10hz_100khz", "10 Hz to 100 kHz"))
NOISE_KINDS = ("poly", "pnp", "pfet", "nfet", "bench", "other")
NOISE_MADE = ("poly", "pnp", "pfet", "nfet")
NOISE_TOTAL = "onoise_total"
NOISE_GROUPS = ("q1", "q2", "qk", "replicas", "rb")
CORE_PATH = ("xdut", "xcore")
Q1_UNITS, Q2_UNITS, RB_UNITS = 2, 16, 4
SUM_TOL = 1e-3
FREQ_TOL = 1e-6
TOP = 10
PSRR_CODES = (0, 16, 31)
PSRR_SPAN = (1.0, 10e6)
PSRR_SPOT = 10e3
STEP_TAIL = 5e-6
MIN_STEP = 1e-3


class Failure(Exception):
    pass


def fail(message):
    raise Failure(message)


# reading

def data_folder(args):
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        fail("no data folder: set SIGNOFF_DIR or give --dir")
    return folder


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        fail("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {text!r}")
    if not math.isfinite(vdd) or vdd <= 0:
        fail(f"SIGNOFF_VDD is not a positive voltage: {text!r}")
    return vdd


def column_index(path, header, name):
    # ngspice names a node vector v(node) unless the deck renames it with let
    found = [i for i, label in enumerate(header) if label in (name, f"v({name})")]
    if len(found) != 1:
        fail(f"{path}: {'no' if not found else 'ambiguous'} column {name} in header {' '.join(header)}")
    return found[0]


def read_table(folder, filename, names):
    path = os.path.join(folder, filename)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        fail(f"{path}: no data rows")

    header = [label.lower() for label in lines[0].split()]
    if len(set(header)) != len(header):
        fail(f"{path}: repeated column name in header {lines[0].strip()}")
    indices = [column_index(path, header, name) for name in names]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            fail(f"{path}:{number}: {len(fields)} fields for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail(f"{path}:{number}: not a number in: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            fail(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    table = np.array(rows)
    return {name: table[:, index] for name, index in zip(names, indices)}


def time_axis(t):
    if len(t) < 2 or np.any(np.diff(t) < 0):
        fail("time must be increasing, with at least 2 points")
    return t


def figure(name, value):
    return f"{name} = {value:.6g}"


# drift

def code_order(filename, codes):
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 1e-9) or sorted(rounded) != list(range(CODES)):
        fail(f"{filename}: codes must be 0..{CODES - 1}, each once")
    return np.argsort(rounded)


def drift(args):
    folder = data_folder(args)
    ref = read_table(folder, "trim_ref.dat", ["code", "vref", "at_vdd"])
    supply = read_table(folder, "trim_vdd.dat", ["code", "vref", "vr2a", "at_vdd"])
    sweep = read_table(folder, "temp.dat", ["temp-sweep", "vref", "vr2a", "at_vdd"])
    kept = read_table(folder, "kept.dat", ["code"])["code"]

    # the deck skips the second code sweep when the run is at 3.0 V, so each table must show
    # the supply it was swept at
    vdd = supply_voltage()
    for name, table, wanted in (("trim_ref.dat", ref, REF_VDD), ("trim_vdd.dat", supply, vdd),
                                ("temp.dat", sweep, vdd)):
        if np.max(np.abs(table["at_vdd"] - wanted)) > SUPPLY_TOL:
            fail(f"{name}: swept at {table['at_vdd'][0]:g} V, not {wanted:g} V")

    ref_vref = ref["vref"][code_order("trim_ref.dat", ref["code"])]
    order = code_order("trim_vdd.dat", supply["code"])
    vref, vr2a = supply["vref"][order], supply["vr2a"][order]

    # kept code
    if len(kept) != 1 or kept[0] != round(kept[0]):
        fail("kept.dat: expected one integer code")
    code = int(kept[0])
    distance = np.abs(ref_vref - TARGET)
    nearest = int(np.flatnonzero(distance <= distance.min() + 1e-12)[0])
    if code != nearest:
        fail(f"kept code {code}, but code {nearest} is nearest {TARGET} V at 27 C and 3.0 V")

    temp, swept, _ = temperature_sweep(sweep)
    if np.any(vr2a <= MIN_R2A):
        fail(f"trim_vdd.dat: {vr2a.min():g} V across R2a, core not running")
    if vref[code] <= 0:
        fail("output not positive")

    step = np.max(np.abs(np.diff(vref))) / vref[code]

    # ends of the range at the run's supply. The room is the nearer end, and is negative when
    # the range does not reach the target.
    low, high = 100 * (vref[0] / TARGET - 1), 100 * (vref[-1] / TARGET - 1)
    return [
        f"code = {code}",
        figure("vref_v", vref[code]),
        figure("step_pct", 100 * step),
        figure("trim_low_pct", low),
        figure("trim_high_pct", high),
        figure("trim_room_pct", min(-low, high)),
        figure("drift_ppm", box_drift(temp, swept)),
        figure("v_r2a_mv", 1e3 * vr2a[code]),
    ]


def temperature_sweep(sweep):
    order = np.argsort(sweep["temp-sweep"])
    temp, swept, drop = (sweep[name][order] for name in ("temp-sweep", "vref", "vr2a"))
    if np.any(np.diff(temp) <= 0):
        fail("temp.dat: repeated temperature")
    for point in (-40.0, 27.0, 85.0):
        if np.min(np.abs(temp - point)) > TEMP_TOL:
            fail(f"temp.dat: no point at {point:g} C")
    if np.max(np.diff(temp)) > MAX_GAP + 1e-9:
        fail(f"temp.dat: temperature gap of {np.max(np.diff(temp)):g} C")
    if np.any(drop <= MIN_R2A):
        fail(f"temp.dat: {drop.min():g} V across R2a, core not running")
    if np.any(swept <= 0):
        fail("temp.dat: output not positive")
    return temp, swept, drop


def at_temperature(temp, values, point):
    return values[np.argmin(np.abs(temp - point))]


def box_drift(temp, swept):
    room = at_temperature(temp, swept, 27.0)
    return 1e6 * (swept.max() - swept.min()) / (room * (temp[-1] - temp[0]))


# one fixed code over temperature

def code(args):
    folder = data_folder(args)
    sweep = read_table(folder, "temp.dat", ["temp-sweep", "vref", "vr2a"])
    fixed = read_table(folder, "code.dat", ["code"])["code"]
    if len(fixed) != 1 or fixed[0] != round(fixed[0]) or not 0 <= fixed[0] < CODES:
        fail(f"code.dat: expected one integer code from 0 to {CODES - 1}")
    temp, swept, drop = temperature_sweep(sweep)
    return [
        f"code = {int(fixed[0])}",
        figure("vref_v", at_temperature(temp, swept, 27.0)),
        figure("vref_cold_v", swept[0]),
        figure("vref_hot_v", swept[-1]),
        figure("drift_ppm", box_drift(temp, swept)),
        figure("v_r2a_mv", 1e3 * at_temperature(temp, drop, 27.0)),
    ]


# settling

def window_mean(t, y, start, stop, what):
    if start < t[0] - 1e-12 or stop > t[-1] + 1e-12:
        fail(f"{what} window {start:g}:{stop:g} s lies outside the record")
    inside = (t >= start) & (t <= stop)
    ts, ys = t[inside], y[inside]
    if len(ts) < 2 or ts[-1] <= ts[0]:
        fail(f"{what} window {start:g}:{stop:g} s holds fewer than 2 samples")
    return np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2 / (ts[-1] - ts[0])


def rising_crossings(t, y, threshold):
    rising = np.flatnonzero((y[:-1] < threshold) & (y[1:] >= threshold))
    fraction = (threshold - y[rising]) / (y[rising + 1] - y[rising])
    return t[rising] + fraction * (t[rising + 1] - t[rising])


def enable_instant(t, en, near, threshold):
    crossings = rising_crossings(t, en, threshold)
    crossings = crossings[crossings >= near - WINDOW]
    if not crossings.size or crossings[0] > near + WINDOW:
        fail(f"no rising enable within 1 us of {near:g} s")
    return crossings[0]


def settle_time(t, v, start, reference, end, must_leave=True):
    if end > t[-1] + 1e-12 or end - WINDOW <= reference:
        fail(f"interval end {end:g} s leaves no 1 us final window after {reference:g} s")
    final = window_mean(t, v, end - WINDOW, end, "final value")
    return band_exit(t, v, start, reference, end, final, end - WINDOW, must_leave)


def band_exit(t, v, start, reference, end, final, tail, must_leave=True):
    """Last exit from the band around final after start, counted from reference; not settled
    when v is still outside the band from tail to end."""
    if final <= 0:
        fail(f"final output {final:g} V not positive")
    band = BAND * final

    keep = (t > start) & (t <= end)
    times = np.concatenate(([start], t[keep]))
    values = np.concatenate(([np.interp(start, t, v)], v[keep]))
    outside = np.abs(values - final) > band
    if not outside.any():
        if must_leave:
            fail(f"output never left the 0.1% band after {start:g} s")
        return 0.0, True
    if outside[times >= tail].any():
        return end - reference, False

    k = np.flatnonzero(outside)[-1]
    edge = final + band if values[k] > final else final - band
    exit_time = times[k] + (edge - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k])
    return max(exit_time - reference, 0.0), True


def settle_lines(name, result):
    seconds, settled = result
    return ([] if settled else ["note: not settled"]) + [figure(name, 1e6 * seconds)]


def wake(args):
    folder = data_folder(args)
    vdd = supply_voltage()
    data = read_table(folder, "wake.dat", ["time", "vref", "ivdd", "en"])
    t = time_axis(data["time"])
    threshold = 0.5 * vdd
    if (args.second_en_rise is None) != (args.second_end is None):
        fail("give --second-en-rise and --second-end together")
    if args.second_en_rise is not None and args.first_end is None:
        fail("a second enable needs --first-end")

    first = enable_instant(t, data["en"], args.en_rise, threshold)
    end = t[-1] if args.first_end is None else args.first_end
    lines = settle_lines("settle_us", settle_time(t, data["vref"], first, first, end))
    lines.append(figure("iq_ua", 1e6 * window_mean(t, data["ivdd"], *args.on_window, "on")))
    lines.append(figure("ioff_na", 1e9 * window_mean(t, data["ivdd"], *args.off_window, "off")))

    if args.second_en_rise is not None:
        second = enable_instant(t, data["en"], args.second_en_rise, threshold)
        if second <= end:
            fail(f"second enable at {second:g} s is not after the first interval")
        result = settle_time(t, data["vref"], second, second, args.second_end)
        lines += settle_lines("settle2_us", result)
        end = args.second_end
    lines.append(figure("peak_v", peak(t, data["vref"], first, end)))
    return lines


def peak(t, v, start, end):
    """Highest sample of v from start to end: the start-up overshoot."""
    inside = (t >= start) & (t <= end)
    if inside.sum() < 2:
        fail(f"fewer than 2 samples between {start:g} and {end:g} s for the peak")
    highest = float(np.max(v[inside]))
    if not np.isfinite(highest):
        fail("output is not finite where the peak is taken")
    return highest


def ramp(args):
    folder = data_folder(args)
    vdd = supply_voltage()
    if vdd < 2.4 - 1e-9:
        fail(f"supply {vdd:g} V never reaches 2.4 V")
    data = read_table(folder, "ramp.dat", ["time", "vref"])
    t = time_axis(data["time"])
    reference = args.ramp_time * 2.4 / vdd
    lines = settle_lines("settle_us", settle_time(t, data["vref"], t[0], reference, t[-1]))
    return lines + [figure("peak_v", peak(t, data["vref"], t[0], t[-1]))]


# supply dips

# instants of a dip: fall start, fall end, return start, return end, end of its interval
Dip = collections.namedtuple("Dip", "depth start low back up stop")


def dip_schedule(args):
    dips, start = [], args.first
    for depth, hold, edge in args.dips:
        low = start + args.fall
        back = low + hold
        up = back + edge
        dips.append(Dip(depth, start, low, back, up, up + args.gap))
        start = up + args.gap
    return dips


def check_supply(t, supply, vdd, dips):
    for k, dip in enumerate(dips, start=1):
        if dip.depth >= vdd:
            fail(f"dip {k} to {dip.depth:g} V does not fall below the supply of {vdd:g} V")
        for instant, wanted in ((dip.start, vdd), (dip.low, dip.depth), (dip.back, dip.depth), (dip.up, vdd),
                                (dip.stop, vdd)):
            found = np.interp(instant, t, supply)
            if abs(found - wanted) > SUPPLY_TOL:
                fail(f"dip {k}: supply {found:.4g} V at {instant:g} s, the schedule has {wanted:g} V")

        # the plateaus too, so that a source with a breakpoint of its own cannot pass
        for first, last, wanted in ((dip.low, dip.back, dip.depth), (dip.up, dip.stop, vdd)):
            inside = (t >= first) & (t <= last)
            if inside.any() and np.max(np.abs(supply[inside] - wanted)) > SUPPLY_TOL:
                fail(f"dip {k}: supply leaves {wanted:g} V between {first:g} and {last:g} s")


def dip_holding(dips, instant):
    starts = [dip.start for dip in dips]
    return max(int(np.searchsorted(starts, instant, side="right")), 1)


def dip(args):
    folder = data_folder(args)
    vdd = supply_voltage()
    data = read_table(folder, "dip.dat", ["time", "vref", "supply"])
    t = time_axis(data["time"])
    vref = data["vref"]
    dips = dip_schedule(args)
    if args.spike_window >= args.gap:
        fail(f"spike window of {args.spike_window:g} s reaches the next dip, {args.gap:g} s after the return")
    first, last = dips[0].start, dips[-1].stop
    if first < t[0] or last > t[-1] + 1e-12:
        fail(f"record {t[0]:g} to {t[-1]:g} s does not hold the schedule, {first:g} to {last:g} s")
    check_supply(t, data["supply"], vdd, dips)

    lines, settle, finals = [], [], []
    for k, dip in enumerate(dips, start=1):
        final = window_mean(t, vref, dip.stop - WINDOW, dip.stop, "final value")
        if final <= 0:
            fail(f"dip {k}: VREF {final:g} V at the end of its interval, not positive")
        seconds, settled = settle_time(t, vref, dip.start, dip.up, dip.stop, must_leave=False)
        inside = (t >= dip.start) & (t <= dip.stop)
        if not np.any(np.abs(vref[inside] - final) > BAND * final):
            lines.append(f"note: dip {k} never left the 0.1% band")
        if not settled:
            lines.append(f"note: dip {k} not settled")
        lines.append(figure(f"settle_{k}_us", 1e6 * seconds))
        settle.append(seconds)
        finals.append(final)
    worst = int(np.argmax(settle))

    # the return edge's feedthrough is judged apart from the recovery
    spans = (t >= first) & (t <= last)
    windows = np.zeros(len(t), dtype=bool)
    for k, dip in enumerate(dips, start=1):
        window = (t >= dip.back) & (t <= dip.up + args.spike_window)
        if window.sum() < 2:
            fail(f"dip {k}: fewer than 2 samples in the spike window {dip.back:g}:{dip.up + args.spike_window:g} s")
        windows |= window
    rest = spans & ~windows
    if rest.sum() < 2:
        fail("fewer than 2 samples outside the spike windows for the peak")
    highest = np.flatnonzero(rest)[np.argmax(vref[rest])]
    spike = np.flatnonzero(windows)[np.argmax(vref[windows])]

    lines += [
        figure("dip_settle_us", 1e6 * settle[worst]),
        f"dip_settle_worst = {worst + 1}",
        figure("dip_peak_v", vref[highest]),
        f"dip_peak_worst = {dip_holding(dips, t[highest])}",
        figure("dip_spike_v", vref[spike]),
        f"dip_spike_worst = {dip_holding(dips, t[spike])}",
    ]

    # a recovery into a wrong state settles as well, so the lowest final value is shown
    return lines + [figure("dip_final_v", min(finals)), f"dip_final_worst = {int(np.argmin(finals)) + 1}"]


# chopped mode

def clock_edges(t, p1, start, stop, threshold):
    if start < t[0] - 1e-12 or stop > t[-1] + 1e-12:
        fail(f"clock window {start:g}:{stop:g} s lies outside the record")
    edges = rising_crossings(t, p1, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        fail(f"{len(edges)} rising clock edges between {start:g} and {stop:g} s, need 3")
    return edges


def integral_to(t, y, instants):
    """Integral of y, linear between samples, from t[0] to each instant."""
    running = np.concatenate(([0.0], np.cumsum((y[1:] + y[:-1]) * np.diff(t)) / 2))
    k = np.clip(np.searchsorted(t, instants, side="right") - 1, 0, len(t) - 2)
    step = t[k + 1] - t[k]
    slope = np.divide(y[k + 1] - y[k], step, out=np.zeros(np.shape(step)), where=step > 0)
    elapsed = instants - t[k]
    return running[k] + (y[k] + slope * elapsed / 2) * elapsed


def period_mean(t, y, edges):
    first, last = integral_to(t, y, np.array([edges[0], edges[-1]]))
    return (last - first) / (edges[-1] - edges[0])


def whole_period_mean(t, y, p1, start, stop, threshold):
    """Mean of y from the first to the last rising edge of p1 between start and stop."""
    t, y, p1 = (np.asarray(values, dtype=float) for values in (t, y, p1))
    if not len(t) == len(y) == len(p1):
        fail(f"{len(t)} times for {len(y)} values and {len(p1)} clock samples")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(p1))):
        fail("clocked record not finite")
    time_axis(t)
    return period_mean(t, y, clock_edges(t, p1, start, stop, threshold))


def chop_residual(clocked_t, clocked_y, p1, start, stop, threshold, static_one, static_two):
    """Clocked whole-period mean of y less the mean of its two static phases."""
    if not (math.isfinite(static_one) and math.isfinite(static_two)):
        fail(f"static values {static_one:g} and {static_two:g} not finite")
    clocked = whole_period_mean(clocked_t, clocked_y, p1, start, stop, threshold)
    return clocked - (static_one + static_two) / 2


def span(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        fail(f"fewer than 2 samples between {start:g} and {stop:g} s for the ripple")
    return float(np.max(v[inside]) - np.min(v[inside]))


def smoothed_extreme(t, v, period, start, stop, upward):
    # the time step is not uniform, so the one-period average is taken over time, from the integral
    if start - period < t[0]:
        fail(f"no full clock period of record before {start:g} s")
    instants = np.concatenate((t, t + period, [start, stop]))
    instants = np.unique(instants[(instants >= start) & (instants <= stop)])
    smooth = (integral_to(t, v, instants) - integral_to(t, v, instants - period)) / period
    return smooth.max() if upward else smooth.min()


def clock_frequency(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


def chop(args):
    folder = data_folder(args)
    vdd = supply_voltage()
    data = read_table(folder, "chop.dat", ["time", "vref", "ivdd", "en", "p1"])
    t = time_axis(data["time"])
    vref, threshold = data["vref"], 0.5 * vdd
    first, last = args.window
    if args.step_at < last:
        fail(f"step at {args.step_at:g} s falls inside the window {first:g}:{last:g} s")
    if args.end - STEP_TAIL < args.step_at:
        fail(f"end {args.end:g} s leaves less than 5 us after the step at {args.step_at:g} s")
    if args.end > t[-1] + 1e-12:
        fail(f"end {args.end:g} s lies after the record, which ends at {t[-1]:g} s")

    enable = enable_instant(t, data["en"], args.en_rise, threshold)
    if enable >= first:
        fail(f"enable at {enable:g} s is not before the window {first:g}:{last:g} s")
    edges = clock_edges(t, data["p1"], first, last, threshold)
    before = period_mean(t, vref, edges)
    lines = [
        figure("chop_freq_mhz", clock_frequency(edges) / 1e6),
        figure("chop_current_ua", 1e6 * period_mean(t, data["ivdd"], edges)),
        figure("chop_ripple_mv", 1e3 * span(t, vref, first, last)),
    ]
    lines += settle_lines("chop_wake_us", band_exit(t, vref, enable, enable, last, before, first))
    lines.append(figure("chop_final_v", before))
    lines.append(figure("chop_peak_v", peak(t, vref, enable, args.end)))

    # small step, with the ripple averaged over one clock period
    after = whole_period_mean(t, vref, data["p1"], args.end - STEP_TAIL, args.end, threshold)
    step = after - before
    if abs(step) < MIN_STEP:
        fail(f"step of {1e3 * step:.3g} mV is below 1 mV, too small to judge the overshoot")
    extreme = smoothed_extreme(t, vref, 1 / clock_frequency(edges), args.step_at, args.end, step > 0)
    return lines + [figure("chop_step_mv", 1e3 * step),
                    figure("chop_step_pct", 100 * max(0.0, (extreme - after) / step))]


def chop_ramp(args):
    folder = data_folder(args)
    vdd = supply_voltage()
    if vdd < 2.4 - 1e-9:
        fail(f"supply {vdd:g} V never reaches 2.4 V")
    data = read_table(folder, "chop_ramp.dat", ["time", "vref", "p1"])
    t = time_axis(data["time"])
    vref = data["vref"]
    first, last = args.window
    reference = args.ramp_time * 2.4 / vdd
    if reference >= first:
        fail(f"the ramp reaches 2.4 V at {reference:g} s, not before the window {first:g}:{last:g} s")

    edges = clock_edges(t, data["p1"], first, last, 0.5 * vdd)
    final = period_mean(t, vref, edges)
    lines = settle_lines("chop_wake_supply_us", band_exit(t, vref, t[0], reference, last, final, first))
    return lines + [
        figure("chop_final_supply_v", final),
        figure("chop_peak_supply_v", peak(t, vref, t[0], t[-1])),
        figure("chop_ripple_supply_mv", 1e3 * span(t, vref, first, last)),
        figure("chop_freq_supply_mhz", clock_frequency(edges) / 1e6),
    ]


def chop_residual_figures(args):
    folder = data_folder(args)
    vdd = supply_voltage()
    static = read_scalars(folder, "chop_static.dat")
    names = ("ab_one", "vref_one", "ab_two", "vref_two")
    missing = [name for name in names if name not in static]
    if missing:
        fail(f"chop_static.dat: no column {' '.join(missing)}")
    data = read_table(folder, "chop_residual.dat", ["time", "ab", "vref", "p1"])
    t = time_axis(data["time"])
    first, last = args.window
    threshold = 0.5 * vdd
    residual_in = chop_residual(t, data["ab"], data["p1"], first, last, threshold,
                                static["ab_one"], static["ab_two"])
    residual_vref = chop_residual(t, data["vref"], data["p1"], first, last, threshold,
                                  static["vref_one"], static["vref_two"])
    return [
        figure("chop_static_one_v", static["vref_one"]),
        figure("chop_static_two_v", static["vref_two"]),
        figure("chop_static_v", (static["vref_one"] + static["vref_two"]) / 2),
        figure("chop_clocked_v", whole_period_mean(t, data["vref"], data["p1"], first, last, threshold)),
        figure("chop_residual_in_uv", 1e6 * residual_in),
        figure("chop_residual_vref_mv", 1e3 * residual_vref),
    ]


# loop gain

def loop_margins(name, f, gain):
    """Low-frequency gain, phase margin, crossover and gain margin of one loop-gain curve; the
    gain margin is None where the phase does not fall through -180 deg after the crossover."""
    if len(f) < 10:
        fail(f"{name}: {len(f)} points, need 10")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        fail(f"{name}: frequency must be positive and strictly increasing")
    if gain[0].real <= 0:
        fail(f"{name}: loop gain has no positive real part at the first frequency: positive feedback")
    if np.any(gain == 0):
        fail(f"{name}: loop gain of zero")

    db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(f)

    # crossover
    if db[0] <= 0:
        fail(f"{name}: loop gain starts at {db[0]:g} dB, below 1")
    falls = np.flatnonzero((db[:-1] > 0) & (db[1:] <= 0))
    if not falls.size:
        fail(f"{name}: loop gain never falls through 1")
    i = falls[0]
    fraction = db[i] / (db[i] - db[i + 1])
    crossover = 10 ** (logf[i] + fraction * (logf[i + 1] - logf[i]))
    phase_c = phase[i] + fraction * (phase[i + 1] - phase[i])

    # gain margin, at the first fall through -180 deg after the crossover; none where the
    # phase is already below -180 deg there
    margin = None
    phases = np.concatenate(([phase_c], phase[i + 1:]))
    gains = np.concatenate(([0.0], db[i + 1:]))
    below = np.flatnonzero(phases <= -180)
    if phase_c > -180 and below.size:
        j = below[0]
        fraction = (phases[j - 1] + 180) / (phases[j - 1] - phases[j])
        margin = -(gains[j - 1] + fraction * (gains[j] - gains[j - 1]))
    return db[0], 180 + phase_c, crossover, margin


def loop(args):
    """Every trim code's loop gain: the lowest phase margin over the codes with its code and
    crossover, the lowest gain margin and low-frequency gain, the mid code's margin, and the
    output at each code's operating point."""
    folder = data_folder(args)
    op = read_table(folder, "loop_op.dat", ["code", "vref"])
    order = code_order("loop_op.dat", op["code"])
    vref = op["vref"][order]

    margins = []
    for code in range(CODES):
        name = f"loop_code{code}.dat"
        data = read_table(folder, name, ["frequency", "t_re", "t_im"])
        margins.append(loop_margins(name, data["frequency"], data["t_re"] + 1j * data["t_im"]))

    worst = min(range(CODES), key=lambda code: margins[code][1])
    lines = [
        figure("pm_deg", margins[worst][1]),
        figure("pm_code", worst),
        figure("ugf_khz", margins[worst][2] / 1e3),
        figure("ugf_highest_khz", max(m[2] for m in margins) / 1e3),
        figure("a0_db", min(m[0] for m in margins)),
        figure("pm_code16_deg", margins[16][1]),
        figure("ugf_code16_khz", margins[16][2] / 1e3),
        figure("vref_v", vref[16]),
        figure("vref_lowest_v", vref.min()),
        figure("vref_highest_v", vref.max()),
    ]
    found = [m[3] for m in margins if m[3] is not None]
    if len(found) < CODES:
        lines.append(f"note: no gain margin at {CODES - len(found)} of {CODES} codes")
    if found:
        lines.append(figure("gm_db", min(found)))
    return lines


# supply rejection

def rejection_curve(folder, code):
    name = f"psrr_code{code}.dat"
    data = read_table(folder, name, ["frequency", "rejection"])
    f, rejection = data["frequency"], data["rejection"]
    if len(f) < 10:
        fail(f"{name}: {len(f)} points, need 10")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        fail(f"{name}: frequency must be positive and strictly increasing")
    for end, wanted in zip((f[0], f[-1]), PSRR_SPAN):
        if abs(end / wanted - 1) > FREQ_TOL:
            fail(f"{name}: sweep ends at {end:g} Hz, not {wanted:g} Hz")
    spot = np.flatnonzero(np.abs(f / PSRR_SPOT - 1) <= FREQ_TOL)
    if spot.size != 1:
        fail(f"{name}: no point at {PSRR_SPOT:g} Hz")
    lowest = int(np.argmin(rejection))
    return rejection[0], rejection[spot[0]], rejection[lowest], f[lowest]


def psrr(args):
    folder = data_folder(args)
    curves = {code: rejection_curve(folder, code) for code in PSRR_CODES}
    lines = []
    for code, (dc, spot, lowest, at) in curves.items():
        lines += [
            figure(f"psrr_code{code}_db", dc),
            figure(f"psrr_10k_code{code}_db", spot),
            figure(f"psrr_min_code{code}_db", lowest),
            figure(f"psrr_min_code{code}_hz", at),
        ]

    # worst of the codes; the lowest point keeps its own frequency
    worst = min(curves.values(), key=lambda curve: curve[2])
    return lines + [
        figure("psrr_db", min(curve[0] for curve in curves.values())),
        figure("psrr_10k_db", min(curve[1] for curve in curves.values())),
        figure("psrr_min_db", worst[2]),
        figure("psrr_min_hz", worst[3]),
    ]


# noise

def solver(folder):
    # ngspice refuses .noise under KLU today, but a solver change must not pass unseen
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    used = set(re.findall(r"Using (\S+).* as Direct Linear Solver", text))
    if used != {"SPARSE"}:
        fail(f"{path}: .noise needs the sparse solver, the log names {' '.join(sorted(used)) or 'none'}")


def density_sweep(folder):
    name = "noise_density.dat"
    data = read_table(folder, name, ["frequency", "density"])
    f, density = data["frequency"], data["density"]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        fail(f"{name}: frequency must be positive and strictly increasing")
    for end, wanted in zip((f[0], f[-1]), NOISE_SPAN):
        if abs(end / wanted - 1) > FREQ_TOL:
            fail(f"{name}: sweep ends at {end:g} Hz, not {wanted:g} Hz")
    if np.any(density <= 0):
        fail(f"{name}: density not positive")
    return f"noise density in {name}: {len(f)} points from {f[0]:g} to {f[-1]:g} Hz"


def read_scalars(folder, filename):
    """The single row that wrdata writes from a plot of scalars, by vector name. nan is kept."""
    path = os.path.join(folder, filename)
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    if len(lines) != 2:
        fail(f"{path}: expected a header and one row, found {len(lines)} lines")
    header, fields = lines[0].lower().split(), lines[1].split()
    if len(fields) != len(header):
        fail(f"{path}: {len(fields)} fields for {len(header)} columns")
    values = {}
    for name, field in zip(header, fields):
        try:
            value = float(field)
        except ValueError:
            fail(f"{path}: not a number for {name}: {field}")
        # wrdata writes the plot's scale first, and again among all its vectors
        if name in values and not (value == values[name] or math.isnan(value) and math.isnan(values[name])):
            fail(f"{path}: column {name} twice, with {values[name]:g} and {value:g}")
        values[name] = value
    return values


def noise_sources(path, values):
    """Total output power, each device's part and each generator's part, by ngspice's names."""
    total = values.get(NOISE_TOTAL)
    if total is None:
        fail(f"{path}: no column {NOISE_TOTAL}")
    if not math.isfinite(total) or total <= 0:
        fail(f"{path}: {NOISE_TOTAL} is {total:g}")
    start = len(NOISE_TOTAL) + 1
    parts = {name[start:]: value for name, value in values.items()
             if name[:start] in (NOISE_TOTAL + ".", NOISE_TOTAL + "_") and len(name) > start}
    broken = sorted(name for name, value in parts.items() if not math.isfinite(value))
    if broken:
        fail(f"{path}: {len(broken)} contributions are not finite, the first {broken[0]}")

    # a generator is its device's name with a suffix such as .id or _thermal
    devices, generators = {}, {}
    for name, value in parts.items():
        cuts = [cut for cut in (name.rfind("."), name.rfind("_")) if cut > 0 and name[:cut] in parts]
        if cuts:
            generators[(name[:cuts[0]], name[cuts[0] + 1:])] = value
        else:
            devices[name] = value
    if not devices:
        fail(f"{path}: no device contributions")
    if abs(sum(devices.values()) - total) > SUM_TOL * total:
        fail(f"{path}: the devices add up to {sum(devices.values()):g}, the total is {total:g}")
    return total, devices, generators


def element_kind(name):
    """Kind and instance of an ngspice element, e.g. m.xdut.xopamp.xm1.msky130_fd_pr__pfet_g5v0d10v5."""
    parts = name.split(".")
    if len(parts) == 1:
        return "bench", name
    element, instance = parts[-1], ".".join(parts[1:-1])
    for kind in ("nfet", "pfet", "pnp"):
        if kind in element:
            return kind, instance
    # res_high_po is a head and a body resistor in the kit
    if parts[0] == "r" and element in ("rbody", "rhead"):
        return "poly", instance
    return "other", ".".join(parts[1:])


def core_devices(folder):
    """Q1, Q2 and R_B of the core by the nets they join, read from the run's cells.spice,
    since the extracted core numbers its devices anew"""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "sopar_core"]]
    if len(starts) != 1:
        fail(f"{path}: {len(starts)} subcircuits sopar_core")
    ports = set(lines[starts[0]].lower().split()[2:])
    pnps, resistors = {}, []
    for line in lines[starts[0] + 1:]:
        words = line.lower().split()
        if words[:1] == [".ends"]:
            break
        if len(words) < 5 or not words[0].startswith("x"):
            continue
        if "pnp" in words[4]:
            pnps[words[0]] = words[3]
        elif "res_high_po" in words[4]:
            resistors.append((words[0], words[1], words[2]))
    else:
        fail(f"{path}: sopar_core has no .ends")

    # R_B runs from NB to VSS through nets that are not ports
    rb, net, used = set(), "nb", set()
    while net != "vss":
        steps = [r for r in resistors if net in r[1:] and r[0] not in used]
        if len(steps) != 1:
            fail(f"{path}: {len(steps)} resistors leave net {net} on the way from NB to VSS")
        name, a, b = steps[0]
        used.add(name)
        rb.add(name)
        net = b if a == net else a
        if net in ports and net != "vss":
            fail(f"{path}: the resistor chain from NB reaches port {net}")
    groups = {"q1": {n for n, e in pnps.items() if e == "a"}, "q2": {n for n, e in pnps.items() if e == "e2"},
              "rb": rb}
    for group, count in (("q1", Q1_UNITS), ("q2", Q2_UNITS), ("rb", RB_UNITS)):
        if len(groups[group]) != count:
            fail(f"{path}: {len(groups[group])} devices of {group}, not {count}")
    return groups


def noise_group(instance, core):
    parts = instance.split(".")
    if tuple(parts[:2]) == CORE_PATH and len(parts) > 2:
        for group in ("q1", "q2", "rb"):
            if parts[2] in core[group]:
                return group
    if instance == "xdut.xpwl.xqk":
        return "qk"
    if instance.startswith("xdut.xstart.xqr"):
        return "replicas"
    return None


def noise_shares(folder, band, heading, core):
    filename = f"noise_{band}.dat"
    path = os.path.join(folder, filename)
    total, devices, generators = noise_sources(path, read_scalars(folder, filename))

    kinds = dict.fromkeys(NOISE_KINDS, 0.0)
    instances = {}
    for name, value in devices.items():
        kind, instance = element_kind(name)
        kinds[kind] += value
        instances[(instance, kind)] = instances.get((instance, kind), 0.0) + value
    for kind in NOISE_MADE:
        if kinds[kind] <= 0:
            fail(f"{path}: the {kind} devices give no noise")
    groups, found = dict.fromkeys(NOISE_GROUPS, 0.0), set()
    for (instance, kind), value in instances.items():
        group = noise_group(instance, core)
        if group:
            groups[group] += value
            found.add(group)
    missing = [group for group in NOISE_GROUPS if group not in found]
    if missing:
        fail(f"{path}: no noise from {' '.join(missing)}")

    lines = [f"largest shares of the output noise power, {heading} ({1e6 * math.sqrt(total):.4g} uV rms):"]
    ranked = sorted(instances.items(), key=lambda item: (-item[1], item[0]))
    for rank, ((instance, kind), value) in enumerate(ranked[:TOP], start=1):
        lines.append(f"{rank:4d}  {instance:<32} {kind:<6} {100 * value / total:9.4f} %")
    lines += [figure(f"{kind}_{band}_pct", 100 * kinds[kind] / total) for kind in NOISE_KINDS]
    lines += [figure(f"{group}_{band}_pct", 100 * groups[group] / total) for group in NOISE_GROUPS]

    # the kit puts the pnp's flicker noise in its base current, which R_B turns into a voltage
    flicker = sum(value for (name, generator), value in generators.items()
                  if generator == "1overf" and element_kind(name)[0] == "pnp")
    lines.append(figure(f"pnp_flicker_{band}_pct", 100 * flicker / total))

    negative = sorted((value, name, generator) for (name, generator), value in generators.items() if value < 0)
    lines.append(f"negative generators, {heading}: {len(negative) or 'none'}")
    for value, name, generator in negative[:TOP]:
        kind, instance = element_kind(name)
        lines.append(f"      {instance:<32} {kind:<6} {generator:<8} {100 * value / total:.3g} %")
    if len(negative) > TOP:
        lines.append(f"      and {len(negative) - TOP} more")
    lines.append(figure(f"most_negative_{band}_pct", 100 * negative[0][0] / total if negative else 0.0))
    return lines


def noise(args):
    folder = data_folder(args)
    solver(folder)
    lines = [density_sweep(folder)]
    core = core_devices(folder)
    for band, heading in NOISE_BANDS:
        lines += noise_shares(folder, band, heading, core)
    return lines


# command line

def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"not positive: {text}")
    return value


def window(text):
    try:
        start, stop = (number(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected START:STOP in seconds, got {text}")
    if stop <= start:
        raise argparse.ArgumentTypeError(f"empty window {text}")
    return start, stop


def dip_list(text):
    dips = []
    for item in text.split(","):
        try:
            depth, hold, edge = (number(part) for part in item.split(":"))
        except ValueError:
            raise argparse.ArgumentTypeError(f"expected DEPTH:HOLD:EDGE in volts and seconds, got {item!r}")
        if depth < 0 or hold <= 0 or edge <= 0:
            raise argparse.ArgumentTypeError(f"negative depth or a hold or edge not positive in {item}")
        dips.append((depth, hold, edge))
    return dips


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="data folder when SIGNOFF_DIR is not set")
    top = argparse.ArgumentParser(prog="measure.py")
    commands = top.add_subparsers(dest="command", required=True)

    commands.add_parser("drift", parents=[common]).set_defaults(run=drift)
    commands.add_parser("code", parents=[common]).set_defaults(run=code)
    commands.add_parser("noise", parents=[common]).set_defaults(run=noise)
    commands.add_parser("psrr", parents=[common]).set_defaults(run=psrr)

    command = commands.add_parser("wake", parents=[common])
    command.add_argument("--en-rise", type=number, required=True)
    command.add_argument("--off-window", type=window, required=True)
    command.add_argument("--on-window", type=window, required=True)
    command.add_argument("--first-end", type=number)
    command.add_argument("--second-en-rise", type=number)
    command.add_argument("--second-end", type=number)
    command.set_defaults(run=wake)

    command = commands.add_parser("ramp", parents=[common])
    command.add_argument("--ramp-time", type=positive, required=True)
    command.set_defaults(run=ramp)

    command = commands.add_parser("dip", parents=[common])
    command.add_argument("--first", type=positive, required=True)
    command.add_argument("--gap", type=positive, required=True)
    command.add_argument("--fall", type=positive, required=True)
    command.add_argument("--dips", type=dip_list, required=True)
    command.add_argument("--spike-window", type=positive, required=True)
    command.set_defaults(run=dip)

    command = commands.add_parser("chop", parents=[common])
    command.add_argument("--en-rise", type=number, required=True)
    command.add_argument("--window", type=window, required=True)
    command.add_argument("--step-at", type=number, required=True)
    command.add_argument("--end", type=number, required=True)
    command.set_defaults(run=chop)

    command = commands.add_parser("chop-ramp", parents=[common])
    command.add_argument("--ramp-time", type=positive, required=True)
    command.add_argument("--window", type=window, required=True)
    command.set_defaults(run=chop_ramp)

    command = commands.add_parser("chop-residual", parents=[common])
    command.add_argument("--window", type=window, required=True)
    command.set_defaults(run=chop_residual_figures)

    commands.add_parser("loop", parents=[common]).set_defaults(run=loop)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        lines = args.run(args)
    except Failure as error:
        print(f"error: {args.command}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
