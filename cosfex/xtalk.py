"""Crosstalk bench on transistors"""

import re
from dataclasses import dataclass, replace

import numpy as np

from cosfex import blocks, lane
from cosfex import eye as conditioned
from cosfex.raw import RawError, crossings, read_raw
from cosfex.spice import SpiceError, run as run_spice

UI = lane.UI
BITS = 512
FIRST_BIT = 0.2e-9

# The eye starts after the channel's response to the quiet start has died away (about 10 UI)
# and ends where an instant widened by 1 UI would leave the run or see bits not sent.
HISTORY = 16
TAIL_BITS = 3

SKEWS = {"aligned": 0.0, "late": UI / 2}
RUNS = ("quiet", "trained_aligned", "off_aligned", "trained_late", "off_late")

SLICERS = (("ehi", "thr_hi", "cko", "eh ehb"), ("elo", "thr_lo", "cko", "el elb"),
           ("ohi", "thr_hi", "ckob", "oh ohb"), ("olo", "thr_lo", "ckob", "ol olb"),
           ("err", "thr_err", "cko", "er erb"))
DACS = (("thr_hi", "hi"), ("thr_lo", "lo"), ("thr_err", "er"))
REQUIRED = ["v(rx_in)", "v(cko)", "v(ckob)", "v(thr_hi)", "v(thr_lo)"]
SAVED = [*REQUIRED, "v(pad_rx)", "v(left_far)", "v(right_far)", "v(victim_near)", "v(left_near)",
         "v(right_near)"]


class XtalkError(SpiceError):
    """A crosstalk run failed, or its eye cannot give the figure."""


@dataclass(frozen=True)
class Setup:
    """One run: the canceller codes, whether the neighbours toggle, and their delay after the victim."""

    name: str
    cancel_left: int
    cancel_right: int
    toggling: bool
    skew: float


def setups(codes):
    """The five runs. The quiet run holds the canceller at gain 0, so the load that the trained
    bank puts on rx_in counts as part of the loss with the canceller trained."""
    runs = [Setup("quiet", 0, 0, False, 0.0)]
    for label, skew in SKEWS.items():
        runs.append(Setup(f"trained_{label}", codes.cancel_left, codes.cancel_right, True, skew))
        runs.append(Setup(f"off_{label}", 0, 0, True, skew))
    return runs


def trained_phase(parameters, codes):
    """The model's even sampling instant after the launch of its bit at the TX pad, at the trained
    delay code; the slicer clocks cross one aperture earlier."""
    return parameters.sampling_delay[codes.delay] + parameters.aperture - parameters.tx_launch


# deck

def patterns(count=BITS):
    """Victim PRBS7, left PRBS9 and right reciprocal PRBS7, as the lane sends them."""
    stim = lane.stimulus(count // 8, lane.Timing(tx_launch=0.0, aperture=0.0))
    return stim.victim, stim.left, stim.right


def line_sources(vdd, victim, left, right, skew):
    """All three lines through 40 ohm, each bit reaching its near-end pad at FIRST_BIT + n UI,
    the neighbours skew later; far ends of the neighbours to the supply through 40 ohm."""
    lines = []
    for name, bits, delay in (("victim", victim, 0.0), ("left", left, skew), ("right", right, skew)):
        start = FIRST_BIT + delay - lane.PAD_LAG - lane.LINE_EDGE / 2
        points = lane.pwl_bits(bits, start, UI, lane.LINE_EDGE, 0.0, vdd)
        lines.append(lane.pwl_source(name, f"{name}_near", points, lane.LINE_OHM, breakpoints=False))
    lines += [f"R{side}_far {side}_far vnb {lane.LINE_OHM}" for side in ("left", "right")]
    lines.append("Xchannel left_near victim_near right_near left_far pad_rx right_far vss channel")
    return lines


def receiver_input(vdd, codes, clock_delay, stop):
    """Termination, R_s, canceller, the three DACs and five slicers into dfe_select, at codes.

    The slicer clocks are bench sources with the lane's clock edges and impedance; the even clock
    crosses mid-swing clock_delay after t = 0 and every 2 UI after, until stop. Every bench source
    is written without breakpoints, as in the lane deck.
    """
    nodes = lane.code_nodes(codes)
    used = [node for node in nodes if not re.fullmatch(r"enable|p[du]\d|dl\d", node)]
    lines = [f"Vc_{node} {node} 0 {vdd if nodes[node] else 0}" for node in used]

    # wire the input network
    lines += ["Xtermination pad_rx term0 term1 term2 term3 term4 vrx vss termination", *blocks.input_network(),
              "Xcanceller left_far right_far rx_in lsign l0 l1 l2 l3 rsign r0 r1 r2 r3 range vrx vss fext_canceller"]
    for net, prefix in DACS:
        lines.append(f"Xdac_{prefix} {' '.join(f'{prefix}{bit}' for bit in range(6))} {net} vrx vss ref_dac")

    # clock the slicers from the bench
    start = (clock_delay - lane.CLOCK_EDGE / 2) % lane.CLOCK
    for name, inverted in (("cko", False), ("ckob", True)):
        lines.append(lane.clock_source(name, name, vdd, start, lane.CLOCK, lane.CLOCK_EDGE, lane.CLOCK_OHM,
                                       inverted=inverted, stop=stop))
        lines.append(f"Cw_{name} {name} vss {{3e-15*cap_scale*wire_scale}}")

    # load the slicers with their next stage
    for slicer, threshold, clock, outputs in SLICERS:
        trims = " ".join(f"{slicer}_t{bit}" for bit in range(5))
        lines.append(f"X{slicer} rx_in {threshold} {clock} cal {slicer}_ts {trims} {outputs} vrx vss slicer")
    lines.append("Xdfe eh ehb el elb oh ohb ol olb cko ckob force_hi force_lo even odd vrx vss dfe_select")
    lines += [f"Cw_{node} {node} vss {{1e-15*cap_scale*wire_scale}}" for node in ("even", "odd", "er", "erb")]
    return lines


def deck(corner, codes, setup, clock_delay, stop, bits=BITS):
    """The crosstalk deck of one run, from the operating point."""
    victim, left, right = patterns(bits)
    if not setup.toggling:
        left, right = np.zeros_like(left), np.zeros_like(right)
    run_codes = replace(codes, cancel_left=setup.cancel_left, cancel_right=setup.cancel_right)
    lines = blocks.header(corner, f"Cosfex crosstalk {setup.name}")
    lines += blocks.supplies(corner.vdd, ("rx", "nb"), ramp=False)
    lines += line_sources(corner.vdd, victim, left, right, setup.skew)
    lines += receiver_input(corner.vdd, run_codes, clock_delay, stop)
    return "\n".join(lines + blocks.run_control("xtalk", stop, SAVED, ramp=False)) + "\n"


def flight(parameters):
    """Delay from a bit's launch at the TX pad to the middle of its eye at rx_in, from the model's
    victim rise: its half-swing point plus half a UI."""
    rise = np.asarray(parameters.victim_rise)
    half = np.flatnonzero(rise >= rise[-1] / 2)
    if rise[-1] <= 0 or half.size == 0:
        raise XtalkError("the model's victim rise gives no half-swing point")
    return parameters.response_start + half[0] * parameters.response_step + UI / 2


# measurement

@dataclass(frozen=True)
class RunEye:
    """A run's DFE-conditioned eye at its best phase; phase is from the trained instants."""

    name: str
    height: float
    phase: float
    eye: conditioned.Eye
    centre: float
    instants: int


def phase_heights(eye):
    """Height of the conditioned eye of each phase at every offset of the eye's grid."""
    heights = []
    for traces, bits in ((eye.even_traces, eye.even_bits), (eye.odd_traces, eye.odd_bits)):
        heights.append(traces[bits == 1].min(axis=0) - traces[bits == 0].max(axis=0))
    return heights[0], heights[1]


def best_offset(offsets, even, odd, low, high):
    """Offset in [low, high] that maximises the worse of the two phases' heights, and that height.

    One delay code moves both phases, so they share the offset. Of equal heights the one nearest
    the middle of the range wins.
    """
    offsets = np.asarray(offsets, dtype=float)
    inside = np.flatnonzero((offsets >= low) & (offsets <= high))
    if inside.size == 0:
        raise XtalkError(f"no offset of the eye lies between {low * 1e12:.1f} and {high * 1e12:.1f} ps")
    worse = np.minimum(even, odd)[inside]
    top = inside[worse == worse.max()]
    chosen = top[np.argmin(np.abs(offsets[top] - (low + high) / 2))]
    return float(offsets[chosen]), float(min(even[chosen], odd[chosen]))


def eye_instants(time, vectors, vdd, aperture, start, stop):
    """Effective sampling instants of both phases between start and stop: clock crossings plus aperture."""
    even = crossings(time, vectors["v(cko)"], vdd / 2, "rising") + aperture
    odd = crossings(time, vectors["v(ckob)"], vdd / 2, "rising") + aperture
    return even[(even > start) & (even < stop)], odd[(odd > start) & (odd < stop)]


def measure(name, time, vectors, victim, vdd, aperture):
    """A run's conditioned eye, at the phase within half a UI of the eye centre that opens it most.

    The bits that the instants see come from where rx_in shows the victim's pattern best. The eye
    is conditioned with the trained h1 of the DACs in place.
    """
    rx_in = vectors["v(rx_in)"]
    try:
        level, tap = lane.cursor_fit(time, rx_in, victim, FIRST_BIT, HISTORY)
        delay, misses, count = lane.pattern_delay(time, rx_in, victim, FIRST_BIT, level, tap, first=HISTORY)
    except lane.LaneError as error:
        raise XtalkError(f"{name}: {error}") from None
    if misses > count // 50:
        raise XtalkError(f"{name}: rx_in does not show the victim's bits ({misses} of {count} miss at best)")

    # keep instants that see sent bits and stay inside the run when widened by the search
    arrival = FIRST_BIT + delay + UI / 2
    start = max(arrival + HISTORY * UI, time[0] + 3 * UI)
    stop = min(arrival + (victim.size - TAIL_BITS) * UI, time[-1] - 3 * UI)
    even, odd = eye_instants(time, vectors, vdd, aperture, start, stop)
    both = np.sort(np.concatenate([even, odd]))
    if both.size < 2 * lane.PRBS7_PERIOD:
        raise XtalkError(f"{name}: only {both.size} sampling instants fall inside the eye window")
    seen = np.rint((both - arrival) / UI).astype(int)
    phase = np.isin(both, odd).astype(int)
    for label, index in (("even", 0), ("odd", 1)):
        covered = lane.phase_positions(seen[1:], phase[1:] == index)
        if covered.size != lane.PRBS7_PERIOD:
            raise XtalkError(f"{name}: the {label} phase sees {covered.size} of the "
                             f"{lane.PRBS7_PERIOD} PRBS7 positions")
    bits = victim[seen]
    centre = float(np.mean(arrival + seen * UI - both))

    # average the thresholds in place
    window = (time > start) & (time < stop)
    high = float(np.mean(vectors["v(thr_hi)"][window]))
    low = float(np.mean(vectors["v(thr_lo)"][window]))
    vref, h1 = (high + low) / 2, (high - low) / 2

    # sweep the phase, then take the eye at the best one
    try:
        swept = conditioned.conditioned_eye(time, rx_in, even, odd, bits[phase == 0], bits[phase == 1], vref, h1, ui=UI)
        heights = phase_heights(swept)
        offset, height = best_offset(swept.offsets, *heights, centre - UI / 2, centre + UI / 2)
        eye = conditioned.conditioned_eye(time, rx_in, even + offset, odd + offset, bits[phase == 0],
                                          bits[phase == 1], vref, h1, ui=UI)
    except conditioned.EyeError as error:
        raise XtalkError(f"{name}: {error}") from None
    if eye.height <= 0:
        raise XtalkError(f"{name}: the conditioned eye is closed at every phase (best "
                         f"{eye.height * 1e3:.2f} mV at {offset * 1e12:+.1f} ps), so training could place "
                         "no phase on it")
    return RunEye(name=name, height=eye.height, phase=offset, eye=eye, centre=centre, instants=both.size)


def loss_ratio(quiet, trained, off):
    """(H_quiet - H_trained) / (H_quiet - H_off); the denominator must be positive."""
    lost = quiet - off
    if not lost > 0:
        raise XtalkError(f"the eye with the canceller off ({off * 1e3:.2f} mV) is no lower than the quiet "
                         f"eye ({quiet * 1e3:.2f} mV), so no loss to crosstalk can be compared")
    return (quiet - trained) / lost


def worst_ratio(heights):
    """The loss ratio of each skew from the run heights by name, and the worse of them."""
    ratios = {label: loss_ratio(heights["quiet"], heights[f"trained_{label}"], heights[f"off_{label}"])
              for label in SKEWS}
    return max(ratios.values()), ratios


# bench

def simulate(corner, codes, setup, clock_delay, stop, bits=BITS, report=print):
    report(f"xtalk: {setup.name}, canceller {setup.cancel_left:+d} {setup.cancel_right:+d}, neighbours "
           f"{'toggling' if setup.toggling else 'quiet'} {setup.skew * 1e12:+.2f} ps, {bits} bits, "
           f"stop {stop * 1e9:.2f} ns")
    done = run_spice(corner.sub(f"xtalk_{setup.name}"), "xtalk", deck(corner, codes, setup, clock_delay, stop, bits),
                     raw="xtalk.raw", report=report)
    try:
        time, vectors = read_raw(done.raw, REQUIRED)
    except RawError as error:
        raise XtalkError(f"{setup.name}: {error}") from None
    if time[-1] < stop * 0.999:
        raise XtalkError(f"{setup.name}: the transient stopped at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    return time, vectors, done.cpu_seconds


def run(corner, parameters, codes, bits=BITS, report=print):
    """The five runs at the trained codes; returns the figures, with the CPU of the runs."""
    phase = trained_phase(parameters, codes)
    clock_delay = FIRST_BIT + phase - parameters.aperture
    stop = FIRST_BIT + flight(parameters) + (bits + 4) * UI
    report(f"xtalk: trained codes {codes}")
    report(f"xtalk: trained instant {phase * 1e12:.1f} ps after the launch, aperture "
           f"{parameters.aperture * 1e12:.1f} ps")
    victim = patterns(bits)[0]
    eyes, cpu = {}, 0.0
    for setup in setups(codes):
        time, vectors, seconds = simulate(corner, codes, setup, clock_delay, stop, bits, report)
        cpu += seconds
        measured = measure(setup.name, time, vectors, victim, corner.vdd, parameters.aperture)
        eyes[setup.name] = measured
        report(f"xtalk: {setup.name} eye {measured.height * 1e3:.2f} mV at {measured.phase * 1e12:+.2f} ps "
               f"(even {measured.eye.height_even * 1e3:.2f} mV, odd {measured.eye.height_odd * 1e3:.2f} mV, "
               f"width {measured.eye.width:.3f} UI, centre {measured.centre * 1e12:+.1f} ps) over "
               f"{measured.instants} UI, {seconds:.0f} CPU s")

    worst, ratios = worst_ratio({name: measured.height for name, measured in eyes.items()})
    figures = {"fext_loss_ratio": worst}
    for label, value in ratios.items():
        figures[f"fext_loss_ratio_{label}"] = value
    for name in RUNS:
        figures[f"eye_height_{name}_mv"] = eyes[name].height * 1e3
        figures[f"eye_phase_{name}_ps"] = eyes[name].phase * 1e12
    skew = max(ratios, key=ratios.get)
    path = corner.folder / "xtalk_eyes.png"
    plot_eyes(path, [eyes["quiet"], eyes[f"trained_{skew}"], eyes[f"off_{skew}"]],
              f"bench xtalk at {corner.name}, schematic, {bits} bits a run, neighbours {skew}, "
              f"loss ratio {ratios[skew]:.3f}")
    report(f"xtalk: eyes plotted to {path}")
    report(f"xtalk: {bits} bits a run, five runs, {cpu:.0f} CPU s")

    # hand the runs' CPU to bench.main under the name it adds
    figures["deck_cpu_seconds"] = cpu
    return figures


def plot_eyes(path, eyes, title, traces=300):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9, 3), dpi=90, layout="constrained")
    axes = figure.subplots(1, len(eyes), sharey=True, squeeze=False)[0]
    for axis, measured in zip(axes, eyes):
        eye = measured.eye
        offsets = eye.offsets * 1e12
        for phase_traces, bits in ((eye.even_traces, eye.even_bits), (eye.odd_traces, eye.odd_bits)):
            stride = max(1, len(phase_traces) // traces)
            for trace, bit in zip(phase_traces[::stride], bits[::stride]):
                axis.plot(offsets, trace * 1e3, color="tab:red" if bit else "tab:blue", linewidth=0.3, alpha=0.3)
        axis.axvline(0, color="black", linewidth=0.6, linestyle=":")
        axis.set_title(f"{measured.name}: {measured.height * 1e3:.1f} mV at {measured.phase * 1e12:+.1f} ps",
                       fontsize=8)
        axis.set_xlabel("offset from the run's best phase (ps)", fontsize=7)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("conditioned rx_in (mV)", fontsize=7)
    figure.suptitle(title, fontsize=8)
    figure.savefig(path)
