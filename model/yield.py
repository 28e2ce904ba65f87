import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import samples  # noqa: E402
import sopar_model as model  # noqa: E402

DRAWS = 10000
SEED = 1
GROUP = 50                 # samples of the drift_matching row
VALUE_BAND = 0.005
DRIFT_LIMIT = 40.0
STRETCH_LIMIT = 12.0
MATCHING_LIMIT = 60.0
OFFSET_SAMPLES = 100
MID_CODE = 16
COLD, HOT = -40.0, 85.0

# per-unit mismatch of the kit (sky130A combined models: the global matching switches and the
# device cards), one standard deviation. A MOS instance draws its threshold once, as
# sw_mm_vth0/sqrt(W L), so a copy made with m= has the spread of a single unit
SIGMA_IS = 0.13 * 1.662e-2                 # pnp IS, and XTI with it
SIGMA_BETA = 0.45 * 5.537e-2               # pnp BF
SIGMA_BODY = 2.06e-2 / math.sqrt(1.41 * 36)
SIGMA_HEAD = 6.3e-2 / math.sqrt(1.41)
HEAD_OHMS = 345.8312 / (1.409 + 0.1558)    # the unit's one contact head, no temperature coefficient
SIGMA_VTH_PFET = 1.2e-2 / math.sqrt(2 * 4)           # the 2/4 pfets on PB: xmp1, xmp2, xp1, xp2
SIGMA_VTH_BIAS_NFET = 8.2e-3 / math.sqrt(40 * 2)     # the bias cell's pair, xmn1 and xmn2
SIGMA_VTH_BRANCH_NFET = 8.2e-3 / math.sqrt(4 * 4)    # xmg1 and xmg2
SIGMA_KNEE_UNIT = math.hypot(2.06e-2 / math.sqrt(0.35 * 25), 6.3e-2 / math.sqrt(0.35) * 0.029)
BIAS_DVGS = 0.071                          # the bias cell's dV_GS across its three units

# not drawn: the trim switches, whose R_on is 1% of their segment and its mismatch a few
# percent of that, and the devices that are off in the working state (pull-downs, the fast
# charge and its replica). The op-amp's offset comes from its own Monte Carlo (make offset),
# at 27 C and as a straight line through its values at -40 and 85 C; that run draws the
# op-amp's bias cell apart from the branch's, although both take PB from one cell.


class YieldError(Exception):
    pass


def unit_sigma(unit_ohms):
    head = HEAD_OHMS / unit_ohms
    return math.hypot((1 - head) * SIGMA_BODY, head * SIGMA_HEAD)


def branch_errors(shift, gm_over_i):
    """relative error of the knee's drive (PTAT copy into R_K, times R_K) and of the current
    at D as a share of I_P/2, from each device's threshold shift (volts, sign raising its
    current) and the relative errors of R_S and R_K.

    The bias cell sets I_P R_S = n V_T ln(8 I_2/I_1) + V_GS(xmn1) - V_GS(xmn2), so its pfet
    mirror enters through the nfets' n V_T. D carries xp2's copy less half of G's, which is
    xp1's copy less QK's collector current: I_P itself and xmp1 cancel there."""
    g_p, g_n = gm_over_i["gm_pfet"], gm_over_i["gm_nfet"]
    n_vt = BIAS_DVGS / math.log(8)
    bias = ((n_vt * g_p * (shift["xmp2"] - shift["xmp1"]) + shift["xmn2"] - shift["xmn1"]) / BIAS_DVGS
            - shift["rs"])
    knee = bias + g_p * (shift["xp1"] - shift["xmp1"]) + shift["rk"]
    mirror = g_p * (shift["xp2"] - shift["xp1"]) - g_n * (shift["xmg2"] - shift["xmg1"])
    return knee, mirror


def draws(count, unit, offset, gm_over_i, seed=SEED):
    """offset holds the op-amp's sigma at 27 C (V), the sigma of its slope (V/K) and their
    correlation"""
    rng = np.random.default_rng(seed)

    def normal(sigma):
        return rng.normal(0.0, sigma, size=(count, 1))

    sigma_r1 = unit * math.sqrt(3 + (0.25 / 2) ** 2) / model.R1_UNITS
    total = model.RD1_UNITS + model.RD2_UNITS
    sigma_divider = model.RD1_UNITS / total * unit * math.sqrt(1 / model.RD2_UNITS + 1 / model.RD1_UNITS)
    shift = {name: normal(SIGMA_VTH_PFET) for name in ("xmp1", "xmp2", "xp1", "xp2")}
    shift.update({name: normal(SIGMA_VTH_BIAS_NFET) for name in ("xmn1", "xmn2")})
    shift.update({name: normal(SIGMA_VTH_BRANCH_NFET) for name in ("xmg1", "xmg2")})
    shift["rs"] = normal(SIGMA_KNEE_UNIT / math.sqrt(3))
    shift["rk"] = normal(SIGMA_KNEE_UNIT / math.sqrt(20))
    knee, mirror = branch_errors(shift, gm_over_i)
    first, second = rng.normal(size=(2, count, 1))
    other = math.sqrt(max(0.0, 1 - offset["correlation"] ** 2))
    return model.Draw(
        m_is_q1=normal(SIGMA_IS / math.sqrt(model.Q1_UNITS)),
        m_is_q2=normal(SIGMA_IS / math.sqrt(model.Q2_UNITS)),
        m_beta_q1=normal(SIGMA_BETA / math.sqrt(model.Q1_UNITS)),
        m_beta_q2=normal(SIGMA_BETA / math.sqrt(model.Q2_UNITS)),
        m_r2a=normal(unit / math.sqrt(model.R2A_UNITS)),
        m_r2b=normal(unit / math.sqrt(model.R2B_FIXED_UNITS)),
        m_r1=normal(sigma_r1),
        m_rb=normal(unit / 2),
        m_divider=normal(sigma_divider),
        m_knee=knee,
        m_is_knee=normal(SIGMA_IS),
        m_mirror=mirror,
        offset=offset["sigma"] * first,
        offset_slope=offset["slope_sigma"] * (offset["correlation"] * first + other * second))


def read_offset(run, count=OFFSET_SAMPLES):
    """the op-amp's random offset from its own Monte Carlo: sigma at 27 C (V), sigma of its
    slope from -40 to 85 C (V/K) and their correlation, with the run's figures"""
    try:
        offsets, failures = samples.offset_run(run, count)
        stats = samples.offset_statistics(offsets)
    except samples.Failure as error:
        raise YieldError(f"offset run: {error}") from None
    offset = {"sigma": 1e-3 * stats["sigma"], "slope_sigma": 1e-3 * stats["change_sigma"] / (HOT - COLD),
              "correlation": stats["correlation"]}
    return offset, stats, failures


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise YieldError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise YieldError(f"{path}: not JSON ({error.msg})") from None
    for key in ("parameters", "mirror_gm_over_i", "corner"):
        if key not in record:
            raise YieldError(f"{path}: no {key}")
    if record["corner"] != "tt":
        raise YieldError(f"{path}: parameters of corner {record['corner']!r}, not tt")
    return record


def read_samples(path):
    """drift of every drift_matching sample in a signoff values.csv"""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise YieldError(f"{path}: {error.strerror}") from None
    values = []
    for row in rows:
        if row.get("row") != "drift_matching":
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise YieldError(f"{path}: not a number in {row}") from None
        if not math.isfinite(value) or value < 0:
            raise YieldError(f"{path}: not a drift: {row['value']}")
        values.append(value)
    if len(values) != GROUP:
        raise YieldError(f"{path}: {len(values)} drift_matching samples, not {GROUP}")
    return np.array(values)


def statistics(values):
    values = np.asarray(values, dtype=float)
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "worst": float(values.max())}


def worst_of_groups(values, group=GROUP):
    values = np.asarray(values, dtype=float)
    groups = len(values) // group
    if groups < 1:
        raise YieldError(f"fewer than {group} values")
    return values[:groups * group].reshape(groups, group).max(axis=1)


def run_yield(record, offset, count=DRAWS, seed=SEED):
    parameters = model.parameters_from_record(record)
    unit = unit_sigma(parameters.r2a(model.T0) / model.R2A_UNITS)
    draw = draws(count, unit, offset, record["mirror_gm_over_i"], seed)
    codes = model.trim(parameters, draw)
    celsius = np.arange(COLD, HOT + 0.5, 1.0)
    v_ref = model.solve(parameters, celsius, codes, draw).v_ref
    room = np.argmin(np.abs(celsius - model.ROOM))

    # untrimmed output at both ends and the middle of the range, and the typical step
    ends = [model.solve(parameters, [model.ROOM], code, draw).v_ref[:, 0] for code in (0, MID_CODE, model.CODES - 1)]
    typical = np.array([model.solve(parameters, [model.ROOM], code).v_ref[0] for code in range(model.CODES)])
    step = float(np.max(np.abs(np.diff(typical))) / typical[MID_CODE])
    return {"drift": model.box_drift(celsius, v_ref), "value": v_ref[:, room], "code": codes,
            "range": range_use(*ends, codes), "step_pct": 100 * step,
            "sigma_unit": unit, "sigma_knee": float(np.std(draw.m_knee)),
            "sigma_mirror": float(np.std(draw.m_mirror))}


def range_use(low, mid, high, codes, target=model.TARGET):
    """how the draws use the trim range at 27 C: the spread of the untrimmed output at the mid
    code in % of the target, the lowest and highest codes chosen, the draws that chose code 0
    or 31 (where the range may clip them), and the room left, the least distance in % from the
    target to a draw's own code 0 or 31"""
    low, mid, high, chosen = (np.asarray(values, dtype=float) for values in (low, mid, high, codes))
    if low.ndim != 1 or low.size < 2 or any(values.shape != low.shape for values in (mid, high, chosen)):
        raise YieldError("range: need the outputs at codes 0, 16 and 31 and the chosen code of every draw")
    if not all(np.all(np.isfinite(values)) for values in (low, mid, high, chosen)):
        raise YieldError("range: an output or a code is not finite")
    if np.any(chosen != np.rint(chosen)) or np.any((chosen < 0) | (chosen > model.CODES - 1)):
        raise YieldError(f"range: a chosen code is not an integer from 0 to {model.CODES - 1}")

    untrimmed = 100 * (mid / target - 1)
    room = 100 * np.minimum(target - low, high - target) / target
    lowest, highest = int(chosen.min()), int(chosen.max())
    return {"mean": float(untrimmed.mean()), "sigma": float(untrimmed.std(ddof=1)),
            "lowest": float(untrimmed.min()), "highest": float(untrimmed.max()),
            "code_low": lowest, "code_high": highest,
            "at_ends": int(np.sum((chosen == 0) | (chosen == model.CODES - 1))),
            "room_pct": float(room.min()), "room_codes": min(lowest, model.CODES - 1 - highest)}


# the knee's drive and the mirrors share xp1, so the branch is also drawn whole
TERMS = {
    "op-amp offset": ("offset", "offset_slope"),
    "pnp IS and XTI": ("m_is_q1", "m_is_q2"),
    "pnp beta": ("m_beta_q1", "m_beta_q2"),
    "resistor ratios": ("m_r2a", "m_r2b", "m_r1", "m_rb", "m_divider"),
    "knee drive and QK": ("m_knee", "m_is_knee"),
    "piecewise mirrors": ("m_mirror",),
    "piecewise branch": ("m_knee", "m_is_knee", "m_mirror"),
}


def contributions(record, offset, count=DRAWS, seed=SEED):
    """the drift with one group of mismatch terms drawn and the others at zero"""
    parameters = model.parameters_from_record(record)
    unit = unit_sigma(parameters.r2a(model.T0) / model.R2A_UNITS)
    full = draws(count, unit, offset, record["mirror_gm_over_i"], seed)
    celsius = np.arange(COLD, HOT + 0.5, 1.0)
    result = {}
    for term, fields in TERMS.items():
        draw = model.Draw(**{field: getattr(full, field) for field in fields})
        codes = model.trim(parameters, draw)
        result[term] = model.box_drift(celsius, model.solve(parameters, celsius, codes, draw).v_ref)
    return result


def worst_spread(worst, limit=MATCHING_LIMIT):
    """median, 10th and 90th percentiles and highest of the sets' worst draws, and the share
    of sets whose worst meets the limit"""
    worst = np.asarray(worst, dtype=float)
    if worst.size == 0 or not np.all(np.isfinite(worst)):
        raise YieldError("no finite worst of a set")
    return {"median": float(np.median(worst)), "p10": float(np.percentile(worst, 10)),
            "p90": float(np.percentile(worst, 90)), "highest": float(worst.max()),
            "met": float(np.mean(worst <= limit))}


def yields(drift, value):
    """shares of draws that meet each row; the matching row needs all of a set of 50"""
    drift, value = np.asarray(drift, dtype=float), np.asarray(value, dtype=float)
    if drift.shape != value.shape or drift.size == 0:
        raise YieldError("drift and value lists differ in length")
    return {
        "value": float(np.mean(np.abs(value - model.TARGET) <= VALUE_BAND * model.TARGET)),
        "drift": float(np.mean(drift <= DRIFT_LIMIT)),
        "stretch": float(np.mean(drift <= STRETCH_LIMIT)),
        "matching": float(np.mean(drift <= MATCHING_LIMIT)) ** GROUP,
    }


def write_column(path, name, values):
    Path(path).write_text(name + "\n" + "".join(f"{value:.6g}\n" for value in values))


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim yield of the SOPAR model over mismatch draws")
    parser.add_argument("record", help="model.json of a model bench run at tt")
    parser.add_argument("samples", help="values.csv of a drift run at tt with its 50 samples, core extracted")
    parser.add_argument("--schematic-samples", help="values.csv of the same run with the core's schematic")
    parser.add_argument("--offset-run", required=True, help="the --out folder of the op-amp's offset run")
    parser.add_argument("--offset-samples", type=int, default=OFFSET_SAMPLES)
    parser.add_argument("--out", required=True, help="folder for the drift lists")
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        transistors = read_samples(args.samples)
        schematic = read_samples(args.schematic_samples) if args.schematic_samples else None
        offset, offset_stats, offset_failures = read_offset(args.offset_run, args.offset_samples)
        result = run_yield(record, offset, args.draws)
        drift = result["drift"]
        shares = yields(drift, result["value"])
        worst = worst_of_groups(drift)
        spread = worst_spread(worst)
        terms = contributions(record, offset, args.draws)
    except (YieldError, model.ModelError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    print(f"SOPAR trim yield, model, tt, 3.0 V, {args.draws} draws (seed {SEED}), each trimmed at 27 C")
    print(f"op-amp offset {1e3 * offset['sigma']:.3f} mV at 27 C, slope {1e6 * offset['slope_sigma']:.2f} uV/C "
          f"(correlation {offset['correlation']:.2f}), from its own Monte Carlo over {offset_stats['count']} samples "
          f"({len(offset_failures)} of {args.offset_samples} not converged, without a figure or with the servo at its reach)")
    print(f"mismatch per unit: res_high_po {100 * result['sigma_unit']:.3f} %, "
          f"knee drive {100 * result['sigma_knee']:.2f} %, "
          f"piecewise mirrors {100 * result['sigma_mirror']:.2f} % of I_P/2")
    print(f"value within 0.5 % at 27 C: {100 * shares['value']:.2f} %")
    use = result["range"]
    print(f"untrimmed output at code {MID_CODE} and 27 C, from {model.TARGET:.3f} V: mean {use['mean']:+.3f} %, "
          f"sigma {use['sigma']:.3f} %, lowest {use['lowest']:+.3f} %, highest {use['highest']:+.3f} %")
    print(f"codes chosen: lowest {use['code_low']}, highest {use['code_high']}, "
          f"{use['at_ends']} of {args.draws} draws at code 0 or {model.CODES - 1}")
    print(f"room to the ends of the range: at least {use['room_pct']:.3f} % from {model.TARGET:.3f} V to a draw's "
          f"code 0 or {model.CODES - 1}, and {use['room_codes']} codes beyond those chosen")
    print(f"4 sigma of the untrimmed output and one typical step ({result['step_pct']:.3f} %): "
          f"{4 * use['sigma'] + result['step_pct']:.3f} %")
    print(f"drift at most {DRIFT_LIMIT:g} ppm/C: {100 * shares['drift']:.2f} %")
    print(f"drift at most {STRETCH_LIMIT:g} ppm/C (stretch): {100 * shares['stretch']:.2f} %")
    print(f"median drift of one draw: {np.median(drift):.1f} ppm/C")
    print(f"worst of {GROUP} at most {MATCHING_LIMIT:g} ppm/C: {100 * shares['matching']:.1f} % of sets, "
          f"from the share of single draws")
    print(f"worst of {GROUP} over {len(worst)} sets: median {spread['median']:.1f}, "
          f"10th percentile {spread['p10']:.1f}, 90th percentile {spread['p90']:.1f}, "
          f"highest {spread['highest']:.1f} ppm/C; at most {MATCHING_LIMIT:g} in {100 * spread['met']:.1f} % of sets")
    print(f"{'drift, ppm/C':<24}{'mean':>8}{'sigma':>8}{'worst':>8}")
    rows = [(f"model, {args.draws} draws", statistics(drift)), (f"{GROUP} samples, extracted", statistics(transistors))]
    if schematic is not None:
        rows.append((f"{GROUP} samples, schematic", statistics(schematic)))
    for name, stats in rows:
        print(f"{name:<24}{stats['mean']:8.1f}{stats['sigma']:8.1f}{stats['worst']:8.1f}")

    print(f"{'one term alone, ppm/C':<24}{'mean':>8}{'sigma':>8}{'worst':>8}")
    for term, values in terms.items():
        stats = statistics(values)
        print(f"{term:<24}{stats['mean']:8.1f}{stats['sigma']:8.1f}{stats['worst']:8.1f}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_column(out / "model_drift.csv", "drift_ppm", drift)
    write_column(out / "samples_drift.csv", "drift_ppm", transistors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
