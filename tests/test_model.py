import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
import sopar_model as model  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"sopar_{name}", MODEL / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("bench")
trim_yield = load("yield")

CELSIUS = np.arange(-40.0, 85.5, 1.0)
T = model.kelvin(CELSIUS)
R2A = 280e3
R2B = 270e3


def flat(value):
    return model.Table((T[0], T[-1]), (value, value))


def ideal_parameters(eta=1.0, r2b=R2B, v_eb0=0.65):
    """a core with no base current, offset or piecewise current, and resistors with no
    temperature coefficient: the leg currents are PTAT, so with eta = 1 V_EB is exactly
    linear in T and the zero-TC output is V_G0"""
    r1 = R2A * model.R1_UNITS / model.R2A_UNITS
    delta = model.thermal_voltage(model.T0) * math.log(model.Q2_UNITS / model.Q1_UNITS * r2b / R2A)
    i0 = delta / r1 * r2b / R2A / model.Q1_UNITS
    v_g0 = v_eb0 + r2b / r1 * delta
    pnp = model.Pnp(v_g0=v_g0, v_eb0=v_eb0, eta=eta, n0=1.0, n1=0.0, i0=i0)
    beta = model.Beta("power", 1e12, 0.0)
    rows = tuple(tuple(r2b for _ in T) for _ in range(model.CODES))
    return model.Parameters(
        pnp=pnp, beta=model.BetaPair(beta, beta, 1e-6, 1e-7),
        r2a=model.Resistor(R2A, 0.0, 0.0), r_b=model.Resistor(34e3, 0.0, 0.0), divider=1.0,
        r2b=model.TrimTable(tuple(T), rows),
        piecewise=model.Piecewise(flat(0.0), flat(0.3), flat(1e-6), flat(500e3), flat(0.0)),
        offset=flat(0.0)), v_g0


# the core equations

def test_zero_tc_core_gives_v_g0_and_no_drift():
    parameters, v_g0 = ideal_parameters()
    solution = model.solve(parameters, CELSIUS, 15)
    assert np.max(np.abs(solution.v_bg - v_g0)) < 1e-9
    assert model.box_drift(CELSIUS, solution.v_ref) < 1e-3


def test_zero_tc_core_bends_with_eta():
    # the legs stay PTAT, so one more eta leaves exactly one more -kT/q ln(T/T0) in V_BG
    parameters, v_g0 = ideal_parameters(eta=2.0)
    solution = model.solve(parameters, CELSIUS, 15)
    expected = v_g0 - model.thermal_voltage(T) * np.log(T / model.T0)
    assert np.max(np.abs(solution.v_bg - expected)) < 1e-9
    assert model.box_drift(CELSIUS, solution.v_ref) > 10


def test_ptat_term_uses_the_unit_ratio_of_eight():
    parameters, v_g0 = ideal_parameters()
    solution = model.solve(parameters, [27.0], 15)
    vt = model.thermal_voltage(model.T0)
    r1 = R2A * model.R1_UNITS / model.R2A_UNITS
    assert solution.i_b[0] == pytest.approx(vt * math.log(8 * R2B / R2A) / r1, rel=1e-9)
    assert solution.i_a[0] == pytest.approx(solution.i_b[0] * R2B / R2A, rel=1e-9)
    assert solution.v_bg[0] == pytest.approx(v_g0, abs=1e-9)


def test_offset_lowers_the_output_by_the_noise_gain():
    parameters, _ = ideal_parameters()
    r1 = R2A * model.R1_UNITS / model.R2A_UNITS
    gain = 1 + R2B / r1
    base = model.solve(parameters, [27.0], 15).v_bg[0]
    for offset in (1e-3, -1e-3):
        solution = model.solve(parameters, [27.0], 15, model.Draw(offset=offset))
        i_a, i_b = solution.i_a[0], solution.i_b[0]
        delta = model.thermal_voltage(model.T0) * math.log(8 * i_a / i_b)
        assert i_b * r1 == pytest.approx(delta - offset, rel=1e-9)
        assert i_a * R2A == pytest.approx(i_b * R2B - offset, rel=1e-9)
        # the leg currents fall with it, which adds a few percent of kT/q terms
        assert -1.15 * gain < (solution.v_bg[0] - base) / offset < -gain


def test_base_current_lifts_the_output_by_r_b_times_it():
    parameters, _ = ideal_parameters()
    beta = model.Beta("power", 20.0, 0.0)
    finite = model.Parameters(**{**parameters.__dict__, "beta": model.BetaPair(beta, beta, 1e-6, 1e-7)})
    solution = model.solve(finite, [27.0], 15)
    assert solution.terms["v_base"][0] == pytest.approx(34e3 * (solution.i_a[0] + solution.i_b[0]) / 21, rel=1e-9)
    assert solution.v_nb[0] > 0


def test_piecewise_current_adds_into_the_base_node():
    parameters, _ = ideal_parameters()
    with_branch = model.Parameters(**{**parameters.__dict__,
                                      "piecewise": model.Piecewise(flat(100e-9), flat(0.3), flat(1e-6),
                                                                   flat(500e3), flat(0.0))})
    solution = model.solve(with_branch, [27.0], 15)
    assert solution.terms["v_pw"][0] == pytest.approx(34e3 * 100e-9, rel=1e-9)


def test_piecewise_mirror_error_is_clamped_at_the_floor():
    table = model.Table((T[0], T[-1]), (5e-9, 105e-9))
    piecewise = model.Piecewise(table, flat(0.3), flat(1e-6), flat(500e3), flat(0.0))
    pnp, _ = ideal_parameters()[0].pnp, None
    hot = np.array([T[-1]])
    assert piecewise.current(hot, pnp)[0] == pytest.approx(105e-9)
    assert piecewise.current(hot, pnp, mirror_error=0.05)[0] == pytest.approx(155e-9)
    assert piecewise.current(hot, pnp, mirror_error=-0.5)[0] == pytest.approx(5e-9)


def test_a_code_outside_the_trim_fails():
    parameters, _ = ideal_parameters()
    with pytest.raises(model.ModelError):
        model.solve(parameters, CELSIUS, 32)


def test_a_temperature_outside_the_tables_fails():
    parameters, _ = ideal_parameters()
    with pytest.raises(model.ModelError):
        model.solve(parameters, [100.0], 15)


# figures

def test_box_drift_of_a_line_in_both_directions():
    for slope in (50e-6, -50e-6):
        v = 1.2 + slope * (CELSIUS - 27)
        assert model.box_drift(CELSIUS, v) == pytest.approx(1e6 * 50e-6 / 1.2, rel=1e-9)


def test_box_drift_of_a_parabola_takes_the_extremes_wherever_they_lie():
    for peak in (-10.0, 60.0):
        v = 1.2 - 1e-7 * (CELSIUS - peak) ** 2
        far = max(abs(-40 - peak), abs(85 - peak))
        room = 1.2 - 1e-7 * (27 - peak) ** 2
        assert model.box_drift(CELSIUS, v) == pytest.approx(1e6 * 1e-7 * far ** 2 / (room * 125), rel=1e-9)


def test_box_drift_needs_a_point_at_27_and_rising_temperatures():
    with pytest.raises(model.ModelError):
        model.box_drift(np.array([-40.0, 85.0]), np.array([1.2, 1.2]))
    with pytest.raises(model.ModelError):
        model.box_drift(CELSIUS[::-1], np.full(len(CELSIUS), 1.2))


def test_nearest_code_in_both_orders():
    values = 1.19 + 0.001 * np.arange(32)
    assert model.nearest_code(values) == 10
    assert model.nearest_code(values[::-1]) == 21
    with pytest.raises(model.ModelError):
        model.nearest_code(values[:31])
    with pytest.raises(model.ModelError):
        model.nearest_code(np.where(np.arange(32) == 3, np.nan, values))


def test_trim_picks_the_code_nearest_1v2():
    parameters, v_g0 = ideal_parameters()
    rows = tuple(tuple(R2B * (1 + 0.003 * (code - 15)) for _ in T) for code in range(model.CODES))
    trimmed = model.Parameters(**{**parameters.__dict__, "r2b": model.TrimTable(tuple(T), rows)})
    outputs = [model.solve(trimmed, [27.0], code).v_ref[0] for code in range(model.CODES)]
    assert int(model.trim(trimmed)) == int(np.argmin(np.abs(np.array(outputs) - 1.2)))
    assert outputs[31] > outputs[0]


# fits

def test_meijer_fit_recovers_its_parameters():
    pnp = model.Pnp(v_g0=1.12, v_eb0=0.68, eta=5.4, n0=1.009, n1=3e-5, i0=1e-6)
    high = 1e-6 * (T / model.T0)
    low = 0.125e-6 * (T / model.T0) ** 1.1
    fitted, residual = model.fit_pnp(T, high, pnp.v_eb(T, high), low, pnp.v_eb(T, low), 1e-6)
    assert residual < 1e-7
    assert fitted.eta == pytest.approx(5.4, abs=1e-3)
    assert fitted.v_g0 == pytest.approx(1.12, abs=1e-5)
    assert fitted.n0 == pytest.approx(1.009, abs=1e-6)


def test_beta_fits_take_each_law_exactly_and_miss_the_other():
    power = 14.0 * (T / model.T0) ** 1.84
    fitted, residual = model.fit_beta(T, power, "power")
    assert residual < 1e-9 and fitted.slope == pytest.approx(1.84) and fitted.beta0 == pytest.approx(14.0)
    _, other = model.fit_beta(T, power, "exponential")
    assert other > 0.01

    exponential = 14.0 * np.exp(500 * (1 / model.T0 - 1 / T))
    fitted, residual = model.fit_beta(T, exponential, "exponential")
    assert residual < 1e-9 and fitted.slope == pytest.approx(500)
    assert fitted(T[-1]) > fitted(T[0])


def test_beta_between_two_currents():
    pair = model.BetaPair(model.Beta("power", 16.0, 0.0), model.Beta("power", 8.0, 0.0), 1e-6, 0.25e-6)
    assert pair(model.T0, 0.5e-6) == pytest.approx(16.0 * 0.5 ** 0.5)
    assert pair(model.T0, 1e-6) == pytest.approx(16.0)


def test_resistor_fit_is_quadratic():
    r = 8.5e3 * (1 + 5e-4 * (T - model.T0) + 1.2e-6 * (T - model.T0) ** 2)
    fitted, residual = model.fit_resistor(T, r)
    assert residual < 1e-12
    assert fitted.tc1 == pytest.approx(5e-4) and fitted.tc2 == pytest.approx(1.2e-6)


# reading simulation output

def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def test_read_table_fails_on_missing_or_garbled_output(tmp_path):
    path = tmp_path / "pnp.dat"
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ["veb_high"])
    write(path, ["temp-sweep", "veb_high"], [(-40, 0.8), (85, 0.5)])
    assert bench.read_table(path, ["veb_high"])["veb_high"][1] == pytest.approx(0.5)
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ["veb_low"])
    path.write_text("temp-sweep veb_high\n-40 0.8\n85 nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ["veb_high"])
    path.write_text("temp-sweep veb_high\n-40 0.8\n85\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ["veb_high"])
    path.write_text("temp-sweep veb_high\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, ["veb_high"])


def test_a_temperature_grid_with_a_gap_fails():
    with pytest.raises(bench.BenchError):
        bench.temperature_grid(np.delete(CELSIUS, 60), "circuit.dat")
    assert len(bench.temperature_grid(CELSIUS.copy(), "circuit.dat")) == len(CELSIUS)


def test_the_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_largest_difference_takes_either_sign_in_both_orders():
    circuit = np.full(5, 1.2)
    for errors in ([0.1e-3, -0.4e-3, 0.2e-3, 0, 0], [0, 0, 0.2e-3, -0.4e-3, 0.1e-3], [0.4e-3, 0, 0, 0, -0.1e-3]):
        assert bench.largest_difference(circuit + np.array(errors), circuit) == pytest.approx(0.4e-3)
    with pytest.raises(bench.BenchError):
        bench.largest_difference(circuit[:4], circuit)


def test_better_law_in_both_orders():
    assert bench.better_law({"power": 0.003, "exponential": 0.03}) == "power"
    assert bench.better_law({"power": 0.03, "exponential": 0.003}) == "exponential"
    with pytest.raises(bench.BenchError):
        bench.better_law({"power": 0.003})


def test_circuit_deck_is_the_drift_deck_with_a_tight_sweep(tmp_path):
    deck = bench.circuit_deck(str(MODEL.parent), "/h.spice", "/n.spice")
    drift = (MODEL.parent / "benches" / "drift.sp").read_text()
    assert deck.count(".include /h.spice\n.include /n.spice\n") == 1
    assert deck.index(bench.TIGHT) < deck.index("alter vcode dc=$kept") < deck.index("dc temp")
    assert deck.index("dc vcode 0 31 1") < deck.index(bench.TIGHT)
    assert deck.count("wrdata temp.dat") == drift.count("wrdata temp.dat") == 1
    assert drift.count(bench.DRIFT_SOLVER) == deck.count(bench.MODEL_OPTIONS) == 1
    assert "adc_bridge" not in deck
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "drift.sp").write_text(drift.replace("alter vcode dc=$kept\n", ""))
    with pytest.raises(bench.BenchError):
        bench.circuit_deck(str(tmp_path), "/h.spice", "/n.spice")
    (tmp_path / "benches" / "drift.sp").write_text(drift.replace(bench.DRIFT_SOLVER, ""))
    with pytest.raises(bench.BenchError):
        bench.circuit_deck(str(tmp_path), "/h.spice", "/n.spice")


def test_a_failing_deck_fails_the_bench(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "broken", "broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\ndc vnone 0 1 0.1\n.endc\n.end\n")


# trim yield

def test_yield_reads_exactly_fifty_samples(tmp_path):
    path = tmp_path / "values.csv"
    rows = ["row,where,value,unit,netlist", "drift,tt,7.5,ppm/C,schematic"]
    rows += [f"drift_matching,tt sample {k},{10 + k},ppm/C,schematic" for k in range(1, 51)]
    path.write_text("\n".join(rows) + "\n")
    samples = trim_yield.read_samples(path)
    assert len(samples) == 50 and samples.max() == 60
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_samples(path)
    path.write_text("\n".join(rows[:-1] + ["drift_matching,tt sample 50,garbled,ppm/C,schematic"]) + "\n")
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_samples(path)
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_samples(tmp_path / "missing.csv")


def test_yield_refuses_a_record_of_another_corner(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner": "ss", "parameters": {}, "mirror_gm_over_i": {}}))
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_record(path)
    path.write_text("{")
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_record(path)


def test_worst_of_groups_in_both_orders():
    values = np.arange(100.0)
    assert list(trim_yield.worst_of_groups(values)) == [49.0, 99.0]
    assert list(trim_yield.worst_of_groups(values[::-1])) == [99.0, 49.0]


def test_yields_count_each_limit():
    drift = np.array([10.0, 30.0, 50.0, 70.0])
    value = np.array([1.2, 1.2061, 1.1939, 1.2059])
    shares = trim_yield.yields(drift, value)
    assert shares["value"] == pytest.approx(0.5)
    assert shares["drift"] == pytest.approx(0.5)
    assert shares["stretch"] == pytest.approx(0.25)
    assert shares["matching"] == pytest.approx(0.75 ** 50)
    assert trim_yield.yields(drift[::-1], value[::-1]) == shares
    with pytest.raises(trim_yield.YieldError):
        trim_yield.yields(drift[:3], value)


def test_range_use_known_answer_in_both_orders():
    low, mid, high = [1.15, 1.16, 1.14], [1.2, 1.212, 1.194], [1.25, 1.26, 1.245]
    for order in (slice(None), slice(None, None, -1)):
        use = trim_yield.range_use(low[order], mid[order], high[order], [16, 12, 18][order])
        assert use["mean"] == pytest.approx(0.5 / 3)
        assert use["sigma"] == pytest.approx(math.sqrt(7 / 12))
        assert (use["lowest"], use["highest"]) == (pytest.approx(-0.5), pytest.approx(1.0))
        assert (use["code_low"], use["code_high"], use["at_ends"]) == (12, 18, 0)
        assert use["room_pct"] == pytest.approx(100 * 0.04 / 1.2)
        assert use["room_codes"] == 12


def test_range_use_room_from_the_high_end():
    use = trim_yield.range_use([1.15, 1.14, 1.13], [1.2, 1.2, 1.2], [1.25, 1.23, 1.26], [16, 20, 14])
    assert use["room_pct"] == pytest.approx(100 * 0.03 / 1.2)
    assert (use["code_low"], use["code_high"], use["room_codes"]) == (14, 20, 11)


def test_range_use_counts_the_draws_at_an_end_code():
    use = trim_yield.range_use([1.19, 1.15, 1.1, 1.1], [1.25, 1.2, 1.15, 1.15], [1.3, 1.25, 1.19, 1.2],
                               np.array([0, 16, 31, 31]))
    assert use["at_ends"] == 3
    assert use["room_codes"] == 0
    assert use["room_pct"] == pytest.approx(-100 * 0.01 / 1.2)


@pytest.mark.parametrize("low, mid, high, codes", [
    ([1.15, 1.15], [1.2, 1.2], [1.25, 1.25], [16]),
    ([1.15, 1.15], [1.2, float("nan")], [1.25, 1.25], [16, 16]),
    ([1.15, 1.15], [1.2, 1.2], [1.25, 1.25], [16, 32]),
    ([1.15, 1.15], [1.2, 1.2], [1.25, 1.25], [16, 15.5]),
    ([1.15, 1.15], [1.2, 1.2], [1.25, 1.25], [-1, 16]),
    ([], [], [], []),
])
def test_range_use_refuses_garbled_input(low, mid, high, codes):
    with pytest.raises(trim_yield.YieldError):
        trim_yield.range_use(low, mid, high, codes)


OFFSET = {"sigma": 0.3e-3, "slope_sigma": 0.5e-6, "correlation": -0.6}


def test_yield_of_the_ideal_core_round_trips_through_its_record():
    parameters, _ = ideal_parameters()
    from dataclasses import asdict
    record = {"corner": "tt", "parameters": asdict(parameters),
              "mirror_gm_over_i": {"gm_pfet": 8.0, "gm_nfet": 15.0}}
    result = trim_yield.run_yield(json.loads(json.dumps(record)), OFFSET, count=200)
    assert result["drift"].shape == (200,)
    assert np.all(result["drift"] >= 0)
    assert np.all((result["code"] >= 0) & (result["code"] < 32))
    assert result["range"]["code_low"] == result["code"].min()
    assert result["step_pct"] == pytest.approx(0.0)
    del record["parameters"]["piecewise"]["knee_emitter"]
    with pytest.raises(model.ModelError):
        trim_yield.run_yield(json.loads(json.dumps(record)), OFFSET, count=10)


# the knee under mismatch

def knee(r_k=500e3, i_e=0.0, v_0=0.5):
    return model.Piecewise(flat(0.0), flat(v_0), flat(0.5e-6), flat(r_k), flat(i_e))


def test_an_unloaded_knee_moves_with_its_drive():
    pnp = ideal_parameters()[0].pnp
    for error in (0.02, -0.02):
        assert knee().knee_shift(T, pnp, error) == pytest.approx(np.full(len(T), 0.5 * error), rel=1e-9)


def test_the_knee_transistor_cuts_the_shift():
    # 0.2 uA through 500 kOhm at kT/q: the loop gain R_K I_E/V_T is about 3.9 at 27 C
    pnp = ideal_parameters()[0].pnp
    room = np.array([model.T0])
    vt = model.thermal_voltage(model.T0)
    for error in (0.01, -0.01):
        shift = knee(i_e=0.2e-6).knee_shift(room, pnp, error)[0]
        assert 0.5 + shift + 0.1 * math.exp(shift / vt) == pytest.approx((1 + error) * 0.6, abs=1e-12)
        assert shift == pytest.approx(error * 0.6 / (1 + 0.1 / vt), rel=0.05)


def test_a_larger_is_of_the_knee_lowers_its_voltage_and_adds_its_share():
    pnp = ideal_parameters()[0].pnp
    room = np.array([model.T0])
    assert knee(i_e=0.2e-6).knee_shift(room, pnp, 0.0, 0.01)[0] < 0
    assert knee().knee_shift(room, pnp, 0.0, 0.01)[0] == pytest.approx(0.0, abs=1e-15)
    unloaded = knee()
    share = unloaded.knee_share(room, pnp)[0]
    moved = unloaded.current(room, pnp, knee_is_error=0.01)[0] - unloaded.current(room, pnp)[0]
    assert moved == pytest.approx(0.01 * share, rel=1e-6)


def shifts(**values):
    names = ("xmp1", "xmp2", "xp1", "xp2", "xmn1", "xmn2", "xmg1", "xmg2", "rs", "rk")
    return {name: values.get(name, 0.0) for name in names}


def test_branch_errors_of_each_device():
    gm = {"gm_pfet": 8.0, "gm_nfet": 15.0}
    n_vt = trim_yield.BIAS_DVGS / math.log(8)
    dvgs = trim_yield.BIAS_DVGS
    cases = {
        "xp1": (8.0 * 1e-3, -8.0 * 1e-3),
        "xp2": (0.0, 8.0 * 1e-3),
        "xmp1": (-8.0 * 1e-3 - n_vt * 8.0 * 1e-3 / dvgs, 0.0),
        "xmp2": (n_vt * 8.0 * 1e-3 / dvgs, 0.0),
        "xmn1": (-1e-3 / dvgs, 0.0),
        "xmn2": (1e-3 / dvgs, 0.0),
        "xmg1": (0.0, 15.0 * 1e-3),
        "xmg2": (0.0, -15.0 * 1e-3),
    }
    for name, (knee_error, mirror_error) in cases.items():
        assert trim_yield.branch_errors(shifts(**{name: 1e-3}), gm) == (pytest.approx(knee_error),
                                                                       pytest.approx(mirror_error)), name
    assert trim_yield.branch_errors(shifts(rs=0.01), gm) == (pytest.approx(-0.01), pytest.approx(0.0))
    assert trim_yield.branch_errors(shifts(rk=0.01), gm) == (pytest.approx(0.01), pytest.approx(0.0))


def test_drawn_branch_spreads_follow_the_devices():
    gm = {"gm_pfet": 8.0, "gm_nfet": 15.0}
    draw = trim_yield.draws(40000, 0.003, OFFSET, gm)
    g_p, s_p = 8.0, trim_yield.SIGMA_VTH_PFET
    n_vt, dvgs = trim_yield.BIAS_DVGS / math.log(8), trim_yield.BIAS_DVGS
    mirror = math.sqrt(2) * math.hypot(g_p * s_p, 15.0 * trim_yield.SIGMA_VTH_BRANCH_NFET)
    knee_variance = ((n_vt * g_p * s_p / dvgs) ** 2 + (n_vt * g_p * s_p / dvgs + g_p * s_p) ** 2
                     + g_p ** 2 * s_p ** 2 + 2 * (trim_yield.SIGMA_VTH_BIAS_NFET / dvgs) ** 2
                     + trim_yield.SIGMA_KNEE_UNIT ** 2 * (1 / 3 + 1 / 20))
    assert np.std(draw.m_mirror) == pytest.approx(mirror, rel=0.02)
    assert np.std(draw.m_knee) == pytest.approx(math.sqrt(knee_variance), rel=0.02)
    covariance = np.mean(draw.m_knee * draw.m_mirror)
    assert covariance == pytest.approx(-(g_p * s_p) ** 2, rel=0.1)
    assert np.std(draw.offset) == pytest.approx(0.3e-3, rel=0.02)
    assert np.std(draw.offset_slope) == pytest.approx(0.5e-6, rel=0.02)
    assert np.mean(draw.offset * draw.offset_slope) == pytest.approx(-0.6 * 0.3e-3 * 0.5e-6, rel=0.05)


def test_yield_reads_the_offset_in_volts(tmp_path):
    bench = tmp_path / "spec" / "offset"
    for sample, (offset, change) in enumerate(((0.5, -0.05), (-0.5, 0.05), (1.5, -0.15), (-1.5, 0.15)), start=1):
        folder = bench / f"tt_vdd_3.0_sample_{sample}"
        folder.mkdir(parents=True)
        lines = [f"offset_mv = {offset}", f"offset_cold_mv = {offset}", f"offset_hot_mv = {offset + change}",
                 "vbg_v = 1.2349", "vbg_low_v = 1.232", "vbg_high_v = 1.238"]
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    offset, stats, failures = trim_yield.read_offset(tmp_path, 4)
    assert offset["sigma"] == pytest.approx(1e-3 * math.sqrt(5 / 3))
    assert offset["slope_sigma"] == pytest.approx(1e-4 * math.sqrt(5 / 3) / 125)
    assert offset["correlation"] == pytest.approx(-1.0)
    assert failures == {}
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_offset(tmp_path, 5)
    with pytest.raises(trim_yield.YieldError):
        trim_yield.read_offset(tmp_path / "missing", 4)


def test_an_offset_slope_is_an_offset_that_grows_from_27_c():
    parameters, _ = ideal_parameters()
    sloped = model.solve(parameters, CELSIUS, 15, model.Draw(offset_slope=2e-6))
    for celsius in (-40.0, 27.0, 85.0):
        index = int(np.argmin(np.abs(CELSIUS - celsius)))
        plain = model.solve(parameters, [celsius], 15, model.Draw(offset=2e-6 * (celsius - 27.0)))
        assert sloped.v_bg[index] == pytest.approx(plain.v_bg[0], abs=1e-12)
    assert sloped.v_bg[0] > model.solve(parameters, [-40.0], 15).v_bg[0]


def test_worst_spread_in_both_orders():
    worst = np.arange(1.0, 201.0) * 0.5
    for values in (worst, worst[::-1]):
        spread = trim_yield.worst_spread(values)
        assert spread["median"] == pytest.approx(50.25)
        assert spread["p10"] == pytest.approx(10.45)
        assert spread["p90"] == pytest.approx(90.05)
        assert spread["highest"] == 100.0
        assert spread["met"] == pytest.approx(120 / 200)
    with pytest.raises(trim_yield.YieldError):
        trim_yield.worst_spread([])
