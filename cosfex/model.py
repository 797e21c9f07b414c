"""Bit-by-bit link model

The model adds the noise and jitter that a noiseless ngspice transient leaves out: each slicer
decision sees Gaussian input noise of 1 mV rms of its own, and each sampling instant moves by
Gaussian clock jitter of 0.5 ps rms, shared by the slicers that one clock edge fires. Both come
from one generator seeded by the Link's seed. An error rate from the model is an estimate under
these two assumptions.
"""

import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from cosfex.codes import SLICERS, Codes

NOISE = 1e-3
JITTER = 0.5e-12
UI = 62.5e-12
SIDES = ("left", "right")
EDGES = ("rise", "fall")
TRIM_CODES = range(-31, 32)
CANCEL_CODES = range(-15, 16)

# the jitter is clipped here, so that the launched bits needed for an instant are known
JITTER_CLIP = 8.0

# a settled edge must end exactly at the swing, or superposition drifts over a long run
FINAL_TOLERANCE = 1e-6
AC_FINAL_TOLERANCE = 1e-4


class ModelError(ValueError):
    """The model's parameters or inputs cannot be used."""


@dataclass
class Parameters:
    """One corner's link parameters, each from a block run or from synthetic().

    Every edge response is the change of rx_in after a transition of a bit that starts at
    tx_launch + n * ui, tabulated from response_start on a grid of response_step; it is zero
    before the grid and holds its last value after it. The victim's rise settles at +swing and
    its fall at -swing. The FEXT responses are the neighbours' at the channel's own coupling with
    the canceller at code 0, and cancel[side][code] is what code adds to them. Times are in
    seconds from the bench's first 8 GHz edge, levels in volts, offsets[slicer][code + 31] is
    the input-referred offset at trim code code.

    A canceller code also loads rx_in with its capacitors, which slows the victim's own edges.
    rx_pole is the time constant of rx_in at code 0 and cancel_load[side][code + 15] what each
    side's code adds to it. The victim's edges at codes (l, r) are those at code 0 through
    (1 + s*rx_pole) / (1 + s*(rx_pole + load_l + load_r)). Parameters written before this term
    carry no cancel_load, and their model leaves the victim's edges as measured.
    """

    corner: str
    vdd: float
    ui: float
    tx_launch: float
    response_start: float
    response_step: float
    rx_low: float
    victim_rise: list
    victim_fall: list
    fext: dict
    cancel: dict
    tau_n: float
    sampling_delay: list
    odd_skew: float
    aperture: float
    offsets: dict
    dac_levels: list
    driver_pd_code: int
    driver_pu_code: int
    termination_code: int
    driver_pullup_ohm: float
    driver_pulldown_ohm: float
    termination_ohm: float
    duty_cycle: float
    restart_time: float
    rx_pole: float = 0.0
    cancel_load: dict = field(default_factory=dict)
    generated_by: str = ""
    sources: dict = field(default_factory=dict)
    cpu_seconds: dict = field(default_factory=dict)

    def __post_init__(self):
        self.validate()

        # Round every response to 10 nV, which keeps the files small and a round trip exact.
        rounded = lambda values: [round(float(value), 8) for value in values]
        self.victim_rise = rounded(self.victim_rise)
        self.victim_fall = rounded(self.victim_fall)
        self.fext = {side: {edge: rounded(self.fext[side][edge]) for edge in EDGES} for side in SIDES}
        self.cancel = {side: {str(code): {edge: rounded(values[edge]) for edge in EDGES}
                              for code, values in self.cancel[side].items()}
                       for side in SIDES}
        for name in ("sampling_delay", "dac_levels"):
            setattr(self, name, [float(value) for value in getattr(self, name)])
        self.offsets = {slicer: [float(value) for value in self.offsets[slicer]] for slicer in SLICERS}
        self.cancel_load = {side: [float(value) for value in values] for side, values in self.cancel_load.items()}

    # checks

    def validate(self):
        for name in ("vdd", "ui", "tx_launch", "response_start", "response_step", "rx_low",
                     "tau_n", "odd_skew", "aperture", "driver_pullup_ohm", "driver_pulldown_ohm",
                     "termination_ohm", "duty_cycle", "restart_time", "rx_pole"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} must be a finite number, not {value!r}")
        if self.vdd <= 0 or self.ui <= 0 or self.response_step <= 0:
            raise ModelError("vdd, ui and response_step must be positive")
        if not 0 < self.duty_cycle < 1:
            raise ModelError(f"duty cycle {self.duty_cycle} is outside 0..1")

        # victim edges
        rise = _table(self.victim_rise, "victim_rise")
        fall = _table(self.victim_fall, "victim_fall")
        count = rise.size
        if fall.size != count:
            raise ModelError("victim_rise and victim_fall must have the same length")
        if rise[-1] <= 0:
            raise ModelError(f"victim_rise settles at {rise[-1]:.4g} V, which is not a rise")
        if abs(round(rise[-1], 8) + round(fall[-1], 8)) > FINAL_TOLERANCE:
            raise ModelError(f"victim_rise settles at {rise[-1]:.6g} V but victim_fall at "
                             f"{fall[-1]:.6g} V; they must be equal and opposite")

        # neighbours and canceller
        if set(self.fext) != set(SIDES) or set(self.cancel) != set(SIDES):
            raise ModelError("fext and cancel must each hold exactly left and right")
        for side in SIDES:
            for edge in EDGES:
                _ac_table(self.fext[side].get(edge) if isinstance(self.fext[side], dict) else None,
                          f"fext {side} {edge}", count)
            table = self.cancel[side]
            if not isinstance(table, dict):
                raise ModelError(f"cancel {side} must map codes to responses")
            wanted = {str(code) for code in CANCEL_CODES if code}
            have = {str(code) for code in table}
            if have != wanted:
                missing = sorted(wanted - have, key=int)
                extra = sorted(have - wanted)
                raise ModelError(f"cancel {side} lacks codes {missing[:4]} or has extra {extra[:4]}")
            for code, responses in table.items():
                for edge in EDGES:
                    _ac_table(responses.get(edge) if isinstance(responses, dict) else None,
                              f"cancel {side} {code} {edge}", count)

        # canceller load on rx_in
        if self.cancel_load:
            if set(self.cancel_load) != set(SIDES):
                raise ModelError("cancel_load must hold exactly left and right")
            for side in SIDES:
                values = _table(self.cancel_load[side], f"cancel_load {side}")
                if values.size != len(CANCEL_CODES) or np.any(values < 0) or values[15] != 0:
                    raise ModelError(f"cancel_load {side} needs {len(CANCEL_CODES)} loads of at least 0 s, "
                                     "none at code 0")
            if self.rx_pole <= 0:
                raise ModelError(f"rx_pole {self.rx_pole} s must be positive with a canceller load")

        # clock, slicers and thresholds
        if len(self.sampling_delay) != 64:
            raise ModelError(f"sampling_delay needs 64 codes, has {len(self.sampling_delay)}")
        _table(self.sampling_delay, "sampling_delay")
        if set(self.offsets) != set(SLICERS):
            raise ModelError(f"offsets must name exactly {', '.join(SLICERS)}")
        for slicer in SLICERS:
            if len(self.offsets[slicer]) != len(TRIM_CODES):
                raise ModelError(f"offsets {slicer} needs {len(TRIM_CODES)} trim codes")
            _table(self.offsets[slicer], f"offsets {slicer}")
        if len(self.dac_levels) != 64:
            raise ModelError(f"dac_levels needs 64 codes, has {len(self.dac_levels)}")
        _table(self.dac_levels, "dac_levels")
        for name in ("driver_pd_code", "driver_pu_code", "termination_code"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= 31:
                raise ModelError(f"{name} {value!r} is outside 1..31")

    # derived values

    @property
    def response_end(self):
        return self.response_start + (len(self.victim_rise) - 1) * self.response_step

    @property
    def swing(self):
        return float(self.victim_rise[-1])

    def offset(self, slicer, code):
        if code not in TRIM_CODES:
            raise ModelError(f"trim code {code} is outside -31..31")
        return float(self.offsets[slicer][code + 31])

    def canceller_full_scale(self):
        """Coupling, in units of the nominal, that code +15 cancels on the weaker side.

        Each side's figure is the least-squares gain of its code +15 response against its own
        FEXT, over both edges.
        """
        scales = []
        for side in SIDES:
            crosstalk = np.concatenate([self.fext[side][edge] for edge in EDGES])
            correction = np.concatenate([self.cancel[side]["15"][edge] for edge in EDGES])
            energy = float(crosstalk @ crosstalk)
            if energy <= 0:
                raise ModelError(f"the {side} FEXT response is zero")
            scales.append(-float(correction @ crosstalk) / energy)
        return min(scales)

    # files

    def to_json(self, path):
        if not self.generated_by:
            raise ModelError("parameters without a generated_by entry cannot be written")
        data = {item.name: getattr(self, item.name) for item in fields(self)}
        Path(path).write_text(json.dumps(data) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror})") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a parameter set")
        names = {item.name for item in fields(cls)}
        missing = sorted(name for name in names - set(data)
                         if name not in ("sources", "cpu_seconds", "rx_pole", "cancel_load"))
        unknown = sorted(set(data) - names)
        if missing or unknown:
            raise ModelError(f"{path}: missing {missing} or unknown {unknown} parameters")
        if not data.get("generated_by"):
            raise ModelError(f"{path}: no generated_by entry")
        try:
            return cls(**data)
        except (TypeError, AttributeError) as error:
            raise ModelError(f"{path}: garbled parameters ({error})") from None

    # stand-in

    @classmethod
    def synthetic(cls, corner="tt", **overrides):
        """An analytic channel with the shapes the block runs give, for tests.

        The victim's step is a Gaussian edge of edge_sigma with a share tail of its swing
        arriving through an exponential of tail_tau, both delayed by channel_delay. The FEXT is
        -tau_n times the slope of that step, as from a purely inductive coupling, and canceller
        code c adds c * tau_n / cancel_match times the slope, so code cancel_match removes it
        exactly. Offsets are linear in the trim code and the delay line steps 1.6 ps a code.
        Keyword overrides replace these shape settings or any parameter.
        """
        shape = {"swing": 0.18, "rx_low": 0.45, "channel_delay": 130e-12, "edge_sigma": 14e-12,
                 "tail": 0.25, "tail_tau": 120e-12, "cancel_match": 7, "delay_step": 1.6e-12,
                 "trim_step": 3.1e-3}
        for name in list(overrides):
            if name in shape:
                shape[name] = overrides.pop(name)

        start, step, count = -100e-12, 1e-12, 1801
        times = start + step * np.arange(count)
        step_response, slope = _synthetic_step(times, shape)

        # the derivative tables stop where the slope has died away
        tau_n = overrides.get("tau_n", 4.7e-12)
        short = slope[:count // 2].copy()
        short[-1] = 0.0
        fext = -tau_n * short
        unit = tau_n / shape["cancel_match"]
        cancel = {side: {str(code): {"rise": code * unit * short, "fall": -code * unit * short}
                         for code in CANCEL_CODES if code}
                  for side in SIDES}
        untrimmed = {"ehi": 21.3e-3, "elo": 6.4e-3, "ohi": -0.6e-3, "olo": -3.1e-3, "err": -9.8e-3}
        values = {
            "corner": corner, "vdd": 0.7, "ui": UI, "tx_launch": 1.32e-9,
            "response_start": start, "response_step": step, "rx_low": shape["rx_low"],
            "victim_rise": step_response, "victim_fall": -step_response,
            "fext": {side: {"rise": fext, "fall": -fext} for side in SIDES},
            "cancel": cancel, "tau_n": tau_n,
            "sampling_delay": [250e-12 + shape["delay_step"] * code for code in range(64)],
            "odd_skew": 0.0, "aperture": 5e-12,
            "offsets": {slicer: [untrimmed[slicer] + shape["trim_step"] * code for code in TRIM_CODES]
                        for slicer in SLICERS},
            "dac_levels": [0.7 * (64 + code) / 128 for code in range(64)],
            "driver_pd_code": 16, "driver_pu_code": 16, "termination_code": 15,
            "driver_pullup_ohm": 40.0, "driver_pulldown_ohm": 40.0,
            "termination_ohm": 40.0, "duty_cycle": 0.5, "restart_time": 10e-9,
            "generated_by": f"cosfex.model.Parameters.synthetic(corner={corner!r})",
            "sources": {"all": "synthetic, analytic channel"},
        }
        values.update(overrides)
        return cls(**values)


def _synthetic_step(times, shape):
    """Step and its slope: a Gaussian edge plus a Gaussian-smoothed exponential tail."""
    sigma, tau, tail = shape["edge_sigma"], shape["tail_tau"], shape["tail"]
    x = times - shape["channel_delay"]
    z = x / sigma
    gauss_cdf = 0.5 * (1 + np.array([math.erf(value / math.sqrt(2)) for value in z]))
    gauss_pdf = np.exp(-0.5 * z * z) / (sigma * math.sqrt(2 * math.pi))
    shifted = z - sigma / tau
    shifted_cdf = 0.5 * (1 + np.array([math.erf(value / math.sqrt(2)) for value in shifted]))
    decay = np.exp(np.minimum(-x / tau + sigma ** 2 / (2 * tau ** 2), 50.0))
    tail_step = gauss_cdf - decay * shifted_cdf
    tail_slope = decay * shifted_cdf / tau
    step = shape["swing"] * ((1 - tail) * gauss_cdf + tail * tail_step)
    slope = shape["swing"] * ((1 - tail) * gauss_pdf + tail * tail_slope)

    # settle exactly at the grid's end
    step[-1] = shape["swing"]
    slope[-1] = 0.0
    return step, slope


def _table(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds values that are not numbers") from None
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be a list of at least two finite numbers")
    return array


def _ac_table(values, name, count):
    if values is None:
        raise ModelError(f"{name} is missing")
    array = _table(values, name)
    if array.size > count:
        raise ModelError(f"{name} has {array.size} points, more than the victim's edges ({count})")
    if abs(array[-1]) > AC_FINAL_TOLERANCE:
        raise ModelError(f"{name} ends at {array[-1] * 1e3:.3f} mV, not at zero")
    return array


@dataclass
class Decisions:
    """One sample() call: data and error decisions, their instants, and rx_in there."""

    data: np.ndarray
    error: np.ndarray
    instants: np.ndarray
    voltage: np.ndarray


class _Stream:
    """Launched bits of one line and their transitions, grown in place.

    The arrays start with pad zeros, so that an index before the first launched bit reads 0
    without a test.
    """

    def __init__(self, pad):
        self.pad = pad
        self.levels = np.zeros(4096 + pad, dtype=np.int8)
        self.steps = np.zeros(4096 + pad, dtype=np.int8)
        self.count = 0

    @property
    def bits(self):
        return self.levels[self.pad:self.pad + self.count]

    def append(self, bits):
        start = self.pad + self.count
        needed = start + bits.size
        if needed > self.levels.size:
            size = max(needed, 2 * self.levels.size)
            self.levels = np.concatenate([self.levels, np.zeros(size - self.levels.size, np.int8)])
            self.steps = np.concatenate([self.steps, np.zeros(size - self.steps.size, np.int8)])
        self.levels[start:needed] = bits
        self.steps[start:needed] = bits - self.levels[start - 1:needed - 1]
        self.count += bits.size

    def at(self, index):
        """Bit at each index, 0 before the first launched bit."""
        return self.levels[index + self.pad]

    def step(self, index):
        """+1 for a rise, -1 for a fall, 0 for no transition, at each index."""
        return self.steps[index + self.pad]


class Link:
    """The lane from the victim's serialiser to the five slicers, bit by bit."""

    def __init__(self, parameters, seed=1, noise=NOISE, jitter=JITTER, coupling=1.0, skew=0.0):
        if not isinstance(parameters, Parameters):
            raise ModelError("Link needs a Parameters")
        parameters.validate()
        if noise < 0 or jitter < 0 or not math.isfinite(coupling):
            raise ModelError("noise and jitter must be positive and coupling finite")
        if not math.isfinite(skew) or not 0 <= skew < 4 * parameters.ui:
            raise ModelError(f"the neighbours' skew must lie in 0 to 4 UI, not {skew!r}")
        self.parameters = parameters
        self.noise = float(noise)
        self.jitter = float(jitter)
        self.coupling = float(coupling)
        self.skew = float(skew)
        self.random = np.random.default_rng(seed)
        self.next_instant = 0
        self.previous = 0

        # tables on one grid, rise in row 0 and fall in row 1
        p = parameters
        self.start = p.response_start
        self.step = p.response_step
        self.points = len(p.victim_rise)
        self.span = int(math.ceil((p.response_end - p.response_start) / p.ui))
        lag = int(math.ceil(self.skew / p.ui))
        self.streams = {name: _Stream(self.span + 2 + lag) for name in ("victim", "left", "right")}
        self.victim = np.vstack([p.victim_rise, p.victim_fall]).astype(float)
        self.victim_tables = {}
        self.fext = {side: self.coupling * np.vstack([self._padded(p.fext[side][edge]) for edge in EDGES])
                     for side in SIDES}
        self.neighbour_tables = {}

    def _padded(self, values):
        """A FEXT or canceller table on the victim's whole grid; it is zero past its own end."""
        table = np.zeros(self.points)
        table[:len(values)] = values
        return table

    # launching

    def launch(self, victim, left, right):
        streams = [_bits(victim, "victim"), _bits(left, "left"), _bits(right, "right")]
        if len({stream.size for stream in streams}) != 1:
            raise ModelError("victim, left and right must launch the same number of bits")
        for name, bits in zip(("victim", "left", "right"), streams):
            self.streams[name].append(bits)

    @property
    def launched(self):
        return self.streams["victim"].count

    def covered_until(self):
        """Latest time at which every bit that can reach rx_in has been launched."""
        p = self.parameters
        return p.tx_launch + self.launched * p.ui + p.response_start

    # sampling

    def instant_times(self, first, count, codes):
        p = self.parameters
        index = np.arange(first, first + count)
        times = index * p.ui + p.sampling_delay[codes.delay] + p.aperture
        return np.where(index % 2 == 1, times + p.odd_skew, times), index

    def sample(self, count, codes):
        """Decisions at the next count sampling instants, with codes applied to all of them."""
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise ModelError(f"count must be a positive integer, not {count!r}")
        codes = _codes(codes)
        p = self.parameters
        nominal, index = self.instant_times(self.next_instant, count, codes)
        margin = JITTER_CLIP * self.jitter
        if nominal[-1] + margin >= self.covered_until():
            raise ModelError(f"instant {index[-1]} at {nominal[-1] * 1e9:.4f} ns needs bits up to "
                             f"{(nominal[-1] + margin - p.tx_launch - p.response_start) / p.ui:.1f}, "
                             f"only {self.launched} are launched")

        # draw jitter, then each slicer's noise, in a fixed order
        jitter = np.clip(self.random.normal(0.0, 1.0, count), -JITTER_CLIP, JITTER_CLIP) * self.jitter
        noise = self.random.normal(0.0, 1.0, (len(SLICERS), count)) * self.noise
        noise = dict(zip(SLICERS, noise))
        instants = nominal + jitter
        voltage = self._voltage(instants, codes)

        # slice against each threshold
        thresholds = {"hi": p.dac_levels[codes.thr_hi], "lo": p.dac_levels[codes.thr_lo],
                      "err": p.dac_levels[codes.thr_err]}
        even = index % 2 == 0

        def decide(slicer, threshold):
            seen = threshold if codes.cal else voltage
            return (seen - threshold + noise[slicer] > p.offset(slicer, codes.trim[slicer])).astype(np.uint8)

        high = np.where(even, decide("ehi", thresholds["hi"]), decide("ohi", thresholds["hi"]))
        low = np.where(even, decide("elo", thresholds["lo"]), decide("olo", thresholds["lo"]))
        error = np.where(even, decide("err", thresholds["err"]), 0).astype(np.uint8)

        # select by the previous decision
        if codes.force_hi:
            data = high
        elif codes.force_lo:
            data = low
        else:
            data = np.empty(count, dtype=np.uint8)
            previous = self.previous
            for k in range(count):
                previous = high[k] if previous else low[k]
                data[k] = previous
        self.previous = int(data[-1])
        self.next_instant += count
        return Decisions(data=data.astype(np.uint8), error=error, instants=instants, voltage=voltage)

    def waveform(self, times, codes):
        """Noiseless rx_in at the given times."""
        codes = _codes(codes)
        times = np.asarray(times, dtype=float)
        if times.size and (not np.all(np.isfinite(times)) or times.max() >= self.covered_until()):
            raise ModelError("the launched bits do not cover the times asked for")
        return self._voltage(times.reshape(-1), codes).reshape(times.shape)

    # superposition

    def _neighbour_tables(self, codes):
        key = (codes.cancel_left, codes.cancel_right)
        if key not in self.neighbour_tables:
            tables = {}
            for side, code in zip(SIDES, key):
                tables[side] = self.fext[side].copy()
                if code:
                    cancel = self.parameters.cancel[side][str(code)]
                    tables[side] += np.vstack([self._padded(cancel[edge]) for edge in EDGES])
            self.neighbour_tables[key] = tables
        return self.neighbour_tables[key]

    def _victim_tables(self, codes):
        """The victim's edges with the canceller's load at codes on rx_in."""
        p = self.parameters
        if not p.cancel_load:
            return self.victim
        key = (codes.cancel_left, codes.cancel_right)
        if key not in self.victim_tables:
            extra = sum(p.cancel_load[side][code + 15] for side, code in zip(SIDES, key))
            tables = self.victim
            if extra > 0:
                tables = np.vstack([loaded_edge(row, p.rx_pole, extra, p.response_step) for row in self.victim])
            self.victim_tables[key] = tables
        return self.victim_tables[key]

    def _window(self, times):
        """Newest bit launched before each time, the bits in the response window, and the
        interpolation weights of their tables."""
        p = self.parameters
        newest = np.floor((times - p.tx_launch - self.start) / p.ui).astype(np.int64)
        bit_index = newest[:, None] - np.arange(self.span)[None, :]
        delay = times[:, None] - (p.tx_launch + bit_index * p.ui)
        position = np.clip((delay - self.start) / self.step, 0.0, self.points - 1.0)
        lower = np.minimum(position.astype(np.int64), self.points - 2)
        return newest, bit_index, lower, position - lower

    def _voltage(self, times, codes):
        p = self.parameters

        def superpose(stream, tables, window):
            _, bit_index, lower, fraction = window
            step = stream.step(bit_index)
            row = (step < 0).astype(np.int64)
            values = tables[row, lower] * (1 - fraction) + tables[row, lower + 1] * fraction
            return np.sum(np.where(step != 0, values, 0.0), axis=1)

        # victim, with the bits that left the window as a settled level
        window = self._window(times)
        victim = self.streams["victim"]
        volts = (p.rx_low + victim.at(window[0] - self.span) * p.swing
                 + superpose(victim, self._victim_tables(codes), window))

        # neighbours with their cancellers, launched skew after the victim
        if self.skew:
            window = self._window(times - self.skew)
        tables = self._neighbour_tables(codes)
        for side in SIDES:
            volts += superpose(self.streams[side], tables[side], window)
        return volts


def lowpass(values, tau, step):
    """values through 1 / (1 + s*tau), exact for a signal linear between its samples, from rest
    at its first value."""
    values = np.asarray(values, dtype=float)
    decay = math.exp(-step / tau)
    out = np.empty(values.size)
    out[0] = values[0]
    for index in range(1, values.size):
        slope = (values[index] - values[index - 1]) / step
        out[index] = (values[index] - tau * slope
                      + (out[index - 1] - values[index - 1] + tau * slope) * decay)
    return out


def load_filter(values, pole, extra, step):
    """values through (1 + s*pole) / (1 + s*(pole + extra)): a node of time constant pole
    given extra load."""
    values = np.asarray(values, dtype=float)
    total = pole + extra
    return pole / total * values + (1 - pole / total) * lowpass(values, total, step)


def loaded_edge(values, pole, extra, step):
    """An edge response through load_filter, its settled value kept exactly."""
    out = load_filter(values, pole, extra, step)
    out[-1] = values[-1]
    return out


def _bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ModelError(f"{name} must be a 1-D array of 0 and 1")
    return array.astype(np.int8)


def _codes(codes):
    if not isinstance(codes, Codes):
        raise ModelError(f"codes must be a Codes, not {type(codes).__name__}")
    return codes
