"""Slicer trim, offset and aperture"""

import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cosfex import mismatch, spice
from cosfex.codes import TYPICAL, calibrated_termination, dac_level, termination_lines

SLICER = spice.ROOT / "analog" / "slicer.sp"
RECEIVER = spice.ROOT / "analog" / "receiver.sp"
SEEDS = tuple(range(1, 31))
LANE_SEED = 11
MAGNITUDE = 31
BITS = 5
OVERDRIVE = 10e-3
PAD_OHM = 40.0

# the slicer under test, and its core instance that holds oa and ob
DUT = "xdut"
CORE = f"{DUT}.xcore"


def termination(code):
    return "\n".join(termination_lines("pad", code, "{vdd}", ground="0"))

DAC_CODE = 32

# Clock pin charge of the rest of the cko and ckob load (two more slicers, dfe_select,
# deserialiser and divider on cko, two more slicers, dfe_select and divider on ckob), and the
# dfe_select input gates on q and qb, as capacitance at tt. Read from a charge-per-edge run of
# those blocks; gate capacitance moves little with the corner. The second slicer on ckob is the
# dummy error slicer, whose clock pin takes 2.0 fF a full-swing edge at tt (the blocks' pin charge
# run, its three ckob slicers).
CKO_REST = 5.8e-15
CKOB_REST = 7.6e-15
Q_LOAD = 0.14e-15
QB_LOAD = 0.23e-15

# Bench timing: the first clock edge at the buffer input, when each decision is read (about
# 75 ps after the clock crossing, 15 ps into precharge at tt) and the end of the run. The input
# is read when the clock source starts its edge: at the clock crossing the slicer's own kickback
# has already moved v(rx_in) - v(thr) by about 1 mV. The aperture runs move the clock later, so
# that a data edge can come well before it.
CLOCK_DELAY = 20e-12
READ = 115e-12
STOP = 120e-12
APERTURE_DELAY = 80e-12
STEP = 2e-12

# The decision-time run's three clock edges, with the pad source stepping up just after the
# first evaluation ends and down after the second, so that rx_in settles before the next edge
RESOLVE_STOP = 400e-12
STEP_UP = CLOCK_DELAY + 80e-12
STEP_WIDTH = 115e-12
PERIOD = 125e-12

# aperture data edge, its swing either side of the trip level, and the span the sweep starts from
DATA_EDGE = 30e-12
DATA_SWING = 0.1
APERTURE_SPAN = 40e-12

# codes whose offsets build a table (each bit alone and the full code, by sign), and codes that
# check it
BIT_CODES = (1, -1, 2, -2, 4, -4, 8, -8, 16, -16)
TABLE_CODES = (*BIT_CODES, 31, -31)
CHECK_CODES = (5, -5, 10, -10, 21, -21)


# what every search prints when the slicer does not regenerate
NO_DECISION = "no decision within the clock window"

# input difference that no offset in the trim's reach comes near, for a slicer that never decides
LARGE_INPUT = 0.1


class SlicerError(RuntimeError):
    """A slicer measurement has no usable result."""


@dataclass(frozen=True)
class Network:
    """The input network's levels at one corner.

    thr is driven by the reference DAC's Thevenin equivalent (its level, output resistance and
    capacitance at code 32, measured on the DAC block), and rx_in = gain * pad source + intercept
    through the termination and R_s.
    """

    threshold: float
    resistance: float
    capacitance: float
    gain: float
    intercept: float
    termination: int = TYPICAL.termination


def series_resistor(path=RECEIVER):
    """The value of R_s as the receiver writes it, so the bench follows the receiver."""
    match = re.search(r"^Rs\s+pad\s+rx_in\s+(\S+)", Path(path).read_text(), re.M | re.I)
    if not match:
        raise SlicerError(f"{path} has no R_s between pad and rx_in")
    return match[1]


def shift_table(shifts):
    """Trim shift (V) of every code -31..31 from the shifts measured at TABLE_CODES, by sign.

    shifts maps each code of TABLE_CODES to offset(code) - offset(0). The trim capacitors are
    binary, so a code switches |code| unit capacitors onto one side, and its shift depends on that
    count rather than on which bits carry it: the shift per unit capacitor falls from about 2.6 to
    2.1 mV between 1 and 31 units at tt, which a sum of single-bit shifts overstates by up to 8 mV.
    The table therefore interpolates the shift per unit linearly in the unit count between the
    measured codes (1, 2, 4, 8, 16 and 31 units on each side).
    """
    missing = [code for code in TABLE_CODES if code not in shifts]
    if missing:
        raise SlicerError(f"no trim shift for codes {missing}")
    units = np.array(sorted({abs(code) for code in TABLE_CODES}), dtype=float)
    table = np.zeros(2 * MAGNITUDE + 1)
    for sign in (1, -1):
        per_unit = np.array([shifts[sign * int(unit)] for unit in units]) / units
        counts = np.arange(1, MAGNITUDE + 1)
        table[MAGNITUDE + sign * counts] = counts * np.interp(counts, units, per_unit)
    return table


def bit_sum(shifts, code):
    """The shift of a code as the sum of its bits' shifts measured alone, on its own side."""
    sign = 1 if code > 0 else -1
    return sum(shifts[sign * (1 << bit)] for bit in range(BITS) if abs(code) >> bit & 1)


def decision_block():
    """Control lines for one decision at `code`, `calmode` and pad source `level`.

    Each run starts from its operating point, precharged with the clock low, and the slicer
    evaluates once. `decision` is 1 when q ends above qb after the evaluation, and `difference`
    is v(rx_in) - v(thr) as the clock edge starts. `swing` is the largest difference between the
    StrongARM outputs oa and ob in the run, and `decided` is 1 when it passed VDD/2, so that the
    slicer regenerated before it precharged again. Otherwise q and qb hold whatever the SR latch
    drifts to. `window` is the evaluation phase, clock crossing to clock crossing. Every vector
    lives in the const plot.
    """
    return settings_block() + evaluation_block()


def evaluation_block():
    """Control lines for one evaluation with the settings as they stand."""
    return f"""tran {STEP:g} $&stop_at 0 {STEP:g}
meas tran clock_at when v(clk)=$&half rise=1
meas tran clock_fall when v(clk)=$&half fall=1
meas tran q_at find v(q) at=$&read_at
meas tran qb_at find v(qb) at=$&read_at
meas tran input_at find v(rx_in) at=$&quiet_at
meas tran threshold_at find v(thr) at=$&quiet_at
let swing = vecmax(abs(v({CORE}.oa) - v({CORE}.ob)))
set point = $curplot
setplot const
let decision = {{$point}}.q_at gt {{$point}}.qb_at
let difference = {{$point}}.input_at - {{$point}}.threshold_at
let swing = {{$point}}.swing
let decided = swing gt half
let window = {{$point}}.clock_fall - {{$point}}.clock_at
let clock_crossing = {{$point}}.clock_at
destroy $point
let decisions = decisions + 1
"""


def settings_block():
    """Control lines that set the trim code, cal and the pad source from `code`, `calmode`, `level`."""
    return f"""let magnitude = abs(code)
let setting = supply * (code gt 0)
alter vtsign dc = $&setting
let rest = magnitude
let bit = 0
while bit < {BITS}
  let setting = supply * (rest - 2 * floor(rest / 2))
  alter vt$&bit dc = $&setting
  let rest = floor(rest / 2)
  let bit = bit + 1
end
let setting = supply * calmode
alter vcal dc = $&setting
alter vpad dc = $&level
"""


def search_block(decide):
    """Control lines for the logic's trim search in cal mode; the code is left in `trim`.

    decide is the control text of one decision at `code` that sets `decision` and `decided`.
    In cal mode the slicer sees no input, so an evaluation that does not regenerate is a tie at
    a code whose offset is within microvolts of zero, and the latch's reading is kept as the
    logic would keep it. The codes tried differ by a trim step or more, so a second such
    evaluation means the slicer is not deciding, and the run stops with an error.
    """
    tally = f"""if decided eq 0
  let undecided = undecided + 1
  if undecided gt 1
    echo "error: {NO_DECISION}, so the slicer cannot be trimmed: none at code $&code in cal mode nor at an earlier code of the search (oa and ob parted by only $&swing V)"
    quit
  end
end
"""
    return f"""let calmode = 1
let code = 0
let undecided = 0
{decide}
{tally}let first = decision
let sign = 2 * first - 1
let found = 0
let trial_bit = {BITS - 1}
while trial_bit >= 0
  let code = sign * (found + 2^trial_bit)
{decide}
{tally}  if decision eq first
    let found = found + 2^trial_bit
  end
  let trial_bit = trial_bit - 1
end
let trim = sign * found
"""


def offset_block(decide, resolution=0.2e-3, widenings=6):
    """Control lines for the offset at `code` in normal mode, left in `offset` (volts).

    The input difference is bisected between `low` and `high` down to `resolution`. An end that
    no decision fell on is then tried, and the bracket moves past it when the slicer disagrees,
    so a wrong guess costs decisions but not the answer. The offset is the mean of the two
    differences measured at the bracket's ends.

    An evaluation that does not regenerate is a tie within microvolts of the trip point, so the
    bracket closes to `resolution` around it and only its ends are tried. The slicer must decide
    there, and a second undecided evaluation stops the run with an error.
    """
    def tie(at):
        return f"""if tied eq 1
  echo "error: {NO_DECISION}, so the slicer has no offset: none twice in one search at code $&code, the last at $&difference V from v(thr) (oa and ob parted by only $&swing V)"
  quit
end
let tied = 1
let low = {at} - {resolution / 2:g}
let high = {at} + {resolution / 2:g}
let seen_low = 0
let seen_high = 0
let settled = 0
"""

    def indent(text, spaces):
        return "".join(" " * spaces + line if line else line for line in text.splitlines(True))

    return f"""let calmode = 0
let seen_low = 0
let seen_high = 0
let tied = 0
let difference_low = 0
let difference_high = 0
let width = high - low
let passes = 0
let settled = 0
while settled eq 0
  let rounds = ceil(ln((high - low) / {resolution:g}) / ln(2))
  if tied eq 1
    if high - low lt {1.5 * resolution:g}
      let rounds = 0
    end
  end
  let round = 0
  while round < rounds
    let target = (low + high) / 2
    let level = (threshold + target - intercept) / gain
{decide}
    if decided eq 0
{indent(tie("target"), 6)}      let round = rounds
    else
      if decision eq 1
        let high = target
        let difference_high = difference
        let seen_high = 1
      else
        let low = target
        let difference_low = difference
        let seen_low = 1
      end
    end
    let round = round + 1
  end
  let settled = 1
  if seen_low eq 0
    let end_at = low
    let level = (threshold + low - intercept) / gain
{decide}
    if decided eq 0
{indent(tie("end_at"), 6)}    else
      if decision eq 1
        let settled = 0
        let high = low
        let difference_high = difference
        let low = low - width
        let width = 2 * width
      else
        let difference_low = difference
        let seen_low = 1
      end
    end
  end
  if seen_high eq 0
    let end_at = high
    let level = (threshold + high - intercept) / gain
{decide}
    if decided eq 0
{indent(tie("end_at"), 6)}    else
      if decision eq 0
        let settled = 0
        let low = high
        let difference_low = difference
        let high = high + width
        let width = 2 * width
      else
        let difference_high = difference
        let seen_high = 1
      end
    end
  end
  let passes = passes + 1
  if passes gt {widenings}
    echo "error: no offset found at code $&code"
    quit
  end
end
let offset = (difference_low + difference_high) / 2
"""


def resolve_block(keep=""):
    """Control lines for the decision time at `code`, 10 mV either side of `offset`.

    Three evaluations in one run: below the offset, above it and below again, with the pad
    source moving in the precharge before the second and third. The overdrives are read as each
    clock edge starts. The earlier evaluations' kickback leaves rx_in about 1 mV off its DC
    level, so the pad levels start with the corrections `level_shift` and `step_shift` (V at the
    pad source) and the run is repeated, corrected by what the slicer saw, until both overdrives
    are within 0.1 mV. Leaves `resolve_rise` and `resolve_fall` (clock crossing to q crossing
    VDD/2, s), the overdrives that the slicer saw and the corrections that gave them. keep, if
    given, is a write command that saves each pass's waveforms.

    A decision counts when q crosses VDD/2 before the clock falls, and oa (rising) or ob
    (falling) fell below VDD/2 on the way, because the slicer precharges after that and q would
    only follow the latch drifting. Otherwise the time is that evaluation window, a lower bound,
    and `resolve_bound` is 1.
    """
    return f"""let calmode = 0
let level = (threshold + offset - {OVERDRIVE:g} - intercept) / gain + level_shift
let pad_step = 2 * {OVERDRIVE:g} / gain + step_shift
let pass = 0
let done = 0
while done eq 0
{settings_block()}alter @vstep[pulse] = [ 0 $&pad_step {STEP_UP:g} 10p 10p {STEP_WIDTH:g} 1n ]
tran {STEP:g} {RESOLVE_STOP:g} 0 {STEP:g}
{keep}
meas tran clock_2 when v(clk)=$&half rise=2
meas tran clock_3 when v(clk)=$&half rise=3
meas tran window_2 when v(clk)=$&half fall=2
meas tran window_3 when v(clk)=$&half fall=3
meas tran input_2 find v(rx_in) at={CLOCK_DELAY + PERIOD:g}
meas tran threshold_2 find v(thr) at={CLOCK_DELAY + PERIOD:g}
meas tran input_3 find v(rx_in) at={CLOCK_DELAY + 2 * PERIOD:g}
meas tran threshold_3 find v(thr) at={CLOCK_DELAY + 2 * PERIOD:g}
meas tran q_before find v(q) at=$&clock_2
meas tran q_end_2 find v(q) at=$&window_2
meas tran q_start_3 find v(q) at=$&clock_3
meas tran q_end_3 find v(q) at=$&window_3
meas tran oa_low min v({CORE}.oa) from=$&clock_2 to=$&window_2
meas tran ob_low min v({CORE}.ob) from=$&clock_3 to=$&window_3
let made_rise = (q_before lt half) * (q_end_2 gt half) * (oa_low lt half)
let made_fall = (q_start_3 gt half) * (q_end_3 lt half) * (ob_low lt half)
if made_rise eq 1
  meas tran q_up when v(q)=$&half rise=1 td=$&clock_2
else
  let q_up = window_2
end
if made_fall eq 1
  meas tran q_down when v(q)=$&half fall=1 td=$&clock_3
else
  let q_down = window_3
end
set point = $curplot
setplot const
let resolve_rise = {{$point}}.q_up - {{$point}}.clock_2
let resolve_fall = {{$point}}.q_down - {{$point}}.clock_3
let resolve_bound = 1 - {{$point}}.made_rise * {{$point}}.made_fall
let overdrive_rise = {{$point}}.input_2 - {{$point}}.threshold_2 - offset
let overdrive_fall = {{$point}}.input_3 - {{$point}}.threshold_3 - offset
let q_before = {{$point}}.q_before
destroy $point
if q_before gt half
  echo "error: q was high before the rising decision"
end
let pass = pass + 1
if abs(overdrive_rise - {OVERDRIVE:g}) lt 1e-4
  if abs(overdrive_fall + {OVERDRIVE:g}) lt 1e-4
    let done = 1
  end
end
if pass ge 3
  let done = 1
end
if done eq 0
  let level = level + (-{OVERDRIVE:g} - overdrive_fall) / gain
  let level_shift = level_shift + (-{OVERDRIVE:g} - overdrive_fall) / gain
  let change = ({OVERDRIVE:g} - overdrive_rise + {OVERDRIVE:g} + overdrive_fall) / gain
  let pad_step = pad_step + change
  let step_shift = step_shift + change
end
end
alter @vstep[pulse] = [ 0 0 {STEP_UP:g} 10p 10p {STEP_WIDTH:g} 1n ]
"""


def aperture_block(direction):
    """Control lines for the effective sampling instant after the clock crossing, at `offset`.

    A data edge of DATA_EDGE is moved across the clock edge by bisection until the decision
    flips. The rx_in crossing of the trip level is timed with the clock held low, so kickback
    does not move it, and the aperture is that crossing, at the flip, less the clock crossing.
    direction is 1 for rising data and -1 for falling. Leaves `aperture` (s).
    """
    sense = "rise" if direction > 0 else "fall"
    after = 1 if direction > 0 else 0
    return f"""let calmode = 0
let code = 0
let level = (threshold + offset - {direction} * {DATA_SWING:g} - intercept) / gain
let pad_step = {direction} * 2 * {DATA_SWING:g} / gain
let trip = threshold + offset
let read_at = {READ + APERTURE_DELAY - CLOCK_DELAY:g}
let stop_at = {STOP + APERTURE_DELAY - CLOCK_DELAY:g}
let quiet_at = {APERTURE_DELAY:g}
{settings_block()}alter @vckd[pulse] = [ 0 0 {APERTURE_DELAY:g} 10p 10p 52.5p 125p ]
alter @vckdb[pulse] = [ $&supply $&supply {APERTURE_DELAY:g} 10p 10p 52.5p 125p ]
alter @vstep[pulse] = [ 0 $&pad_step {APERTURE_DELAY:g} {DATA_EDGE:g} {DATA_EDGE:g} 1n 2n ]
tran {STEP:g} $&stop_at 0 {STEP:g}
meas tran data_at when v(rx_in)=$&trip {sense}=1
set point = $curplot
setplot const
let network_delay = {{$point}}.data_at - {APERTURE_DELAY:g}
destroy $point
alter @vckd[pulse] = [ 0 $&supply {APERTURE_DELAY:g} 10p 10p 52.5p 125p ]
alter @vckdb[pulse] = [ $&supply 0 {APERTURE_DELAY:g} 10p 10p 52.5p 125p ]
{evaluation_block()}let early = clock_crossing - network_delay - {APERTURE_SPAN:g}
let late = clock_crossing - network_delay + {APERTURE_SPAN:g}
let edge = early
alter @vstep[pulse] = [ 0 $&pad_step $&edge {DATA_EDGE:g} {DATA_EDGE:g} 1n 2n ]
{evaluation_block()}if decision ne {after}
  echo "error: an early data edge does not set the decision"
end
let edge = late
alter @vstep[pulse] = [ 0 $&pad_step $&edge {DATA_EDGE:g} {DATA_EDGE:g} 1n 2n ]
{evaluation_block()}if decision eq {after}
  echo "error: a late data edge sets the decision"
end
let round = 0
while round < 8
  let edge = (early + late) / 2
  alter @vstep[pulse] = [ 0 $&pad_step $&edge {DATA_EDGE:g} {DATA_EDGE:g} 1n 2n ]
{evaluation_block()}  if decision eq {after}
    let early = edge
  else
    let late = edge
  end
  let round = round + 1
end
let aperture = (early + late) / 2 + network_delay - clock_crossing
alter @vstep[pulse] = [ 0 0 {STEP_UP:g} 10p 10p {STEP_WIDTH:g} 1n ]
alter @vckd[pulse] = [ 0 $&supply {CLOCK_DELAY:g} 10p 10p 52.5p 125p ]
alter @vckdb[pulse] = [ $&supply 0 {CLOCK_DELAY:g} 10p 10p 52.5p 125p ]
let read_at = {READ:g}
let stop_at = {STOP:g}
let quiet_at = {CLOCK_DELAY:g}
"""


def netlist(corner, network):
    """One slicer in its input network, with the clock buffer and the next stage as load."""
    return f"""* Slicer in its input network
.include {corner.header}
.include {corner.netlist}

* supply
vsupply vdd 0 {{vdd}}

* Pad source through 40 ohm, standing for the channel, onto the pad's 200 fF; vstep moves it for
* the decision-time and aperture runs
vpad pad_dc 0 dc {network.threshold:.6g}
vstep pad_source pad_dc pulse(0 0 {STEP_UP:g} 10p 10p {STEP_WIDTH:g} 1n)
rpad pad_source pad {PAD_OHM:g}
cpad pad 0 {{200e-15*cap_scale}}

* termination at its calibrated code, R_s as in the receiver, and rx_in
{termination(network.termination)}
rs pad rx_in {series_resistor()}
cw_rx_in rx_in 0 {{1e-15*cap_scale*wire_scale}}

* threshold from the reference DAC's Thevenin equivalent at code {DAC_CODE}
vthr thr_source 0 dc {network.threshold:.6g}
rthr thr_source thr {network.resistance:.6g}
cthr thr 0 {network.capacitance:.6g}

* clock buffer, from 10 ps edges, loaded by this slicer and the rest of the clock load
vckd ckd_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:g} 10p 10p 52.5p 125p)
vckdb ckdb_source 0 pulse({{vdd}} 0 {CLOCK_DELAY:g} 10p 10p 52.5p 125p)
rckd ckd_source ckd 100
rckdb ckdb_source ckdb 100
cw_ckd ckd 0 {{1e-15*cap_scale*wire_scale}}
cw_ckdb ckdb 0 {{1e-15*cap_scale*wire_scale}}
xclock_buffer ckd ckdb clk clkb vdd 0 clock_buffer
crest clk 0 {CKO_REST:g}
crestb clkb 0 {CKOB_REST:g}

* cal and trim code, set by the control lines
vcal cal 0 0
vtsign tsign 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

* slicer and the dfe_select inputs as its load
{DUT} rx_in thr clk cal tsign t0 t1 t2 t3 t4 q qb vdd 0 slicer
cq q 0 {Q_LOAD:g}
cqb qb 0 {QB_LOAD:g}

* The first Newton attempt at each operating point fails on the BSIM-CMG thermal nodes, so the
* attempt is skipped: a fifth less CPU a decision. Source stepping solves it: gmin stepping once
* settled a reversed trim bank at ff and full code on a point drawing 4e6 A from the supply,
* and the evaluation from there stopped on its time step
.option noopiter gminsteps=0
.nodeset v(q)=0 v(qb)={{vdd}}
"""


def control(corner, network, body, draw=None):
    """The control section: bench constants, the mismatch draw, the body and a decision count."""
    lines = [".control", f"let supply = {corner.vdd:g}", "let half = supply / 2",
             f"let read_at = {READ:g}", f"let stop_at = {STOP:g}", f"let quiet_at = {CLOCK_DELAY:g}",
             f"let threshold = {network.threshold:.9g}", f"let gain = {network.gain:.9g}",
             f"let intercept = {network.intercept:.9g}", "let decisions = 0",
             "let level = (threshold - intercept) / gain", "let level_shift = 0", "let step_shift = 0"]
    if draw:
        lines += [line.replace("@n.top.x", "@n.x")
                  for line in mismatch.alter_lines({DUT[1:]: draw}, "top", path=SLICER)]
    lines += [body, 'echo "decisions = $&decisions"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The network run holds the DAC at code 32, and a level further than this from its ideal one is
# a false operating point of the ladder
NETWORK_CODE = 32
NETWORK_TOLERANCE_LSB = 4


def check_network_level(level, vdd):
    """Fail on a DAC level that the ladder cannot give at the network run's code."""
    ideal = dac_level(NETWORK_CODE, vdd)
    if not abs(level - ideal) <= NETWORK_TOLERANCE_LSB * vdd / 128:
        raise SlicerError(f"the DAC reads {level:.4f} V at code {NETWORK_CODE} against {ideal:.4f} V, "
                          "a false operating point of the ladder")


def input_network(corner, folder, report=print):
    """Measure the DAC's Thevenin equivalent and the pad-to-rx_in map at this corner, with the
    termination at its calibrated code."""
    code, _ = calibrated_termination(corner, folder, report)

    # Start the operating point from the ideal level, because the ladder has false DC solutions
    # and the element order alone decided between them in this deck.
    deck = f"""* Input network levels
.include {corner.header}
.include {corner.netlist}
vsupply vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
xdac low low low low low high out vdd 0 ref_dac
iprobe 0 out dc 0 ac 1
vpad pad_source 0 dc 0
rpad pad_source pad {PAD_OHM:g}
{termination(code)}
rs pad rx_in {series_resistor()}
.nodeset v(out)={dac_level(NETWORK_CODE, corner.vdd):.4f}
.control
op
let level = v(out)
let input_zero = v(rx_in)
echo "dac_level = $&level"
echo "input_zero = $&input_zero"
alter vpad dc = {corner.vdd:g}
op
let input_high = v(rx_in)
echo "input_high = $&input_high"
ac dec 1 1e6 1e9
let last = length(frequency) - 1
let resistance = real(v(out)[0])
let capacitance = imag(1 / v(out)[last]) / (2 * pi * real(frequency[last]))
echo "dac_ohm = $&resistance"
echo "dac_farad = $&capacitance"
.endc
.end
"""
    run = spice.run(folder, "network", deck, report=report)
    values = run.measures(["dac_level", "input_zero", "input_high", "dac_ohm", "dac_farad"])
    check_network_level(values["dac_level"], corner.vdd)
    gain = (values["input_high"] - values["input_zero"]) / corner.vdd
    network = Network(threshold=values["dac_level"], resistance=values["dac_ohm"],
                      capacitance=values["dac_farad"], gain=gain, intercept=values["input_zero"],
                      termination=code)
    report(f"network: thr {network.threshold:.4f} V through {network.resistance:.0f} ohm and "
           f"{network.capacitance * 1e15:.0f} fF, rx_in = {gain:.4f} * pad source + "
           f"{network.intercept:.4f} V")
    return network


def run_body(corner, network, folder, name, body, draw=None, report=print):
    """Run one control body on the bench and return the ngspice run."""
    text = netlist(corner, network) + control(corner, network, body, draw)
    return spice.run(folder, name, text, report=report)


def table_body(check_codes=()):
    """Control lines that measure the offset at code 0 and at TABLE_CODES, then at check codes.

    Each bracket is centred on the offset that the shift per unit capacitor measured so far
    predicts, so that most offsets take a few decisions.
    """
    decide = decision_block()
    lines = ["let code = 0", "let low = -0.032", "let high = 0.032", offset_block(decide),
             "let offset_zero = offset", 'echo "offset_code_0 = $&offset"', "let unit = 0.0025"]
    for code in (*TABLE_CODES, *check_codes):
        lines += [f"let code = {code}", f"let predicted = offset_zero + {code} * unit",
                  f"let margin = max(0.0015, 0.1 * abs({code} * unit))",
                  "let low = predicted - margin", "let high = predicted + margin",
                  offset_block(decide), f'echo "offset_code_{code} = $&offset"']
        if code < 0 and code in TABLE_CODES:
            lines.append(f"let unit = (offset_plus - offset) / {2 * -code}")
        else:
            lines.append("let offset_plus = offset")
    return "\n".join(lines) + "\n"


def measure_table(corner, network, folder, name, draw=None, check_codes=(), report=print):
    """Offsets (V) at code 0, every bit by sign and the check codes, from one ngspice run."""
    run = run_body(corner, network, folder, name, table_body(check_codes), draw, report)
    codes = (0, *TABLE_CODES, *check_codes)
    values = run.measures([f"offset_code_{code}" for code in codes] + ["decisions"])
    return {code: values[f"offset_code_{code}"] for code in codes}, run


def build_table(offsets):
    """Offsets (V) of codes -31..31 from the offsets at code 0 and at TABLE_CODES."""
    return offsets[0] + shift_table({code: offsets[code] - offsets[0] for code in TABLE_CODES})


def offset_table(corner, folder, seed=LANE_SEED, report=print):
    """{slicer: offsets in V of trim codes -31..31} for the five lane slicers at the lane seed.

    Each slicer gets the draw the lane gives it. Its table is its offset at code 0 plus the shift
    that shift_table interpolates from its own shifts at each bit alone and at the full code.
    """
    folder = Path(folder)
    network = input_network(corner, folder / "network", report)
    draws = mismatch.draw(SLICER, seed)
    tables = {}
    codes = (0, *TABLE_CODES)
    for name, draw in draws.items():
        run = run_body(corner, network, folder / name, name, early_clock() + guided_body(), draw, report)
        values = run.measures([f"offset_code_{code}" for code in codes] + ["decisions"])
        offsets = {code: values[f"offset_code_{code}"] for code in codes}
        tables[name] = build_table(offsets)
        report(f"{name}: untrimmed offset {offsets[0] * 1e3:+.2f} mV, {int(values['decisions'])} decisions")
    return tables


# Each decision starts from its operating point, where nothing moves before the clock edge, so
# the offset tables start the edge at 5 ps instead of CLOCK_DELAY: the same offsets at an eighth
# less CPU (lane slicer elo at tt)
EARLY_CLOCK = 5e-12


def early_clock():
    """Control lines that move the bench clock edge, and the reads that follow it, to EARLY_CLOCK."""
    shift = CLOCK_DELAY - EARLY_CLOCK
    return "\n".join([f"alter @vckd[pulse] = [ 0 $&supply {EARLY_CLOCK:g} 10p 10p 52.5p 125p ]",
                      f"alter @vckdb[pulse] = [ $&supply 0 {EARLY_CLOCK:g} 10p 10p 52.5p 125p ]",
                      f"let read_at = {READ - shift:g}", f"let stop_at = {STOP - shift:g}",
                      f"let quiet_at = {EARLY_CLOCK:g}"]) + "\n"


# Trim shift per unit capacitor (V) at 1, 2, 4, 8, 16 and 31 units, by sign, of a lane slicer at
# tt. Only its ratios are used, to centre each code's bracket on the shift of the code before.
GUIDE = {1: (2.63e-3, 2.655e-3, 2.625e-3, 2.554e-3, 2.459e-3, 2.231e-3),
         -1: (2.75e-3, 2.715e-3, 2.655e-3, 2.561e-3, 2.351e-3, 2.019e-3)}

# Half-width of a bracket centred on a prediction. The lane slicers' shifts at tt followed the
# guide's ratios within 0.3 mV, so two bisection rounds reach the 0.2 mV resolution, and a miss
# widens the bracket.
GUIDED_MARGIN = 0.39e-3


def guided_body(decide=None):
    """Control lines for the offsets at code 0 and TABLE_CODES, each bracket centred on a
    prediction.

    Codes +-1 are bracketed on the guide's shift, and each larger code of a sign on the shift
    measured at the code before it, scaled by the guide. decide is the control text of one
    decision, by default one evaluation of the bench.
    """
    decide = decide or decision_block()
    lines = ["let code = 0", "let low = -0.032", "let high = 0.032", offset_block(decide),
             "let offset_zero = offset", 'echo "offset_code_0 = $&offset"']
    units = sorted({abs(code) for code in TABLE_CODES})
    for sign in (1, -1):
        lines += [f"let code = {sign}", f"let predicted = offset_zero + {sign * GUIDE[sign][0]:.6e}",
                  "let low = predicted - 0.0015", "let high = predicted + 0.0015", offset_block(decide),
                  f'echo "offset_code_{sign} = $&offset"']
        for before, unit in zip(units, units[1:]):
            ratio = unit * GUIDE[sign][units.index(unit)] / (before * GUIDE[sign][units.index(before)])
            lines += [f"let code = {sign * unit}", f"let predicted = offset_zero + (offset - offset_zero) * {ratio:.6f}",
                      f"let margin = max({GUIDED_MARGIN:g}, 0.01 * abs(predicted - offset_zero))",
                      "let low = predicted - margin", "let high = predicted + margin", offset_block(decide),
                      f'echo "offset_code_{sign * unit} = $&offset"']
    return "\n".join(lines) + "\n"


def draw_body(shifts, corrections=(0.0, 0.0)):
    """Control lines for one mismatch draw: search, residual offset, decision time, untrimmed offset.

    shifts are the trim shifts (V) of codes -31..31 on the nominal slicer, which centre the
    bracket of the untrimmed offset on residual - shift(trim). corrections are the decision-time
    run's pad corrections to start from, which the last draw's run leaves.
    """
    decide = decision_block()
    lines = [search_block(decide), 'echo "trim_code = $&trim"',
             "let code = trim", "let low = -0.004", "let high = 0.004", offset_block(decide),
             "let residual = offset", 'echo "residual_offset = $&offset"',
             f"let level_shift = {corrections[0]:.6e}", f"let step_shift = {corrections[1]:.6e}",
             resolve_block(), 'echo "level_shift = $&level_shift"', 'echo "step_shift = $&step_shift"',
             'echo "resolve_rise = $&resolve_rise"', 'echo "resolve_fall = $&resolve_fall"',
             'echo "resolve_bound = $&resolve_bound"', 'echo "overdrive_rise = $&overdrive_rise"',
             'echo "overdrive_fall = $&overdrive_fall"',
             f"let shifts = vector({2 * MAGNITUDE + 1})"]
    lines += [f"let shifts[{index}] = {value:.6e}" for index, value in enumerate(shifts)]
    lines += [f"let predicted = residual - shifts[trim + {MAGNITUDE}]",
              "let code = 0", "let low = predicted - 0.003", "let high = predicted + 0.003",
              offset_block(decide), 'echo "untrimmed_offset = $&offset"']
    return "\n".join(lines) + "\n"


DRAW_FIGURES = ("trim_code", "residual_offset", "resolve_rise", "resolve_fall", "resolve_bound",
                "overdrive_rise", "overdrive_fall", "untrimmed_offset", "level_shift", "step_shift",
                "decisions")


def draw_values(log, seed):
    """One draw's figures from its ngspice log, checked for the overdrive that the slicer saw."""
    values = spice.measures(log, DRAW_FIGURES)
    if values["trim_code"] != round(values["trim_code"]) or abs(values["trim_code"]) > MAGNITUDE:
        raise SlicerError(f"seed {seed}: trim code {values['trim_code']} is not a code")
    if values["resolve_bound"] not in (0, 1):
        raise SlicerError(f"seed {seed}: resolve_bound {values['resolve_bound']} is not a flag")
    for name, sign in (("overdrive_rise", 1), ("overdrive_fall", -1)):
        if abs(sign * values[name] - OVERDRIVE) > 0.3e-3:
            raise SlicerError(f"seed {seed}: the slicer saw {values[name] * 1e3:+.2f} mV, "
                              f"not {sign * OVERDRIVE * 1e3:+.0f} mV beyond its offset")
    return values


def trim_draw(corner, network, folder, seed, shifts, corrections=(0.0, 0.0), report=print):
    """Trim one seeded draw of the slicer and measure it; returns its figures and CPU seconds."""
    draw = mismatch.draw(SLICER, seed, slicers=("dut",))["dut"]
    run = run_body(corner, network, folder, f"seed_{seed}", draw_body(shifts, corrections), draw,
                   report=None)
    values = draw_values(run.log, seed)
    resolve = max(values["resolve_rise"], values["resolve_fall"]) * 1e12
    decision = (f"no decision within the {resolve:.1f} ps window" if values["resolve_bound"]
                else f"decision {resolve:.1f} ps")
    report(f"seed {seed}: code {int(values['trim_code']):+d}, residual "
           f"{values['residual_offset'] * 1e3:+.2f} mV, untrimmed {values['untrimmed_offset'] * 1e3:+.2f} mV, "
           f"{decision}, {int(values['decisions'])} decisions, {run.cpu_seconds:.1f} CPU s")
    return values, run.cpu_seconds


def undecided_window(corner, network, folder, report=print):
    """The evaluation window (s) of the nominal slicer at code 0, which must not regenerate at
    LARGE_INPUT either side of v(thr). Its decision time 10 mV beyond any offset in the trim's
    reach is then at least this window."""
    decide = decision_block()
    lines = ["let calmode = 0", "let code = 0"]
    for name, sign in (("above", 1), ("below", -1)):
        lines += [f"let level = (threshold + {sign * LARGE_INPUT:g} - intercept) / gain", decide,
                  f'echo "decided_{name} = $&decided"', f'echo "swing_{name} = $&swing"',
                  f'echo "window_{name} = $&window"']
    run = run_body(corner, network, folder, "window", "\n".join(lines) + "\n", report=report)
    values = run.measures([f"{figure}_{name}" for figure in ("decided", "swing", "window")
                           for name in ("above", "below")])
    for name in ("above", "below"):
        if values[f"decided_{name}"]:
            raise SlicerError(f"the nominal slicer decides {LARGE_INPUT * 1e3:.0f} mV {name} v(thr) "
                              "but makes no decision near its trip point")
    report(f"window: no decision {LARGE_INPUT * 1e3:.0f} mV either side of v(thr), oa and ob parted "
           f"by {values['swing_above'] * 1e3:.1f} and {values['swing_below'] * 1e3:.1f} mV")
    return min(values["window_above"], values["window_below"])


def aperture_body():
    """Control lines for the offset at code 0, then the aperture for rising and falling data."""
    decide = decision_block()
    return "\n".join(["let code = 0", "let low = -0.02", "let high = 0.02", offset_block(decide),
                      'echo "offset_code_0 = $&offset"',
                      aperture_block(1), 'echo "aperture_rise = $&aperture"',
                      aperture_block(-1), 'echo "aperture_fall = $&aperture"']) + "\n"


def measure_aperture(corner, network, folder, report=print):
    """(rising, falling) effective sampling instant after the clock crossing, nominal slicer, s."""
    run = run_body(corner, network, folder, "aperture", aperture_body(), report=report)
    values = run.measures(["aperture_rise", "aperture_fall"])
    return values["aperture_rise"], values["aperture_fall"]


def trim_codes(corner, folder, seed=LANE_SEED, report=print):
    """{slicer: trim code} that the logic's search finds for the five lane slicers at the lane seed."""
    folder = Path(folder)
    network = input_network(corner, folder / "network", report)
    body = search_block(decision_block()) + 'echo "trim_code = $&trim"\n'
    codes = {}
    for name, draw in mismatch.draw(SLICER, seed).items():
        run = run_body(corner, network, folder / name, name, body, draw, report)
        codes[name] = int(run.measures(["trim_code"])["trim_code"])
    return codes


def aperture_offset(corner, folder, report=print):
    """The slicer's effective sampling instant after its clock crossing (s), rising and falling
    data averaged, on the nominal slicer at code 0."""
    folder = Path(folder)
    network = input_network(corner, folder / "network", report)
    rise, fall = measure_aperture(corner, network, folder / "aperture", report)
    return (rise + fall) / 2


def summary(draws, nominal, aperture):
    """The bench's figures from every draw's values, the nominal slicer's offsets and the
    (rising, falling) aperture.

    draws holds one dict of DRAW_FIGURES a trimmed draw; nominal maps codes 0, TABLE_CODES and
    CHECK_CODES to offsets in V.
    """
    if not draws:
        raise SlicerError("no draw was trimmed")
    residual = np.array([draw["residual_offset"] for draw in draws])
    untrimmed = np.array([draw["untrimmed_offset"] for draw in draws])
    times = np.array([[draw["resolve_rise"], draw["resolve_fall"]] for draw in draws])
    if not (np.all(np.isfinite(residual)) and np.all(np.isfinite(untrimmed)) and np.all(np.isfinite(times))):
        raise SlicerError("a draw's figure is not a number")
    if np.any(times <= 0):
        raise SlicerError("a decision time is not positive")
    resolve = times.max(axis=1)
    missing = [code for code in (0, *TABLE_CODES, *CHECK_CODES) if code not in nominal]
    if missing:
        raise SlicerError(f"the nominal slicer has no offset at codes {missing}")

    # trim step and reach on the nominal slicer, and how well its bits add
    table = build_table(nominal)
    sigma = float(np.std(untrimmed, ddof=1)) if untrimmed.size > 1 else float("nan")
    reach = min(nominal[MAGNITUDE] - nominal[0], nominal[0] - nominal[-MAGNITUDE])
    shifts = {code: nominal[code] - nominal[0] for code in TABLE_CODES}
    table_error = max(abs(table[code + MAGNITUDE] - nominal[code]) for code in CHECK_CODES)
    additivity = max(abs(nominal[0] + bit_sum(shifts, code) - nominal[code])
                     for code in (*CHECK_CODES, MAGNITUDE, -MAGNITUDE))
    rise, fall = aperture
    return {"offset_residual_mv": float(np.max(np.abs(residual))) * 1e3,
            "samples": len(draws),
            "resolve_ps": float(np.max(resolve)) * 1e12,
            "offset_sigma_mv": sigma * 1e3,
            "trim_lsb_mv": (nominal[MAGNITUDE] - nominal[-MAGNITUDE]) / (2 * MAGNITUDE) * 1e3,
            "trim_range_mv": reach * 1e3,
            "trim_range_sigma": reach / sigma,
            "additivity_error_mv": additivity * 1e3,
            "table_error_mv": table_error * 1e3,
            "aperture_rise_ps": rise * 1e12,
            "aperture_fall_ps": fall * 1e12,
            "aperture_offset_ps": (rise + fall) / 2 * 1e12}


def resolve_waveform(corner, network, folder, seed, code, offset, report=print):
    """Rerun one draw's decision-time run, keep its waveforms and plot them to resolve.png."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from cosfex.raw import read_raw

    nodes = ["v(clk)", "v(q)", "v(qb)", "v(rx_in)", "v(thr)", f"v({CORE}.oa)", f"v({CORE}.ob)"]
    body = "\n".join([f"let code = {int(code)}", f"let offset = {offset:.9g}",
                      resolve_block(f"write resolve.raw {' '.join(nodes)}")]) + "\n"
    draw = mismatch.draw(SLICER, seed, slicers=("dut",))["dut"]
    run = run_body(corner, network, folder, "resolve", body, draw, report=report)
    time, vectors = read_raw(Path(folder) / "resolve.raw", nodes)
    figure, axes = plt.subplots(2, 1, figsize=(9, 6), sharex=True)
    for name in ("v(clk)", "v(q)", "v(qb)", f"v({CORE}.oa)", f"v({CORE}.ob)"):
        axes[0].plot(time * 1e12, vectors[name], label=name)
    difference = (vectors["v(rx_in)"] - vectors["v(thr)"] - offset) * 1e3
    axes[1].plot(time * 1e12, difference, label="v(rx_in) - v(thr) - offset")
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("mV")
    axes[1].set_xlabel("ps")
    axes[0].set_title(f"{corner.name}, seed {seed}, code {int(code):+d}")
    for axis in axes:
        axis.grid(True)
        axis.legend(fontsize=7)
    figure.savefig(Path(folder) / "resolve.png", dpi=90)
    plt.close(figure)
    return run


def main():
    report = lambda text: print(text, flush=True)  # noqa: E731
    try:
        corner = spice.corner_from_environment()
        report(f"slicer_trim at {corner.name}: {len(SEEDS)} draws of delvtrand, "
               f"{mismatch.SIGMA_VOLT_ROOT_FIN * 1e3:.0f} mV/sqrt(nfin)")

        # input network and nominal slicer's trim table
        network = input_network(corner, corner.sub("network"), report)
        try:
            nominal, _ = measure_table(corner, network, corner.sub("nominal"), "nominal",
                                       check_codes=CHECK_CODES, report=report)
        except spice.SpiceError as error:
            if NO_DECISION not in str(error):
                raise
            return untrimmable(corner, network, str(error), report)

        # aperture
        shifts = build_table(nominal) - nominal[0]
        aperture = measure_aperture(corner, network, corner.sub("aperture"), report)

        # trim every draw
        draws = []
        corrections = (0.0, 0.0)
        for seed in SEEDS:
            values, _ = trim_draw(corner, network, corner.sub("draws"), seed, shifts, corrections, report)
            draws.append(values)
            corrections = (values["level_shift"], values["step_shift"])

        # keep the slowest draw's waveforms
        worst = max(range(len(draws)), key=lambda index: max(draws[index]["resolve_rise"],
                                                             draws[index]["resolve_fall"]))
        resolve_waveform(corner, network, corner.sub("waveform"), SEEDS[worst],
                         draws[worst]["trim_code"], draws[worst]["residual_offset"], report)
        figures = summary(draws, nominal, aperture)
    except (spice.SpiceError, SlicerError, mismatch.MismatchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    report_usage(report)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    bounded = [seed for seed, draw in zip(SEEDS, draws) if draw["resolve_bound"]]
    if bounded:
        report(f"resolve_ps is a lower bound, the evaluation window: seeds "
               f"{', '.join(map(str, bounded))} put no decision on q within it")
    return 0


def untrimmable(corner, network, cause, report=print):
    """Figures of a nominal slicer that makes no decision: no draw trimmed, and its evaluation
    window as a lower bound on the decision time. The other figures stay unprinted, so their rows
    have no value."""
    report(f"slicer_trim: the nominal slicer cannot be trimmed, {cause[cause.find(NO_DECISION):]}")
    try:
        window = undecided_window(corner, network, corner.sub("window"), report)
    except (spice.SpiceError, SlicerError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    report_usage(report)
    print("samples = 0", flush=True)
    print(f"resolve_ps = {window * 1e12:.4g}", flush=True)
    report("resolve_ps is a lower bound, the evaluation window: the slicer does not decide within it")
    return 0


def report_usage(report):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    ngspice = children.ru_utime + children.ru_stime
    report(f"slicer_trim: {ngspice:.0f} CPU s in ngspice")
    print(f"cpu_seconds = {ngspice + own.ru_utime + own.ru_stime:.1f}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
