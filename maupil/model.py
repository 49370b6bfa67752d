"""Maupil loop model"""

import json
import weakref
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

BANDS = 16
TRIM_CODES = 256

# Ring taps in ring cycles after the rising edge of x2, for three equal stages
X0_FALL = 1 / 6
X1_RISE = 2 / 6
X0_RISE = 4 / 6
X1_FALL = 5 / 6

# Time constant of the ring's floor filter, which starts from zero after power-down
FLOOR_TAU = 1.35e-6

# Residual, ring edge after the injected edge, that a parameter set without its
# own trim residual is taken at
EARLY_TARGET = 10e-12

# Width of the straight-line fit that gives the correction's slope
BETA_WINDOW = 18e-12


@dataclass
class Params:
    corner: str
    f_ref: float
    v_points: list
    band_freq: list
    k_prop_ratio: float
    i_int_unit: float
    i_prop_unit: float
    c_int: float
    r_prop: float
    c_prop: float
    v_mid: float
    detector_offset: float
    divider_delay: float
    injector_delay: list
    beta_curve: list
    sampler_offset: float
    r_mid: float = 0.0
    c_mid: float = 0.0
    trim_residual: float = EARLY_TARGET

    def __post_init__(self):
        self.check()

    def check(self):
        """Refuse a parameter set that the plant can't run on."""
        problems = []
        v_points = np.asarray(self.v_points, dtype=float)
        band_freq = np.asarray(self.band_freq, dtype=float)
        if v_points.ndim != 1 or v_points.size < 2 or np.any(np.diff(v_points) <= 0):
            problems.append("v_points must be two or more ascending voltages")
        elif band_freq.shape != (BANDS, v_points.size):
            problems.append(f"band_freq must be {BANDS} rows of {v_points.size} frequencies")
        elif np.any(band_freq <= 0) or np.any(np.diff(band_freq, axis=1) <= 0):
            problems.append("every band must rise in frequency with v_int")
        if len(self.injector_delay) != TRIM_CODES:
            problems.append(f"injector_delay must hold {TRIM_CODES} codes")
        curve = np.asarray(self.beta_curve, dtype=float)
        if curve.ndim != 2 or curve.shape[1] != 2 or curve.shape[0] < 2 or np.any(np.diff(curve[:, 0]) <= 0):
            problems.append("beta_curve must be [error, correction] pairs with ascending errors")
        for name in ("f_ref", "k_prop_ratio", "i_int_unit", "i_prop_unit", "c_int", "r_prop", "c_prop", "v_mid"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                problems.append(f"{name} must be a positive number, not {value!r}")
        if self.r_mid < 0 or self.c_mid < 0 or (self.r_mid > 0) != (self.c_mid > 0):
            problems.append("r_mid and c_mid must both be positive, or both zero for a stiff v_mid")
        numbers = [self.detector_offset, self.divider_delay, self.sampler_offset, self.trim_residual,
                   *self.injector_delay]
        if not np.all(np.isfinite(np.asarray(numbers, dtype=float))):
            problems.append("a delay or offset is not a number")
        if problems:
            raise ValueError("; ".join(problems))

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path) -> "Params":
        data = json.loads(Path(path).read_text())
        names = set(cls.__dataclass_fields__)
        optional = {"r_mid", "c_mid", "trim_residual"}
        if not names - optional <= set(data) <= names:
            missing = sorted(names - optional - set(data))
            extra = sorted(set(data) - names)
            raise ValueError(f"{path}: missing {missing}, unknown {extra}")
        return cls(**data)

    @classmethod
    def typical(cls) -> "Params":
        """tt figures from the schematic runs, until the model bench measures them."""
        band_freq_mhz = [
            [1102.1, 1391.6, 1659.2], [996.8, 1263.9, 1511.3], [900.0, 1144.5, 1371.7], [827.4, 1054.6, 1266.0],
            [749.4, 956.9, 1150.4], [698.0, 892.4, 1074.0], [648.3, 830.0, 999.7], [609.2, 780.7, 941.0],
            [561.6, 720.2, 868.5], [532.0, 682.6, 823.7], [502.7, 645.2, 779.0], [478.8, 614.8, 742.5],
            [451.4, 579.9, 700.6], [432.0, 555.2, 670.9], [412.4, 530.1, 640.9], [396.1, 509.4, 615.9]]
        injector_delay = [0.61e-9 + (code >> 5) * 0.25e-9 + (code & 31) * 10.6e-12 for code in range(TRIM_CODES)]
        errors = [-400e-12, -100e-12, 0.0, 100e-12, 400e-12]
        beta_curve = [[error, (0.2 if error > 0 else 0.02) * error] for error in errors]
        return cls(corner="tt", f_ref=100e6, v_points=[0.3, 0.6, 0.9],
                   band_freq=[[value * 1e6 for value in row] for row in band_freq_mhz],
                   k_prop_ratio=0.44, i_int_unit=1e-6, i_prop_unit=8e-6, c_int=20e-12, r_prop=4e3, c_prop=3e-12,
                   v_mid=0.6, detector_offset=-20e-12, divider_delay=349e-12, injector_delay=injector_delay,
                   beta_curve=beta_curve, sampler_offset=5e-12, r_mid=16e3, c_mid=6.1e-12)

    # Derived figures

    def frequency(self, band, v_control):
        """Ring frequency of a band at a control voltage (v_int plus the folded v_prop)."""
        return tuning_of(self).frequency(band, v_control)

    def gain(self, band, v_control):
        """Ring gain dF/dv_int in Hz/V."""
        return tuning_of(self).gain(band, v_control)

    def correction(self, error):
        """Advance of the ring's edge for a static error, from the measured one-sided curve."""
        curve = np.asarray(self.beta_curve, dtype=float)
        return float(np.interp(error, curve[:, 0], curve[:, 1]))


class Tuning:
    """Each band's frequency against its control voltage, as a smooth fit of the table.

    Beyond the measured points the fit goes on along its end slope, so the gain
    stays finite when the integral path rails.
    """

    def __init__(self, params):
        self.v = np.asarray(params.v_points, dtype=float)
        self.table = np.asarray(params.band_freq, dtype=float)
        self.centre = float(params.v_mid)
        degree = min(self.v.size - 1, 3)
        fits = [np.polynomial.Polynomial.fit(self.v - self.centre, row, degree).convert() for row in self.table]
        self.coefficients = [[float(value) for value in fit.coef[::-1]] for fit in fits]
        self.low = float(self.v[0] - self.centre)
        self.high = float(self.v[-1] - self.centre)
        self.ends = [(self._poly(band, self.low), self._slope(band, self.low),
                      self._poly(band, self.high), self._slope(band, self.high)) for band in range(len(fits))]
        self.floor = 0.05 * float(self.table.min())

    def _poly(self, band, x):
        value = 0.0
        for coefficient in self.coefficients[band]:
            value = value * x + coefficient
        return value

    def _slope(self, band, x):
        coefficients = self.coefficients[band]
        order = len(coefficients) - 1
        value = 0.0
        for power, coefficient in zip(range(order, 0, -1), coefficients[:-1]):
            value = value * x + power * coefficient
        return value

    def frequency(self, band, v_control):
        x = v_control - self.centre
        if x < self.low:
            f_low, slope_low, _, _ = self.ends[band]
            value = f_low + slope_low * (x - self.low)
        elif x > self.high:
            _, _, f_high, slope_high = self.ends[band]
            value = f_high + slope_high * (x - self.high)
        else:
            value = self._poly(band, x)
        return value if value > self.floor else self.floor

    def gain(self, band, v_control):
        x = min(max(float(v_control) - self.centre, self.low), self.high)
        return self._slope(band, x)


# Fitted tuning by parameter set, kept while the set's table is unchanged
_TUNINGS = {}


def tuning_of(params):
    """The Tuning of a parameter set, fitted once while its table stays the same."""
    state = (tuple(params.v_points), tuple(tuple(row) for row in params.band_freq), params.v_mid)
    entry = _TUNINGS.get(id(params))
    if entry is not None and entry[0]() is params and entry[1] == state:
        return entry[2]
    if len(_TUNINGS) > 64:
        _TUNINGS.clear()
    tuning = Tuning(params)
    _TUNINGS[id(params)] = (weakref.ref(params), state, tuning)
    return tuning


def _relax(value, target, time, tau):
    """An RC node driven towards target; a zero time constant leaves it at zero."""
    if tau <= 0:
        return 0.0
    return target + (value - target) * np.exp(-time / tau)


@dataclass
class Cycle:
    fb_edges: list
    sample_time: float
    late0: int
    late1: int
    phase_error: float
    static_error: float
    v_int: float


class Plant:
    """The analog loop around the logic, stepped once a reference cycle.

    Time runs in events inside each reference cycle: the reference edge, the
    detector seeing each fb edge, the injected edge and the samplers. Between
    events the pump currents are constant, so v_int ramps, R_p with C_p and the
    v_mid node relax exactly, and the ring's phase is integrated in substeps.
    The ring sees v_prop against ground, so a shift of v_mid moves it as well.

    With edge_pin set, the running code is the trim of the last cycle with
    inj_en high, or the first trim seen if there was none.

    In power-down the ring is parked and gives no fb or sampler edges, and the
    pumps are off. With floor_tau set, the ring's frequency after power-down
    rises with its floor filter, as 1 - exp(-t / floor_tau).
    """

    SUBSTEP = 200e-12
    APERTURE = 1e-12
    EPSILON = 1e-16

    def __init__(self, params: Params, seed: int = 1):
        self.params = params
        self.tuning = Tuning(params)
        self.period = 1 / params.f_ref
        self.tau = params.r_prop * params.c_prop
        self.tau_mid = params.r_mid * params.c_mid
        self.rng = np.random.default_rng(seed)

        # Knobs
        self.delay_drift = 0.0
        self.frequency_error = None
        self.ring_scale = 1.0
        self.edge_pin = None
        self.detector_extra = 0.0
        self.floor_tau = 0.0

        # Loop state
        self.v_int = params.v_mid
        self.v_filter = 0.0
        self.v_shift = 0.0
        self.phase = float(self.rng.uniform(0, 1))
        self.count = 0
        self.up = False
        self.down = False
        self.pending = []
        self.carried = []
        self.last_fb = None
        self.running_trim = None
        self.cycles = 0
        self.shortening = 0.0
        self.powered_down = False
        self.woke_at = None
        self.floor = 1.0

        # Whole ring cycles and time since the start, and the phase trace when one is kept
        self.turns = 0
        self.elapsed = 0.0
        self.trace = None

    def step_reference(self, step):
        """Bring the next reference edge step seconds early, so fb minus ref rises by step."""
        if not 0 <= step < 0.5 * self.period:
            raise ValueError(f"reference step {step!r} must lie in [0, T/2)")
        self.shortening += step

    # Ring frequency at given control voltages
    def _frequency(self, band, n, v_int, v_filter):
        if self.frequency_error is not None:
            return n * self.params.f_ref * (1 + self.frequency_error)
        v_control = v_int + self.params.k_prop_ratio * v_filter
        return self.floor * self.ring_scale * self.tuning.frequency(band, v_control)

    def _rails(self, value):
        return min(max(value, 0.0), 2 * self.params.v_mid)

    def _currents(self, icp):
        drive = int(self.up) - int(self.down)
        return drive * icp * self.params.i_int_unit, drive * icp * self.params.i_prop_unit

    def _detector(self, which):
        """Set up or dn; both set means the reset clears them together."""
        if which == "ref":
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self.up = self.down = False

    def _advance(self, start, stop, band, icp, n, loop_en, fb_edges):
        """Integrate the ring and the filters from start towards stop with constant pump
        currents, stopping early at a detector edge that an x2 edge has just scheduled."""
        params = self.params
        fb_delay = params.divider_delay + self.delay_drift
        seen_delay = fb_delay - params.detector_offset - self.detector_extra
        step = min(self.SUBSTEP, max(seen_delay, 1e-12))
        i_int, i_prop = self._currents(icp) if loop_en else (0.0, 0.0)
        t = start
        while True:
            end = min([stop] + self.pending)
            h = min(step, end - t)
            if h <= self.EPSILON:
                return max(t, end)
            v0, c0, m0 = self.v_int, self.v_filter, self.v_shift
            if loop_en:
                v1 = self._rails(v0 + i_int * h / params.c_int)
                vm = self._rails(v0 + i_int * h / 2 / params.c_int)
                c1 = _relax(c0, i_prop * params.r_prop, h, self.tau)
                cm = _relax(c0, i_prop * params.r_prop, h / 2, self.tau)
                m1 = _relax(m0, i_prop * params.r_mid, h, self.tau_mid)
                mm = _relax(m0, i_prop * params.r_mid, h / 2, self.tau_mid)
            else:
                v1 = vm = params.v_mid
                c1 = cm = m1 = mm = 0.0
            f0 = self._frequency(band, n, v0, c0 + m0)
            fm = self._frequency(band, n, vm, cm + mm)
            f1 = self._frequency(band, n, v1, c1 + m1)
            gained = h / 6 * (f0 + 4 * fm + f1)

            # Place an x2 rising edge inside the substep
            if self.phase + gained >= 1:
                need = 1 - self.phase
                slope = (f1 - f0) / h
                if abs(slope) * h < 1e-9 * f0:
                    s = need / f0
                else:
                    s = (-f0 + np.sqrt(max(f0 * f0 + 2 * slope * need, 0.0))) / slope
                self._x2_edge(t + min(max(s, 0.0), h), n, fb_delay, seen_delay, loop_en, fb_edges)
            self.phase = (self.phase + gained) % 1.0
            self.v_int, self.v_filter, self.v_shift = v1, c1, m1
            t += h
            if self.trace is not None:
                self.trace.append((self.elapsed + t, self.turns + self.phase))

    def _x2_edge(self, time, n, fb_delay, seen_delay, loop_en, fb_edges):
        """Count an x2 rising edge in the divider; the n-th makes an fb edge."""
        self.count += 1
        self.turns += 1
        if self.count >= n:
            self.count = 0
            edge = time + max(fb_delay, 0.0)
            fb_edges.append(edge)
            if loop_en:
                self.pending.append(time + max(seen_delay, 0.0))

    def _edge_offset(self, frequency):
        """Time from now to the ring's nearest own x0 falling edge."""
        ahead = (X0_FALL - self.phase + 0.5) % 1.0 - 0.5
        return ahead / frequency

    def _level(self, phase):
        x0 = int(phase >= X0_RISE or phase < X0_FALL)
        x1 = int(X1_RISE <= phase < X1_FALL)
        return x0, x1

    def cycle(self, band: int, trim: int, icp: int, n: int, loop_en: int, inj_en: int, pd: int = 0) -> Cycle:
        params = self.params
        if not (0 <= band < BANDS and 0 <= trim < TRIM_CODES and 0 <= icp < 16 and n >= 1):
            raise ValueError(f"code out of range: band {band}, trim {trim}, icp {icp}, n {n}")
        # A reference step shortens the cycle that ends in the step
        period = self.period - self.shortening
        self.shortening = 0.0
        if pd:
            return self._parked(trim, loop_en, period)
        if self.powered_down:
            self.powered_down = False
            self.woke_at = self.elapsed
        self._settle_floor()
        fb_edges = self.carried
        self.carried = []

        # Hold the loop with loop_en low
        if not loop_en:
            self.v_int = params.v_mid
            self.v_filter = 0.0
            self.v_shift = 0.0
            self.up = self.down = False
            self.pending = []

        # Reference edge at the start of the cycle
        if loop_en:
            self._detector("ref")

        inject_at = min(max(params.injector_delay[trim] + self.delay_drift, 0.0), 0.999 * self.period)
        sample_at = min(max(inject_at + params.sampler_offset, 0.0), 0.9995 * self.period)
        if inj_en or self.running_trim is None:
            self.running_trim = trim
        marks = [[inject_at, "inject"], [sample_at, "sample"]]
        static_error = float("nan")
        late0 = late1 = 0
        t = 0.0
        while t < period - self.EPSILON:
            target = min([period] + self.pending + [mark[0] for mark in marks])
            t = self._advance(t, target, band, icp, n, loop_en, fb_edges)

            # Take every event that falls now
            for time in [time for time in self.pending if time <= t + self.EPSILON]:
                self.pending.remove(time)
                self._detector("fb")
            for mark in [mark for mark in marks if mark[0] <= t + self.EPSILON]:
                marks.remove(mark)
                if mark[1] == "inject":
                    static_error = self._inject(band, n, inject_at, inj_en, fb_edges)
                else:
                    late0, late1 = self._sample(band, n)

        # Carry later edges into the next cycle
        self.pending = [time - period for time in self.pending]
        self.carried = [edge - period for edge in fb_edges if edge >= period]
        edges = [edge for edge in fb_edges if edge < period]
        phase_error = self._phase_error(edges, period)
        self.cycles += 1
        self.elapsed += period
        return Cycle(fb_edges=edges, sample_time=sample_at, late0=late0, late1=late1, phase_error=phase_error,
                     static_error=static_error, v_int=self.v_int)

    def _parked(self, trim, loop_en, period):
        """One cycle in power-down: the ring parked with x0, x1 and x2 low, the
        pumps off, and v_int at v_mid while loop_en is low."""
        params = self.params
        self.powered_down = True
        self.phase = 0.0
        self.up = self.down = False
        self.pending = []
        self.carried = []
        self.last_fb = None
        if not loop_en:
            self.v_int = params.v_mid
            self.v_filter = 0.0
            self.v_shift = 0.0
        inject_at = min(max(params.injector_delay[trim] + self.delay_drift, 0.0), 0.999 * self.period)
        sample_at = min(max(inject_at + params.sampler_offset, 0.0), 0.9995 * self.period)
        self.cycles += 1
        self.elapsed += period
        return Cycle(fb_edges=[], sample_time=sample_at, late0=0, late1=0, phase_error=float("nan"),
                     static_error=float("nan"), v_int=self.v_int)

    def _settle_floor(self):
        """The floor's share of the ring current for this cycle, after a power-down."""
        if self.woke_at is None or self.floor_tau <= 0:
            self.floor = 1.0
            return
        since = self.elapsed - self.woke_at + 0.5 * self.period
        self.floor = 1.0 - float(np.exp(-since / self.floor_tau))

    def _inject(self, band, n, inject_at, inj_en, fb_edges):
        params = self.params
        frequency = self._frequency(band, n, self.v_int, self.v_filter + self.v_shift)
        static_error = self._edge_offset(frequency)
        if self.edge_pin is not None:
            # Put the ring's own edge where the pin holds it against the running code
            running_at = params.injector_delay[self.running_trim] + self.delay_drift
            wanted = running_at + self.edge_pin - inject_at
            self.phase = (X0_FALL - wanted * frequency) % 1.0
            return wanted
        if inj_en and self.frequency_error is None:
            shift = params.correction(static_error) * frequency
            # The pull-down only moves the edge ahead; a retard never undoes an x2 edge
            moved = max(self.phase + shift, 0.0)
            if self.trace is not None:
                self.trace.append((self.elapsed + inject_at, self.turns + self.phase))
                self.trace.append((self.elapsed + inject_at, self.turns + moved))
            if moved >= 1:
                fb_delay = params.divider_delay + self.delay_drift
                seen_delay = fb_delay - params.detector_offset - self.detector_extra
                self._x2_edge(inject_at, n, fb_delay, seen_delay, True, fb_edges)
            self.phase = moved % 1.0
        return static_error

    def _sample(self, band, n):
        """Both samplers at the injected edge's replica, metastable within the aperture."""
        frequency = self._frequency(band, n, self.v_int, self.v_filter + self.v_shift)
        x0, x1 = self._level(self.phase)
        for edge in (X0_FALL, X1_RISE, X0_RISE, X1_FALL):
            distance = ((self.phase - edge + 0.5) % 1.0 - 0.5) / frequency
            if abs(distance) < self.APERTURE:
                settled = self.rng.uniform(-self.APERTURE, self.APERTURE) < distance
                before, after = self._level((edge - 1e-9) % 1.0), self._level(edge)
                x0, x1 = after if settled else before
        return x0, x1

    def _phase_error(self, fb_edges, period):
        """fb minus ref at the fb edge nearest this cycle's reference edge."""
        candidates = []
        if self.last_fb is not None:
            candidates.append(self.last_fb)
        candidates += fb_edges
        if fb_edges:
            self.last_fb = fb_edges[-1] - period
        elif self.last_fb is not None:
            self.last_fb -= period
        if not candidates:
            return float("nan")
        return float(min(candidates, key=abs))


# Sampled loop analysis

RATIOS = (6, 7, 8, 9, 10)
BANDWIDTH_LIMITS = (0.7e6, 5e6)
PHASE_MARGIN_LIMIT = 45.0

# The project's own design rows, inside the specification's, that the ICP table aims at
DESIGN_BANDWIDTH = (1.0e6, 4.5e6)
DESIGN_MARGIN = 50.0

# Pump units by N and by the band that the search ends on, band 0 first. At a
# given N the band marks the corner (ss ends low, ff high), and the pump current
# and R_p that set K_p*T follow the corner, so the code rises with the band.
# Written by tools/icp_table.py from the model bench's parameters at tt, ss and
# ff of signoff sim runs on the circuits of commit 0e10e45 (tests/cases/icp_design);
# the logic's RTL and the bring-up code hold the same table.
ICP_TABLE = {
    6: (7, 7, 7, 7, 7, 7, 8, 8, 9, 9, 9, 10, 10, 10, 11, 11),
    7: (7, 7, 7, 7, 8, 8, 9, 9, 10, 10, 11, 11, 12, 12, 13, 13),
    8: (7, 7, 7, 8, 8, 9, 10, 10, 11, 12, 13, 13, 14, 14, 14, 14),
    9: (7, 7, 8, 9, 10, 11, 11, 12, 12, 13, 13, 13, 13, 13, 13, 13),
    10: (7, 8, 9, 10, 11, 12, 12, 13, 14, 14, 14, 14, 14, 14, 14, 14),
}


# The least code in the table. The integral node's leakage at ss and 125 C needs
# a net pump charge a cycle, which moves the lock point by its charge over the
# pump current: fb minus ref settled at 22.9 ps with 8 units against 18.8 ps with
# 10 in the loop bench's settling runs at ss, and the static phase error follows.
# The table held 10 units until the ring gained its power-down devices. Since
# then the trim's residual at ss lies at about +21 ps, where the injection's
# correction is steeper (beta 0.106), and 10 units gave 5.28 MHz with injection
# at N = 6 against the specification's 5 MHz; 7 units keep every corner inside
# the design rows (doc/failures/icp-table-ss-bandwidth.md).
ICP_LEAST = 7


def icp_code(n, band):
    """Pump units that the logic takes at a divide ratio and band."""
    if n not in ICP_TABLE or not 0 <= band < BANDS:
        raise ValueError(f"no ICP entry for N = {n}, band {band}")
    return ICP_TABLE[n][band]


def fine_coarse_ratio(delays):
    """Least ratio of the fine range to a coarse step, from delays by trim code.

    delays must hold every coarse code (c << 5) and the top fine code (c << 5 | 31)
    of one or more coarse codes. Each of the seven coarse steps is judged against
    the least fine range measured, so the figure is the least fine range over the
    largest step. Returns the ratio, the steps and the fine ranges by coarse code.
    """
    coarse = [code << 5 for code in range(8)]
    missing = [code for code in coarse if code not in delays]
    if missing:
        raise ValueError(f"no delay for coarse codes {missing}")
    tops = {code >> 5: delays[code] - delays[code & 0xE0] for code in delays if code & 31 == 31}
    if not tops:
        raise ValueError("no fine range: a code ending in fine code 31 is needed")
    values = [delays[code] for code in coarse] + list(tops.values())
    if not np.all(np.isfinite(np.asarray(values, dtype=float))):
        raise ValueError("a delay is not a number")
    steps = np.diff([delays[code] for code in coarse])
    if np.any(steps <= 0) or min(tops.values()) <= 0:
        raise ValueError("the injector's delay does not rise with the trim code")
    return float(min(tops.values()) / steps.max()), [float(step) for step in steps], tops


def pick_band(params, n):
    """The band whose frequency at v_mid lies nearest n times the reference, as the band search ends."""
    target = n * params.f_ref
    tuning = tuning_of(params)
    return min(range(BANDS), key=lambda band: abs(tuning.frequency(band, params.v_mid) - target))


def lock_voltage(params, band, n):
    """v_int at which the band runs at n times the reference, with v_prop at v_mid."""
    tuning = tuning_of(params)
    target = n * params.f_ref
    low, high = 0.0, 2 * params.v_mid
    if not tuning.frequency(band, low) <= target <= tuning.frequency(band, high):
        raise ValueError(f"band {band} can't reach {target / 1e6:.0f} MHz within the rails")
    for _ in range(60):
        middle = (low + high) / 2
        if tuning.frequency(band, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def beta_slope(params, error=None):
    """Small-signal slope of the measured correction at a static error, by default
    the residual that the trim search ends on.

    A straight line is fitted to the curve's points within BETA_WINDOW / 2 of the
    error, or to the three points nearest it where fewer lie there.
    """
    error = params.trim_residual if error is None else error
    curve = np.asarray(params.beta_curve, dtype=float)
    distance = np.abs(curve[:, 0] - error)
    inside = distance <= BETA_WINDOW / 2
    if inside.sum() < 3:
        inside = np.zeros(distance.size, dtype=bool)
        inside[np.argsort(distance, kind="stable")[:3]] = True
    if inside.sum() < 2:
        raise ValueError("the correction's slope needs two or more points")
    return float(np.polyfit(curve[inside, 0], curve[inside, 1], 1)[0])


@dataclass
class LoopGains:
    kp_t: float
    ki_t: float
    beta: float
    decay: float
    km_t: float
    decay_mid: float
    v_lock: float
    gain: float


def loop_gains(params, band, icp, n, inj_en):
    """Shares of the phase error that each path removes a cycle at the band's lock point."""
    f_out = n * params.f_ref
    period = 1 / params.f_ref
    v_lock = lock_voltage(params, band, n)
    k_int = tuning_of(params).gain(band, v_lock)
    kp_t = params.k_prop_ratio * k_int * icp * params.i_prop_unit * params.r_prop / f_out
    ki_t = k_int * icp * params.i_int_unit * period / (params.c_int * f_out)
    beta = beta_slope(params) if inj_en else 0.0
    decay = float(np.exp(-period / (params.r_prop * params.c_prop)))
    km_t = kp_t * params.r_mid / params.r_prop
    decay_mid = float(np.exp(-period / (params.r_mid * params.c_mid))) if params.r_mid > 0 else 0.0
    return LoopGains(kp_t, ki_t, beta, decay, km_t, decay_mid, v_lock, k_int)


def _loop_polynomials(gains):
    """Numerator and denominator of L(z) = C(z) / (z - 1), with C(z) the correction a cycle:
    the pull-down, the proportional filter and the v_mid node relaxing, and the integral path."""
    a, b = gains.decay, gains.decay_mid
    one = np.array([1.0, -1.0])
    pole_a, pole_b, z = np.array([1.0, -a]), np.array([1.0, -b]), np.array([1.0, 0.0])
    common = np.polymul(np.polymul(pole_a, pole_b), one)
    terms = [gains.beta * common,
             gains.kp_t * (1 - a) * np.polymul(z, np.polymul(pole_b, one)),
             gains.km_t * (1 - b) * np.polymul(z, np.polymul(pole_a, one)),
             gains.ki_t * np.polymul(z, np.polymul(pole_a, pole_b))]
    numerator = np.zeros(1)
    for term in terms:
        numerator = np.polyadd(numerator, term)
    return numerator, np.polymul(common, one)


def open_loop(gains, f_ref):
    """L(z) as a discrete transfer function of the control package."""
    import control
    numerator, denominator = _loop_polynomials(gains)
    return control.tf(numerator, denominator, 1 / f_ref)


def loop_figures(params, band, icp, n, inj_en):
    """Closed-loop -3 dB bandwidth (Hz) and open-loop phase margin (degrees) at a band and icp."""
    return gain_figures(loop_gains(params, band, icp, n, inj_en), params.f_ref)


def gain_figures(gains, f_ref):
    """Bandwidth and phase margin of the sampled loop; an unstable loop has no margin."""
    numerator, denominator = _loop_polynomials(gains)
    period = 1 / f_ref
    omega = np.linspace(1e-4, np.pi, 5000) / period
    z = np.exp(1j * omega * period)
    loop = np.polyval(numerator, z) / np.polyval(denominator, z)
    closed = np.abs(loop / (1 + loop))
    inside = np.nonzero(closed >= 1 / np.sqrt(2))[0]
    if inside.size == 0:
        bandwidth = 0.0
    elif inside[-1] == omega.size - 1:
        bandwidth = omega[-1] / (2 * np.pi)
    else:
        index = inside[-1]
        share = (closed[index] - 1 / np.sqrt(2)) / (closed[index] - closed[index + 1])
        bandwidth = (omega[index] + share * (omega[index + 1] - omega[index])) / (2 * np.pi)

    # Phase margin at every unity-gain crossing, keeping the worst
    magnitude = np.abs(loop)
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        return bandwidth, 0.0
    margins = []
    for index in crossings:
        share = (magnitude[index] - 1) / (magnitude[index] - magnitude[index + 1])
        margins.append(180 + np.degrees(np.angle(loop[index]) + share * np.angle(loop[index + 1] / loop[index])))
    # Poles that the numerator cancels (an idle path) are not the loop's own
    scale = np.max(np.abs(numerator))
    for pole in np.roots(np.polyadd(denominator, numerator)):
        if abs(pole) >= 1 - 1e-9 and abs(np.polyval(numerator, pole)) > 1e-9 * scale:
            return bandwidth, 0.0
    return bandwidth, float(min(margins))


def loop_summary(params, table=None):
    """Bandwidth and phase margin at every N in both modes, with the worst of each,
    at the band that the search ends on and the table's code there."""
    table = ICP_TABLE if table is None else table
    rows = []
    for n in RATIOS:
        band = pick_band(params, n)
        icp = table[n][band]
        for inj_en in (0, 1):
            gains = loop_gains(params, band, icp, n, inj_en)
            bandwidth, margin = gain_figures(gains, params.f_ref)
            rows.append(dict(n=n, band=band, icp=icp, inj_en=inj_en, bandwidth=bandwidth, margin=margin,
                             kp_t=gains.kp_t, ki_t=gains.ki_t, beta=gains.beta, gain=gains.gain))
    return dict(rows=rows, bw_min=min(row["bandwidth"] for row in rows),
                bw_max=max(row["bandwidth"] for row in rows), pm_min=min(row["margin"] for row in rows))


def icp_score(figures):
    """Worst distance from the design rows, in decades of bandwidth and in fiftieths of margin."""
    low, high = DESIGN_BANDWIDTH
    scores = []
    for bandwidth, margin in figures:
        scores.append(np.log10(max(bandwidth, 1.0) / low))
        scores.append(np.log10(high / max(bandwidth, 1.0)))
        scores.append((margin - DESIGN_MARGIN) / DESIGN_MARGIN)
    return min(scores)


def best_icp(corners, n, bands=None, least=1):
    """The code from least up at N that keeps the corners' figures, both modes, farthest
    inside the design rows, each corner at the band given for it or else its own pick."""
    bands = [pick_band(params, n) for params in corners] if bands is None else bands
    best = None
    for icp in range(least, 16):
        figures = []
        for params, band in zip(corners, bands):
            figures += [loop_figures(params, band, icp, n, inj_en) for inj_en in (0, 1)]
        score = icp_score(figures)
        if best is None or score > best[1]:
            best = (icp, score)
    return best[0]


def design_icp(corners):
    """The one code for each N that suits every corner at its own band."""
    return {n: best_icp(corners, n) for n in RATIOS}


def design_icp_table(corners, least=ICP_LEAST):
    """ICP by N and band from the corners' parameters.

    The band that a corner's search ends on gets the code from least up that suits
    every corner ending there. Bands between those are interpolated along the band
    code and rounded, and bands beyond the outermost hold its code.
    """
    if not corners:
        raise ValueError("the ICP table needs the parameters of one corner or more")
    table = {}
    for n in RATIOS:
        picks = [pick_band(params, n) for params in corners]
        fixed = {band: best_icp([params for params, pick in zip(corners, picks) if pick == band], n, least=least)
                 for band in set(picks)}
        known = sorted(fixed)
        codes = np.interp(range(BANDS), known, [fixed[band] for band in known])
        table[n] = tuple(int(np.floor(code + 0.5)) for code in codes)
    return table


def trim_for(params, n, running, static_error, target):
    """The trim code whose injected edge lies nearest target before the ring's own
    edge, from the static error seen at the running code."""
    own_edge = params.injector_delay[running] + static_error
    lateness = own_edge - np.asarray(params.injector_delay)
    period = 1 / (n * params.f_ref)
    lateness = (lateness + period / 2) % period - period / 2
    return int(np.argmin(np.abs(lateness - target)))


# One reference cycle in this many is a sampling cycle, with the pull-down held off
SAMPLING_EVERY = 16


def sampling_sidebands(params, band, icp, n, settle=640, periods=4, points=64, offsets=4, skip=True):
    """Sidebands of the output at multiples of f_ref / 16 from the skipped pulse.

    The plant settles with injection off, takes the trim whose injected edge lies
    at the trim search's residual, and settles again with the pull-down held off
    in one cycle of 16 (every cycle on with skip false), as in LOCKED. The ring's
    excess phase is then traced over whole periods of 16 cycles. Returns dBc by
    the offset's multiple of f_ref / 16, up to offsets times f_ref; multiples of
    16 are the reference spur's own family.
    """
    if settle % SAMPLING_EVERY or periods < 1:
        raise ValueError("settle must be whole periods of 16 cycles, with one period or more traced")
    plant = Plant(params)
    plant.v_int = lock_voltage(params, band, n)
    for _ in range(settle):
        cycle = plant.cycle(band, 0, icp, n, 1, 0)
    trim = trim_for(params, n, 0, cycle.static_error, params.trim_residual)

    def run(cycles):
        for index in range(cycles):
            held = skip and index % SAMPLING_EVERY == SAMPLING_EVERY - 1
            plant.cycle(band, trim, icp, n, 1, 0 if held else 1)

    run(settle)
    plant.trace = [(plant.elapsed, plant.turns + plant.phase)]
    run(SAMPLING_EVERY * periods)
    times, turns = zip(*plant.trace)
    plant.trace = None
    levels = phase_sidebands(times, turns, n * params.f_ref, SAMPLING_EVERY * periods, points)
    return {m: levels[m * periods] for m in range(1, SAMPLING_EVERY * offsets + 1)}


def phase_sidebands(times, turns, carrier, bins, points):
    """Sidebands in dBc of a clock whose cycle count at each time is given, over a window
    taken as one period of its modulation, at each multiple of the window's own rate.

    The count is sampled on a grid of points per bin, less the carrier's own
    count and less the line from its start to its end, so a frequency offset is not
    a sideband. Each level is the magnitude of the phase's Fourier coefficient in
    radians. Returns a list by multiple, from 0 to half the grid.
    """
    times = np.asarray(times, dtype=float)
    turns = np.asarray(turns, dtype=float)
    if times.ndim != 1 or times.shape != turns.shape or times.size < 2 or bins < 1 or points < 4:
        raise ValueError("the trace needs two or more times and counts, and the grid one bin of four points or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(turns)) or np.any(np.diff(times) < 0):
        raise ValueError("the trace's times must rise and its counts be numbers")
    span = times[-1] - times[0]
    if span <= 0:
        raise ValueError("the trace spans no time")
    grid = np.arange(bins * points) * span / (bins * points)
    excess = np.interp(times[0] + grid, times, turns) - turns[0] - carrier * grid
    end = turns[-1] - turns[0] - carrier * span
    excess -= end * grid / span
    coefficients = 2 * np.pi * np.abs(np.fft.rfft(excess)) / excess.size
    return [float(20 * np.log10(max(value, 1e-15))) for value in coefficients]


def sampling_spur(params, n=8):
    """Largest sideband of the f_ref / 16 family and the reference spur, in dBc, at the
    band that the search ends on and the table's ICP there."""
    band = pick_band(params, n)
    sidebands = sampling_sidebands(params, band, icp_code(n, band), n)
    family = {m: level for m, level in sidebands.items() if m % SAMPLING_EVERY}
    worst = max(family, key=family.get)
    return dict(band=band, worst_multiple=worst, worst_dbc=family[worst], reference_dbc=sidebands[SAMPLING_EVERY],
                sidebands=sidebands)


def step_response(params, band, icp, n, inj_en, step_s, cycles, settle=600, trim=None, held_off=(), offset=0.0):
    """Phase errors (fb minus ref), one a cycle, after the reference edge comes step_s early.

    The plant starts at the lock voltage, settles with injection off, takes the
    given trim or else the code whose injected edge lies nearest EARLY_TARGET
    before the ring's own edge, settles again in the mode asked for, then takes
    the step. The cycles counted from the step in held_off run with the pull-down
    held off, as the logic's sampling cycles do. offset is the ring's frequency
    error at the step as a share of N times the reference, put on v_int through
    the band's gain, for a start that is not settled.
    """
    plant = Plant(params)
    plant.v_int = lock_voltage(params, band, n)
    running = 0 if trim is None else trim
    for _ in range(settle):
        cycle = plant.cycle(band, running, icp, n, 1, 0)
    if trim is None:
        running = trim_for(params, n, running, cycle.static_error, EARLY_TARGET)
    for _ in range(settle):
        plant.cycle(band, running, icp, n, 1, inj_en)

    # Step the reference, then move v_int for the start's frequency error from
    # the early edge on
    plant.step_reference(step_s)
    plant.cycle(band, running, icp, n, 1, inj_en)
    if offset:
        plant.v_int += offset * n * params.f_ref / plant.tuning.gain(band, plant.v_int)
    held = set(held_off)
    return [plant.cycle(band, running, icp, n, 1, 0 if index in held else inj_en).phase_error
            for index in range(cycles)]


def start_offset(params, band, icp, n, step_s, first_change, trim=None, held_off=(), settle=600, probe=1e-3):
    """The frequency error at the step (as step_response takes it) that gives the
    first cycle's change of phase error, first_change, found from two runs since
    the change is linear in a small offset."""
    def change(offset):
        errors = step_response(params, band, icp, n, 1, step_s, 2, settle=settle, trim=trim, held_off=held_off,
                               offset=offset)
        return errors[1] - errors[0]

    if not np.isfinite(first_change):
        raise ValueError(f"first cycle's change {first_change!r} is not a number")
    base = change(0.0)
    slope = (change(probe) - base) / probe
    if not np.isfinite(slope) or abs(slope) < 1e-15:
        raise ValueError("the first cycle's change does not follow the ring's frequency")
    return (first_change - base) / slope
