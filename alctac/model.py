# ------------------------------------------------------------------------------
# model.py  Error and noise model of the conversion
# ------------------------------------------------------------------------------
"""Error and noise model of alctac.

An interval T = t_ls - t_hs (ns) becomes a code through the charge that the Gm
cell delivers into the integrator, the held output, and the SAR search on the
CDAC. Every equation is written once here, with the symbol used in the code.

Charge. The gates only take the states 00 (both preset, v_init), 10 or 01 (one
side stepped by Va, common mode v_init + Va/2) and 11 (both stepped, v_init +
Va). The Gm cell's differential current in those states is I_i, I(+Va),
I(-Va) and I_s. The window opens at the release, the first step comes g later,
and the window ends W(c) after the release, c being the trim code. With the
step skew s (ls delay less hs delay), T_e = T + s and

    (1)  Q(T) = Q_0 + k_+ * G_+ * T_e - q_e * E(T_e) + R(T_e)     for T_e >= 0
         Q(T) = Q_0 + k_- * G_- * T_e - q_e * E(T_e) + R(T_e)     for T_e <  0
         G_+  = I(+Va) - I_s,   G_- = I_s - I(-Va)
         Q_0  = I_i * g + I_s * (W(c) - g) + q_x
         E(T) = sign(T) * (1 - exp(-|T| / 0.1 ns))

k_+ and k_- are the shares of the Gm current that reach the integrator's
virtual grounds rather than held nodes, q_e a charge lost at each interval's
edges, and q_x the charge that the release and the steps inject. E takes the
0.1 ns rise of a level-shifter step (typed, not measured). G_+ and G_- differ
by the Gm cell's +Va/-Va asymmetry, k_+ and k_- by that of the loop, and with
q_e they are the sign-dependent error left around zero. A change of I_s from
I_i acts only through the offset. R is the rest of the simulated charge,
piecewise linear through its values at the simulated intervals (zero at
zero) and extended along its end segments, so a bend of the front end over
the range reaches the transfer.

Window. The RC window scales with the nominal Cint of the trim code,

    (2)  W(c) = W_a + (W_b - W_a) * (n(c) - n(a)) / (n(b) - n(a)),
         n(c) = 0.673 + 0.0202 * c

with W_a and W_b simulated at trim codes a and b.

Integrator. The held differential output at the sample, a hold time t_h
after the point where C_e was read, is

    (3)  V_h = H(Q(T) / C_e(c)) * (1 - lambda * t_h) + V_x

C_e is the effective Cint, which holds the OTA's finite-gain error at small
swing. It is simulated at a few trim codes and taken piecewise linear in n(c)
between them. H maps the ideal output swing to the held one, piecewise
linear through the simulated intervals at the reference code and extended
along its end segments, which carries the OTA's gain over the output swing.
lambda is the leakage per ns and V_x the integrator's own output offset.

Conversion. The top plates sample V_h with gain g_s and offset v_s. The offset
section moves them by O(t) when it returns from m + t to m, m being its
centre (minus the lowest offset trim), and each data bit
k lowers them by w_k when set. With the sampling word S = 1000 0000, the SAR
keeps bit k (7 down to 0) when

    (4)  u - sum_j w_j * (b_j - S_j) > 0,
         u = g_s * V_h + v_s + O(t) - V_th + n,
         O(t) = sum_j w_o,j * (o_j(m + t) - o_j(m))

with b_k set on trial. V_th is the comparator threshold and n the noise. Codes
clip at 0 and 255 by construction, and the code grows with T because G_+, G_-,
C_e, g_s and every w_k are positive.

Noise. Every source is referred to u and adds in power:

    (5)  sigma_u^2 = sigma_cmp^2 + 2 k_B T_K / C_top
                     + (g_s / C_e)^2 * (sigma_q^2 + (G * W_s * sigma_ls / Va)^2)

sigma_cmp is the comparator's input noise, C_top the top-plate capacitance
per side, sigma_q the Gm and OTA charge noise over the window, sigma_ls =
sqrt(2 k_B T_K / C_ls) the kT/C of the two level-shifter presets, which acts
like an input offset for the whole window W_s = W(c) - g.

Linearity. The code transition levels T_k (the smallest T with code >= k) are
fitted by least squares with T_k = a + b * k over every transition inside
-2.4 to +2.4 ns. b is the LSB, INL_k = (T_k - a - b * k) / b, and DNL_k =
(T_(k+1) - T_k) / b - 1 for each code whose two transitions lie inside the
range.
"""

import dataclasses
import json
import math

import numpy as np

from . import LSB_PS, ZERO_CODE, trim
from .figures import ReadingError

BOLTZMANN = 1.380649e-23
BITS = 8
OFFSET_CENTRE = -trim.OFFSET_RANGE.start
OFFSET_BITS = trim.OFFSET_BITS
SAMPLE_WORD = 1 << (BITS - 1)
RANGE_NS = 2.4
STEP_NS = 0.0002
EDGE_NS = 0.1


def nominal_cint(code):
    """Nominal Cint of a trim code, relative to the nominal Cint."""
    return 0.673 + 0.0202 * code


# ------------------------------------------------------------------------------
# Parameters of one die at one corner
# ------------------------------------------------------------------------------
@dataclasses.dataclass
class Die:
    # Fields with defaults hold the piecewise parts of equations (1) and (3),
    # flat for R and the identity for H.
    # Gm cell (A), in-loop share and injected charge (C)
    i_plus: float
    i_minus: float
    i_static: float
    i_init: float
    loop_share: float
    loop_share_minus: float
    q_edge: float
    q_inject: float
    va: float

    # timing (ns)
    gap_ns: float
    skew_ns: float
    window_codes: tuple
    window_ns: tuple

    # integrator (F, 1/ns, ns, V)
    cint_codes: tuple
    cint_values: tuple
    leak_per_ns: float
    hold_ns: float
    v_offset: float

    # CDAC and comparator (V, V/V)
    weights: tuple
    offset_weights: tuple
    sample_gain: float
    sample_offset: float
    threshold: float

    # noise (V rms at u, C rms, F)
    sigma_comparator: float = 0.0
    sigma_charge: float = 0.0
    c_top: float = float("inf")
    c_shifter: float = float("inf")
    temp_c: float = 27.0

    # rest of the charge (ns, C) and output swing (V, V)
    residual_ns: tuple = (-1.0, 1.0)
    residual_charge: tuple = (0.0, 0.0)
    swing_ideal: tuple = (-1.0, 1.0)
    swing_held: tuple = (-1.0, 1.0)

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, (tuple, list)) else [value]
            if not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item) or item == float("inf")
                       for item in values):
                raise ReadingError(f"model parameter {field.name} is not a finite number: {value!r}")
        self.weights = tuple(float(weight) for weight in self.weights)
        self.offset_weights = tuple(float(weight) for weight in self.offset_weights)
        self.window_codes = tuple(int(code) for code in self.window_codes)
        self.window_ns = tuple(float(window) for window in self.window_ns)
        self.cint_codes = tuple(int(code) for code in self.cint_codes)
        self.cint_values = tuple(float(value) for value in self.cint_values)
        for points, values in (("residual_ns", "residual_charge"), ("swing_ideal", "swing_held")):
            xs = tuple(float(value) for value in getattr(self, points))
            ys = tuple(float(value) for value in getattr(self, values))
            if len(xs) < 2 or len(ys) != len(xs) or np.any(np.diff(xs) <= 0):
                raise ReadingError(f"{points} needs two or more rising points with one value each: {xs} {ys}")
            setattr(self, points, xs)
            setattr(self, values, ys)
        if np.any(np.diff(self.swing_held) <= 0):
            raise ReadingError(f"the held output must rise with the swing: {self.swing_held}")
        if len(self.cint_codes) < 2 or len(self.cint_values) != len(self.cint_codes) or list(self.cint_codes) != sorted(set(self.cint_codes)):
            raise ReadingError(f"Cint needs two or more rising trim codes with one value each: {self.cint_codes} {self.cint_values}")
        if len(self.weights) != BITS or len(self.offset_weights) != OFFSET_BITS:
            raise ReadingError(f"need {BITS} bit weights and {OFFSET_BITS} offset weights, got {len(self.weights)} and {len(self.offset_weights)}")
        if len(self.window_codes) != 2 or len(self.window_ns) != 2 or self.window_codes[0] == self.window_codes[1]:
            raise ReadingError("the window needs two different trim codes")
        if min(self.weights) <= 0 or min(self.offset_weights) <= 0:
            raise ReadingError(f"every CDAC weight must be positive: {self.weights} {self.offset_weights}")
        if self.gain_plus <= 0 or self.gain_minus <= 0 or self.loop_share <= 0 or self.loop_share_minus <= 0:
            raise ReadingError(f"the Gm cell must give positive signal currents: {self.gain_plus:.4g} A and {self.gain_minus:.4g} A")
        if min(self.cint_values) <= 0 or self.sample_gain <= 0 or self.va <= 0:
            raise ReadingError("Cint, the sampling gain and Va must be positive")

    @property
    def gain_plus(self):
        return self.i_plus - self.i_static

    @property
    def gain_minus(self):
        return self.i_static - self.i_minus

    @property
    def lsb_volts(self):
        """Mean top-plate step per code."""
        return sum(self.weights) / (2 ** BITS - 1)

    def window(self, code):
        (code_a, code_b), (window_a, window_b) = self.window_codes, self.window_ns
        share = (nominal_cint(code) - nominal_cint(code_a)) / (nominal_cint(code_b) - nominal_cint(code_a))
        return window_a + (window_b - window_a) * share

    def cint(self, code):
        points = [nominal_cint(known) for known in self.cint_codes]
        share = np.interp(nominal_cint(code), points, self.cint_values, left=np.nan, right=np.nan) / nominal_cint(code)
        if np.isnan(share):
            # outside the simulated codes, the nearest segment is extended
            index = 0 if code < self.cint_codes[0] else -2
            slope = (self.cint_values[index + 1] - self.cint_values[index]) / (points[index + 1] - points[index])
            return self.cint_values[index] + slope * (nominal_cint(code) - points[index])
        return float(share * nominal_cint(code))

    # ---- equations (1) to (4) ---------------------------------------------------
    def signal_charge(self, effective_ns):
        """Q(T) - Q_0 of equation (1) at T_e."""
        effective = np.asarray(effective_ns, dtype=float)
        slope = np.where(effective >= 0, self.loop_share * self.gain_plus, self.loop_share_minus * self.gain_minus)
        edge = self.q_edge * edge_shape(effective)
        return slope * effective * 1e-9 - edge + piecewise(effective, self.residual_ns, self.residual_charge)

    def charge(self, interval_ns, code):
        base = (self.i_init * self.gap_ns + self.i_static * (self.window(code) - self.gap_ns)) * 1e-9 + self.q_inject
        return base + self.signal_charge(np.asarray(interval_ns, dtype=float) + self.skew_ns)

    def swing(self, ideal):
        """H of equation (3)."""
        return piecewise(ideal, self.swing_ideal, self.swing_held)

    def held(self, interval_ns, code):
        return self.swing(self.charge(interval_ns, code) / self.cint(code)) * (1 - self.leak_per_ns * self.hold_ns) + self.v_offset

    def offset_shift(self, trim_offset):
        sample, centre = OFFSET_CENTRE + trim_offset, OFFSET_CENTRE
        return sum(weight * (((sample >> bit) & 1) - ((centre >> bit) & 1)) for bit, weight in enumerate(self.offset_weights))

    def drive(self, interval_ns, trim_cint, trim_offset, noise=0.0):
        """u of equation (4), in V at the top plates."""
        if trim_cint not in trim.CODES or trim_offset not in trim.OFFSET_RANGE:
            raise ValueError(f"trim_cint {trim_cint} or trim_offset {trim_offset} out of range")
        return (self.sample_gain * self.held(interval_ns, trim_cint) + self.sample_offset
                + self.offset_shift(trim_offset) - self.threshold + noise)

    def codes(self, interval_ns, trim_cint, trim_offset, noise=0.0):
        return sar(self.drive(interval_ns, trim_cint, trim_offset, noise), self.weights)

    def analog_code(self, interval_ns, trim_cint, trim_offset):
        """The code before quantization, 128 + u / (mean step)."""
        return ZERO_CODE + self.drive(interval_ns, trim_cint, trim_offset) / self.lsb_volts

    # ---- equation (5) -----------------------------------------------------------
    def noise_volts(self, trim_cint):
        kelvin = self.temp_c + 273.15
        window = self.window(trim_cint) - self.gap_ns
        gain = 0.5 * (self.gain_plus * self.loop_share + self.gain_minus * self.loop_share_minus)
        shifter = math.sqrt(2 * BOLTZMANN * kelvin / self.c_shifter)
        charge = math.hypot(self.sigma_charge, gain * window * 1e-9 * shifter / self.va)
        sampled = 2 * BOLTZMANN * kelvin / self.c_top
        return math.sqrt(self.sigma_comparator ** 2 + sampled + (self.sample_gain * charge / self.cint(trim_cint)) ** 2)

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)


def load_die(text):
    """A Die from the JSON that to_json wrote. Missing, extra or garbled fields fail."""
    try:
        fields = json.loads(text)
    except (TypeError, ValueError) as error:
        raise ReadingError(f"model parameters are not JSON: {error}") from None
    if not isinstance(fields, dict):
        raise ReadingError("model parameters must be a JSON object")
    names = {field.name for field in dataclasses.fields(Die)}
    required = {field.name for field in dataclasses.fields(Die) if field.default is dataclasses.MISSING}
    if set(fields) - names or required - set(fields):
        raise ReadingError(f"model parameters: unknown {sorted(set(fields) - names)}, missing {sorted(required - set(fields))}")
    return Die(**fields)


def edge_shape(interval_ns):
    """E(T) of equation (1)."""
    interval = np.asarray(interval_ns, dtype=float)
    return np.sign(interval) * (1 - np.exp(-np.abs(interval) / EDGE_NS))


def piecewise(x, points, values):
    """Linear through (points, values), extended along the end segments."""
    x = np.asarray(x, dtype=float)
    points, values = np.asarray(points, dtype=float), np.asarray(values, dtype=float)
    inside = np.interp(x, points, values)
    below = values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    above = values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return np.where(x < points[0], below, np.where(x > points[-1], above, inside))


# ------------------------------------------------------------------------------
# SAR search
# ------------------------------------------------------------------------------
def sar(drive, weights):
    """Codes that the SAR finds for top-plate drives u (equation 4)."""
    drive = np.asarray(drive, dtype=float)
    code = np.full(drive.shape, SAMPLE_WORD, dtype=int)
    residue = drive.copy()
    for bit in range(BITS - 1, -1, -1):
        trial = residue - (0.0 if bit == BITS - 1 else weights[bit])
        keep = trial > 0
        if bit == BITS - 1:
            code = np.where(keep, code, code - SAMPLE_WORD)
            residue = np.where(keep, residue, residue + weights[bit])
        else:
            code = np.where(keep, code | (1 << bit), code)
            residue = np.where(keep, trial, residue)
    return code


# ------------------------------------------------------------------------------
# Transfer, INL and DNL
# ------------------------------------------------------------------------------
def transfer(die, trim_cint, trim_offset, range_ns=RANGE_NS, step_ns=STEP_NS):
    intervals = np.arange(-range_ns, range_ns + step_ns / 2, step_ns)
    return intervals, die.codes(intervals, trim_cint, trim_offset)


def transitions(intervals, codes):
    """{k: T_k} for every code k whose transition (smallest T with code >= k) lies inside the swept range."""
    intervals, codes = np.asarray(intervals, dtype=float), np.asarray(codes)
    if intervals.shape != codes.shape or len(intervals) < 3:
        raise ReadingError("need matching intervals and codes")
    if np.any(np.diff(intervals) <= 0):
        raise ReadingError("intervals must rise")
    running = np.maximum.accumulate(codes)
    levels = {}
    for k in range(int(codes[0]) + 1, int(running[-1]) + 1):
        index = int(np.argmax(running >= k))
        levels[k] = 0.5 * (intervals[index - 1] + intervals[index])
    return levels


def linearity(intervals, codes):
    """(INL per code, DNL per code, LSB in ns, offset in ns) against the best-fit line of the transitions."""
    levels = transitions(intervals, codes)
    if len(levels) < 3:
        raise ReadingError(f"only {len(levels)} code transitions in range")
    ks = np.array(sorted(levels))
    times = np.array([levels[k] for k in ks])
    slope, offset = np.polyfit(ks, times, 1)
    if slope <= 0:
        raise ReadingError("the codes fall as the interval grows")
    inl = (times - offset - slope * ks) / slope
    dnl = np.diff(times) / slope - 1
    return dict(zip(ks.tolist(), inl.tolist())), dict(zip(ks[:-1].tolist(), dnl.tolist())), float(slope), float(offset)


def inl_dnl(die, trim_cint, trim_offset):
    """Largest |INL| and |DNL| in LSB, and the LSB in ps, over -2.4 to +2.4 ns."""
    inl, dnl, slope, _ = linearity(*transfer(die, trim_cint, trim_offset))
    return max(abs(value) for value in inl.values()), max(abs(value) for value in dnl.values()), slope * 1000.0


def agreement(model_codes, transistor_codes):
    """Largest |model code - transistor code| over matching conversions."""
    if len(model_codes) != len(transistor_codes) or not len(model_codes):
        raise ReadingError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    for code in list(model_codes) + list(transistor_codes):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255:
            raise ReadingError(f"not a code: {code!r}")
    return max(abs(int(model) - int(transistor)) for model, transistor in zip(model_codes, transistor_codes))


# ------------------------------------------------------------------------------
# The model die as a tester for the production trim
# ------------------------------------------------------------------------------
class ModelTester:
    """Converts intervals on a model die, so that alctac.trim.run can trim it."""

    def __init__(self, die):
        self.die = die

    def convert(self, intervals_ns, trim_cint, trim_offset):
        return [int(code) for code in self.die.codes(np.asarray(intervals_ns, dtype=float), trim_cint, trim_offset)]


def lsb_error_pct(die, trim_cint, trim_offset):
    _, _, lsb = inl_dnl(die, trim_cint, trim_offset)
    return (lsb / LSB_PS - 1) * 100
