import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sopar_model as model  # noqa: E402

DRAWS = 10000
SEED = 1
GROUP = 50                 # samples of the drift_matching row
VALUE_BAND = 0.005
DRIFT_LIMIT = 40.0
STRETCH_LIMIT = 12.0
MATCHING_LIMIT = 60.0

# per-unit mismatch of the kit (sky130A combined models: the global matching switches and the
# device cards), one standard deviation
SIGMA_IS = 0.13 * 1.662e-2                 # pnp IS, and XTI with it
SIGMA_BETA = 0.45 * 5.537e-2               # pnp BF
SIGMA_BODY = 2.06e-2 / math.sqrt(1.41 * 36)
SIGMA_HEAD = 6.3e-2 / math.sqrt(1.41)
HEAD_OHMS = 345.8312 / (1.409 + 0.1558)    # the unit's one contact head, no temperature coefficient
SIGMA_VTH_PAIR = 1.2e-2 / math.sqrt(180 * 20)
SIGMA_VTH_MIRROR = 8.2e-3 / math.sqrt(15 * 10)
SIGMA_VTH_BRANCH_PFET = 1.2e-2 / math.sqrt(2 * 4)     # xp2 against the two units of xp1
SIGMA_VTH_BRANCH_NFET = 8.2e-3 / math.sqrt(4 * 4)     # xmg2 against the two units of xmg1
SIGMA_KNEE_UNIT = math.hypot(2.06e-2 / math.sqrt(0.35 * 25), 6.3e-2 / math.sqrt(0.35) * 0.029)
SIGMA_BIAS_DVGS = 8.2e-3 / math.sqrt(40 * 2) * math.sqrt(1 + 1 / 8)
BIAS_DVGS = 0.071                          # the bias cell's dV_GS across its three units


class YieldError(Exception):
    pass


def unit_sigma(unit_ohms):
    head = HEAD_OHMS / unit_ohms
    return math.hypot((1 - head) * SIGMA_BODY, head * SIGMA_HEAD)


def offset_sigma(gm):
    """input-referred offset of the first stage: the pair's thresholds, and each mirror stack's
    thresholds through the share of its current that they move, over the pair's gm"""
    top = gm["gm_top"] * gm["gds_bottom"] / (gm["gm_top"] + gm["gds_bottom"])
    bottom = gm["gm_bottom"] * gm["gm_top"] / (gm["gm_top"] + gm["gds_bottom"])
    side = SIGMA_VTH_MIRROR * math.hypot(top, bottom) / gm["gm_pair"]
    return math.sqrt(2 * SIGMA_VTH_PAIR ** 2 + 2 * side ** 2)


def mirror_sigma(gm_over_i):
    """relative error of the branch's current at D: each copy against a device of twice its
    size, whose m=2 shares one draw"""
    pair = math.sqrt(1 + 1 / 2)
    return math.hypot(SIGMA_VTH_BRANCH_PFET * pair * gm_over_i["gm_pfet"],
                      SIGMA_VTH_BRANCH_NFET * pair * gm_over_i["gm_nfet"])


def draws(count, unit, sigma_os, sigma_mirror, seed=SEED):
    rng = np.random.default_rng(seed)

    def normal(sigma):
        return rng.normal(0.0, sigma, size=(count, 1))

    sigma_r1 = unit * math.sqrt(3 + (0.25 / 2) ** 2) / model.R1_UNITS
    total = model.RD1_UNITS + model.RD2_UNITS
    sigma_divider = model.RD1_UNITS / total * unit * math.sqrt(1 / model.RD2_UNITS + 1 / model.RD1_UNITS)
    sigma_knee = math.hypot(SIGMA_BIAS_DVGS / BIAS_DVGS,
                            math.hypot(SIGMA_KNEE_UNIT / math.sqrt(20), SIGMA_KNEE_UNIT / math.sqrt(3)))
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
        m_knee=normal(sigma_knee),
        m_mirror=normal(sigma_mirror),
        offset=normal(sigma_os))


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise YieldError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise YieldError(f"{path}: not JSON ({error.msg})") from None
    for key in ("parameters", "opamp_transconductance", "mirror_gm_over_i", "corner"):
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


def run_yield(record, count=DRAWS, seed=SEED):
    parameters = model.parameters_from_record(record)
    unit = unit_sigma(parameters.r2a(model.T0) / model.R2A_UNITS)
    sigma_os = offset_sigma(record["opamp_transconductance"])
    sigma_mirror = mirror_sigma(record["mirror_gm_over_i"])
    draw = draws(count, unit, sigma_os, sigma_mirror, seed)
    codes = model.trim(parameters, draw)
    celsius = np.arange(-40.0, 85.5, 1.0)
    v_ref = model.solve(parameters, celsius, codes, draw).v_ref
    room = np.argmin(np.abs(celsius - model.ROOM))
    return {"drift": model.box_drift(celsius, v_ref), "value": v_ref[:, room], "code": codes,
            "sigma_offset": sigma_os, "sigma_unit": unit, "sigma_mirror": sigma_mirror}


TERMS = {
    "op-amp offset": ("offset",),
    "pnp IS and XTI": ("m_is_q1", "m_is_q2"),
    "pnp beta": ("m_beta_q1", "m_beta_q2"),
    "resistor ratios": ("m_r2a", "m_r2b", "m_r1", "m_rb", "m_divider"),
    "knee voltage": ("m_knee",),
    "piecewise mirrors": ("m_mirror",),
}


def contributions(record, count=DRAWS, seed=SEED):
    """the drift with one group of mismatch terms drawn and the others at zero"""
    parameters = model.parameters_from_record(record)
    unit = unit_sigma(parameters.r2a(model.T0) / model.R2A_UNITS)
    full = draws(count, unit, offset_sigma(record["opamp_transconductance"]),
                 mirror_sigma(record["mirror_gm_over_i"]), seed)
    celsius = np.arange(-40.0, 85.5, 1.0)
    result = {}
    for term, fields in TERMS.items():
        draw = model.Draw(**{field: getattr(full, field) for field in fields})
        codes = model.trim(parameters, draw)
        result[term] = model.box_drift(celsius, model.solve(parameters, celsius, codes, draw).v_ref)
    return result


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
    parser.add_argument("--out", required=True, help="folder for the drift lists")
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        samples = read_samples(args.samples)
        schematic = read_samples(args.schematic_samples) if args.schematic_samples else None
        result = run_yield(record, args.draws)
    except (YieldError, model.ModelError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    drift = result["drift"]
    shares = yields(drift, result["value"])
    worst = worst_of_groups(drift)
    model_stats, sample_stats = statistics(drift), statistics(samples)

    print(f"SOPAR trim yield, model, tt, 3.0 V, {args.draws} draws (seed {SEED}), each trimmed at 27 C")
    print(f"mismatch per unit: res_high_po {100 * result['sigma_unit']:.3f} %, "
          f"op-amp offset {1e3 * result['sigma_offset']:.3f} mV, "
          f"piecewise mirrors {100 * result['sigma_mirror']:.2f} % of I_P")
    print(f"value within 0.5 % at 27 C: {100 * shares['value']:.2f} %")
    print(f"drift at most {DRIFT_LIMIT:g} ppm/C: {100 * shares['drift']:.2f} %")
    print(f"drift at most {STRETCH_LIMIT:g} ppm/C (stretch): {100 * shares['stretch']:.2f} %")
    print(f"worst of {GROUP} at most {MATCHING_LIMIT:g} ppm/C: {100 * shares['matching']:.1f} % of fixed-seed runs; "
          f"worst of {GROUP} over {len(worst)} groups: median {np.median(worst):.1f}, "
          f"highest {worst.max():.1f} ppm/C")
    print(f"{'drift, ppm/C':<24}{'mean':>8}{'sigma':>8}{'worst':>8}")
    rows = [(f"model, {args.draws} draws", model_stats), (f"{GROUP} samples, extracted", sample_stats)]
    if schematic is not None:
        rows.append((f"{GROUP} samples, schematic", statistics(schematic)))
    for name, stats in rows:
        print(f"{name:<24}{stats['mean']:8.1f}{stats['sigma']:8.1f}{stats['worst']:8.1f}")

    print(f"{'one term alone, ppm/C':<24}{'mean':>8}{'sigma':>8}{'worst':>8}")
    for term, values in contributions(record, args.draws).items():
        stats = statistics(values)
        print(f"{term:<24}{stats['mean']:8.1f}{stats['sigma']:8.1f}{stats['worst']:8.1f}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_column(out / "model_drift.csv", "drift_ppm", drift)
    write_column(out / "samples_drift.csv", "drift_ppm", samples)
    return 0


if __name__ == "__main__":
    sys.exit(main())
