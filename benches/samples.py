import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

GROUP = 50                 # samples of the drift_matching row
DRIFT_LIMIT = 40.0
MATCHING_LIMIT = 60.0
WORKING_VBG = (1.14, 1.26)  # the offset_working_point row
OFFSET_FIGURES = ("offset_mv", "offset_cold_mv", "offset_hot_mv")
WORKING_FIGURES = ("vbg_v", "vbg_low_v", "vbg_high_v")
# the offset deck's servo reaches 20 mV at most; an offset near that is the servo at its end
# with the op-amp out of control, not a measured offset
SERVO_REACH_MV = 20.0

SAMPLE_WHERE = re.compile(r"^(.*\S) sample (\d+)$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

# ngspice's words for an operating point that Newton, gmin and source stepping did not find
# (it then silently becomes a transient one) and for a run that stopped. A gmin stepping that
# fails before source stepping succeeds is not among them.
UNCONVERGED = ("transient op", "error", "abort", "singular", "too small", "iteration limit", "no convergence")


class Failure(Exception):
    pass


def fail(message):
    raise Failure(message)


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# offset run

def sample_folders(run, bench, count):
    """each sample's run folder by its number; every number from 1 to count exactly once"""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        fail(f"{folder}: no runs of bench {bench}")
    found = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.search(path.name)
        if not match:
            continue
        sample = int(match.group(1))
        if sample in found:
            fail(f"{folder}: two runs of sample {sample} ({found[sample].name}, {path.name})")
        found[sample] = path
    missing = [sample for sample in range(1, count + 1) if sample not in found]
    extra = sorted(set(found) - set(range(1, count + 1)))
    if missing or extra:
        fail(f"{folder}: {len(found)} sample runs, not samples 1 to {count}"
             f"{f'; missing {listing(missing)}' if missing else ''}{f'; also {listing(extra)}' if extra else ''}")
    return found


def listing(samples, most=10):
    text = ", ".join(str(sample) for sample in samples[:most])
    return text + (f" and {len(samples) - most} more" if len(samples) > most else "")


def judge_offset(log):
    """the offset figures of one sample in mV from its run log, or None and the reason"""
    if log is None:
        return None, "no run log"
    lowered = log.lower()
    for word in UNCONVERGED:
        if word in lowered:
            return None, f"not converged ({word!r} in the log)"
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, text = match.groups()
            figures[name] = None if name in figures else number(text)
    for name in OFFSET_FIGURES + WORKING_FIGURES:
        if name not in figures:
            return None, f"no figure {name}"
        if figures[name] is None:
            return None, f"{name} garbled or printed twice"
    low, high = WORKING_VBG
    for name in WORKING_FIGURES:
        if not low <= figures[name] <= high:
            return None, f"{name} {figures[name]:.4g} V, not in its working state"
    for name in OFFSET_FIGURES:
        if abs(figures[name]) >= SERVO_REACH_MV / 2:
            return None, f"{name} {figures[name]:.4g} mV, the servo near its {SERVO_REACH_MV:g} mV reach"
    return {name: figures[name] for name in OFFSET_FIGURES}, None


def offset_run(run, count, bench="offset"):
    offsets, failures = {}, {}
    for sample, folder in sample_folders(run, bench, count).items():
        try:
            log = (folder / "run.log").read_text(errors="replace")
        except OSError:
            log = None
        figures, reason = judge_offset(log)
        if reason is None:
            offsets[sample] = figures
        else:
            failures[sample] = reason
    return offsets, failures


def offset_statistics(offsets):
    """spread of the offset at 27 C and of its change from -40 to 85 C, in mV"""
    if len(offsets) < 3:
        fail(f"{len(offsets)} samples with an offset, too few for a sigma")
    samples = sorted(offsets)
    values = np.array([offsets[sample]["offset_mv"] for sample in samples])
    change = np.array([offsets[sample]["offset_hot_mv"] - offsets[sample]["offset_cold_mv"] for sample in samples])
    worst = int(np.argmax(np.abs(values)))
    spread = values.std() * change.std()
    correlation = np.mean((values - values.mean()) * (change - change.mean())) / spread if spread > 0 else 0.0
    return {"sigma": float(values.std(ddof=1)), "mean": float(values.mean()),
            "worst": float(values[worst]), "worst_sample": samples[worst], "count": len(values),
            "change_mean": float(change.mean()), "change_sigma": float(change.std(ddof=1)),
            "correlation": float(correlation)}


def offset_lines(offsets, failures, where):
    stats = offset_statistics(offsets)
    total = len(offsets) + len(failures)
    lines = [f"SOPAR op-amp offset over {total} mismatch samples, {where}",
             f"offset sigma {stats['sigma']:.3f} mV, mean {stats['mean']:.3f} mV, "
             f"worst {stats['worst']:.3f} mV (sample {stats['worst_sample']}), over {stats['count']} samples",
             f"offset change from -40 to 85 C: sigma {1e3 * stats['change_sigma']:.1f} uV, "
             f"mean {1e3 * stats['change_mean']:.1f} uV, correlation with the offset {stats['correlation']:.2f}",
             f"not converged, no figure or servo at its reach: {len(failures)} of {total}"]
    lines += [f"  sample {sample}: {failures[sample]}" for sample in sorted(failures)]
    return lines


# drift run

def read_matching(path, count, row="drift_matching"):
    """drift of samples 1 to count of one row in a signoff values.csv, and their condition"""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    values, where = {}, set()
    for entry in rows:
        if entry.get("row") != row:
            continue
        match = SAMPLE_WHERE.match(entry.get("where") or "")
        if not match:
            fail(f"{path}: a {row} entry with no sample number: {entry.get('where')!r}")
        sample = int(match.group(2))
        value = number(entry.get("value") or "")
        if value is None or value < 0:
            fail(f"{path}: sample {sample} has no drift: {entry.get('value')!r}")
        if sample in values:
            fail(f"{path}: sample {sample} twice")
        values[sample] = value
        where.add(match.group(1))
    if len(where) > 1:
        fail(f"{path}: samples at more than one condition: {'; '.join(sorted(where))}")
    missing = [sample for sample in range(1, count + 1) if sample not in values]
    extra = sorted(set(values) - set(range(1, count + 1)))
    if missing or extra:
        fail(f"{path}: {len(values)} {row} samples, not samples 1 to {count}"
             f"{f'; missing {listing(missing)}' if missing else ''}{f'; also {listing(extra)}' if extra else ''}")
    return np.array([values[sample] for sample in range(1, count + 1)]), where.pop()


def set_worsts(values, group=GROUP):
    """worst of each consecutive set of samples: first and last sample, worst, its sample"""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        fail("no samples")
    sets = []
    for start in range(0, len(values), group):
        part = values[start:start + group]
        worst = int(np.argmax(part))
        sets.append((start + 1, start + len(part), float(part[worst]), start + worst + 1))
    return sets


def matching_lines(values, where, group=GROUP):
    values = np.asarray(values, dtype=float)
    over = np.flatnonzero(values > MATCHING_LIMIT)
    worst = int(np.argmax(values))
    lines = [f"SOPAR drift over {len(values)} mismatch samples, {where}, each trimmed at 27 C",
             f"median {np.median(values):.1f} ppm/C",
             f"over {DRIFT_LIMIT:g} ppm/C: {int(np.sum(values > DRIFT_LIMIT))}",
             f"over {MATCHING_LIMIT:g} ppm/C: {len(over)}",
             f"worst {values[worst]:.1f} ppm/C, sample {worst + 1}"]
    lines += [f"  sample {k + 1}: {values[k]:.1f} ppm/C" for k in over]
    lines.append(f"worst of each set of {group} (the first is drift_matching's):")
    for first, last, highest, sample in set_worsts(values, group):
        partial = f", {last - first + 1} samples only" if last - first + 1 < group else ""
        lines.append(f"  samples {first} to {last}: {highest:.1f} ppm/C, sample {sample}{partial}")
    return lines


# command line

def offset(args):
    offsets, failures = offset_run(args.run, args.samples, args.bench)
    return offset_lines(offsets, failures, args.where)


def matching(args):
    values, where = read_matching(Path(args.run) / "spec" / "values.csv", args.samples, args.row)
    return matching_lines(values, where)


def parser():
    top = argparse.ArgumentParser(prog="samples.py", description="statistics of a signoff run's mismatch samples")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("offset", help="the op-amp's offset from each sample's run log")
    command.add_argument("run", help="the --out folder of signoff sim")
    command.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    command.add_argument("--bench", default="offset")
    command.add_argument("--where", default="tt, 3.0 V, 27 C", help="condition, for the heading")
    command.add_argument("--summary", help="also write the summary here")
    command.set_defaults(run_command=offset)

    command = commands.add_parser("matching", help="the drift of each sample from the run's values.csv")
    command.add_argument("run", help="the --out folder of signoff sim")
    command.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    command.add_argument("--row", default="drift_matching")
    command.add_argument("--summary", help="also write the summary here")
    command.set_defaults(run_command=matching)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.samples < 1:
            fail(f"--samples {args.samples}: need at least one")
        lines = args.run_command(args)
    except Failure as error:
        print(f"error: {args.command}: {error}", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    if args.summary:
        Path(args.summary).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
