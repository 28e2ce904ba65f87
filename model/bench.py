import json
import os
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import sopar_model as model  # noqa: E402

COLD, HOT, STEP = -40, 85, 1
TABLE_STEP = 5             # the trim table's temperature step: its rows are near linear
I_HIGH = 1.0e-6            # emitter current of a Q1 unit at 27 C
I_LOW = 0.125e-6           # and of a Q2 unit
V_LEG = 0.69               # A and B at 27 C, for the switches' and mirrors' working point
V_LEG_SLOPE = -1.85e-3
V_BG = 1.235
V_NB = 9.5e-3
MIN_R2A = 0.1              # volts across R2a of a core in its working state

# ngspice's default reltol of 1e-3 leaves up to 0.2 mV of VREF unconverged in a coarse
# temperature sweep, which is most of the agreement budget. At the default of 50 Newton
# steps a sweep point of the op-amp's servo fell back to gmin stepping and landed at
# VBG = -0.49 V, so the sweeps get 500
OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=500"
# the whole circuit's sweep starts every point from a cold start through gmin stepping (no
# plain Newton attempt first, a gmin step of 3) with 500 Newton steps a gmin step: at 20, six
# points of the sweep at tt ran out of steps and fell back to a transient operating point, and
# the sweep read up to 5.9 mV low
TIGHT = "option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=500"

# the whole circuit is the drift bench's own deck, given the run's models and netlists and a
# tight tolerance from the kept code on; its code search keeps the default, since it needs
# only the order of the outputs and is slow at tight tolerances
DRIFT_DECK = "benches/drift.sp"
DRIFT_TOP = ".include cells/sopar.spice\n"
DRIFT_KEPT = "alter vcode dc=$kept\nop\n"
# the drift deck starts each sweep point from the one before (its event-driven bridge) at a
# tolerance of 1e-5; a trial of that start at this bench's 1e-6 sent some points to a false
# state, so the bridge is left out here and each point starts cold
DRIFT_SOLVER = """aev [VDD] [EVD] evbridge
.model evbridge adc_bridge(in_low=0.5 in_high=1.0)
.options reltol=1e-5 vntol=1e-8
"""
MODEL_OPTIONS = ".options noopiter gminfactor=3\n"


def circuit_deck(root, header, netlist):
    path = Path(root) / DRIFT_DECK
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    for anchor in (DRIFT_TOP, DRIFT_KEPT, DRIFT_SOLVER):
        if text.count(anchor) != 1:
            fail(f"{path}: no single line {anchor.splitlines()[0]!r} to build the model bench's deck on")
    title, rest = text.split("\n", 1)
    rest = rest.replace(DRIFT_TOP, f".include {header}\n.include {netlist}\n.include {root}/cells/sopar.spice\n")
    rest = rest.replace(DRIFT_KEPT, f"{TIGHT}\n{DRIFT_KEPT}")
    rest = rest.replace(DRIFT_SOLVER, MODEL_OPTIONS)
    return f"{title}, for the model bench\n{rest}"


PNP = """SOPAR model bench: one pnp unit at the two leg currents, base and collector grounded
.include {header}

ieh 0 EH {i_high}
vbh BH 0 0
xqh 0 BH EH sky130_fd_pr__pnp_05v5_W3p40L3p40
iel 0 EL {i_low}
vbl BL 0 0
xql 0 BL EL sky130_fd_pr__pnp_05v5_W3p40L3p40
{options}

.control
set wr_singlescale
set wr_vecnames
dc temp {cold} {hot} {step}
let veb_high = v(eh)
let veb_low = v(el)
let ib_high = i(vbh)
let ib_low = i(vbl)
wrdata pnp.dat veb_high veb_low ib_high ib_low
.endc
.end
"""

# the legs are held at one voltage, so the pnps carry nothing and each source current is
# a resistance; a second core, with its legs and VBG on their own source, gives R_B alone
# at the base node's own few mV. The switches' gate rail is fed from the bias line, so the
# bias cell runs here as in the circuit
RESISTORS = """SOPAR model bench: the core's resistors and the trim switches at every code
.include {header}
.include {netlist}

vdd VDD 0 {{vdd}}
ren VDD EN 1k
vcode CODE 0 0
bt4 TRIM4 0 V = v(VDD)*(floor(v(CODE)/16+0.01) - 2*floor(v(CODE)/32+0.01))
bt3 TRIM3 0 V = v(VDD)*(floor(v(CODE)/8+0.01) - 2*floor(v(CODE)/16+0.01))
bt2 TRIM2 0 V = v(VDD)*(floor(v(CODE)/4+0.01) - 2*floor(v(CODE)/8+0.01))
bt1 TRIM1 0 V = v(VDD)*(floor(v(CODE)/2+0.01) - 2*floor(v(CODE)/4+0.01))
bt0 TRIM0 0 V = v(VDD)*(floor(v(CODE)+0.01) - 2*floor(v(CODE)/2+0.01))

vbg VBG 0 {v_bg}
bleg LEG 0 V = {v_leg} + {v_leg_slope}*(temper - 27)
va A LEG 0
vb B LEG 0
vnb NB LEG 0
xstart EN VBG A B PB ENB DIP VDD 0 sopar_start
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD 0 sopar_trim
xcore VBG A B NB T5 T4 T3 T2 T1 VREF 0 sopar_core

vbase NB2 0 {v_nb}
vlegs LEGS 0 {v_nb}
xcore2 LEGS LEGS LEGS NB2 U5 U4 U3 U2 U1 VREF2 0 sopar_core
{options}

.control
set wr_singlescale
set wr_vecnames
dc temp {cold} {hot} {table_step} vcode 0 31 1
let code = v(code)
let r2a = (v(vbg) - v(a))/i(va)
let r2b = (v(vbg) - v(b))/i(vb)
let rb = v(nb2)/(-i(vbase))
let divider = v(vref)/v(vbg)
wrdata resistors.dat code r2a r2b rb divider
.endc
.end
"""

PIECEWISE = """SOPAR model bench: the piecewise branch into a base node held at its working voltage
.include {header}
.include {netlist}

vdd VDD 0 {{vdd}}
ren VDD EN 1k
vbg VBG 0 {v_bg}
bleg LEG 0 V = {v_leg} + {v_leg_slope}*(temper - 27)
va A LEG 0
vb B LEG 0
vnb NB 0 {v_nb}
xstart EN VBG A B PB ENB DIP VDD 0 sopar_start
xpwl PB NB ENB VDD 0 sopar_pwl
{options}

.control
set wr_singlescale
set wr_vecnames
save all @m.xpwl.xp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpwl.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @q.xpwl.xqk.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
dc temp {cold} {hot} {step}
let ipw = i(vnb)
let veb_knee = v(xpwl.k) - v(xpwl.g)
let bias = @m.xpwl.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let drive = @m.xpwl.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let emitter = @q.xpwl.xqk.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
wrdata piecewise.dat ipw veb_knee bias drive emitter

* the mirrors' gm/I, which turn their threshold mismatch into a current error at D
option temp=27
op
let gm_pfet = @m.xpwl.xp2.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xpwl.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let gm_nfet = @m.xpwl.xmg2.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xpwl.xmg2.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata piecewise_gm.dat gm_pfet gm_nfet
.endc
.end
"""

# the op-amp's offset moves with its load (about 30 uV per uA at tt), so it is simulated
# at the inputs, output and load current that the model predicts without it; the servo
# source sets A so that VBG sits at the predicted value. Its reach is limited to 50 mV
# because with A far above B the cascode xm6c cuts the source off, and the load then holds
# VBG at -0.5 V, a second solution that a sweep point at 85 C fell into. Its points start as the
# whole circuit's do (MODEL_OPTIONS): with a plain Newton attempt first, a point could fall back
# to a transient operating point 36 mV off the servo's target (with the planted knee fault)
OPAMP = """SOPAR model bench: op-amp input offset at the model's working point
.include {header}
.include {netlist}

vdd VDD 0 {{vdd}}
ren VDD EN 1k
bcm B 0 V = pwl(temper, {v_b})
bservo A 0 V = v(B) + 0.05*tanh((pwl(temper, {v_bg}) - v(VBG))/0.05)
bload VBG 0 I = pwl(temper, {i_load})
xstart EN VBG A B PB ENB DIP VDD 0 sopar_start
rch 0 CHOP 1k
xclock ENB CHOP PB P1 P1B P2 P2B VDD 0 sopar_clock
xop A B VBG PB ENB DIP CHOP DIP P1 P1B P2 P2B VDD 0 sopar_opamp
.nodeset v(VBG)={v_bg0}
{options}
{start}
.control
set wr_singlescale
set wr_vecnames
dc temp {cold} {hot} {step}
let offset = v(a) - v(b)
let vbg = v(vbg)
wrdata opamp.dat offset vbg
.endc
.end
"""


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    words = log.read_text().lower()
    if status != 0 or "error" in words or "aborted" in words:
        fail(f"{deck}: ngspice failed (exit {status}), see {log}")


def read_table(path, names):
    """columns of a wrdata file by name, read by measure.py; any missing, short or unreadable
    row fails"""
    try:
        return measure.read_table(str(Path(path).parent), Path(path).name, names)
    except measure.Failure as error:
        fail(str(error))


def temperature_grid(celsius, path, step=STEP):
    expected = np.arange(COLD, HOT + step / 2, step)
    if len(celsius) != len(expected) or np.max(np.abs(celsius - expected)) > 1e-6:
        fail(f"{path}: temperatures are not {COLD} to {HOT} C in steps of {step}")
    return celsius


def pwl_points(celsius, values):
    return ", ".join(f"{t:g}, {v:.9g}" for t, v in zip(celsius, values))


# block parameters

def pnp_parameters(folder):
    data = read_table(Path(folder) / "pnp.dat",
                      ["temp-sweep", "veb_high", "veb_low", "ib_high", "ib_low"])
    celsius = temperature_grid(data["temp-sweep"], "pnp.dat")
    t = model.kelvin(celsius)
    if np.any(data["ib_high"] <= 0) or np.any(data["ib_low"] <= 0):
        fail("pnp.dat: base current not positive")
    i_c_high, i_c_low = I_HIGH - data["ib_high"], I_LOW - data["ib_low"]
    pnp, residual = model.fit_pnp(t, i_c_high, data["veb_high"], i_c_low, data["veb_low"], I_HIGH)
    fits = {}
    for current, i_c, i_b in (("high", i_c_high, data["ib_high"]), ("low", i_c_low, data["ib_low"])):
        for law in ("power", "exponential"):
            fits[current, law] = model.fit_beta(t, i_c / i_b, law)
    return pnp, residual, fits


def resistor_parameters(folder):
    data = read_table(Path(folder) / "resistors.dat",
                      ["temp-sweep", "code", "r2a", "r2b", "rb", "divider"])
    points = len(np.arange(COLD, HOT + TABLE_STEP / 2, TABLE_STEP))
    if len(data["code"]) != points * model.CODES:
        fail(f"resistors.dat: {len(data['code'])} rows for {model.CODES} codes of {points} temperatures")
    codes = np.rint(data["code"]).reshape(model.CODES, points)
    if np.any(codes != np.arange(model.CODES)[:, None]):
        fail("resistors.dat: codes out of order")
    celsius = temperature_grid(data["temp-sweep"][:points], "resistors.dat", TABLE_STEP)
    t = model.kelvin(celsius)
    r2a = data["r2a"][:points]
    r2a_fit, r2a_residual = model.fit_resistor(t, r2a)
    rb_fit, rb_residual = model.fit_resistor(t, data["rb"][:points])
    if max(r2a_residual, rb_residual) > 1e-4:
        fail(f"resistors.dat: R2a or R_B is not quadratic in temperature "
             f"({max(r2a_residual, rb_residual):.2e})")
    divider = data["divider"]
    if np.ptp(divider) > 1e-9:
        fail("resistors.dat: the divider ratio moves with temperature or code")
    r2b = model.TrimTable(tuple(t), tuple(map(tuple, data["r2b"].reshape(model.CODES, points))))
    return r2a_fit, rb_fit, float(divider[0]), r2b


def piecewise_parameters(folder, pnp):
    data = read_table(Path(folder) / "piecewise.dat",
                      ["temp-sweep", "ipw", "veb_knee", "bias", "drive", "emitter"])
    celsius = temperature_grid(data["temp-sweep"], "piecewise.dat")
    if np.any(data["bias"] <= 0):
        fail("piecewise.dat: the branch's bias current is not positive")
    if np.any(data["emitter"] < 0) or np.any(data["drive"] <= data["emitter"]):
        fail("piecewise.dat: the knee's emitter current is negative or not below its drive")
    t = model.kelvin(celsius)
    knee_resistor = data["veb_knee"] / (data["drive"] - data["emitter"])
    piecewise = model.Piecewise(*(model.Table(tuple(t), tuple(values)) for values in
                                  (data["ipw"], data["veb_knee"], data["bias"], knee_resistor, data["emitter"])))
    # how far the branch is from half the knee's collector current plus its floor at -40 C
    share = piecewise.knee_share(t, pnp)
    knee_error = np.max(np.abs(share + (data["ipw"][0] - share[0]) - data["ipw"]))
    gm = read_table(Path(folder) / "piecewise_gm.dat", ["gm_pfet", "gm_nfet"])
    gm = {name: float(values[0]) for name, values in gm.items()}
    if min(gm.values()) <= 0:
        fail("piecewise_gm.dat: a gm/I is not positive")
    return piecewise, data["ipw"], float(knee_error), gm


def opamp_offset(folder, celsius, first):
    data = read_table(Path(folder) / "opamp.dat", ["temp-sweep", "offset", "vbg"])
    temperature_grid(data["temp-sweep"], "opamp.dat")
    gap = np.max(np.abs(data["vbg"] - first.v_bg))
    if gap > 1e-3:
        fail(f"opamp.dat: the servo left VBG {gap * 1e3:.3g} mV from its target")
    return model.Table(tuple(model.kelvin(celsius)), tuple(data["offset"]))


# the bench

def largest_difference(model_v, circuit_v):
    model_v, circuit_v = np.asarray(model_v), np.asarray(circuit_v)
    if model_v.shape != circuit_v.shape or model_v.size == 0:
        fail("model and circuit sweeps differ in length")
    return float(np.max(np.abs(model_v - circuit_v)))


def better_law(residuals):
    """the beta law with the smaller largest residual"""
    if set(residuals) != {"power", "exponential"}:
        fail(f"beta fits of {sorted(residuals)}, not the power and exponential laws")
    return min(residuals, key=residuals.get)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    root = os.getcwd()
    sweep = {"cold": COLD, "hot": HOT, "step": STEP, "table_step": TABLE_STEP, "options": OPTIONS}
    paths = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "root": root}
    legs = {"v_bg": V_BG, "v_leg": V_LEG, "v_leg_slope": V_LEG_SLOPE, "v_nb": V_NB}

    run(folder, "circuit", circuit_deck(root, paths["header"], paths["netlist"]))
    run(folder, "pnp", PNP.format(**paths, **sweep, i_high=I_HIGH, i_low=I_LOW))
    run(folder, "resistors", RESISTORS.format(**paths, **sweep, **legs))
    run(folder, "piecewise", PIECEWISE.format(**paths, **sweep, **legs))

    kept = read_table(Path(folder) / "kept.dat", ["code"])["code"]
    if len(kept) != 1 or kept[0] != np.rint(kept[0]) or not 0 <= kept[0] < model.CODES:
        fail("kept.dat: no trim code")
    code = int(kept[0])
    circuit = read_table(Path(folder) / "temp.dat", ["temp-sweep", "vref", "vr2a"])
    celsius = temperature_grid(circuit["temp-sweep"], "temp.dat")
    if np.min(circuit["vr2a"]) < MIN_R2A:
        fail(f"temp.dat: {1e3 * np.min(circuit['vr2a']):.3g} mV across R2a, the core is not running")

    pnp, veb_residual, beta_fits = pnp_parameters(folder)
    r2a, r_b, divider, r2b = resistor_parameters(folder)
    piecewise, ipw, knee_error, mirror_gm = piecewise_parameters(folder, pnp)
    laws = {law: max(beta_fits["high", law][1], beta_fits["low", law][1])
            for law in ("power", "exponential")}
    law = better_law(laws)
    beta = model.BetaPair(beta_fits["high", law][0], beta_fits["low", law][0], I_HIGH, I_LOW)

    no_offset = model.Table((model.kelvin(COLD), model.kelvin(HOT)), (0.0, 0.0))
    parameters = model.Parameters(pnp, beta, r2a, r_b, divider, r2b, piecewise, no_offset)
    first = model.solve(parameters, celsius, code)
    i_load = first.i_a + first.i_b + first.v_bg / (r2a(first.t) * (model.RD1_UNITS + model.RD2_UNITS) / model.R2A_UNITS)
    run(folder, "opamp", OPAMP.format(
        **paths, **sweep, v_b=pwl_points(celsius, first.v_a), v_bg=pwl_points(celsius, first.v_bg),
        i_load=pwl_points(celsius, i_load), v_bg0=f"{first.v_bg[np.argmin(np.abs(celsius - 27))]:.6f}",
        start=MODEL_OPTIONS))
    offset = opamp_offset(folder, celsius, first)

    parameters = model.Parameters(pnp, beta, r2a, r_b, divider, r2b, piecewise, offset)
    solution = model.solve(parameters, celsius, code)
    error = largest_difference(solution.v_ref, circuit["vref"])
    other = "exponential" if law == "power" else "power"
    other_beta = model.BetaPair(beta_fits["high", other][0], beta_fits["low", other][0], I_HIGH, I_LOW)
    other_error = largest_difference(model.solve(replace(parameters, beta=other_beta), celsius, code).v_ref,
                                     circuit["vref"])
    room = np.argmin(np.abs(celsius - model.ROOM))
    model_code = int(model.trim(parameters))

    figure("error_mv", 1e3 * error)
    figure("drift_ppm", model.box_drift(celsius, solution.v_ref))
    figure("vref_v", solution.v_ref[room])
    figure("code", code)
    figure("model_code", model_code)
    figure("circuit_drift_ppm", model.box_drift(celsius, circuit["vref"]))
    figure("circuit_vref_v", circuit["vref"][room])
    figure("v_r2a_mv", 1e3 * circuit["vr2a"][room])
    figure("eta", pnp.eta)
    figure("v_g0_v", pnp.v_g0)
    figure("emission", pnp.n0)
    figure("veb_fit_uv", 1e6 * veb_residual)
    figure("beta_27", beta.high(model.T0))
    figure("beta_xtb", beta_fits["high", "power"][0].slope)
    figure("beta_power_fit_pct", 100 * laws["power"])
    figure("beta_exponential_fit_pct", 100 * laws["exponential"])
    figure(f"error_{other}_beta_mv", 1e3 * other_error)
    figure("ipw_85_na", 1e9 * ipw[-1])
    figure("knee_error_na", 1e9 * knee_error)
    figure("offset_27_uv", 1e6 * offset(model.T0))
    figure("v_nb_27_mv", 1e3 * solution.v_nb[room])

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "beta_law": law,
        "code": code,
        "celsius": celsius.tolist(),
        "circuit_vref": circuit["vref"].tolist(),
        "model_vref": solution.v_ref.tolist(),
        "parameters": asdict(parameters),
        "mirror_gm_over_i": mirror_gm,
    }
    (Path(folder) / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
