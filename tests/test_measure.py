import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
spec = importlib.util.spec_from_file_location("sopar_measure", MEASURE)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)
LN1000 = math.log(1000)


def write(folder, name, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def edit(path, change):
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def spoil(folder, name, change):
    """Delete the file when change is None, else rewrite its lines with change."""
    if change is None:
        (folder / name).unlink()
    else:
        edit(folder / name, change)


def run(folder, *args, vdd=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(MEASURE), *args], env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("note:"):
            continue
        assert re.fullmatch(r"[a-z0-9_]+ = \S+", line), line
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def fails(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "error" in result.stderr
    assert result.stdout == ""


# drift

def drift_files(folder, slope=20e-6, big_step="low", vdd=3.0):
    """the drift deck's tables for a run at vdd: the codes at 3.0 V, then the codes and the
    temperature sweep at vdd"""
    codes = np.random.default_rng(1).permutation(32)
    write(folder, "trim_ref.dat", ["code", "vref", "at_vdd"], [(c, 1.1 + 0.0065 * c, 3.0) for c in codes])
    bump = {"low": lambda c: 0.008 * (c >= 1), "high": lambda c: 0.008 * (c == 31)}[big_step]
    write(folder, "trim_vdd.dat", ["code", "vref", "vr2a", "at_vdd"],
          [(c, 1.15 + 0.004 * c + bump(c), 0.55 + 0.001 * c, vdd) for c in codes])
    temps = np.union1d(np.arange(-40, 86, 5), [27])
    write(folder, "temp.dat", ["temp-sweep", "v(vref)", "vr2a", "at_vdd"],
          [(t, 1.2 * (1 + slope * (t - 27)), 0.55, vdd) for t in temps])
    (folder / "kept.dat").write_text("code\n15\n")


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_drift_linear(tmp_path, slope):
    drift_files(tmp_path, slope)
    values = figures(run(tmp_path, "drift", vdd=3.0))
    assert values["code"] == 15
    assert values["drift_ppm"] == pytest.approx(20, rel=1e-4)
    assert values["vref_v"] == pytest.approx(1.218, abs=1e-5)
    assert values["v_r2a_mv"] == pytest.approx(565, rel=1e-4)


@pytest.mark.parametrize("big_step, vref_kept", [("low", 1.218), ("high", 1.21)])
def test_drift_step_either_end(tmp_path, big_step, vref_kept):
    drift_files(tmp_path, big_step=big_step)
    values = figures(run(tmp_path, "drift", vdd=3.0))
    assert values["step_pct"] == pytest.approx(100 * 0.012 / vref_kept, rel=1e-4)


def test_drift_range_ends_known_answer(tmp_path):
    drift_files(tmp_path)
    values = figures(run(tmp_path, "drift", vdd=3.0))
    assert values["trim_low_pct"] == pytest.approx(100 * (1.15 / 1.2 - 1), rel=1e-6)
    assert values["trim_high_pct"] == pytest.approx(100 * (1.282 / 1.2 - 1), rel=1e-6)
    assert values["trim_room_pct"] == pytest.approx(100 * 0.05 / 1.2, rel=1e-6)


def trim_ends(folder, low, high):
    """trim_vdd.dat in a shuffled code order, straight from low at code 0 to high at code 31"""
    codes = np.random.default_rng(2).permutation(32)
    write(folder, "trim_vdd.dat", ["code", "vref", "vr2a", "at_vdd"],
          [(c, low + (high - low) * c / 31, 0.55, 3.0) for c in codes])


@pytest.mark.parametrize("low, high, room", [(1.152, 1.254, 4.0), (1.146, 1.251, 4.25), (1.21, 1.3, -0.8333333)])
def test_drift_room_is_the_nearer_end(tmp_path, low, high, room):
    drift_files(tmp_path)
    trim_ends(tmp_path, low, high)
    values = figures(run(tmp_path, "drift", vdd=3.0))
    assert values["trim_low_pct"] == pytest.approx(100 * (low / 1.2 - 1), rel=1e-6)
    assert values["trim_high_pct"] == pytest.approx(100 * (high / 1.2 - 1), rel=1e-6)
    assert values["trim_room_pct"] == pytest.approx(room, rel=1e-6)


def test_drift_tie_takes_lower_code(tmp_path):
    drift_files(tmp_path)
    write(tmp_path, "trim_ref.dat", ["code", "vref", "at_vdd"],
          [(c, {10: 1.199, 11: 1.201}.get(c, 1.0 + 0.001 * c), 3.0) for c in range(32)])
    (tmp_path / "kept.dat").write_text("code\n10\n")
    assert figures(run(tmp_path, "drift", vdd=3.0))["code"] == 10


def test_drift_dir_option(tmp_path):
    drift_files(tmp_path)
    assert figures(run(None, "drift", "--dir", str(tmp_path), vdd=3.0))["code"] == 15
    fails(run(None, "drift", vdd=3.0))


def test_drift_at_another_supply(tmp_path):
    drift_files(tmp_path, vdd=2.4)
    assert figures(run(tmp_path, "drift", vdd=2.4))["drift_ppm"] == pytest.approx(20, rel=1e-4)


@pytest.mark.parametrize("name, at, run_vdd", [
    ("trim_vdd.dat", 3.0, 2.4),  # the codes left at 3.0 V for a 2.4 V run
    ("temp.dat", 3.0, 3.6),
    ("trim_ref.dat", 2.4, 2.4),  # the code chosen at the run's supply instead of 3.0 V
])
def test_drift_table_at_the_wrong_supply(tmp_path, name, at, run_vdd):
    drift_files(tmp_path, vdd=run_vdd)
    spoil(tmp_path, name, lambda lines: [lines[0]] + [" ".join(line.split()[:-1] + [str(at)]) for line in lines[1:]])
    result = run(tmp_path, "drift", vdd=run_vdd)
    fails(result)
    assert f"{name}: swept at" in result.stderr


def test_drift_needs_the_run_supply(tmp_path):
    drift_files(tmp_path)
    fails(run(tmp_path, "drift"))


def drop_temp(value):
    return lambda lines: [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) != value]


def drop_code(code):
    return lambda lines: [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) != code]


def garble_code(code):
    def change(lines):
        rows = [lines[0]]
        for line in lines[1:]:
            fields = line.split()
            if float(fields[0]) == code:
                fields[1] += "x"
            rows.append(" ".join(fields))
        return rows
    return change


def set_field(row, column, text):
    def change(lines):
        fields = lines[row].split()
        fields[column] = text
        return lines[:row] + [" ".join(fields)] + lines[row + 1:]
    return change


DRIFT_FAULTS = {
    "missing file": ("temp.dat", None),
    "missing column": ("trim_vdd.dat", lambda lines: [lines[0].replace("vr2a", "vr2b")] + lines[1:]),
    "garbled number": ("temp.dat", set_field(3, 1, "1.2x")),
    "nan": ("temp.dat", set_field(3, 1, "nan")),
    "short row": ("trim_vdd.dat", lambda lines: lines[:5] + [" ".join(lines[5].split()[:2])] + lines[6:]),
    "too few rows": ("trim_ref.dat", lambda lines: lines[:-1]),
    "repeated code": ("trim_ref.dat", lambda lines: lines[:2] + [lines[1]] + lines[3:]),
    "wrong kept code": ("kept.dat", lambda lines: ["code", "16"]),
    "no 85 C": ("temp.dat", drop_temp(85)),
    "no 27 C": ("temp.dat", drop_temp(27)),
    "gap": ("temp.dat", drop_temp(50)),
    "no drop across R2a": ("temp.dat", set_field(4, 2, "0")),
    "trim no drop across R2a": ("trim_vdd.dat", set_field(7, 2, "0")),
    "no code 31 at the supply": ("trim_vdd.dat", drop_code(31)),
    "garbled code 0 at the supply": ("trim_vdd.dat", garble_code(0)),
}


# wake

def rise(t, edge, vdd=3.0):
    return vdd * np.clip((t - edge) / 20e-9 + 0.5, 0, 1)


def wake_file(folder, vref, t=None):
    if t is None:
        t = np.concatenate((np.arange(0, 20e-6, 5e-9), np.linspace(20e-6, 25e-6, 51)))
    ivdd = np.where(t < 5e-6, 50e-9, 10e-6 + np.maximum(t - 15e-6, 0))
    write(folder, "wake.dat", ["time", "vref", "ivdd", "en"], zip(t, vref(t), ivdd, rise(t, 5e-6)))


WAKE = ["wake", "--en-rise", "5e-6", "--off-window", "1e-6:4e-6", "--on-window", "15e-6:25e-6"]


def first_order(tau, start=5e-6):
    return lambda t: np.where(t < start, 0, 1.2 * (1 - np.exp(-(t - start) / tau)))


def test_wake_first_order(tmp_path):
    wake_file(tmp_path, first_order(1e-6))
    values = figures(run(tmp_path, *WAKE, vdd=3.0))
    assert values["settle_us"] == pytest.approx(LN1000, rel=0.01)
    assert values["iq_ua"] == pytest.approx(15, rel=1e-3)
    assert values["ioff_na"] == pytest.approx(50, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_wake_last_exit_either_side(tmp_path, sign):
    wake_file(tmp_path, lambda t: np.where(t < 5e-6, 0, 1.2 + sign * 0.01 * np.clip(1 - (t - 5e-6) / 5e-6, 0, 1)))
    assert figures(run(tmp_path, *WAKE, vdd=3.0))["settle_us"] == pytest.approx(4.4, rel=1e-3)


def test_wake_not_settled(tmp_path):
    wake_file(tmp_path, first_order(10e-6))
    result = run(tmp_path, *WAKE, vdd=3.0)
    assert "note: not settled" in result.stdout.splitlines()
    assert figures(result)["settle_us"] == pytest.approx(20, rel=1e-3)


def test_wake_second_enable(tmp_path):
    t = np.arange(0, 40e-6, 5e-9)
    v25 = 1.2 * math.exp(-3e-6 / 0.3e-6)
    vref = np.select([t < 2e-6, t < 22e-6, t < 25e-6],
                     [0, 1.2 * (1 - np.exp(-(t - 2e-6) / 1e-6)), 1.2 * np.exp(-(t - 22e-6) / 0.3e-6)],
                     1.2 - (1.2 - v25) * np.exp(-(t - 25e-6) / 0.5e-6))
    en = rise(t, 2e-6) - rise(t, 22e-6) + rise(t, 25e-6)
    write(tmp_path, "wake.dat", ["time", "vref", "ivdd", "en"], zip(t, vref, np.full_like(t, 1e-6), en))
    values = figures(run(tmp_path, "wake", "--en-rise", "2e-6", "--first-end", "21.9e-6",
                         "--off-window", "23e-6:24e-6", "--on-window", "15e-6:20e-6",
                         "--second-en-rise", "25e-6", "--second-end", "39.9e-6", vdd=3.0))
    assert values["settle_us"] == pytest.approx(LN1000, rel=0.01)
    assert values["settle2_us"] == pytest.approx(0.5 * math.log((1.2 - v25) / 1.2e-3), rel=0.01)


def test_wake_peak_first_order(tmp_path):
    wake_file(tmp_path, first_order(1e-6))
    values = figures(run(tmp_path, *WAKE, vdd=3.0))
    assert values["peak_v"] == pytest.approx(1.2 * (1 - math.exp(-20)), abs=1e-6)


def overshoot(start, height):
    """Settles to 1.2 V from above: 1.2 + height at start + 1 us, then a 0.5 us decay."""
    return lambda t: np.select([t < start, t < start + 1e-6],
                               [0, 1.2 + height * (t - start) / 1e-6],
                               1.2 + height * np.exp(-(t - start - 1e-6) / 0.5e-6))


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_wake_peak_either_enable(tmp_path, first, second):
    t = np.arange(0, 40e-6, 5e-9)
    a, b = overshoot(2e-6, first)(t), overshoot(25e-6, second)(t)
    vref = np.where(t < 22e-6, a, np.where(t < 25e-6, 0, b))
    en = rise(t, 2e-6) - rise(t, 22e-6) + rise(t, 25e-6)
    write(tmp_path, "wake.dat", ["time", "vref", "ivdd", "en"], zip(t, vref, np.full_like(t, 1e-6), en))
    values = figures(run(tmp_path, "wake", "--en-rise", "2e-6", "--first-end", "21.9e-6",
                         "--off-window", "23e-6:24e-6", "--on-window", "15e-6:20e-6",
                         "--second-en-rise", "25e-6", "--second-end", "39.9e-6", vdd=3.0))
    assert values["peak_v"] == pytest.approx(1.2 + max(first, second), abs=1e-3)


def test_wake_peak_ignores_power_down(tmp_path):
    wake_file(tmp_path, lambda t: np.where(t < 4.9e-6, 2.0, first_order(1e-6)(t)))
    assert figures(run(tmp_path, *WAKE, vdd=3.0))["peak_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("vref, args, vdd", [
    (lambda t: np.where(t > 10e-6, np.nan, first_order(1e-6)(t)), WAKE, 3.0),
    (first_order(1e-6), WAKE, None),
    (first_order(1e-6), WAKE, "3.0V"),
    (lambda t: np.full_like(t, 1.2), WAKE, 3.0),
    (first_order(1e-6), ["wake", "--en-rise", "12e-6"] + WAKE[3:], 3.0),
    (first_order(1e-6), WAKE[:-1] + ["24.95e-6:24.99e-6"], 3.0),
    (first_order(1e-6), WAKE + ["--second-en-rise", "20e-6"], 3.0),
])
def test_wake_faults(tmp_path, vref, args, vdd):
    wake_file(tmp_path, vref)
    fails(run(tmp_path, *args, vdd=vdd))


# ramp

def ramp_file(folder, tau):
    t = np.arange(0, 40e-6, 10e-9)
    write(folder, "ramp.dat", ["time", "v(vref)"], zip(t, 1.2 * (1 - np.exp(-t / tau))))


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_ramp_first_order(tmp_path, vdd):
    ramp_file(tmp_path, 2e-6)
    values = figures(run(tmp_path, "ramp", "--ramp-time", "10e-6", vdd=vdd))
    assert values["settle_us"] == pytest.approx(2 * LN1000 - 10 * 2.4 / vdd, rel=0.01)


def test_ramp_peak(tmp_path):
    t = np.arange(0, 40e-6, 10e-9)
    write(tmp_path, "ramp.dat", ["time", "v(vref)"], zip(t, overshoot(3e-6, 0.25)(t)))
    values = figures(run(tmp_path, "ramp", "--ramp-time", "10e-6", vdd=3.0))
    assert values["peak_v"] == pytest.approx(1.45, abs=1e-3)


def test_ramp_settled_before_crossing(tmp_path):
    ramp_file(tmp_path, 0.5e-6)
    assert figures(run(tmp_path, "ramp", "--ramp-time", "10e-6", vdd=3.0))["settle_us"] == 0


def test_ramp_not_settled(tmp_path):
    ramp_file(tmp_path, 20e-6)
    result = run(tmp_path, "ramp", "--ramp-time", "10e-6", vdd=3.0)
    assert "note: not settled" in result.stdout.splitlines()
    assert figures(result)["settle_us"] == pytest.approx(32, rel=1e-3)


@pytest.mark.parametrize("vdd, args", [(2.0, ["--ramp-time", "10e-6"]), (None, ["--ramp-time", "10e-6"]),
                                       (3.0, ["--ramp-time", "-1"]), (3.0, [])])
def test_ramp_faults(tmp_path, vdd, args):
    ramp_file(tmp_path, 2e-6)
    fails(run(tmp_path, "ramp", *args, vdd=vdd))


# supply dips

DIP_FIRST, DIP_GAP, DIP_FALL, DIP_WINDOW = 5e-6, 20e-6, 1e-6, 1e-6
DIP_SHAPES = [(0.0, 3e-6, 1e-6), (0.8, 30e-6, 0.1e-6), (1.4, 3e-6, 1e-6)]


def dip_args(shapes=DIP_SHAPES, gap=DIP_GAP):
    dips = ",".join(f"{depth:g}:{hold:g}:{edge:g}" for depth, hold, edge in shapes)
    return ["dip", "--first", f"{DIP_FIRST:g}", "--gap", f"{gap:g}", "--fall", f"{DIP_FALL:g}",
            "--dips", dips, "--spike-window", f"{DIP_WINDOW:g}"]


def dip_instants(shapes=DIP_SHAPES):
    """Fall start, fall end, return start and return end of each dip."""
    instants, start = [], DIP_FIRST
    for depth, hold, edge in shapes:
        instants.append((start, start + DIP_FALL, start + DIP_FALL + hold, start + DIP_FALL + hold + edge))
        start = instants[-1][3] + DIP_GAP
    return instants


def dip_supply(shapes=DIP_SHAPES, vdd=3.0):
    times, values = [0.0], [vdd]
    for (depth, _, _), instants in zip(shapes, dip_instants(shapes)):
        times += instants
        values += [vdd, depth, depth, vdd]
    return times, values


def dip_file(folder, taus=(1e-6, 0.5e-6, 2e-6), extra=None, shapes=DIP_SHAPES, supply=None):
    """VREF drops to 0 at each fall end and recovers from the return end with its own tau;
    a tau of None leaves it at 1.2 V through that dip."""
    end = dip_instants(shapes)[-1][3] + DIP_GAP
    times, values = supply or dip_supply(shapes)
    t = np.unique(np.round(np.concatenate((np.arange(0, end + 5e-9, 10e-9), times)), 15))
    vref = np.full_like(t, 1.2)
    for (_, low, _, up), tau in zip(dip_instants(shapes), taus):
        after = t >= low
        vref[after] = 1.2 if tau is None else np.where(t[after] < up, 0, 1.2 * (1 - np.exp(-(t[after] - up) / tau)))
    if extra is not None:
        vref = vref + extra(t)
    write(folder, "dip.dat", ["time", "vref", "supply"], zip(t, vref, np.interp(t, times, values)))


def bump(at, height, width=0.2e-6):
    return lambda t: height * np.clip(1 - np.abs(t - at) / width, 0, None)


def test_dip_first_order(tmp_path):
    dip_file(tmp_path)
    values = figures(run(tmp_path, *dip_args(), vdd=3.0))
    for k, tau in enumerate((1e-6, 0.5e-6, 2e-6), start=1):
        assert values[f"settle_{k}_us"] == pytest.approx(1e6 * tau * LN1000, rel=0.01)
    assert values["dip_settle_us"] == pytest.approx(2 * LN1000, rel=0.01)
    assert values["dip_settle_worst"] == 3
    assert values["dip_final_v"] == pytest.approx(1.2 * (1 - math.exp(-9.75)), rel=1e-5)


@pytest.mark.parametrize("taus, worst", [((2e-6, 1e-6, 0.5e-6), 1), ((0.5e-6, 2e-6, 1e-6), 2)])
def test_dip_worst_either_order(tmp_path, taus, worst):
    dip_file(tmp_path, taus)
    values = figures(run(tmp_path, *dip_args(), vdd=3.0))
    assert values["dip_settle_us"] == pytest.approx(2 * LN1000, rel=0.01)
    assert values["dip_settle_worst"] == worst


def test_dip_not_settled(tmp_path):
    dip_file(tmp_path, (1e-6, 5e-6, 1e-6))
    result = run(tmp_path, *dip_args(), vdd=3.0)
    assert "note: dip 2 not settled" in result.stdout.splitlines()
    values = figures(result)
    assert values["settle_2_us"] == pytest.approx(20, rel=1e-6)
    assert values["dip_settle_worst"] == 2


def test_dip_undisturbed(tmp_path):
    dip_file(tmp_path, (1e-6, None, 1e-6))
    result = run(tmp_path, *dip_args(), vdd=3.0)
    assert "note: dip 2 never left the 0.1% band" in result.stdout.splitlines()
    values = figures(result)
    assert values["settle_2_us"] == 0
    assert values["settle_3_us"] == pytest.approx(LN1000, rel=0.01)


FAST = (0.05e-6, 0.05e-6, 0.05e-6)


@pytest.mark.parametrize("spike_dip, bump_dip", [(1, 2), (2, 1)])
@pytest.mark.parametrize("spike, height", [(0.3, 0.05), (0.05, 0.3)])
def test_dip_spike_apart_from_peak(tmp_path, spike_dip, bump_dip, spike, height):
    instants = dip_instants()
    inside = bump(instants[spike_dip - 1][3] + 0.5e-6, spike)
    outside = bump(instants[bump_dip - 1][3] + DIP_WINDOW + 5e-6, height)
    dip_file(tmp_path, FAST, extra=lambda t: inside(t) + outside(t))
    values = figures(run(tmp_path, *dip_args(), vdd=3.0))
    assert values["dip_spike_v"] == pytest.approx(1.2 + spike, abs=1e-3)
    assert values["dip_spike_worst"] == spike_dip
    assert values["dip_peak_v"] == pytest.approx(1.2 + height, abs=1e-3)
    assert values["dip_peak_worst"] == bump_dip


@pytest.mark.parametrize("offset, in_window", [(0.3e-6, False), (-0.3e-6, True)])
def test_dip_window_end(tmp_path, offset, in_window):
    up = dip_instants()[1][3]
    dip_file(tmp_path, FAST, extra=bump(up + DIP_WINDOW + offset, 0.2))
    values = figures(run(tmp_path, *dip_args(), vdd=3.0))
    assert values["dip_spike_v" if in_window else "dip_peak_v"] == pytest.approx(1.4, abs=1e-3)
    assert values["dip_peak_v" if in_window else "dip_spike_v"] == pytest.approx(1.2, abs=1e-3)


def test_dip_window_starts_at_return(tmp_path):
    # the hold before the return edge belongs to the peak
    back = dip_instants()[2][2]
    dip_file(tmp_path, FAST, extra=bump(back - 0.3e-6, 1.3))
    values = figures(run(tmp_path, *dip_args(), vdd=3.0))
    assert values["dip_peak_v"] == pytest.approx(1.3, abs=1e-3)
    assert values["dip_peak_worst"] == 3


def test_dip_low_final(tmp_path):
    dip_file(tmp_path, FAST, extra=lambda t: np.where(t > dip_instants()[1][3], -0.9, 0))
    values = figures(run(tmp_path, *dip_args(), vdd=3.0))
    assert values["dip_final_v"] == pytest.approx(0.3, abs=1e-6)
    assert values["dip_final_worst"] == 2


def shifted(index, change):
    times, values = dip_supply()
    times, values = list(times), list(values)
    if change == "time":
        times[index] += 0.1e-6
    else:
        values[index] += change
    return times, values


@pytest.mark.parametrize("supply, args, vdd", [
    (shifted(6, 0.1), dip_args(), 3.0),
    (shifted(8, "time"), dip_args(), 3.0),
    (shifted(4, "time"), dip_args(), 3.0),
    (None, dip_args(gap=21e-6), 3.0),
    (None, dip_args([(0.0, 3e-6, 1e-6), (0.8, 30e-6, 1e-6), (1.4, 3e-6, 1e-6)]), 3.0),
    (None, dip_args(), 3.3),
    (None, dip_args(), None),
])
def test_dip_supply_disagrees(tmp_path, supply, args, vdd):
    dip_file(tmp_path, supply=supply)
    fails(run(tmp_path, *args, vdd=vdd))


def test_dip_extra_breakpoint(tmp_path):
    times, values = dip_supply()
    times, values = times[:5] + [15e-6, 15.5e-6, 16e-6] + times[5:], values[:5] + [3.0, 2.5, 3.0] + values[5:]
    dip_file(tmp_path, supply=(times, values))
    fails(run(tmp_path, *dip_args(), vdd=3.0))


DIP_FAULTS = {
    "missing file": None,
    "missing column": lambda lines: [lines[0].replace("supply", "vdd")] + lines[1:],
    "garbled line": set_field(500, 1, "1.2x"),
    "nan": set_field(500, 1, "nan"),
    "short row": lambda lines: lines[:500] + [" ".join(lines[500].split()[:2])] + lines[501:],
    "record too short": lambda lines: lines[:-100],
    "header only": lambda lines: lines[:1],
}


@pytest.mark.parametrize("fault", DIP_FAULTS)
def test_dip_input_faults(tmp_path, fault):
    dip_file(tmp_path)
    spoil(tmp_path, "dip.dat", DIP_FAULTS[fault])
    fails(run(tmp_path, *dip_args(), vdd=3.0))


@pytest.mark.parametrize("dips", ["0:3e-6", "0:3e-6:1e-6:1e-6", "x:3e-6:1e-6", "0:3e-6:-1e-6", "0:0:1e-6",
                                  "-0.5:3e-6:1e-6", "0:3e-6:1e-6,", "0:nan:1e-6", ""])
def test_dip_bad_schedule(tmp_path, dips):
    dip_file(tmp_path)
    args = dip_args()
    args[args.index("--dips") + 1] = dips
    fails(run(tmp_path, *args, vdd=3.0))


@pytest.mark.parametrize("option, value", [("--spike-window", "20e-6"), ("--spike-window", "0"), ("--gap", "-20e-6")])
def test_dip_bad_options(tmp_path, option, value):
    dip_file(tmp_path)
    args = dip_args()
    args[args.index(option) + 1] = value
    fails(run(tmp_path, *args, vdd=3.0))


# chopped mode

CHOP_EN, CHOP_CLOCK = 5e-6, 5.137e-6
CHOP_PERIOD, CHOP_DUTY, CHOP_EDGE = 0.5e-6, 0.3, 20e-9
CHOP_TAU, CHOP_STEP_AT = 2e-6, 40e-6


def chop_time(end, seed=3):
    # steps of 1 to 5 ns, so every clock edge has samples on its slope
    steps = np.random.default_rng(seed).uniform(1e-9, 5e-9, int(end / 2.5e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= end]


def clock(t, start, vdd=3.0, period=CHOP_PERIOD):
    """Rises through vdd/2 at start + 10 ns + k * period, high for 30 % of the period."""
    phase = np.mod(t - start, period)
    level = np.minimum(np.clip(phase / CHOP_EDGE, 0, 1), np.clip(1 - (phase - CHOP_DUTY * period) / CHOP_EDGE, 0, 1))
    return np.where(t < start, 0, vdd * level)


def triangle(t, peak_to_peak, trough):
    """Zero-mean triangle at the clock period with a trough at each trough + k * period."""
    phase = np.mod(t - trough, CHOP_PERIOD) / CHOP_PERIOD
    return peak_to_peak / 2 * (1 - 4 * np.abs(phase - 0.5))


def second_order(t):
    # unit step with exactly 10 % overshoot, ringing at 200 kHz
    wd = 2 * np.pi * 200e3
    sigma = wd * math.log(10) / math.pi
    return np.where(t < 0, 0, 1 - np.exp(-sigma * t) * (np.cos(wd * t) + sigma / wd * np.sin(wd * t)))


def first_order_step(t):
    return np.where(t < 0, 0, 1 - np.exp(-t / 1e-6))


def ripple_wake(tau, peak_to_peak, lift=0.0):
    """Trough and last exit from the band of an exponential wake with a triangle ripple, from its start,
    for a final value lift above 1.2 V.

    The envelope 1.2 exp(-t/tau) leaves room for the ripple's trough until it falls to
    1.2 mV - lift - peak_to_peak / 2. A trough is put a quarter period before that instant, so the
    last exit follows it once the ripple's rise has made up the envelope's lead."""
    room = 1.2e-3 - lift - peak_to_peak / 2
    trough = tau * math.log(1.2 / room) - CHOP_PERIOD / 4
    slope = room / tau
    return trough, trough + slope * CHOP_PERIOD / 4 / (2 * peak_to_peak / CHOP_PERIOD + slope)


def chop_file(folder, step=3e-3, response=second_order, ripple=0.2e-3, tau=CHOP_TAU, extra=None, trough=None):
    t = chop_time(72e-6)
    p1 = clock(t, CHOP_CLOCK)
    if trough is None:
        trough = CHOP_EN + ripple_wake(tau, ripple)[0]
    running = t >= CHOP_EN
    vref = np.where(running, 1.2 * (1 - np.exp(-(t - CHOP_EN) / tau)) + triangle(t, ripple, trough), 0)
    vref = vref + step * response(t - CHOP_STEP_AT)
    if extra is not None:
        vref = vref + extra(t)
    ivdd = np.where(running, 36e-6 + 10e-6 * p1 / 3.0, 50e-9)
    write(folder, "chop.dat", ["time", "vref", "ivdd", "en", "p1"], zip(t, vref, ivdd, rise(t, CHOP_EN), p1))


# the window holds 19.6 periods, so only a whole-period mean gives the current exactly
CHOP = ["chop", "--en-rise", "5e-6", "--window", "30e-6:39.8e-6", "--step-at", "40e-6", "--end", "70e-6"]


def chop_option(option, value):
    args = list(CHOP)
    args[args.index(option) + 1] = value
    return args


def test_chop_clock_and_current(tmp_path):
    chop_file(tmp_path)
    values = figures(run(tmp_path, *CHOP, vdd=3.0))
    assert values["chop_freq_mhz"] == pytest.approx(2.0, rel=1e-3)
    assert values["chop_current_ua"] == pytest.approx(36 + 10 * CHOP_DUTY, rel=1e-4)
    # the window's mean of the settled output, ripple and wake tail included
    assert values["chop_final_v"] == pytest.approx(1.2, abs=2e-5)


def test_chop_ripple(tmp_path):
    chop_file(tmp_path, ripple=0.5e-3)
    values = figures(run(tmp_path, *CHOP, vdd=3.0))
    # the wake's tail adds about 5 uV in the window
    assert values["chop_ripple_mv"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("ripple, exit_us", [(1.2e-3, 15.084), (0.6e-3, 14.286), (0.2e-3, 13.915)])
def test_chop_wake_with_ripple(tmp_path, ripple, exit_us):
    # without the ripple the exit would come at 2 us * ln 1000 = 13.8 us
    chop_file(tmp_path, ripple=ripple)
    result = run(tmp_path, *CHOP, vdd=3.0)
    assert "note: not settled" not in result.stdout
    assert 1e6 * ripple_wake(CHOP_TAU, ripple)[1] == pytest.approx(exit_us, abs=1e-3)
    assert figures(result)["chop_wake_us"] == pytest.approx(exit_us, abs=0.01)


def test_chop_wake_final_over_the_window(tmp_path):
    # 0.8 mV over 17 of the window's 19 whole periods lifts the final value by 0.716 mV, which the
    # last 1 us alone would not show
    lift = 0.8e-3 * 17 / 19
    trough, exit = ripple_wake(CHOP_TAU, 0.2e-3, lift)
    chop_file(tmp_path, extra=lambda t: np.where((t >= 30e-6) & (t < 38.647e-6), 0.8e-3, 0), trough=CHOP_EN + trough)
    assert 1e6 * exit == pytest.approx(15.992, abs=1e-3)
    assert figures(run(tmp_path, *CHOP, vdd=3.0))["chop_wake_us"] == pytest.approx(15.992, abs=0.01)


def test_chop_wake_not_settled(tmp_path):
    chop_file(tmp_path, tau=10e-6)
    result = run(tmp_path, *CHOP, vdd=3.0)
    assert "note: not settled" in result.stdout.splitlines()
    assert figures(result)["chop_wake_us"] == pytest.approx(39.8 - 5, rel=1e-3)


@pytest.mark.parametrize("step", [3e-3, -3e-3])
def test_chop_step_overshoot(tmp_path, step):
    chop_file(tmp_path, step=step)
    values = figures(run(tmp_path, *CHOP, vdd=3.0))
    assert values["chop_step_mv"] == pytest.approx(1e3 * step, abs=0.01)
    # the one-period average lowers the 10 % peak of the 200 kHz ringing to 9.75 %
    assert values["chop_step_pct"] == pytest.approx(9.75, abs=0.05)


@pytest.mark.parametrize("step", [3e-3, -3e-3])
def test_chop_ripple_makes_no_overshoot(tmp_path, step):
    # unsmoothed, the ripple's 0.1 mV peak would read as 3.3 %
    chop_file(tmp_path, step=step, response=first_order_step)
    values = figures(run(tmp_path, *CHOP, vdd=3.0))
    assert values["chop_step_pct"] < 0.1


@pytest.mark.parametrize("height, highest", [(6e-3, 1.206), (2e-3, 1.2034)])
def test_chop_peak_either_event(tmp_path, height, highest):
    chop_file(tmp_path, extra=bump(25e-6, height))
    assert figures(run(tmp_path, *CHOP, vdd=3.0))["chop_peak_v"] == pytest.approx(highest, abs=3e-4)


def test_chop_peak_ignores_power_down_and_after_end(tmp_path):
    chop_file(tmp_path, step=-3e-3, extra=lambda t: np.where((t < 4.9e-6) | (t > 70.5e-6), 2.0, 0))
    assert figures(run(tmp_path, *CHOP, vdd=3.0))["chop_peak_v"] == pytest.approx(1.2001, abs=2e-5)


@pytest.mark.parametrize("change, args, vdd", [
    (None, CHOP, 3.0),
    (lambda lines: [lines[0].replace("p1", "p2")] + lines[1:], CHOP, 3.0),
    (set_field(5000, 1, "1.2x"), CHOP, 3.0),
    (set_field(5000, 4, "nan"), CHOP, 3.0),
    (lambda lines: lines[:5000] + [" ".join(lines[5000].split()[:4])] + lines[5001:], CHOP, 3.0),
    ("", CHOP, None),
    ("", chop_option("--window", "30e-6:30.9e-6"), 3.0),
    ("", chop_option("--window", "60e-6:80e-6"), 3.0),
    ("", chop_option("--end", "75e-6"), 3.0),
    ("", chop_option("--step-at", "39e-6"), 3.0),
    ("", chop_option("--end", "44e-6"), 3.0),
    ("", chop_option("--en-rise", "8e-6"), 3.0),
    ("", CHOP, 7.0),
])
def test_chop_faults(tmp_path, change, args, vdd):
    chop_file(tmp_path)
    if change != "":
        spoil(tmp_path, "chop.dat", change)
    fails(run(tmp_path, *args, vdd=vdd))


def test_chop_step_too_small(tmp_path):
    chop_file(tmp_path, step=0.5e-3)
    fails(run(tmp_path, *CHOP, vdd=3.0))


def stop_clock(lines):
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        rows.append(" ".join(fields[:4] + ["0"]) if float(fields[0]) > 31e-6 else line)
    return rows


def test_chop_clock_stopped(tmp_path):
    chop_file(tmp_path)
    edit(tmp_path / "chop.dat", stop_clock)
    fails(run(tmp_path, *CHOP, vdd=3.0))


# chopped mode on a supply ramp

RAMP_START = 3e-6
CHOP_RAMP = ["chop-ramp", "--ramp-time", "10e-6", "--window", "30e-6:39.8e-6"]


def chop_ramp_file(folder, tau=CHOP_TAU, ripple=1.2e-3, vdd=3.0, extra=None):
    t = chop_time(45e-6, seed=4)
    trough = RAMP_START + ripple_wake(tau, ripple)[0]
    vref = np.where(t < RAMP_START, 0, 1.2 * (1 - np.exp(-(t - RAMP_START) / tau)) + triangle(t, ripple, trough))
    if extra is not None:
        vref = vref + extra(t)
    p1 = np.minimum(clock(t, RAMP_START + 0.137e-6, vdd), vdd * t / 10e-6)
    write(folder, "chop_ramp.dat", ["time", "v(vref)", "p1"], zip(t, vref, p1))


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_chop_ramp_wake_with_ripple(tmp_path, vdd):
    chop_ramp_file(tmp_path, vdd=vdd)
    values = figures(run(tmp_path, *CHOP_RAMP, vdd=vdd))
    expected = RAMP_START + ripple_wake(CHOP_TAU, 1.2e-3)[1] - 10e-6 * 2.4 / vdd
    assert values["chop_wake_supply_us"] == pytest.approx(1e6 * expected, abs=0.01)
    assert values["chop_freq_supply_mhz"] == pytest.approx(2.0, rel=1e-3)
    assert values["chop_ripple_supply_mv"] == pytest.approx(1.2, abs=0.01)
    assert values["chop_final_supply_v"] == pytest.approx(1.2, abs=2e-5)


def test_chop_ramp_final_in_a_stuck_state(tmp_path):
    # an output that settles in the zero state settles all the same; its final value shows it
    chop_ramp_file(tmp_path, extra=lambda t: -0.9 * (t >= RAMP_START))
    values = figures(run(tmp_path, *CHOP_RAMP, vdd=3.0))
    assert values["chop_final_supply_v"] == pytest.approx(0.3, abs=2e-5)


def test_chop_ramp_peak(tmp_path):
    chop_ramp_file(tmp_path, ripple=0.2e-3, extra=bump(25e-6, 0.05))
    assert figures(run(tmp_path, *CHOP_RAMP, vdd=3.0))["chop_peak_supply_v"] == pytest.approx(1.25, abs=2e-3)


def test_chop_ramp_not_settled(tmp_path):
    chop_ramp_file(tmp_path, tau=10e-6)
    result = run(tmp_path, *CHOP_RAMP, vdd=3.0)
    assert "note: not settled" in result.stdout.splitlines()
    assert figures(result)["chop_wake_supply_us"] == pytest.approx(39.8 - 8, rel=1e-3)


@pytest.mark.parametrize("change, args, vdd", [
    (None, CHOP_RAMP, 3.0),
    (lambda lines: [lines[0].replace("v(vref)", "v(vbg)")] + lines[1:], CHOP_RAMP, 3.0),
    (set_field(4000, 2, "3.0x"), CHOP_RAMP, 3.0),
    ("", CHOP_RAMP, 2.0),
    ("", CHOP_RAMP[:-2] + ["40e-6:50e-6"], 3.0),
    ("", CHOP_RAMP[:-2] + ["30e-6:30.9e-6"], 3.0),
    ("", CHOP_RAMP[:-2] + ["5e-6:39.8e-6"], 3.0),
    ("", CHOP_RAMP[:3], 3.0),
])
def test_chop_ramp_faults(tmp_path, change, args, vdd):
    chop_ramp_file(tmp_path)
    if change != "":
        spoil(tmp_path, "chop_ramp.dat", change)
    fails(run(tmp_path, *args, vdd=vdd))


# whole-period mean and residual

def clocked_sine(mean=1.0005, amplitude=0.5):
    t = chop_time(12e-6, seed=5)
    return t, mean + amplitude * np.sin(2 * np.pi * t / CHOP_PERIOD + 0.3), clock(t, 0.2e-6)


def test_whole_period_mean():
    t, y, p1 = clocked_sine()
    assert measure.whole_period_mean(t, y, p1, 1.03e-6, 9.71e-6, 1.5) == pytest.approx(1.0005, abs=1e-6)


def test_whole_period_mean_coarse_ramp():
    # on a coarse time step the clock's corners are samples, so its edges are known exactly
    corners = 0.2e-6 + np.arange(20)[:, None] * CHOP_PERIOD + np.array([0, CHOP_EDGE, 0.15e-6, 0.17e-6])
    t = np.union1d(np.arange(0, 10e-6, 73e-9), corners.ravel())
    edges = 0.2e-6 + CHOP_EDGE / 2 + CHOP_PERIOD * np.array([2, 17])
    mean = measure.whole_period_mean(t, 1 + 1e4 * t, clock(t, 0.2e-6), 1.1e-6, 8.8e-6, 1.5)
    assert mean == pytest.approx(1 + 1e4 * edges.mean(), abs=1e-12)


@pytest.mark.parametrize("window, rising", [((1.2e-6, 2.25e-6), 3), ((1.3e-6, 2.4e-6), 2)])
def test_whole_period_mean_rising_edges(window, rising):
    # each window holds three edges of one kind and two of the other
    t, y, p1 = clocked_sine()
    if rising == 3:
        assert measure.whole_period_mean(t, y, p1, *window, 1.5) == pytest.approx(1.0005, abs=1e-5)
    else:
        with pytest.raises(measure.Failure):
            measure.whole_period_mean(t, y, p1, *window, 1.5)


@pytest.mark.parametrize("static_one, static_two", [(1.001, 0.998), (0.998, 1.001)])
def test_chop_residual_either_order(static_one, static_two):
    t, y, p1 = clocked_sine()
    residual = measure.chop_residual(t, y, p1, 1.03e-6, 9.71e-6, 1.5, static_one, static_two)
    assert residual == pytest.approx(1e-3, abs=1e-6)


@pytest.mark.parametrize("window, statics, spoilt", [
    ((1.03e-6, 1.9e-6), (1.0, 1.0), None),
    ((1.03e-6, 13e-6), (1.0, 1.0), None),
    ((1.03e-6, 9.71e-6), (1.0, math.nan), None),
    ((1.03e-6, 9.71e-6), (1.0, 1.0), "nan"),
    ((1.03e-6, 9.71e-6), (1.0, 1.0), "short"),
])
def test_chop_residual_faults(window, statics, spoilt):
    t, y, p1 = clocked_sine()
    if spoilt == "nan":
        y[100] = math.nan
    if spoilt == "short":
        p1 = p1[:-1]
    with pytest.raises(measure.Failure):
        measure.chop_residual(t, y, p1, *window, 1.5, *statics)



def residual_files(folder, ab_mean=30e-6, vref_mean=1.2003, statics=(-20e-6, 1.2005, 24e-6, 1.2009)):
    t = chop_time(12e-6, seed=7)
    p1 = clock(t, 0.2e-6)
    square = np.where(p1 > 1.5, 1.0, -1.0)
    ab = ab_mean + 40e-6 * square + 10e-6 * np.sin(2 * np.pi * t / CHOP_PERIOD)
    vref = vref_mean + 0.2e-3 * triangle(t, 1.0, 0.3e-6)
    write(folder, "chop_residual.dat", ["time", "ab", "vref", "p1"], zip(t, ab, vref, p1))
    names = ["ab_one", "vref_one", "ab_two", "vref_two"]
    write(folder, "chop_static.dat", names, [statics])


RESIDUAL = ["chop-residual", "--window", "1.03e-6:9.71e-6"]


def test_chop_residual_figures(tmp_path):
    # the square is high for 30 % of each period, so it adds 40 uV * (0.3 - 0.7) to the clocked
    # mean; the static phases' mean is 2 uV
    residual_files(tmp_path)
    values = figures(run(tmp_path, *RESIDUAL, vdd=3.0))
    assert values["chop_residual_in_uv"] == pytest.approx(30 - 16 - 2, abs=0.5)
    assert values["chop_residual_vref_mv"] == pytest.approx((1.2003 - 1.2007) * 1e3, abs=1e-3)
    assert values["chop_static_v"] == pytest.approx(1.2007, abs=1e-7)
    assert values["chop_clocked_v"] == pytest.approx(1.2003, abs=1e-6)


@pytest.mark.parametrize("statics", [(-20e-6, 1.2005, 24e-6, 1.2009), (24e-6, 1.2009, -20e-6, 1.2005)])
def test_chop_residual_static_order(tmp_path, statics):
    residual_files(tmp_path, ab_mean=2e-6, statics=statics)
    values = figures(run(tmp_path, *RESIDUAL, vdd=3.0))
    assert values["chop_static_one_v"] == pytest.approx(statics[1], abs=1e-7)
    assert values["chop_residual_vref_mv"] == pytest.approx(-0.4, abs=1e-3)


@pytest.mark.parametrize("name, change", [
    ("chop_static.dat", None),
    ("chop_residual.dat", None),
    ("chop_static.dat", lambda lines: [lines[0].replace("ab_two", "ab_2"), lines[1]]),
    ("chop_static.dat", lambda lines: [lines[0], lines[1].replace("e-05", "x-05", 1)]),
    ("chop_residual.dat", lambda lines: lines[:50] + ["1.0e-6 garbled"] + lines[51:]),
])
def test_chop_residual_bad_input(tmp_path, name, change):
    residual_files(tmp_path)
    spoil(tmp_path, name, change)
    fails(run(tmp_path, *RESIDUAL, vdd=3.0))


# loop

def poles(a0, *corners):
    return lambda s: a0 / np.prod([1 + s / (2 * np.pi * p) for p in corners], axis=0)


def crossover(magnitude, low=1.0, high=1e8):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return low


def two_pole_margin(a0, p1, p2):
    fc = crossover(lambda f: a0 / math.hypot(1, f / p1) / math.hypot(1, f / p2))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def loop_files(folder, gains=None, f=None, vref=None, order=None):
    """The loop deck's tables: one loop gain a code (a two-pole loop whose second pole rises
    with the code unless gains says otherwise) and the output at each code's operating point."""
    f = np.logspace(0, 8, 801) if f is None else f
    gains = gains or {}
    for code in range(32):
        gain = gains.get(code, poles(1e3, 100, 1e5 * (1 + code / 8)))
        t = gain(2j * np.pi * f)
        write(folder, f"loop_code{code}.dat", ["frequency", "t_re", "t_im"], zip(f, t.real, t.imag))
    vref = [1.15 + 0.0035 * code for code in range(32)] if vref is None else vref
    order = range(32) if order is None else order
    write(folder, "loop_op.dat", ["code", "vref"], [(code, vref[code]) for code in order])


def test_loop_two_poles(tmp_path):
    loop_files(tmp_path)
    result = run(tmp_path, "loop")
    values = figures(result)
    fc, margin = two_pole_margin(1e3, 100, 1e5)
    fc16, margin16 = two_pole_margin(1e3, 100, 3e5)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert values["pm_code"] == 0
    assert values["ugf_khz"] == pytest.approx(fc / 1e3, rel=0.005)
    assert values["pm_code16_deg"] == pytest.approx(margin16, abs=0.1)
    assert values["ugf_code16_khz"] == pytest.approx(fc16 / 1e3, rel=0.005)
    assert values["ugf_highest_khz"] == pytest.approx(two_pole_margin(1e3, 100, 1e5 * (1 + 31 / 8))[0] / 1e3, rel=0.005)
    assert values["a0_db"] == pytest.approx(60, abs=0.01)
    assert values["vref_v"] == pytest.approx(1.15 + 0.0035 * 16)
    assert values["vref_lowest_v"] == pytest.approx(1.15)
    assert values["vref_highest_v"] == pytest.approx(1.15 + 0.0035 * 31)
    assert "gm_db" not in values
    assert "note: no gain margin at 32 of 32 codes" in result.stdout.splitlines()


@pytest.mark.parametrize("low, high", [(5, 27), (27, 5)])
def test_loop_worst_code_either_way(tmp_path, low, high):
    # two codes with less margin than the rest, in both orders: the lower margin is taken,
    # with its own code and crossover
    loop_files(tmp_path, {low: poles(1e3, 100, 2e4), high: poles(1e3, 100, 4e4)})
    values = figures(run(tmp_path, "loop"))
    fc, margin = two_pole_margin(1e3, 100, 2e4)
    assert values["pm_code"] == low
    assert values["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert values["ugf_khz"] == pytest.approx(fc / 1e3, rel=0.005)


def test_loop_three_poles(tmp_path):
    loop_files(tmp_path, {9: poles(4, 1e4, 1e4, 1e4), 20: poles(8, 1e4, 1e4, 1e4)})
    x = math.sqrt(8 ** (2 / 3) - 1)
    values = figures(run(tmp_path, "loop"))
    assert values["pm_code"] == 20
    assert values["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
    assert values["ugf_khz"] == pytest.approx(10 * x, rel=0.005)
    # of the two codes with a gain margin, code 20 reaches -180 deg at unity gain (0 dB) and
    # code 9 at half of it (6 dB)
    assert values["gm_db"] == pytest.approx(0, abs=0.05)
    assert values["a0_db"] == pytest.approx(20 * math.log10(4), abs=0.01)


def test_loop_gain_margin_lowest_either_way(tmp_path):
    for first, second in ((4, 2), (2, 4)):
        loop_files(tmp_path, {3: poles(first, 1e4, 1e4, 1e4), 30: poles(second, 1e4, 1e4, 1e4)})
        values = figures(run(tmp_path, "loop"))
        assert values["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_loop_unstable_code(tmp_path):
    # a code whose phase is past -180 deg at the crossover reads a negative margin
    loop_files(tmp_path, {12: poles(100, 1e3, 1e3, 1e3)})
    values = figures(run(tmp_path, "loop"))
    assert values["pm_code"] == 12
    assert values["pm_deg"] < 0


def test_loop_operating_points_in_any_order(tmp_path):
    vref = [1.15 + 0.0035 * code for code in range(32)]
    vref[16], vref[7], vref[22] = 1.203, 0.41, 2.85
    loop_files(tmp_path, vref=vref, order=np.random.default_rng(2).permutation(32))
    values = figures(run(tmp_path, "loop"))
    assert values["vref_v"] == pytest.approx(1.203)
    assert values["vref_lowest_v"] == pytest.approx(0.41)
    assert values["vref_highest_v"] == pytest.approx(2.85)


@pytest.mark.parametrize("gain, f", [
    (lambda s: -poles(1e3, 100, 1e5)(s), None),
    (poles(0.5, 100, 1e5), None),
    (poles(1e3, 100, 1e5), np.logspace(0, 1, 20)),
    (poles(1e3, 100, 1e5), np.logspace(0, 8, 9)),
    (poles(1e3, 100, 1e5), np.logspace(8, 0, 801)),
])
def test_loop_faults(tmp_path, gain, f):
    # one code's curve is unusable: positive feedback, no gain, too few points, falling axis
    f = np.logspace(0, 8, 801) if f is None else f
    loop_files(tmp_path)
    t = gain(2j * np.pi * f)
    write(tmp_path, "loop_code11.dat", ["frequency", "t_re", "t_im"], zip(f, t.real, t.imag))
    fails(run(tmp_path, "loop"))


@pytest.mark.parametrize("name, change", [
    ("loop_code31.dat", None),
    ("loop_op.dat", None),
    ("loop_code4.dat", lambda lines: lines[:1] + ["1.0 0.5"] + lines[2:]),
    ("loop_code4.dat", lambda lines: lines[:1] + ["1.0 x 0.0"] + lines[2:]),
    ("loop_code4.dat", lambda lines: ["frequency t_re"] + [" ".join(line.split()[:2]) for line in lines[1:]]),
    ("loop_op.dat", lambda lines: lines[:-1]),
    ("loop_op.dat", lambda lines: lines + [lines[1]]),
    ("loop_op.dat", lambda lines: lines[:5] + ["4.5 1.16"] + lines[6:]),
    ("loop_op.dat", lambda lines: [lines[0].replace("vref", "v(a)")] + lines[1:]),
])
def test_loop_garbled(tmp_path, name, change):
    loop_files(tmp_path)
    spoil(tmp_path, name, change)
    fails(run(tmp_path, "loop"))


# one fixed code

def code_files(folder, slope=20e-6, code="7"):
    temps = np.union1d(np.arange(-40, 86, 5), [27])[::-1]
    write(folder, "temp.dat", ["temp-sweep", "vref", "vr2a"],
          [(t, 1.2 * (1 + slope * (t - 27)), 0.5 + 1e-3 * t) for t in temps])
    (folder / "code.dat").write_text(f"code\n{code}\n")


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_code_linear(tmp_path, slope):
    code_files(tmp_path, slope)
    values = figures(run(tmp_path, "code"))
    assert values["code"] == 7
    assert values["drift_ppm"] == pytest.approx(20, rel=1e-4)
    assert values["vref_v"] == pytest.approx(1.2, rel=1e-6)
    assert values["vref_cold_v"] == pytest.approx(1.2 * (1 - slope * 67), rel=1e-5)
    assert values["vref_hot_v"] == pytest.approx(1.2 * (1 + slope * 58), rel=1e-5)
    assert values["v_r2a_mv"] == pytest.approx(527, rel=1e-6)


def test_code_bowed(tmp_path):
    code_files(tmp_path)
    write(tmp_path, "temp.dat", ["temp-sweep", "vref", "vr2a"],
          [(t, 1.2 - 1e-6 * (t - 27) ** 2, 0.5) for t in np.arange(-40, 86, 1)])
    assert figures(run(tmp_path, "code"))["drift_ppm"] == pytest.approx(1e6 * 67 ** 2 * 1e-6 / (1.2 * 125), rel=1e-4)


CODE_FAULTS = {
    "missing code": ("code.dat", None),
    "code out of range": ("code.dat", lambda lines: ["code", "32"]),
    "code not whole": ("code.dat", lambda lines: ["code", "3.5"]),
    "garbled": ("temp.dat", set_field(3, 1, "1.2x")),
    "no -40 C": ("temp.dat", drop_temp(-40)),
    "no drop across R2a": ("temp.dat", set_field(5, 2, "0.01")),
}


# a missing or garbled input of the drift and code figures must fail
INPUT_FAULTS = [("drift", drift_files, DRIFT_FAULTS[fault]) for fault in DRIFT_FAULTS] + \
               [("code", code_files, CODE_FAULTS[fault]) for fault in CODE_FAULTS]


@pytest.mark.parametrize("bench, files, fault", INPUT_FAULTS,
                         ids=[f"drift-{f}" for f in DRIFT_FAULTS] + [f"code-{f}" for f in CODE_FAULTS])
def test_input_faults(tmp_path, bench, files, fault):
    files(tmp_path)
    assert figures(run(tmp_path, bench, vdd=3.0))
    spoil(tmp_path, *fault)
    fails(run(tmp_path, bench, vdd=3.0))


# noise

PNP = "q.xdut.xcore.x31.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
PFET = "m.xdut.xopamp.xm1.msky130_fd_pr__pfet_g5v0d10v5"
NFET = "m.xdut.xtrim.xn0.msky130_fd_pr__nfet_g5v0d10v5"
BODY = "r.xdut.xcore.x27.x0.rbody"
HEAD = "r.xdut.xcore.x27.x0.rhead"
Q2 = "q.xdut.xcore.x100.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
QK = "q.xdut.xpwl.xqk.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
REPLICA = "q.xdut.xstart.xqr1.qsky130_fd_pr__pnp_05v5_w3p40l3p40"

# shares of the output power in percent, by device and generator, as ngspice names them
NOISE_PARTS = {
    f"_{PNP}": 50.0, f"_{PNP}_1overf": 25.0, f"_{PNP}_ib": 5.0, f"_{PNP}_ic": 20.0,
    f"_{Q2}": 0.0, f"_{QK}": 0.0, f"_{REPLICA}": 0.0,
    f".{PFET}": 25.0, f".{PFET}.id": 5.0, f".{PFET}.1overf": 20.0,
    f"_{BODY}": 10.0, f"_{BODY}_thermal": 10.0,
    f"_{HEAD}": 5.0, f"_{HEAD}_thermal": 5.0,
    f".{NFET}": 9.99, f".{NFET}.id": -0.01, f".{NFET}.1overf": 10.0,
    "_rt4": 0.01, "_rt4_thermal": 0.01,
}


def noise_band(folder, name, total, parts=NOISE_PARTS):
    # ngspice puts the plot's scale first and writes it again among the vectors
    columns = [f"onoise_total_{PNP}_ic", "onoise_total", "inoise_total"]
    values = [total * parts[f"_{PNP}_ic"] / 100, total, 3 * total]
    columns += [f"onoise_total{part}" for part in parts]
    values += [total * share / 100 for share in parts.values()]
    write(folder, name, columns, [values])


def core_netlist(q1_emitter="A", q1_units=2, branch=False):
    # the extracted core's form: devices renumbered, R_B's inner nets named by position
    lines = [".subckt sopar_core VBG A B NB T5 T4 T3 T2 T1 VREF VSS"]
    lines += [f"X{n} VSS NB {q1_emitter} sky130_fd_pr__pnp_05v5_W3p40L3p40" for n in (31, 56, 57)[:q1_units]]
    lines += [f"X{100 + n} VSS NB e2 sky130_fd_pr__pnp_05v5_W3p40L3p40" for n in range(16)]
    lines += ["X1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    chain = ["NB", "net_1", "net_2", "net_3", "VSS"]
    lines += [f"X{n} {a} {b} VSS sky130_fd_pr__res_high_po_1p41 l=36" for n, a, b in zip((27, 40, 50, 60), chain, chain[1:])]
    lines += ["X70 VBG net_4 VSS sky130_fd_pr__res_high_po_1p41 l=36", "X71 net_4 A VSS sky130_fd_pr__res_high_po_1p41 l=36"]
    if branch:
        lines += ["X80 net_2 B VSS sky130_fd_pr__res_high_po_1p41 l=36"]
    return "\n".join(lines + [".ends sopar_core", ".subckt sopar_opamp INP INN OUT", ".ends", ""])


def noise_files(folder):
    (folder / "cells.spice").write_text(core_netlist())
    f = np.logspace(-1, 5, 121)
    write(folder, "noise_density.dat", ["frequency", "density"], [(x, 1e-6 / math.sqrt(x)) for x in f])
    noise_band(folder, "noise_0p1_10hz.dat", 4e-10)
    noise_band(folder, "noise_10hz_100khz.dat", 1e-8)
    (folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\nnoise_10hz_nv = 316\n")


def noise_figures(result):
    assert result.returncode == 0, result.stderr
    found = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in found}


def test_noise_shares(tmp_path):
    noise_files(tmp_path)
    result = run(tmp_path, "noise")
    values = noise_figures(result)
    expected = {"poly": 15.0, "pnp": 50.0, "pfet": 25.0, "nfet": 9.99, "bench": 0.01, "other": 0.0}
    for band in ("0p1_10hz", "10hz_100khz"):
        for kind, share in expected.items():
            assert values[f"{kind}_{band}_pct"] == pytest.approx(share, rel=1e-6, abs=1e-12)
        assert values[f"most_negative_{band}_pct"] == pytest.approx(-0.01, rel=1e-6)
    ranked = [line.split() for line in result.stdout.splitlines() if re.fullmatch(r"\s+\d+\s+\S+\s+\w+\s+\S+ %", line)]
    assert [row[1:3] for row in ranked[:5]] == [["xdut.xcore.x31", "pnp"], ["xdut.xopamp.xm1", "pfet"],
                                                ["xdut.xcore.x27.x0", "poly"], ["xdut.xtrim.xn0", "nfet"], ["rt4", "bench"]]
    assert len(ranked) == 16
    assert float(ranked[0][3]) == pytest.approx(50.0, rel=1e-4)
    assert "xdut.xtrim.xn0" in result.stdout.split("negative generators, 10 Hz to 100 kHz: 1")[1]


def test_noise_device_groups(tmp_path):
    noise_files(tmp_path)
    values = noise_figures(run(tmp_path, "noise"))
    expected = {"q1": 50.0, "q2": 0.0, "qk": 0.0, "replicas": 0.0, "rb": 15.0, "pnp_flicker": 25.0}
    for band in ("0p1_10hz", "10hz_100khz"):
        for group, share in expected.items():
            assert values[f"{group}_{band}_pct"] == pytest.approx(share, rel=1e-6, abs=1e-12)


def test_noise_groups_follow_the_nets(tmp_path):
    # Q1 and Q2 are told apart by their emitters, not by their numbers
    noise_files(tmp_path)
    swap = {" A ": " e2 ", " e2 ": " A "}
    lines = [line.replace(next(k for k in swap if k in line), swap[next(k for k in swap if k in line)])
             if line.startswith(("X31 ", "X56 ", "X100 ", "X101 ")) else line
             for line in core_netlist().splitlines()]
    (tmp_path / "cells.spice").write_text("\n".join(lines))
    values = noise_figures(run(tmp_path, "noise"))
    assert values["q1_0p1_10hz_pct"] == pytest.approx(0.0, abs=1e-12)
    assert values["q2_0p1_10hz_pct"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("netlist", [None, core_netlist(q1_units=3), core_netlist(branch=True), "* empty\n"])
def test_noise_core_faults(tmp_path, netlist):
    noise_files(tmp_path)
    if netlist is None:
        (tmp_path / "cells.spice").unlink()
    else:
        (tmp_path / "cells.spice").write_text(netlist)
    fails(run(tmp_path, "noise"))


def test_noise_no_negative(tmp_path):
    noise_files(tmp_path)
    parts = dict(NOISE_PARTS, **{f".{NFET}": 10.0, f".{NFET}.id": 0.0})
    noise_band(tmp_path, "noise_0p1_10hz.dat", 4e-10, {name: share * 100 / 100.01 for name, share in parts.items()})
    values = noise_figures(run(tmp_path, "noise"))
    assert values["most_negative_0p1_10hz_pct"] == 0
    assert values["nfet_0p1_10hz_pct"] == pytest.approx(1000 / 100.01, rel=1e-6)


def without(word, scale=1.0):
    return lambda parts: {key: value * scale for key, value in parts.items() if word not in key}


NOISE_FAULTS = {
    "missing density": ("noise_density.dat", None),
    "missing band": ("noise_10hz_100khz.dat", None),
    "missing log": ("run.log", None),
    "klu": ("run.log", lambda lines: ["Using KLU as Direct Linear Solver"]),
    "no solver named": ("run.log", lambda lines: lines[1:]),
    "short sweep": ("noise_density.dat", lambda lines: lines[:-1]),
    "garbled density": ("noise_density.dat", set_field(3, 1, "1e-6x")),
    "garbled share": ("noise_0p1_10hz.dat", set_field(1, 5, "2.0e-10x")),
    "no total": ("noise_0p1_10hz.dat", lambda lines: [lines[0].replace("onoise_total ", "onoise_totl ")] + lines[1:]),
    "header only": ("noise_10hz_100khz.dat", lambda lines: lines[:1]),
    "short row": ("noise_10hz_100khz.dat", lambda lines: [lines[0], " ".join(lines[1].split()[:-1])]),
    "scale disagrees": ("noise_10hz_100khz.dat", set_field(1, 0, "1e-30")),
}

NOISE_PART_FAULTS = {
    "nan generator": lambda parts: dict(parts, **{f".{NFET}.id": math.nan}),
    "device left out": without(PFET),
    "no poly resistors": without(".x27.", scale=100 / 85),
    "no knee transistor": without(".xqk."),
}


@pytest.mark.parametrize("fault", NOISE_FAULTS)
def test_noise_input_faults(tmp_path, fault):
    noise_files(tmp_path)
    spoil(tmp_path, *NOISE_FAULTS[fault])
    fails(run(tmp_path, "noise"))


@pytest.mark.parametrize("fault", NOISE_PART_FAULTS)
def test_noise_part_faults(tmp_path, fault):
    noise_files(tmp_path)
    noise_band(tmp_path, "noise_10hz_100khz.dat", 1e-8, NOISE_PART_FAULTS[fault](NOISE_PARTS))
    fails(run(tmp_path, "noise"))


# supply rejection

PSRR_FREQUENCIES = np.logspace(0, 7, 141)


def rejection(dc, low, low_hz):
    """Flat to 100 Hz, straight in log f down to low at low_hz, then back up to 20 dB at 10 MHz."""
    def curve(f):
        x = np.log10(f)
        knee, bottom = 2.0, math.log10(low_hz)
        falling = dc + (low - dc) * (x - knee) / (bottom - knee)
        rising = low + (20 - low) * (x - bottom) / (7 - bottom)
        return np.where(x <= knee, dc, np.where(x <= bottom, falling, rising))
    return curve


def at_10khz(dc, low, low_hz):
    return dc + (low - dc) * (4 - 2) / (math.log10(low_hz) - 2)


def psrr_files(folder, curves):
    for code, curve in curves.items():
        write(folder, f"psrr_code{code}.dat", ["frequency", "rejection"],
              zip(PSRR_FREQUENCIES, curve(PSRR_FREQUENCIES)))


PSRR_CURVES = {0: (60.0, -8.0, 1e6), 16: (70.0, -6.0, 10 ** 5.5), 31: (90.0, 2.0, 10 ** 6.5)}


def test_psrr_each_code(tmp_path):
    psrr_files(tmp_path, {code: rejection(*shape) for code, shape in PSRR_CURVES.items()})
    values = figures(run(tmp_path, "psrr"))
    for code, (dc, low, low_hz) in PSRR_CURVES.items():
        assert values[f"psrr_code{code}_db"] == pytest.approx(dc, abs=1e-9)
        assert values[f"psrr_10k_code{code}_db"] == pytest.approx(at_10khz(dc, low, low_hz), abs=1e-4)
        assert values[f"psrr_min_code{code}_db"] == pytest.approx(low, abs=1e-4)
        assert values[f"psrr_min_code{code}_hz"] == pytest.approx(low_hz, rel=1e-4)
    assert values["psrr_db"] == pytest.approx(60, abs=1e-9)
    assert values["psrr_10k_db"] == pytest.approx(min(at_10khz(*shape) for shape in PSRR_CURVES.values()), abs=1e-4)
    assert values["psrr_min_db"] == pytest.approx(-8, abs=1e-4)
    assert values["psrr_min_hz"] == pytest.approx(1e6, rel=1e-4)


# each worst must come from whichever code holds it, first or last
@pytest.mark.parametrize("worst, other", [(0, 31), (31, 0)])
def test_psrr_worst_either_code(tmp_path, worst, other):
    shapes = {worst: (55.0, -9.0, 10 ** 5.5), 16: (70.0, -3.0, 1e6), other: (75.0, -4.0, 10 ** 6.5)}
    psrr_files(tmp_path, {code: rejection(*shape) for code, shape in shapes.items()})
    values = figures(run(tmp_path, "psrr"))
    assert values["psrr_db"] == pytest.approx(55, abs=1e-9)
    assert values["psrr_10k_db"] == pytest.approx(at_10khz(*shapes[worst]), abs=1e-4)
    assert values["psrr_min_db"] == pytest.approx(-9, abs=1e-4)
    assert values["psrr_min_hz"] == pytest.approx(10 ** 5.5, rel=1e-4)


def test_psrr_lowest_point_keeps_its_code(tmp_path):
    # code 0 is lowest at DC and at 10 kHz, code 16 has the deepest dip at its own frequency
    shapes = {0: (55.0, -2.0, 1e6), 16: (70.0, -7.0, 10 ** 6.5), 31: (90.0, 1.0, 10 ** 5.5)}
    psrr_files(tmp_path, {code: rejection(*shape) for code, shape in shapes.items()})
    values = figures(run(tmp_path, "psrr"))
    assert values["psrr_db"] == pytest.approx(55, abs=1e-9)
    assert values["psrr_min_db"] == pytest.approx(-7, abs=1e-4)
    assert values["psrr_min_hz"] == pytest.approx(10 ** 6.5, rel=1e-4)


PSRR_FAULTS = {
    "missing code": ("psrr_code31.dat", None),
    "missing column": ("psrr_code0.dat", lambda lines: [lines[0].replace("rejection", "reject")] + lines[1:]),
    "garbled number": ("psrr_code16.dat", set_field(5, 1, "70x")),
    "nan": ("psrr_code16.dat", set_field(5, 1, "nan")),
    "short sweep": ("psrr_code0.dat", lambda lines: lines[:-1]),
    "starts above 1 Hz": ("psrr_code31.dat", lambda lines: lines[:1] + lines[2:]),
    "no 10 kHz": ("psrr_code0.dat", lambda lines: lines[:81] + lines[82:]),
    "one point": ("psrr_code16.dat", lambda lines: lines[:2]),
    "frequency falls": ("psrr_code0.dat", lambda lines: lines[:1] + lines[:0:-1]),
}


@pytest.mark.parametrize("fault", PSRR_FAULTS)
def test_psrr_input_faults(tmp_path, fault):
    psrr_files(tmp_path, {code: rejection(*shape) for code, shape in PSRR_CURVES.items()})
    spoil(tmp_path, *PSRR_FAULTS[fault])
    fails(run(tmp_path, "psrr"))
