import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
ROOM = 27.0
T0 = ZERO_CELSIUS + ROOM
TARGET = 1.200
CODES = 32

# circuit constants, in res_high_po units (1.41 x 36 um) and pnp units (3.4 x 3.4 um)
Q1_UNITS = 2
Q2_UNITS = 16
R2A_UNITS = 33
R1_UNITS = 3.25
R2B_FIXED_UNITS = 31
RD1_UNITS = 2
RD2_UNITS = 68

# the kit's pnp card: XTI moves with the IS mismatch draw, about its 30 C reference
CARD_XTI = 5.0
CARD_TNOM = ZERO_CELSIUS + 30.0

# output noise at VREF at tt and code 31: an estimate from ngspice's .noise on the whole
# circuit (noise bench, signoff sim signoff/sopar.toml noise --corner tt of 2026-12-25, core
# extracted). Devices are silent in a transient, so the model carries these figures.
NOISE_DENSITY_10HZ = 12.55e-6       # V/sqrt(Hz)
NOISE_DENSITY_1KHZ = 1.379e-6
NOISE_RMS_0P1_10HZ = 84.4e-6        # V
NOISE_RMS_10HZ_100KHZ = 198.0e-6


class ModelError(Exception):
    pass


def kelvin(celsius):
    return np.asarray(celsius, dtype=float) + ZERO_CELSIUS


def thermal_voltage(t):
    return BOLTZMANN * t / CHARGE


# V_EB of one pnp unit: Meijer's form, with the emission coefficient n(T) on every kT/q

@dataclass(frozen=True)
class Pnp:
    v_g0: float
    v_eb0: float
    eta: float
    n0: float
    n1: float
    i0: float
    t0: float = T0

    def emission(self, t):
        return self.n0 + self.n1 * (t - self.t0)

    def v_eb(self, t, i_c):
        vt = self.emission(t) * thermal_voltage(t)
        return (self.v_g0 * (1 - t / self.t0) + self.v_eb0 * t / self.t0
                - self.eta * vt * np.log(t / self.t0) + vt * np.log(i_c / self.i0))

    def collector_current(self, t, v_eb):
        vt = self.emission(t) * thermal_voltage(t)
        return self.i0 * np.exp((v_eb - self.v_eb(t, self.i0)) / vt)


def mismatch_shift(t, emission, m_is):
    """V_EB change of a device whose IS, and with it XTI, is scaled by (1 + m_is)."""
    vt = emission * thermal_voltage(t)
    return -vt * (np.log1p(m_is) + CARD_XTI * m_is * np.log(t / CARD_TNOM))


# beta(T): the kit card's power law, or the reference paper's exponential law

@dataclass(frozen=True)
class Beta:
    law: str
    beta0: float
    slope: float
    t0: float = T0

    def __call__(self, t):
        if self.law == "power":
            return self.beta0 * (t / self.t0) ** self.slope
        if self.law == "exponential":
            return self.beta0 * np.exp(self.slope * (1 / self.t0 - 1 / t))
        raise ModelError(f"unknown beta law {self.law!r}")


@dataclass(frozen=True)
class BetaPair:
    """beta at two emitter currents; between them ln(beta) is linear in ln(I_E)"""
    high: Beta
    low: Beta
    i_high: float
    i_low: float

    def __call__(self, t, i_e):
        b_high, b_low = self.high(t), self.low(t)
        gamma = np.log(b_high / b_low) / math.log(self.i_high / self.i_low)
        return b_high * (i_e / self.i_high) ** gamma


def collector(i_e, beta):
    return i_e * beta / (beta + 1)


def base(i_e, beta):
    return i_e / (beta + 1)


# resistors: quadratic in temperature, ratios by unit count

@dataclass(frozen=True)
class Resistor:
    r0: float
    tc1: float
    tc2: float
    t0: float = T0

    def __call__(self, t):
        dt = t - self.t0
        return self.r0 * (1 + self.tc1 * dt + self.tc2 * dt * dt)


def simulated_range(grid, t):
    grid = np.asarray(grid)
    if np.min(t) < grid[0] - 1e-9 or np.max(t) > grid[-1] + 1e-9:
        raise ModelError(f"temperature outside the simulated {grid[0]:.2f} to {grid[-1]:.2f} K")
    return grid


@dataclass(frozen=True)
class Table:
    """a simulated quantity against temperature in kelvin, linear between points"""
    t: tuple
    y: tuple

    def __call__(self, t):
        return np.interp(t, simulated_range(self.t, t), np.asarray(self.y))


# the piecewise branch: its mirror passes half the knee transistor's collector current into
# NB, zero below the knee but for the few nA that the branch passes there. The model takes
# the branch's simulated current. A mismatch of the knee's drive (the PTAT copy into R_K
# times R_K) or of QK's IS moves it by the change of that half collector current, and a
# mismatch of its mirrors adds a share of their bias current I_P to the difference at D,
# which the common-gate pfet passes only while positive

@dataclass(frozen=True)
class Piecewise:
    current_table: Table
    knee_v_eb: Table
    bias: Table            # I_P/2, the current of the copy into D
    knee_resistor: Table   # R_K
    knee_emitter: Table    # QK's emitter current

    def knee_share(self, t, pnp):
        return 0.5 * pnp.collector_current(t, self.knee_v_eb(t))

    def knee_shift(self, t, pnp, drive_error=0.0, is_error=0.0, iterations=60):
        """change of the knee's V_EB for a relative error of its drive and of QK's IS.

        QK's emitter current is taken from R_K's node, so V + R_K I_E(V) = (1 + drive_error)
        (V_0 + R_K I_E0), with I_E exponential about its simulated value. Above the knee this
        cuts the shift several times; a plain scaling of V_EB would not."""
        v_0, r_k, i_e0 = self.knee_v_eb(t), self.knee_resistor(t), self.knee_emitter(t)
        slope = pnp.emission(t) * thermal_voltage(t)
        load = r_k * i_e0 * (1 + np.asarray(is_error))
        target = (1 + np.asarray(drive_error)) * (v_0 + r_k * i_e0) - v_0
        shift = (target - load) / (1 + load / slope)
        for _ in range(iterations):
            pulled = load * np.exp(shift / slope)
            step = (shift + pulled - target) / (1 + pulled / slope)
            shift = shift - step
            if np.max(np.abs(step)) < 1e-13:
                return shift
        raise ModelError("the knee voltage did not converge")

    def current(self, t, pnp, knee_error=0.0, mirror_error=0.0, knee_is_error=0.0):
        simulated = self.current_table(t)
        shift = self.knee_shift(t, pnp, knee_error, knee_is_error)
        moved = (0.5 * (1 + np.asarray(knee_is_error)) * pnp.collector_current(t, self.knee_v_eb(t) + shift)
                 - self.knee_share(t, pnp))
        floor = min(self.current_table.y)
        return np.maximum(simulated + moved + mirror_error * self.bias(t), floor)


@dataclass(frozen=True)
class TrimTable:
    """R2b with its segment switches, simulated at every code against temperature in kelvin"""
    t: tuple
    r: tuple               # one row a code

    def __call__(self, code, t):
        grid = simulated_range(self.t, t)
        rows = np.array([np.interp(np.ravel(t), grid, row) for row in np.asarray(self.r)])
        rows = rows.reshape((CODES,) + np.shape(t))
        return rows[np.asarray(code)]


@dataclass(frozen=True)
class Parameters:
    pnp: Pnp
    beta: BetaPair
    r2a: Resistor
    r_b: Resistor
    divider: float
    r2b: TrimTable
    piecewise: Piecewise
    offset: Table          # op-amp input offset, V_A - V_B


# one draw of mismatch; zero is the typical circuit

@dataclass
class Draw:
    m_is_q1: np.ndarray | float = 0.0
    m_is_q2: np.ndarray | float = 0.0
    m_beta_q1: np.ndarray | float = 0.0
    m_beta_q2: np.ndarray | float = 0.0
    m_r2a: np.ndarray | float = 0.0
    m_r2b: np.ndarray | float = 0.0
    m_r1: np.ndarray | float = 0.0
    m_rb: np.ndarray | float = 0.0
    m_divider: np.ndarray | float = 0.0
    m_knee: np.ndarray | float = 0.0
    m_is_knee: np.ndarray | float = 0.0
    m_mirror: np.ndarray | float = 0.0
    offset: np.ndarray | float = 0.0
    offset_slope: np.ndarray | float = 0.0     # V/K, about 27 C


@dataclass
class Solution:
    t: np.ndarray
    i_a: np.ndarray
    i_b: np.ndarray
    v_nb: np.ndarray
    v_a: np.ndarray
    v_bg: np.ndarray
    v_ref: np.ndarray
    terms: dict = field(default_factory=dict)


def leg_v_eb(parameters, t, i_e, units, m_is, m_beta):
    beta = parameters.beta(t, i_e / units) * (1 + m_beta)
    v = parameters.pnp.v_eb(t, collector(i_e / units, beta))
    return v + mismatch_shift(t, parameters.pnp.emission(t), m_is), beta


def solve(parameters, celsius, code, draw=None, iterations=40):
    """VREF(T) of the closed loop at one trim code: the op-amp holds V_A - V_B at its offset.

    I_B R1 = V_EB1(I_A/2) - V_EB2(I_B/16) - V_os and I_A R2a = I_B R2b - V_os, solved for
    I_B by fixed-point iteration (the two V_EB move together, so it contracts fast); then
    V_NB = R_B (I_A/(beta1+1) + I_B/(beta2+1) + I_PW), V_BG = V_NB + V_EB1 + I_A R2a."""
    draw = draw or Draw()
    t = kelvin(celsius)
    code = np.asarray(code)
    if np.any((code < 0) | (code >= CODES)):
        raise ModelError(f"trim code outside 0 to {CODES - 1}")

    r2a = parameters.r2a(t) * (1 + draw.m_r2a)
    r1 = parameters.r2a(t) * R1_UNITS / R2A_UNITS * (1 + draw.m_r1)
    r2b = parameters.r2b(code, t) * (1 + draw.m_r2b)
    r_b = parameters.r_b(t) * (1 + draw.m_rb)
    v_os = parameters.offset(t) + draw.offset + draw.offset_slope * (t - T0)

    i_b = np.full(np.broadcast(t, r2b, r1, v_os).shape, 2e-6)
    for _ in range(iterations):
        i_a = (i_b * r2b - v_os) / r2a
        v_eb1, beta1 = leg_v_eb(parameters, t, i_a, Q1_UNITS, draw.m_is_q1, draw.m_beta_q1)
        v_eb2, beta2 = leg_v_eb(parameters, t, i_b, Q2_UNITS, draw.m_is_q2, draw.m_beta_q2)
        updated = (v_eb1 - v_eb2 - v_os) / r1
        if np.any(~np.isfinite(updated)) or np.any(updated <= 0):
            raise ModelError("no working point: the PTAT drop is not positive")
        converged = np.max(np.abs(updated - i_b)) < 1e-15
        i_b = updated
        if converged:
            break
    else:
        raise ModelError("the leg currents did not converge")

    i_a = (i_b * r2b - v_os) / r2a
    v_eb1, beta1 = leg_v_eb(parameters, t, i_a, Q1_UNITS, draw.m_is_q1, draw.m_beta_q1)
    _, beta2 = leg_v_eb(parameters, t, i_b, Q2_UNITS, draw.m_is_q2, draw.m_beta_q2)
    i_base = Q1_UNITS * base(i_a / Q1_UNITS, beta1) + Q2_UNITS * base(i_b / Q2_UNITS, beta2)
    i_pw = parameters.piecewise.current(t, parameters.pnp, draw.m_knee, draw.m_mirror, draw.m_is_knee)
    v_nb = r_b * (i_base + i_pw)
    v_a = v_nb + v_eb1
    v_bg = v_a + i_a * r2a
    v_ref = v_bg * parameters.divider * (1 + draw.m_divider)
    terms = {"v_eb1": v_eb1, "v_base": r_b * i_base, "v_pw": r_b * i_pw, "v_ptat": i_a * r2a}
    return Solution(t, i_a, i_b, v_nb, v_a, v_bg, v_ref, terms)


# figures

def box_drift(celsius, v_ref):
    """box-method drift in ppm/C, against the value at 27 C"""
    celsius = np.asarray(celsius, dtype=float)
    v_ref = np.asarray(v_ref, dtype=float)
    if celsius.ndim != 1 or len(celsius) < 2 or np.any(np.diff(celsius) <= 0):
        raise ModelError("temperatures must rise, with at least two points")
    room = np.argmin(np.abs(celsius - ROOM))
    if abs(celsius[room] - ROOM) > 1e-6:
        raise ModelError("no point at 27 C")
    span = celsius[-1] - celsius[0]
    return 1e6 * (v_ref.max(axis=-1) - v_ref.min(axis=-1)) / (v_ref[..., room] * span)


def nearest_code(values, target=TARGET):
    """index of the code whose output is nearest the target; ties go to the lower code"""
    values = np.asarray(values, dtype=float)
    if values.shape[-1] != CODES or not np.all(np.isfinite(values)):
        raise ModelError(f"need {CODES} finite outputs, one a code")
    return np.argmin(np.abs(values - target), axis=-1)


def trim(parameters, draw=None):
    """the code chosen at 27 C, as the drift bench chooses it"""
    codes = np.arange(CODES)
    room = np.array([ROOM])
    values = np.stack([solve(parameters, room, code, draw).v_ref[..., 0] for code in codes], axis=-1)
    return nearest_code(values)


# parameter fits from block simulations

def fit_pnp(t, i_c_high, v_eb_high, i_c_low, v_eb_low, i0, passes=4):
    """least squares of Meijer's form with n(T) = n0 + n1 (T - T0), over both currents.

    eta multiplies n(T) kT/q, so its column takes the shape of n(T) from the pass before."""
    shape = np.ones_like(t)
    for _ in range(passes):
        def columns(t, i_c, shape):
            vt = thermal_voltage(t)
            log_i = vt * np.log(i_c / i0)
            return np.column_stack([1 - t / T0, t / T0, -shape * vt * np.log(t / T0), log_i,
                                    (t - T0) * log_i])

        design = np.vstack([columns(t, i_c_high, shape), columns(t, i_c_low, shape)])
        v_eb = np.concatenate([v_eb_high, v_eb_low])
        (v_g0, v_eb0, eta_n0, n0, n1), *_ = np.linalg.lstsq(design, v_eb, rcond=None)
        shape = 1 + n1 / n0 * (t - T0)

    pnp = Pnp(v_g0=float(v_g0), v_eb0=float(v_eb0), eta=float(eta_n0 / n0), n0=float(n0),
              n1=float(n1), i0=i0)
    residual = np.concatenate([pnp.v_eb(t, i_c_high) - v_eb_high, pnp.v_eb(t, i_c_low) - v_eb_low])
    return pnp, float(np.max(np.abs(residual)))


def fit_beta(t, beta, law):
    """ln(beta) is linear in ln(T/T0) for the power law and in 1/T0 - 1/T for the exponential"""
    x = np.log(t / T0) if law == "power" else 1 / T0 - 1 / t
    design = np.column_stack([np.ones_like(t), x])
    (log_beta0, slope), *_ = np.linalg.lstsq(design, np.log(beta), rcond=None)
    fitted = Beta(law, float(np.exp(log_beta0)), float(slope))
    return fitted, float(np.max(np.abs(fitted(t) / beta - 1)))


def fit_resistor(t, r):
    dt = t - T0
    design = np.column_stack([np.ones_like(t), dt, dt * dt])
    (a, b, c), *_ = np.linalg.lstsq(design, r, rcond=None)
    fitted = Resistor(float(a), float(b / a), float(c / a))
    return fitted, float(np.max(np.abs(fitted(t) / r - 1)))


# parameters as the model bench records them

def parameters_from_record(record):
    try:
        p = record["parameters"]
        beta = p["beta"]
        piecewise = p["piecewise"]
        return Parameters(
            pnp=Pnp(**p["pnp"]),
            beta=BetaPair(Beta(**beta["high"]), Beta(**beta["low"]), beta["i_high"], beta["i_low"]),
            r2a=Resistor(**p["r2a"]),
            r_b=Resistor(**p["r_b"]),
            divider=float(p["divider"]),
            r2b=TrimTable(tuple(p["r2b"]["t"]), tuple(map(tuple, p["r2b"]["r"]))),
            piecewise=Piecewise(*(Table(**piecewise[name]) for name in
                                  ("current_table", "knee_v_eb", "bias", "knee_resistor", "knee_emitter"))),
            offset=Table(**p["offset"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"model record: missing or malformed {error}") from None
