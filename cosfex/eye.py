"""DFE-conditioned eye"""

from dataclasses import dataclass

import numpy as np


class EyeError(ValueError):
    """The eye cannot be measured from the inputs given."""


@dataclass(frozen=True)
class Eye:
    """Result of conditioned_eye.

    Heights are in volts, widths in UI, offsets and centres in seconds from
    the trained phase. The worse of even and odd gives height and width.
    Traces hold the conditioned samples of each instant at every offset,
    and samples are the traces at offset 0.
    """

    height: float
    width: float
    height_even: float
    height_odd: float
    width_even: float
    width_odd: float
    centre_even: float
    centre_odd: float
    vref: float
    ui: float
    offsets: np.ndarray
    even_samples: np.ndarray
    odd_samples: np.ndarray
    even_bits: np.ndarray
    odd_bits: np.ndarray
    even_traces: np.ndarray
    odd_traces: np.ndarray


def conditioned_eye(time, volts, even_instants, odd_instants, even_bits, odd_bits,
                    vref, h1, ui=62.5e-12, step=0.25e-12, min_count=16):
    """Height and width of the eye after the one-tap DFE correction.

    Each sample at instant t_k is y_k = v(t_k + tau) - h1 * (2 * b_(k-1) - 1),
    with b_(k-1) the bit of the previous instant of the interleaved stream.
    The first instant has no previous bit and is dropped. Height is
    min(y | one) - max(y | zero) at tau = 0, negative when closed. Width is
    the span of tau on a grid of step over +-1 UI, around tau = 0, where
    min(y | one) > vref > max(y | zero); its ends are interpolated between
    grid points. Every instant must lie 1 UI inside the waveform.
    """
    time, volts = _waveform(time, volts)
    even_instants, even_bits = _instants(even_instants, even_bits, "even")
    odd_instants, odd_bits = _instants(odd_instants, odd_bits, "odd")
    if not (np.isfinite(vref) and np.isfinite(h1) and ui > 0 and 0 < step < ui):
        raise EyeError(f"bad vref {vref}, h1 {h1}, ui {ui} or step {step}")

    instants, bits, phase = _interleave(even_instants, odd_instants, even_bits, odd_bits)

    # Build offsets over +-1 UI
    half = int(round(ui / step))
    offsets = step * np.arange(-half, half + 1)
    centre = half
    if instants[0] + offsets[0] < time[0] or instants[-1] + offsets[-1] > time[-1]:
        raise EyeError(f"instants {instants[0]:.6g} s to {instants[-1]:.6g} s, widened by "
                       f"1 UI, leave the waveform ({time[0]:.6g} s to {time[-1]:.6g} s)")

    # Condition each sample by its previous bit
    correction = h1 * (2.0 * bits[:-1] - 1.0)
    instants, bits, phase = instants[1:], bits[1:], phase[1:]
    traces = np.interp(instants[:, None] + offsets[None, :], time, volts) - correction[:, None]

    results = {}
    for label, index in (("even", 0), ("odd", 1)):
        chosen = phase == index
        phase_traces, phase_bits = traces[chosen], bits[chosen]
        ones, zeros = phase_traces[phase_bits == 1], phase_traces[phase_bits == 0]
        if len(ones) < min_count or len(zeros) < min_count:
            raise EyeError(f"{label} phase has {len(ones)} ones and {len(zeros)} zeros, "
                           f"at least {min_count} of each are needed")
        low_one, high_zero = ones.min(axis=0), zeros.max(axis=0)
        margin = np.minimum(low_one - vref, vref - high_zero)
        left, right = _open_span(offsets, margin, centre)
        results[label] = {
            "height": float(low_one[centre] - high_zero[centre]),
            "width": (right - left) / ui,
            "centre": (left + right) / 2 if right > left else float("nan"),
            "traces": phase_traces,
            "bits": phase_bits,
        }

    even, odd = results["even"], results["odd"]
    return Eye(
        height=min(even["height"], odd["height"]),
        width=min(even["width"], odd["width"]),
        height_even=even["height"], height_odd=odd["height"],
        width_even=even["width"], width_odd=odd["width"],
        centre_even=even["centre"], centre_odd=odd["centre"],
        vref=float(vref), ui=float(ui), offsets=offsets,
        even_samples=even["traces"][:, centre], odd_samples=odd["traces"][:, centre],
        even_bits=even["bits"], odd_bits=odd["bits"],
        even_traces=even["traces"], odd_traces=odd["traces"],
    )


@dataclass(frozen=True)
class Margin:
    """Result of threshold_margin, in volts: the worst of each phase and of both.

    offset_even and offset_odd place the middle of each phase's opening against the thresholds
    that decide it, positive when the opening sits above them.
    """

    worst: float
    even: float
    odd: float
    offset_even: float
    offset_odd: float

    @property
    def offset_difference(self):
        """Odd phase's offset less the even phase's."""
        return self.offset_odd - self.offset_even


def threshold_margin(time, volts, even_instants, odd_instants, even_bits, odd_bits, thr_hi, thr_lo):
    """Distance of each sample from the threshold that decides it, on the right side.

    The sample at instant t_k is decided against thr_hi after a one and thr_lo after a zero,
    each taken at t_k, so its margin is v(t_k) - thr for a one and thr - v(t_k) for a zero.
    thr_hi and thr_lo are waveforms on time, or constants. The first instant has no previous
    bit and is dropped. The worst margin is negative when a threshold sits outside the eye.

    A phase whose lowest one clears its threshold by a and whose highest zero clears it by b has
    its opening's middle at (a - b) / 2 above the thresholds, which is its offset.
    """
    time, volts = _waveform(time, volts)
    even_instants, even_bits = _instants(even_instants, even_bits, "even")
    odd_instants, odd_bits = _instants(odd_instants, odd_bits, "odd")
    instants, bits, phase = _interleave(even_instants, odd_instants, even_bits, odd_bits)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise EyeError(f"instants {instants[0]:.6g} s to {instants[-1]:.6g} s leave the waveform")

    # Pick the threshold by the previous bit
    levels = {}
    for name, threshold in (("thr_hi", thr_hi), ("thr_lo", thr_lo)):
        threshold = np.asarray(threshold, dtype=float)
        if threshold.shape not in ((), time.shape) or not np.all(np.isfinite(threshold)):
            raise EyeError(f"{name} must be a finite constant or a waveform on time")
        levels[name] = np.interp(instants, time, threshold) if threshold.ndim else np.full(instants.shape, threshold)
    deciding = np.where(bits[:-1] == 1, levels["thr_hi"][1:], levels["thr_lo"][1:])
    sign = 2.0 * bits[1:] - 1.0
    margins = sign * (np.interp(instants[1:], time, volts) - deciding)

    worst, offset = {}, {}
    for label, index in (("even", 0), ("odd", 1)):
        chosen = phase[1:] == index
        ones, zeros = margins[chosen & (bits[1:] == 1)], margins[chosen & (bits[1:] == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise EyeError(f"the {label} phase has {ones.size} ones and {zeros.size} zeros, "
                           "at least one of each is needed")
        worst[label] = float(min(ones.min(), zeros.min()))
        offset[label] = float(ones.min() - zeros.min()) / 2
    return Margin(worst=min(worst.values()), even=worst["even"], odd=worst["odd"],
                  offset_even=offset["even"], offset_odd=offset["odd"])


def plot_eye(eye, path, traces=300):
    """Plot the conditioned eye of each phase to a small PNG."""
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7, 3), dpi=100, layout="constrained")
    axes = figure.subplots(1, 2, sharey=True)
    offsets_ps = eye.offsets * 1e12
    for axis, label, phase_traces, bits, height, width in (
        (axes[0], "even", eye.even_traces, eye.even_bits, eye.height_even, eye.width_even),
        (axes[1], "odd", eye.odd_traces, eye.odd_bits, eye.height_odd, eye.width_odd),
    ):
        # Thin out the traces
        stride = max(1, len(phase_traces) // traces)
        for trace, bit in zip(phase_traces[::stride], bits[::stride]):
            axis.plot(offsets_ps, trace * 1e3, color="tab:red" if bit else "tab:blue",
                      linewidth=0.4, alpha=0.3)
        axis.axhline(eye.vref * 1e3, color="black", linewidth=0.8)
        axis.axvline(0, color="black", linewidth=0.8, linestyle=":")
        axis.set_title(f"{label}: {height * 1e3:.1f} mV, {width:.3f} UI", fontsize=9)
        axis.set_xlabel("offset from sampling instant (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("conditioned rx_in (mV)", fontsize=8)
    figure.savefig(path)


def _open_span(offsets, margin, centre):
    if margin[centre] <= 0:
        return 0.0, 0.0
    closed = np.flatnonzero(margin <= 0)
    before, after = closed[closed < centre], closed[closed > centre]
    left, right = offsets[0], offsets[-1]

    # Interpolate where the margin reaches zero
    if before.size:
        index = before[-1]
        fraction = margin[index] / (margin[index] - margin[index + 1])
        left = offsets[index] + fraction * (offsets[index + 1] - offsets[index])
    if after.size:
        index = after[0]
        fraction = margin[index - 1] / (margin[index - 1] - margin[index])
        right = offsets[index - 1] + fraction * (offsets[index] - offsets[index - 1])
    return float(left), float(right)


def _interleave(even_instants, odd_instants, even_bits, odd_bits):
    """Both phases in time order, with each instant's phase (0 even, 1 odd)."""
    instants = np.concatenate([even_instants, odd_instants])
    bits = np.concatenate([even_bits, odd_bits])
    phase = np.concatenate([np.zeros(even_instants.size, int), np.ones(odd_instants.size, int)])
    order = np.argsort(instants, kind="stable")
    instants, bits, phase = instants[order], bits[order], phase[order]
    if np.any(np.diff(phase) == 0):
        where = np.flatnonzero(np.diff(phase) == 0)[0]
        raise EyeError(f"even and odd instants do not alternate near {instants[where]:.6g} s")
    if np.any(np.diff(instants) <= 0):
        raise EyeError("two instants coincide")
    return instants, bits, phase


def _waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise EyeError(f"time {time.shape} and volts {volts.shape} must be matching 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise EyeError("the waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise EyeError("the waveform's time is not monotonic")
    return time, volts


def _instants(instants, bits, label):
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits)
    if instants.ndim != 1 or instants.shape != bits.shape:
        raise EyeError(f"{label} instants {instants.shape} and bits {bits.shape} "
                       "must be matching 1-D arrays")
    if not np.all(np.isfinite(instants)):
        raise EyeError(f"{label} instants hold NaN or infinite values")
    if not np.all((bits == 0) | (bits == 1)):
        raise EyeError(f"{label} bits hold values other than 0 and 1")
    return instants, bits.astype(int)
