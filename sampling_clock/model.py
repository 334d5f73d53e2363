import copy
import json
import math
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy

BANDS = 8
TRIMS = 16
SUBSTEP = 0.5e-9    # longest step of the phase integration while the filter moves
TIME_TOLERANCE = 1e-15
BANDWIDTH_HZ = (1e6, 3e6)           # limits of the unity-gain frequency, to pick the nearer one
GAIN_SPAN_V = 15e-3                 # shortest tuning segment whose slope is a gain


def _placeholder_bands():
    """Tuning curves shaped like the schematic VCO at tt: 80 MHz/V at 0.9 V, band 3 near 1.44 GHz."""
    vctrl = [round(0.1 * step, 2) for step in range(19)]
    bands = []
    for band in range(BANDS):
        centre = 1.5575e9 - 37.5e6 * band
        bands.append([vctrl, [centre + 40e6 * math.tanh((v - 0.9) / 0.5) for v in vctrl]])
    return bands


# PARAMETERS
@dataclass
class Params:
    corner: str = "tt"
    ref_hz: float = 45e6
    n: int = 32
    icp_up_a: float = 500e-6
    icp_dn_a: float = 500e-6
    reset_overlap_s: float = 400e-12
    r_ohm: float = 10e3
    c1_f: float = 45e-12
    c2_f: float = 1.8e-12                # shunt MIM plus the measured capacitance on vctrl
    vctrl_preset_v: float = 0.9          # vctrl while loop_en is low
    vctrl_min_v: float = 0.4
    vctrl_max_v: float = 1.4
    bands: list = field(default_factory=_placeholder_bands)    # per code: [vctrl in V, VCO frequency in Hz]
    vco_start_s: float = 1.0e-6
    ring_hz: list = field(default_factory=lambda: [560e6 + 20e6 * code for code in range(TRIMS)])
    lock_low_hz: float = 0.84e9          # ILFD lock range at its input
    lock_high_hz: float = 2.04e9
    divider_delay_s: float = 1.0e-9      # VCO edge to fb edge
    supply: dict = field(default_factory=dict)

    # Added fields
    lock_trim: int = 8                   # trim code at which the lock range was measured
    pump_vctrl_v: list = field(default_factory=list)    # optional pump currents against vctrl
    pump_up_a: list = field(default_factory=list)
    pump_dn_a: list = field(default_factory=list)
    icp_nominal_a: float = 500e-6
    r_nominal_ohm: float = 7.5e3
    c2_mim_f: float = 0.0
    vctrl_cap_f: float = 0.0
    kvco_hz_per_v: float = 0.0           # measured gain at the lock point; 0 takes it from the tuning curve
    vco_settle_hz: float = 0.0           # VCO above its tuning curve at vco_start_s after vco_en, decaying
    vco_settle_s: float = 1e-6
    vco_fast_ratio: float = 1.0          # share of a vctrl step that the VCO follows at once
    vco_lag_s: float = 0.0               # the rest follows with this time constant (varactor gate networks)
    vctrl_cap_fast_ratio: float = 1.0    # the same share for the varactor capacitance on vctrl
    vctrl_charge: list = field(default_factory=list)    # lock band: [vctrl in V, settled varactor charge in C]
    generator: str = "placeholder values typed in from the plan, not fitted"

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        known = {item.name for item in fields(cls)}
        if unknown := set(data) - known:
            raise ValueError(f"{path}: unknown parameters {sorted(unknown)}")
        params = cls(**data)
        params.check()
        return params

    def check(self):
        if len(self.bands) != BANDS:
            raise ValueError(f"{len(self.bands)} tuning curves, expected {BANDS}")
        for code, (vctrl, frequency) in enumerate(self.bands):
            if len(vctrl) < 2 or len(vctrl) != len(frequency) or numpy.any(numpy.diff(vctrl) <= 0):
                raise ValueError(f"band {code}: tuning curve needs rising vctrl points, one frequency each")
        if len(self.ring_hz) != TRIMS:
            raise ValueError(f"{len(self.ring_hz)} ring frequencies, expected {TRIMS}")
        if min(self.r_ohm, self.c1_f, self.c2_f, self.ref_hz) <= 0 or self.n < 1:
            raise ValueError("filter values, reference and division ratio must be positive")
        if not self.lock_low_hz < self.lock_high_hz:
            raise ValueError("the ILFD lock range is empty")
        if self.vco_lag_s < 0 or not (0 < self.vco_fast_ratio <= 2 and 0 < self.vctrl_cap_fast_ratio <= 2):
            raise ValueError("the varactor lag needs a time constant of at least 0 and positive fast shares")
        if not 0 <= self.vctrl_cap_f <= self.c2_f:
            raise ValueError("the varactor capacitance on vctrl is more than the whole of C2")
        if self.vctrl_charge:
            vctrl, charge = self.vctrl_charge
            if len(vctrl) < 2 or len(vctrl) != len(charge) or numpy.any(numpy.diff(vctrl) <= 0):
                raise ValueError("the varactor charge needs rising vctrl points, one charge each")

    # Derived quantities
    def vco_hz(self, vctrl, band):
        vctrl_points, frequency = self.bands[band]
        return numpy.interp(vctrl, vctrl_points, frequency)

    def lock_band(self):
        """The band nearest the target frequency with vctrl at the preset. The search, comparing whole counts, can end
        on its neighbour where the two lie within a count of the same distance from the target."""
        target = self.n * self.ref_hz
        return min(range(BANDS), key=lambda code: abs(self.vco_hz(self.vctrl_preset_v, code) - target))

    def lock_point(self, band=None):
        """vctrl and VCO gain in Hz/V where the band reaches n times the reference."""
        band = self.lock_band() if band is None else band
        vctrl_points, frequency = (numpy.asarray(values, dtype=float) for values in self.bands[band])
        target = self.n * self.ref_hz
        fine = numpy.linspace(vctrl_points[0], vctrl_points[-1], 2001)
        curve = numpy.interp(fine, vctrl_points, frequency)
        index = int(numpy.argmin(abs(curve - target)))
        vctrl = float(fine[index])
        if self.kvco_hz_per_v and band == self.lock_band():
            return vctrl, self.kvco_hz_per_v
        span = 0.05
        low, high = max(vctrl - span, vctrl_points[0]), min(vctrl + span, vctrl_points[-1])
        gain = float((self.vco_hz(high, band) - self.vco_hz(low, band)) / (high - low))
        return vctrl, gain

    def pump_a(self, vctrl):
        if self.pump_vctrl_v:
            up = float(numpy.interp(vctrl, self.pump_vctrl_v, self.pump_up_a))
            down = float(numpy.interp(vctrl, self.pump_vctrl_v, self.pump_dn_a))
            return up, down
        return self.icp_up_a, self.icp_dn_a


# EDGE-BY-EDGE LOOP
class Pll:
    """State of the loop between reference edges: filter voltages, VCO and ring phase, PFD and divider.

    The caller may change band, trim, vco_en and loop_en between calls of advance(); a change takes
    effect at the present time."""

    def __init__(self, params, time=0.0):
        params.check()
        self.params = params
        self.band = params.lock_band()
        self.trim = params.lock_trim
        self.vco_en = False
        self.loop_en = False

        self.time = float(time)
        self.vctrl = params.vctrl_preset_v
        self.vc1 = params.vctrl_preset_v
        self.vlag = params.vctrl_preset_v      # vctrl as the slow part of the varactors follows it
        self.vco_phase = 0.0           # VCO cycles
        self.ring_phase = 0.0          # ring cycles at 720 MHz; fb rises at every 16th
        self.up = False
        self.down = False
        self.reset_at = None
        self.fb_pending = []
        self.vco_on_at = None
        self.pfd_enabled = False

    # Pump and oscillators
    def pump_current(self, vctrl):
        """Net current into vctrl for the present PFD state."""
        up, down = self.params.pump_a(vctrl)
        return (up if self.up else 0.0) - (down if self.down else 0.0)

    def vco_running(self, time):
        return self.vco_on_at is not None and time >= self.vco_on_at + self.params.vco_start_s - TIME_TOLERANCE

    def lock_range_hz(self):
        """ILFD lock range at its input, moved with the ring's free-running frequency for the present trim."""
        shift = 2 * (self.params.ring_hz[self.trim] - self.params.ring_hz[self.params.lock_trim])
        return self.params.lock_low_hz + shift, self.params.lock_high_hz + shift

    def ring_hz(self, vco_hz):
        """Ring output frequency for a VCO frequency: half of it inside the lock range, Adler beat outside."""
        vco_hz = numpy.asarray(vco_hz, dtype=float)
        low, high = self.lock_range_hz()
        half_width = (high - low) / 4
        excess = numpy.where(vco_hz > high, (vco_hz - high) / 2, numpy.where(vco_hz < low, (vco_hz - low) / 2, 0.0))
        offset = half_width + abs(excess)
        beat = numpy.sqrt(numpy.maximum(offset ** 2 - half_width ** 2, 0.0))
        return vco_hz / 2 - numpy.sign(excess) * beat

    # Filter solved exactly for a constant pump current
    def _modes(self):
        """Decay modes of the filter's differences vctrl - C1 voltage and vctrl - vlag.

        The varactors draw rc Cv at once and the rest of Cv through vlag, and the VCO sees r vctrl + (1 - r) vlag.
        The charge on the filter only integrates the pump current, so the differences carry every decay."""
        params = self.params
        key = (params.r_ohm, params.c1_f, params.c2_f, params.vctrl_cap_f, params.vco_fast_ratio,
               params.vctrl_cap_fast_ratio, params.vco_lag_s)
        if getattr(self, "_modes_key", None) == key:
            return self._modes_value
        lag = params.vco_lag_s
        ratio, cap_ratio = (params.vco_fast_ratio, params.vctrl_cap_fast_ratio) if lag > 0 else (1.0, 1.0)
        slow = (1 - cap_ratio) * params.vctrl_cap_f
        prompt = params.c2_f - slow
        total = params.c2_f + params.c1_f
        r = params.r_ohm
        if lag > 0:
            decay = numpy.array([[-(1 / (r * prompt) + 1 / (r * params.c1_f)), -slow / (lag * prompt)],
                                 [-1 / (r * prompt), -(slow / (lag * prompt) + 1 / lag)]])
            drive = numpy.array([1 / prompt, 1 / prompt])
            weights = numpy.array([params.c1_f / total, slow / total])       # vctrl = mean + weights . differences
            tuning = weights - numpy.array([0.0, 1 - ratio])
        else:
            decay = numpy.array([[-(1 / (r * prompt) + 1 / (r * params.c1_f))]])
            drive = numpy.array([1 / prompt])
            weights = tuning = numpy.array([params.c1_f / total])
        rates, vectors = numpy.linalg.eig(decay)
        if numpy.any(abs(rates.imag) > 1e-9 * abs(rates.real)) or numpy.any(rates.real >= 0):
            raise ValueError("the filter with the varactor lag has a mode that does not decay")
        self._modes_key = key
        self._modes_value = (rates.real, vectors.real, numpy.linalg.inv(vectors.real),
                             -numpy.linalg.solve(decay, drive), weights, tuning, total)
        return self._modes_value

    def tuning_v(self):
        """The voltage that sets the VCO frequency on the tuning curve."""
        ratio = self.params.vco_fast_ratio if self.params.vco_lag_s > 0 else 1.0
        return ratio * self.vctrl + (1 - ratio) * self.vlag

    def _filter(self, elapsed, current):
        """vctrl, the C1 voltage, vlag, the tuning voltage and its integral from the present time, at the elapsed times."""
        rates, vectors, inverse, settled, weights, tuning, total = self._modes()
        lagged = len(rates) == 2
        differences = numpy.array([self.vctrl - self.vc1, self.vctrl - self.vlag][:len(rates)])
        mean = self.vctrl - weights @ differences
        settled = settled * current
        elapsed = numpy.asarray(elapsed, dtype=float)
        decay = numpy.exp(numpy.outer(elapsed, rates))
        start = inverse @ (differences - settled)
        moved = settled + (decay * start) @ vectors.T
        integral = settled * elapsed[:, None] + ((decay - 1) / rates * start) @ vectors.T
        level = mean + current * elapsed / total
        vctrl = level + moved @ weights
        vc1 = vctrl - moved[:, 0]
        vlag = vctrl - moved[:, 1] if lagged else vctrl
        tune = level + moved @ tuning
        area = mean * elapsed + current * elapsed ** 2 / (2 * total) + integral @ tuning
        return vctrl, vc1, vlag, tune, area

    def _vco_cycles(self, tune, area, elapsed):
        """VCO cycles in each step: the tuning curve is linear across a step, and the tuning voltage is integrated exactly."""
        params = self.params
        step = numpy.diff(elapsed)
        start, end = tune[:-1], tune[1:]
        low = params.vco_hz(start, self.band)
        moved = end - start
        tiny = abs(moved) < 1e-6
        local = (params.vco_hz(start + 1e-3, self.band) - params.vco_hz(start - 1e-3, self.band)) / 2e-3
        slope = numpy.where(tiny, local, (params.vco_hz(end, self.band) - low) / numpy.where(tiny, 1.0, moved))
        cycles = low * step + slope * (numpy.diff(area) - start * step)

        # Start-up drift of the tank and its bias, decaying from vco_start_s on
        if params.vco_settle_hz:
            since = self.time + elapsed - (self.vco_on_at + params.vco_start_s)
            decay = numpy.exp(-numpy.maximum(since, 0.0) / params.vco_settle_s)
            cycles += params.vco_settle_hz * params.vco_settle_s * (decay[:-1] - decay[1:])
        return cycles

    def _evolve(self, end):
        """State at end and the ring's fb crossings on the way, with the PFD state held."""
        params = self.params
        span = end - self.time
        if not self.loop_en:
            self.vctrl = self.vc1 = self.vlag = params.vctrl_preset_v
        current = self.pump_current(self.vctrl) if self.loop_en else 0.0
        moving = current != 0.0 or abs(self.vctrl - self.vc1) > 1e-9 or abs(self.vctrl - self.vlag) > 1e-9
        steps = max(1, math.ceil(span / SUBSTEP)) if moving else 1
        elapsed = numpy.linspace(0.0, span, steps + 1)
        vctrl, vc1, vlag, tune, area = self._filter(elapsed, current)

        # Inside the lock range the ring is exactly half the VCO, outside it beats and is integrated by trapezoids
        if self.vco_running(self.time):
            vco_cycles = self._vco_cycles(tune, area, elapsed)
            vco = params.vco_hz(tune, self.band)
            low, high = self.lock_range_hz()
            if numpy.all((vco >= low) & (vco <= high)):
                ring_cycles = vco_cycles / 2
            else:
                ring = self.ring_hz(vco)
                ring_cycles = (ring[1:] + ring[:-1]) / 2 * numpy.diff(elapsed)
        else:
            vco_cycles = numpy.zeros(steps)
            ring_cycles = numpy.full(steps, params.ring_hz[self.trim]) * numpy.diff(elapsed)
        vco_phase = self.vco_phase + numpy.concatenate(([0.0], numpy.cumsum(vco_cycles)))
        ring_phase = self.ring_phase + numpy.concatenate(([0.0], numpy.cumsum(ring_cycles)))

        # fb rises each time the ring phase passes a multiple of 16 cycles
        crossings = []
        count = numpy.floor(ring_phase / 16)
        for index in numpy.nonzero(numpy.diff(count) > 0)[0]:
            for multiple in range(int(count[index]) + 1, int(count[index + 1]) + 1):
                fraction = (16 * multiple - ring_phase[index]) / (ring_phase[index + 1] - ring_phase[index])
                crossings.append(self.time + elapsed[index] + fraction * (elapsed[index + 1] - elapsed[index]))

        low, high = params.vctrl_min_v - 0.2, params.vctrl_max_v + 0.2
        state = (end, float(numpy.clip(vctrl[-1], low, high)), float(numpy.clip(vc1[-1], low, high)),
                 float(vco_phase[-1]), float(ring_phase[-1]), float(numpy.clip(vlag[-1], low, high)))
        return state, crossings

    # PFD events
    def _ref_edge(self, time):
        if self.pfd_enabled:
            self.up = True
            self._arm_reset(time)

    def _fb_edge(self, time):
        if self.pfd_enabled:
            self.down = True
            self._arm_reset(time)

    def _arm_reset(self, time):
        if self.up and self.down and self.reset_at is None:
            self.reset_at = time + self.params.reset_overlap_s

    def _sync_enables(self):
        if self.vco_en and self.vco_on_at is None:
            self.vco_on_at = self.time
        if not self.vco_en:
            self.vco_on_at = None
        if not self.loop_en:
            self.up = self.down = False
            self.reset_at = None
        self.pfd_enabled = bool(self.loop_en)

    def advance(self, t_end, ref_edges=()):
        """Take the loop to t_end through the rising reference edges given, and return the fb rising edges."""
        t_end = float(t_end)
        edges = sorted(float(edge) for edge in ref_edges)
        if t_end < self.time - TIME_TOLERANCE:
            raise ValueError(f"t_end {t_end:.6e} lies before the present time {self.time:.6e}")
        if edges and (edges[0] < self.time - TIME_TOLERANCE or edges[-1] > t_end + TIME_TOLERANCE):
            raise ValueError("reference edges must lie between the present time and t_end")
        self._sync_enables()
        feedback = []
        while True:
            candidates = [t_end]
            if edges:
                candidates.append(edges[0])
            if self.fb_pending:
                candidates.append(self.fb_pending[0])
            if self.reset_at is not None:
                candidates.append(self.reset_at)
            if self.vco_on_at is not None and not self.vco_running(self.time):
                candidates.append(self.vco_on_at + self.params.vco_start_s)
            target = max(min(candidates), self.time)

            # A crossing whose fb edge lands before the target moves the target back to it
            if target > self.time:
                state, crossings = self._evolve(target)
                delayed = [crossing + self.params.divider_delay_s for crossing in crossings]
                if delayed and delayed[0] < target - TIME_TOLERANCE:
                    target = delayed[0]
                    state, crossings = self._evolve(target)
                    delayed = [max(crossing + self.params.divider_delay_s, target) for crossing in crossings]

                    # With no divider delay the crossing sits on the end of the step, where rounding can lose it
                    if not delayed:
                        delayed = [target]
                        state = state[:4] + (16 * math.ceil(state[4] / 16 - 1e-9) + 1e-12,) + state[5:]
                self.time, self.vctrl, self.vc1, self.vco_phase, self.ring_phase, self.vlag = state
                self.fb_pending = sorted(self.fb_pending + delayed)

            # Events due now
            now = self.time
            if self.reset_at is not None and self.reset_at <= now + TIME_TOLERANCE:
                self.up = self.down = False
                self.reset_at = None
            while self.fb_pending and self.fb_pending[0] <= now + TIME_TOLERANCE:
                self.fb_pending.pop(0)
                feedback.append(now)
                self._fb_edge(now)
            while edges and edges[0] <= now + TIME_TOLERANCE:
                edges.pop(0)
                self._ref_edge(now)
            if now >= t_end - TIME_TOLERANCE and not edges:
                self.time = t_end
                return feedback

    # Helpers for benches that start the loop in a known state
    def place_feedback(self, edge_time):
        """Set the divider phase so that an fb edge falls at edge_time, with the present ring frequency held.

        Earlier fb edges fall one divider period apart before it."""
        if self.vco_running(self.time):
            ring = float(self.ring_hz(self.params.vco_hz(self.tuning_v(), self.band)))
        else:
            ring = self.params.ring_hz[self.trim]
        lead = edge_time - self.params.divider_delay_s - self.time
        if lead < 0:
            raise ValueError("the fb edge must fall at least one divider delay after the present time")
        self.ring_phase = -((ring * lead) % 16)
        self.fb_pending = []


# SMALL-SIGNAL LOOP
def varactor_lag(params, s):
    """VCO gain and varactor capacitance against their settled values, as their gate networks let them follow vctrl."""
    if params.vco_lag_s <= 0:
        return numpy.ones_like(s), numpy.ones_like(s)
    pole = 1 + s * params.vco_lag_s
    return (1 + s * params.vco_fast_ratio * params.vco_lag_s) / pole, (1 + s * params.vctrl_cap_fast_ratio * params.vco_lag_s) / pole


def lag_pole_zero_hz(params):
    """Pole and zero of the VCO's tuning response; none without a lag."""
    if params.vco_lag_s <= 0:
        return None, None
    pole = 1 / (2 * math.pi * params.vco_lag_s)
    return pole, pole / params.vco_fast_ratio


def open_loop_gain(params, frequency_hz, gain_hz_per_v=None, varactor_f=None):
    """Loop gain at the locked operating point, with the half-period sampling delay, the divider delay and the
    varactor lag; gain_hz_per_v and varactor_f replace the lock point's VCO gain and varactor capacitance."""
    frequency_hz = numpy.asarray(frequency_hz, dtype=float)
    s = 2j * numpy.pi * frequency_hz
    vctrl, gain = params.lock_point()
    if gain_hz_per_v is not None:
        gain = gain_hz_per_v
    varactor = params.vctrl_cap_f if varactor_f is None else varactor_f
    fixed = params.c2_f - params.vctrl_cap_f
    up, down = params.pump_a(vctrl)
    icp = (up + down) / 2
    tuning, capacitance = varactor_lag(params, s)
    admittance = s * (fixed + varactor * capacitance) + s * params.c1_f / (1 + s * params.r_ohm * params.c1_f)
    delay = 1 / (2 * params.ref_hz) + params.divider_delay_s
    return icp / admittance * gain * tuning / (params.n * s) * numpy.exp(-s * delay)


def loop_figures(params, gain_hz_per_v=None, varactor_f=None):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def gain(frequency):
        return open_loop_gain(params, frequency, gain_hz_per_v, varactor_f)

    low, high = 1e3, 1e9
    if abs(gain(low)) < 1 or abs(gain(high)) > 1:
        raise ValueError("the loop gain does not cross unity between 1 kHz and 1 GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)

    # Unwrap the phase from 1 kHz, because the delay can take it past -180 degrees
    sweep = numpy.geomspace(1e3, unity, 400)
    phase = numpy.unwrap(numpy.angle(gain(sweep)))
    return unity, 180 + math.degrees(phase[-1])


def lock_range_v(params, band=None):
    """The lowest and highest vctrl at which a part can lock in this band, if it is the band nearer the target.

    This is the range where this band's curve lies within half a band step of its frequency at the preset, the curve
    moved as a whole. A part whose search ends on the neighbour (see lock_band) can lock outside it."""
    band = params.lock_band() if band is None else band
    preset = params.vctrl_preset_v
    here = float(params.vco_hz(preset, band))

    def half_step(code):
        return abs(here - float(params.vco_hz(preset, code))) / 2

    # A lower code is faster; the outermost bands take the step to their one neighbour on both sides
    above = half_step(band - 1) if band > 0 else half_step(band + 1)
    below = half_step(band + 1) if band < BANDS - 1 else half_step(band - 1)
    vctrl_points, frequency = (numpy.asarray(values, dtype=float) for values in params.bands[band])
    fine = numpy.linspace(vctrl_points[0], vctrl_points[-1], 4001)
    curve = numpy.interp(fine, vctrl_points, frequency)
    inside = fine[(curve >= here - below) & (curve <= here + above)]
    if len(inside) == 0 or inside[0] <= vctrl_points[0] or inside[-1] >= vctrl_points[-1]:
        raise ValueError(f"band {band}'s tuning curve does not span half a band step either side of the preset")
    return float(inside[0]), float(inside[-1])


def spread_points(vctrl_points, frequency, span=GAIN_SPAN_V):
    """Tuning points at least span apart: the first, each next one that far on, and the last in place of a closer one."""
    kept = [0]
    for index in range(1, len(vctrl_points)):
        if vctrl_points[index] - vctrl_points[kept[-1]] >= span:
            kept.append(index)
    if kept[-1] != len(vctrl_points) - 1:
        if len(kept) > 1:
            kept[-1] = len(vctrl_points) - 1
        else:
            kept.append(len(vctrl_points) - 1)
    return vctrl_points[kept], frequency[kept]


def varactor_cap_f(params, low, high):
    """Mean settled varactor capacitance on vctrl from low to high, the rise of the varactor charge over the span."""
    if not params.vctrl_charge:
        if params.vctrl_cap_f > 0:
            raise ValueError("no varactor charge along the lock band, so C2 is known at the lock point alone")
        return 0.0
    vctrl, charge = params.vctrl_charge
    if low < vctrl[0] - 1e-9 or high > vctrl[-1] + 1e-9:
        raise ValueError(f"the varactor charge was read from {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, "
                         f"not over {low:.3f} to {high:.3f} V")
    capacitance = float((numpy.interp(high, vctrl, charge) - numpy.interp(low, vctrl, charge)) / (high - low))
    if capacitance <= 0:
        raise ValueError(f"the varactor charge does not rise from {low:.3f} to {high:.3f} V")
    return capacitance


def range_gains(params, band=None):
    """VCO gain in Hz/V and varactor capacitance in F over the lock range, each pair taken over one span of vctrl:
    the lock point's own step, and every curve segment that reaches into the range."""
    band = params.lock_band() if band is None else band
    low, high = lock_range_v(params, band)
    vctrl_points, frequency = (numpy.asarray(values, dtype=float) for values in params.bands[band])
    vctrl_points, frequency = spread_points(vctrl_points, frequency)
    slopes = numpy.diff(frequency) / numpy.diff(vctrl_points)
    touching = numpy.nonzero((vctrl_points[1:] > low) & (vctrl_points[:-1] < high))[0]
    pairs = [(float(slopes[index]), varactor_cap_f(params, vctrl_points[index], vctrl_points[index + 1]))
             for index in touching]
    pairs.append((params.lock_point(band)[1], params.vctrl_cap_f))
    if min(gain for gain, _ in pairs) <= 0:
        raise ValueError(f"band {band}'s tuning curve falls somewhere in its lock range")
    return pairs


def judged_loop(params):
    """Margin and bandwidth over the lock range: the smallest margin, and the bandwidth nearer its limits."""
    points = sorted(set(range_gains(params)))
    figures = [(gain, varactor, *loop_figures(params, gain, varactor)) for gain, varactor in points]
    margin = min(figures, key=lambda item: item[3])
    lowest = min(figures, key=lambda item: item[2])
    highest = max(figures, key=lambda item: item[2])
    bandwidth = lowest if lowest[2] - BANDWIDTH_HZ[0] < BANDWIDTH_HZ[1] - highest[2] else highest
    return {"phase_margin_deg": margin[3], "margin_gain_hz_per_v": margin[0], "margin_varactor_f": margin[1],
            "bandwidth_hz": bandwidth[2], "bandwidth_gain_hz_per_v": bandwidth[0], "bandwidth_varactor_f": bandwidth[1],
            "bandwidth_low_hz": lowest[2], "bandwidth_high_hz": highest[2]}


# PHASE STEP
def step_response(params, cycles, step_s=1e-9, band=None, trim=None, pll_class=Pll, aligned_s=None, start_v=None):
    """fb minus ref at every reference edge after a reference phase step, the pump coming on with it.

    The loop starts as the transistor loop bench starts it: VCO running at the preset vctrl, or with vctrl and
    C1 held at start_v where given, the reference step_s ahead of fb, and the pump turned on 2 ns after the last
    aligned pair, at aligned_s after vco_en where given."""
    if start_v is not None:
        params = replace(params, vctrl_preset_v=float(start_v))
    pll = pll_class(params)
    pll.band = params.lock_band() if band is None else band
    pll.trim = params.lock_trim if trim is None else trim
    pll.vco_en = True
    period = 1 / params.ref_hz
    aligned = params.vco_start_s + 6 * period if aligned_s is None else aligned_s
    if aligned < params.vco_start_s + 2 * period:
        raise ValueError("the aligned edge comes before the VCO has started")
    pll.advance(aligned - 2 * period)

    pll.place_feedback(aligned)
    pll.advance(aligned + 2e-9)
    pll.loop_en = True

    references = aligned - step_s + period * numpy.arange(1, cycles + 1)
    feedback = []
    for edge in references:
        feedback += pll.advance(edge + period / 2, [edge])
    feedback = numpy.asarray(feedback)
    if len(feedback) == 0:
        raise ValueError("no fb edge after the pump came on")
    nearest = feedback[numpy.clip(numpy.searchsorted(feedback, references - period / 2), 0, len(feedback) - 1)]
    return nearest - references


def model_error_pct(params, transistor_errors, band, trim, step_s=1e-9, aligned_s=None, start_v=None):
    """Largest difference of the model's phase error from the transistor run's, cycle by cycle, as a share of the step."""
    transistor_errors = numpy.asarray(transistor_errors, dtype=float)
    if len(transistor_errors) < 10:
        raise ValueError(f"{len(transistor_errors)} transistor cycles are too few to compare")
    model_errors = step_response(params, len(transistor_errors), step_s, band, trim, aligned_s=aligned_s,
                                 start_v=start_v)
    return float(numpy.max(abs(model_errors - transistor_errors)) / step_s * 100), model_errors


# COLD START
WINDOW = 128
SETTLE_COUNT = 8
SYNC_COUNT = 4
RAIL_WAIT = 180
VCO_WAIT = 64
LOCK_WINDOWS = 8
LOCK_SHARE = 0.01           # lock time: the phase error stays within 1 % of a reference period
LOCK_PHASES = 8             # starting phases of fb at loop_en, over one feedback period
PHASE_WINDOW = 1e-9         # locked: every edge offset of a window inside 1 ns


class Sequencer:
    """The start-up sequence of pll_ctrl, reference cycle by reference cycle, around a Pll."""

    def __init__(self, pll):
        self.pll = pll
        self.period = 1 / pll.params.ref_hz
        self.cycle = 0
        self.feedback = []

    def run(self, cycles):
        for _ in range(cycles):
            self.cycle += 1
            edge = self.cycle * self.period
            self.feedback += self.pll.advance(edge, [edge])

    def count(self):
        self.run(SETTLE_COUNT)
        first = self.cycle * self.period
        self.run(WINDOW)
        last = self.cycle * self.period
        self.run(SYNC_COUNT)
        return sum(1 for edge in self.feedback if first < edge <= last)

    def trim_search(self):
        code = 0
        for bit in (8, 4, 2, 1):
            self.pll.trim = code | bit
            if self.count() <= WINDOW:
                code |= bit
        self.pll.trim = code
        return code

    def band_search(self):
        """Binary search from the fastest band; then the neighbour across the last boundary, and the nearer count wins."""
        band, counts = 0, {}
        for bit in (4, 2, 1):
            self.pll.band = band | bit
            counts[band | bit] = self.count()
            if counts[band | bit] >= WINDOW:
                band |= bit
        neighbour = band + 1 if band < 7 else band - 1
        extra = band if band not in counts else neighbour
        self.pll.band = extra
        counts[extra] = self.count()
        band = min((code for code in (band, neighbour) if code in counts), key=lambda code: abs(counts[code] - WINDOW))
        self.pll.band = band
        return band, counts


def cold_start(params, phases=1):
    """Reset to lock with both calibrations, as pll_ctrl runs them; times in seconds from reset.

    With several phases the divider is moved by an equal share of a feedback period at loop_en for each, from
    the same calibration, and the slowest lock is returned with every phase's lock time."""
    pll = Pll(params)
    pll.vco_en = pll.loop_en = False
    sequence = Sequencer(pll)
    sequence.run(RAIL_WAIT)
    trim = sequence.trim_search()

    pll.vco_en = True
    sequence.run(VCO_WAIT)
    band, counts = sequence.band_search()

    # Trim-offset check: a locked ring reads the same count with the trim moved by 3 codes
    pll.trim = trim + 3 if trim + 3 <= 15 else trim - 3
    moved = sequence.count()
    pll.trim = trim

    results = []
    for phase in range(phases):
        trial = copy.deepcopy(sequence)
        trial.pll.ring_phase -= 16 * phase / phases
        results.append(lock_after_enable(trial))
    worst = max(results, key=lambda result: result["lock_time_s"])
    return {**worst, "trim": trim, "band": band, "band_counts": counts, "trim_check_count": moved,
            "lock_times_s": [result["lock_time_s"] for result in results]}


def lock_after_enable(sequence):
    """Lock time and the first locked window after loop_en is raised on a calibrated loop."""
    pll = sequence.pll
    pll.loop_en = True
    start = sequence.cycle
    sequence.feedback = []
    sequence.run(LOCK_WINDOWS * WINDOW)
    period = sequence.period

    # Half a cycle more, so that the last reference edge meets its fb edge
    sequence.feedback += pll.advance(pll.time + period / 2)
    references = period * numpy.arange(start + 1, sequence.cycle + 1)
    feedback = numpy.asarray(sequence.feedback)
    if len(feedback) == 0:
        raise ValueError("no fb edge after loop_en")
    nearest = feedback[numpy.clip(numpy.searchsorted(feedback, references - period / 2), 0, len(feedback) - 1)]
    errors = nearest - references
    paired = abs(errors) < period / 2

    outside = numpy.nonzero(~paired | (abs(errors) > LOCK_SHARE * period))[0]
    settled = 0 if len(outside) == 0 else outside[-1] + 1
    if settled > len(errors) - WINDOW:
        raise ValueError(f"the phase error is not within {LOCK_SHARE:.0%} of a reference period for a whole "
                         f"window by the end of {LOCK_WINDOWS} windows after loop_en")
    locked = None
    for window in range(LOCK_WINDOWS):
        part = slice(window * WINDOW, (window + 1) * WINDOW)
        if numpy.all(paired[part]) and numpy.all(abs(errors[part]) < PHASE_WINDOW):
            locked = references[part][-1]
            break
    return {"lock_time_s": references[settled], "locked_s": locked, "loop_en_s": start * period, "vctrl_v": pll.vctrl}


# SUPPLY RIPPLE
RIPPLE_HZ = 10e6
RIPPLE_PP_V = 18e-3
OUTPUT_EDGES = [f"{name}_{edge}" for name in ("clk0", "clk90", "clk180", "clk270") for edge in ("rise", "fall")]


def supply_dj_ps(params):
    """Peak-to-peak edge modulation at the outputs: the VCO's pushing through the loop's response at 10 MHz,
    added in phase to the worst output edge's own modulation."""
    supply = params.supply
    missing = [name for name in ("vco_pushing_mhz_per_v", "edge_pp_ps") if name not in supply]
    if missing or set(OUTPUT_EDGES) - set(supply.get("edge_pp_ps", {})):
        raise ValueError(f"supply sensitivities lack {missing or sorted(set(OUTPUT_EDGES) - set(supply['edge_pp_ps']))}")
    deviation_hz = supply["vco_pushing_mhz_per_v"] * 1e6 * RIPPLE_PP_V / 2
    response = abs(1 / (1 + open_loop_gain(params, RIPPLE_HZ)))
    vco_pp = 2 * deviation_hz / (2 * math.pi * RIPPLE_HZ * params.n * params.ref_hz) * response
    worst = max(supply["edge_pp_ps"][name] for name in OUTPUT_EDGES)
    return vco_pp * 1e12 + worst, vco_pp * 1e12, worst
