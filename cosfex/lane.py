"""Lane bench on transistors"""

import argparse
import os
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cosfex import bits as bitcompare
from cosfex import energy as supplyenergy
from cosfex import eye as conditioned
from cosfex import mismatch
from cosfex.prbs import prbs7
from cosfex.raw import crossings, interpolate, read_raw
from cosfex.spice import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
WORD = 8 * UI
CLOCK = 2 * UI

VICTIM_SEED = 0x7F
LEFT_SEED = 0x2B
RIGHT_SEED = 0x51

# bench timing, from t = 0 where the bench clocks start
# The dividers leave reset on the 8 GHz rising edge at 0.5 ns, so ck2 rises at about 0.53 ns and
# every 500 ps after. Words change near ck2's falling edge, a quarter word from either capture.
RESET_END = 0.40e-9
FIRST_WORD = 0.78e-9
SETTLE = 4.0e-9
TAIL = 0.6e-9

# 2 ps steps keep the 10 to 15 ps edges to several points each at about a third of the CPU of 0.5 ps
MAX_STEP = 2e-12
SUPPLY_RAMP = 100e-12

# bench source impedances and edges
CLOCK_OHM = 100.0
DATA_OHM = 200.0
LINE_OHM = 40.0
CLOCK_EDGE = 10e-12
DATA_EDGE = 15e-12
LINE_EDGE = 20e-12
WCK_EDGE = 20e-12


class LaneError(RuntimeError):
    """The lane run failed or gave no usable result."""



@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner that signoff gives the command bench."""
    try:
        return Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                      header=Path(os.environ["SIGNOFF_HEADER"]),
                      netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                      folder=Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise LaneError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def load_codes(corner):
    path = ROOT / "codes" / f"lane_{corner}.toml"
    if not path.exists():
        raise LaneError(f"no code file {path.relative_to(ROOT)} for corner {corner}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def code_bits(value, width):
    if not 0 <= value < (1 << width):
        raise LaneError(f"code {value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def signed_bits(value, width):
    """Sign and magnitude bits of a signed code; sign 1 means negative."""
    if abs(value) >= (1 << width):
        raise LaneError(f"signed code {value} does not fit in sign and {width} bits")
    return [int(value < 0)] + code_bits(abs(value), width)


def dac_code(value, name):
    if not 0 <= value <= 63:
        raise LaneError(f"{name} DAC code {value} is outside 0..63")
    return value


def pwl_bits(bits, start, period, edge, low, high):
    """PWL points of an NRZ bit stream, low before start, each edge a straight ramp of the given 0-100% time."""
    points = [(0.0, low)]
    level = low
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            moment = start + index * period
            points += [(moment, level), (moment + edge, target)]
            level = target
    return points


def pwl_source(name, node, points, ohm):
    text = " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points)
    lines = [f"V{name} {node}_src 0 PWL({text})", f"R{name} {node}_src {node} {ohm}"]
    return "\n".join(lines)


def clock_source(name, node, vdd, delay, period, edge, ohm, inverted=False):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    width = period / 2 - edge
    return (f"V{name} {node}_src 0 PULSE({low} {high} {delay * 1e12:.3f}p {edge * 1e12:.3f}p "
            f"{edge * 1e12:.3f}p {width * 1e12:.3f}p {period * 1e12:.3f}p)\n"
            f"R{name} {node}_src {node} {ohm}")


def code_sources(values, vdd):
    return "\n".join(f"Vc_{node} {node} 0 {vdd if bit else 0}" for node, bit in values.items())


def code_nodes(codes):
    """Every code port of the lane, by node name, from the code file."""
    nodes = {"enable": 1, "ten": 1, "cal": 0, "force_hi": 0, "force_lo": 0}
    for index, bit in enumerate(code_bits(codes["driver"]["code"], 5)):
        nodes[f"code{index}"] = bit
    receive = codes["rx"]
    vref, h1, dlev = receive["vref"], receive["h1"], receive["dlev"]
    levels = {"hi": dac_code(vref + h1, "thr_hi"), "lo": dac_code(vref - h1, "thr_lo"),
              "er": dac_code(vref + dlev + h1, "thr_err")}
    for name, level in levels.items():
        for index, bit in enumerate(code_bits(level, 6)):
            nodes[f"{name}{index}"] = bit
    for index, bit in enumerate(code_bits(receive["delay"], 6)):
        nodes[f"dl{index}"] = bit
    for side, prefix in (("left", "l"), ("right", "r")):
        sign, *magnitude = signed_bits(codes["canceller"][side], 4)
        nodes[f"{prefix}sign"] = sign
        for index, bit in enumerate(magnitude):
            nodes[f"{prefix}{index}"] = bit
    for slicer in mismatch.LANE_SLICERS:
        # the slicer's trim sets tsign for positive codes
        sign, *magnitude = signed_bits(-codes["trim"][slicer], 5)
        nodes[f"{slicer}_ts"] = sign
        for index, bit in enumerate(magnitude):
            nodes[f"{slicer}_t{index}"] = bit
    return nodes


LANE_PORTS = ("d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b txreset enable code0 code1 code2 code3 code4 "
              "left_near right_near left_far right_far wck_near wckb_near rxreset ten cal "
              "force_hi force_lo hi0 hi1 hi2 hi3 hi4 hi5 lo0 lo1 lo2 lo3 lo4 lo5 "
              "er0 er1 er2 er3 er4 er5 dl0 dl1 dl2 dl3 dl4 dl5 "
              "lsign l0 l1 l2 l3 rsign r0 r1 r2 r3 "
              "ehi_ts ehi_t0 ehi_t1 ehi_t2 ehi_t3 ehi_t4 elo_ts elo_t0 elo_t1 elo_t2 elo_t3 elo_t4 "
              "ohi_ts ohi_t0 ohi_t1 ohi_t2 ohi_t3 ohi_t4 olo_ts olo_t0 olo_t1 olo_t2 olo_t3 olo_t4 "
              "err_ts err_t0 err_t1 err_t2 err_t3 err_t4 "
              "q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 vtx vrx vck vss").split()

SAVED = ["v(xlane.xrx.rx_in)", "v(xlane.pad_tx)", "v(xlane.pad_rx)", "v(xlane.xrx.cko)",
         "v(xlane.xrx.ckob)", "v(xlane.xrx.ck2)", "v(xlane.xrx.thr_hi)", "v(xlane.xrx.thr_lo)",
         *[f"v(q{index})" for index in range(8)], "i(vtx)", "i(vrx)", "i(vck)"]


@dataclass
class Stimulus:
    words: int
    victim: np.ndarray
    left: np.ndarray
    right: np.ndarray
    stop: float


def stimulus(codes, words):
    count = words * 8
    launch = codes["timing"]["tx_launch_ps"] * 1e-12
    return Stimulus(words=words, victim=prbs7(count, VICTIM_SEED),
                    left=prbs7(count + 16, LEFT_SEED), right=prbs7(count + 16, RIGHT_SEED),
                    stop=FIRST_WORD + words * WORD + launch + TAIL)


def deck(corner, codes, stim):
    """The lane deck at this corner: models, cells, parents, bench sources and codes.

    The supplies ramp from zero and the run starts from zero volts (uic), because the lane's
    operating point does not solve reliably (see the design notes).
    """
    vdd = corner.vdd
    timing = codes["timing"]
    launch = timing["tx_launch_ps"] * 1e-12
    lines = [f"* Cosfex lane at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / part}" for part in
              ("channel/channel.sp", "analog/transmitter.sp", "analog/receiver.sp", "analog/lane.sp")]

    # supplies
    supply = f"PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})"
    lines += [f"V{name} v{name} 0 {supply}" for name in ("tx", "rx", "ck", "nb")] + ["Vss vss 0 0"]

    # transmit clocks and reset
    lines.append(clock_source("ck8", "ck8", vdd, 0.0, CLOCK, CLOCK_EDGE, CLOCK_OHM))
    lines.append(clock_source("ck8b", "ck8b", vdd, 0.0, CLOCK, CLOCK_EDGE, CLOCK_OHM, inverted=True))
    reset = [(0.0, vdd), (RESET_END, vdd), (RESET_END + CLOCK_EDGE, 0.0)]
    lines.append(pwl_source("txreset", "txreset", reset, DATA_OHM))
    lines.append(pwl_source("rxreset", "rxreset", reset, DATA_OHM))

    # data words, d0 first, one word every 500 ps
    word_bits = stim.victim.reshape(-1, 8)
    for index in range(8):
        lines.append(pwl_source(f"d{index}", f"d{index}",
                                pwl_bits(word_bits[:, index], FIRST_WORD, WORD, DATA_EDGE, 0.0, vdd),
                                DATA_OHM))

    # neighbours launch with the victim's first bit at the pad
    first_bit = FIRST_WORD + launch
    lines.append(pwl_source("left", "left_near", pwl_bits(stim.left, first_bit, UI, LINE_EDGE, 0.0, vdd),
                            LINE_OHM))
    lines.append(pwl_source("right", "right_near", pwl_bits(stim.right, first_bit, UI, LINE_EDGE, 0.0, vdd),
                            LINE_OHM))
    lines += ["Rleft_far left_far vnb 40", "Rright_far right_far vnb 40"]

    # forwarded clock, POD-like through 40 ohm
    wck_delay = timing["wck_phase_ps"] * 1e-12
    lines.append(clock_source("wck", "wck_near", vdd, wck_delay, CLOCK, WCK_EDGE, LINE_OHM))
    lines.append(clock_source("wckb", "wckb_near", vdd, wck_delay, CLOCK, WCK_EDGE, LINE_OHM, inverted=True))

    # codes as DC levels
    nodes = code_nodes(codes)
    lines.append(code_sources(nodes, vdd))

    # Start each threshold at its code's level, because its 300 fF would take 6 ns at ss to
    # charge through the ladder after the supply ramp.
    levels = {name: vdd * (64 + sum(nodes[f"{prefix}{bit}"] << bit for bit in range(6))) / 128
              for name, prefix in (("thr_hi", "hi"), ("thr_lo", "lo"), ("thr_err", "er"))}
    lines.append(".ic " + " ".join(f"v(xlane.xrx.{name})={level:.4f}" for name, level in levels.items()))

    # the lane
    ports = " ".join(LANE_PORTS)
    lines.append(f"Xlane {ports} lane")

    # seeded slicer mismatch, then the run from a supply ramp
    draws = mismatch.draw(ROOT / "analog" / "slicer.sp", codes["lane_seed"])
    # a 1 Gohm and 0.1 fF shunt on every node: without them the serialiser's stack nodes stall
    # the time step at ff
    lines.append(".option rshunt=1e9 cshunt=1e-16")
    lines.append(".save " + " ".join(SAVED))
    control = [".control", *mismatch.alter_lines(draws, "xlane.xrx"),
               f"tran {MAX_STEP * 1e12:.1f}p {stim.stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.1f}p uic",
               f"write lane.raw {' '.join(SAVED)}", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / "lane.sp").write_text(text)
    raw = folder / "lane.raw"
    if raw.exists():
        raw.unlink()
    print(f"lane: running ngspice in {folder}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with (folder / "lane.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "lane.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise LaneError(f"ngspice failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {folder / 'lane.log'}")
    if not raw.exists():
        raise LaneError(f"ngspice wrote no {raw}; see {folder / 'lane.log'}")
    return raw, seconds


def simulate(corner, codes, words):
    """Write and run the lane deck. Returns the stimulus, the raw file and the CPU seconds."""
    stim = stimulus(codes, words)
    print(f"lane: corner {corner.name}, {stim.words} words, stop {stim.stop * 1e9:.2f} ns", flush=True)
    raw, seconds = run_ngspice(corner.folder, deck(corner, codes, stim))
    print(f"lane: ngspice done in {seconds:.1f} CPU s", flush=True)
    return stim, raw, seconds


def received_words(time, vectors, vdd, start, stop, capture):
    """Deserialiser words sampled at the chosen RX ck2 edge, inside [start, stop]."""
    edges = crossings(time, vectors["v(xlane.xrx.ck2)"], vdd / 2, capture["edge"])
    edges = edges[(edges > start) & (edges < stop)] + capture["offset_ps"] * 1e-12
    if edges.size < 2:
        raise LaneError("the RX word clock ck2 has fewer than two edges in the data window")
    columns = [interpolate(time, vectors[f"v(q{index})"], edges) > vdd / 2 for index in range(8)]
    return np.column_stack(columns).astype(np.uint8), edges


def eye_window(stim, launch):
    """Instants that sample sent data at rx_in: after the settling time and an extra nanosecond,
    which keeps the latency inside the search, and a nanosecond before the last bit leaves the
    TX pad."""
    return FIRST_WORD + launch + SETTLE + 1e-9, FIRST_WORD + launch + stim.words * WORD - 1e-9


def sampling_instants(time, vectors, vdd, start, stop):
    even = crossings(time, vectors["v(xlane.xrx.cko)"], vdd / 2, "rising")
    odd = crossings(time, vectors["v(xlane.xrx.ckob)"], vdd / 2, "rising")
    inside = lambda instants: instants[(instants > start) & (instants < stop)]
    return inside(even), inside(odd)


def align_instants(sent, time, rx_in, instants, vref):
    """Sent bit of each sampling instant, from the latency that best fits the plain decisions.

    The search stays inside one PRBS7 period, where the latency is unique.
    """
    decisions = (interpolate(time, rx_in, instants) > vref).astype(np.uint8)
    searched = min(127, sent.size - decisions.size + 1)
    found = bitcompare.compare(sent, decisions, range(max(searched, 1)), min_bits=32)
    return sent[found.latency:found.latency + instants.size], found


def measure(corner, codes, stim, raw):
    vdd = corner.vdd
    launch = codes["timing"]["tx_launch_ps"] * 1e-12
    time, vectors = read_raw(raw, SAVED)
    if time[-1] < stim.stop * 0.999:
        raise LaneError(f"the transient stopped at {time[-1] * 1e9:.3f} ns, not {stim.stop * 1e9:.3f} ns")
    start = FIRST_WORD + launch + SETTLE
    stop = stim.stop - 0.3e-9

    # bits from the deserialiser words
    words, _ = received_words(time, vectors, vdd, start, stop, codes["capture"])
    received = bitcompare.words_to_bits(words)
    searched = stim.victim.size - received.size
    if searched < 1:
        raise LaneError("the sent pattern is too short for the received words")
    found = bitcompare.compare(stim.victim, received, range(searched), min_bits=254)
    print(f"lane: latency {found.latency} bits, errors at {list(found.error_positions[:10])}")

    # conditioned eye at the slicer clock pins
    rx_in = vectors["v(xlane.xrx.rx_in)"]
    window = (time > start) & (time < stop)
    thr_hi = float(np.mean(vectors["v(xlane.xrx.thr_hi)"][window]))
    thr_lo = float(np.mean(vectors["v(xlane.xrx.thr_lo)"][window]))
    vref, h1 = (thr_hi + thr_lo) / 2, (thr_hi - thr_lo) / 2
    even, odd = sampling_instants(time, vectors, vdd, *eye_window(stim, launch))
    instants = np.sort(np.concatenate([even, odd]))
    ordered, alignment = align_instants(stim.victim, time, rx_in, instants, vref)
    bit_of = dict(zip(instants, ordered))
    eye = conditioned.conditioned_eye(time, rx_in, even, odd, np.array([bit_of[t] for t in even]),
                                      np.array([bit_of[t] for t in odd]), vref, h1, ui=UI)

    # energy over the same window
    supplies = {name: vectors[f"i({name})"] for name in ("vtx", "vrx", "vck")}
    used = supplyenergy.supply_energy(time, supplies, {name: vdd for name in supplies}, start, stop,
                                      int(round((stop - start) / UI)))
    return found, eye, used, vref, h1, alignment


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cosfex lane on transistors at the signoff corner")
    parser.add_argument("--words", type=int, default=41, help="8-bit words sent")
    arguments = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        codes = load_codes(corner.name)
        stim, raw, seconds = simulate(corner, codes, arguments.words)
        found, eye, used, vref, h1, alignment = measure(corner, codes, stim, raw)
    except (LaneError, ValueError, OSError) as error:
        print(f"lane: error: {error}", file=sys.stderr)
        return 1

    print(f"lane: vref {vref * 1e3:.1f} mV, h1 {h1 * 1e3:.1f} mV, plain-decision misses {alignment.bit_errors}")
    print(f"lane: eye even {eye.height_even * 1e3:.1f} mV {eye.width_even:.3f} UI, "
          f"odd {eye.height_odd * 1e3:.1f} mV {eye.width_odd:.3f} UI")
    for name, value in used.supply_pj.items():
        print(f"energy_{name}_pj_per_bit = {value / used.bits:.4f}")
    print(f"bit_errors = {found.bit_errors}")
    print(f"bits_compared = {found.bits_compared}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width:.4f}")
    print(f"energy_pj_per_bit = {used.pj_per_bit:.4f}")
    print(f"cpu_seconds = {seconds:.1f}")
    plot = os.environ.get("COSFEX_EYE_PNG")
    if plot:
        conditioned.plot_eye(eye, plot)
        print(f"lane: eye plot written to {plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
