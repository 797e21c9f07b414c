"""Lane codes"""

from dataclasses import asdict, dataclass, field, replace

SLICERS = ("ehi", "elo", "ohi", "olo", "err")


class CodeError(ValueError):
    """A code does not fit its field."""


@dataclass(frozen=True)
class Codes:
    """Every code that the logic sets on the analog lane.

    A trim code is signed, -31..31, and a positive code sets tsign, which moves the slicer's trip
    point up. A canceller code is signed, -15..15: a positive code drives the bank from the
    neighbour's pad (the sign that cancels an inductively coupled neighbour), a negative code
    from the inverting stage. cancel_range adds a quarter to every unit of the cancelling sign in
    both banks, and the logic sets it from the termination code (cancel_range_for). DAC codes give
    V(n) = VDD * (64 + n) / 128. The driver's pull-down and pull-up codes and the termination code
    come from the impedance calibration, and a termination code of 0 disables the termination.
    """

    driver_pd: int = 16
    driver_pu: int = 16
    termination: int = 15
    thr_hi: int = 32
    thr_lo: int = 32
    thr_err: int = 48
    delay: int = 0
    cancel_left: int = 0
    cancel_right: int = 0
    cancel_range: int = 0
    trim: dict = field(default_factory=lambda: {name: 0 for name in SLICERS})
    cal: int = 0
    force_hi: int = 0
    force_lo: int = 0

    def __post_init__(self):
        for name in ("driver_pd", "driver_pu", "termination"):
            _check(getattr(self, name), 0, 31, name)
        for name in ("thr_hi", "thr_lo", "thr_err", "delay"):
            _check(getattr(self, name), 0, 63, name)
        for name in ("cancel_left", "cancel_right"):
            _check(getattr(self, name), -15, 15, name)
        if set(self.trim) != set(SLICERS):
            raise CodeError(f"trim codes must name exactly {', '.join(SLICERS)}")
        for name, value in self.trim.items():
            _check(value, -31, 31, f"trim {name}")
        for name in ("cancel_range", "cal", "force_hi", "force_lo"):
            _check(getattr(self, name), 0, 1, name)

    def with_trim(self, **trims):
        return replace(self, trim={**self.trim, **trims})

    def as_dict(self):
        return asdict(self)


def bits(value, width):
    """Unsigned code, bit 0 first."""
    if not 0 <= value < (1 << width):
        raise CodeError(f"code {value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def sign_magnitude(value, width):
    """[sign, bit 0, ..., bit width-1] of a signed code; sign 1 for a negative code."""
    if abs(value) >= (1 << width):
        raise CodeError(f"signed code {value} does not fit in sign and {width} bits")
    return [int(value < 0)] + bits(abs(value), width)


def dac_level(code, vdd):
    """Ideal level of a reference DAC code."""
    _check(code, 0, 63, "DAC code")
    return vdd * (64 + code) / 128


def _check(value, low, high, name):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise CodeError(f"{name} code {value!r} is outside {low}..{high}")


def termination_lines(pad, code, vdd, supply="vdd", ground="vss"):
    """The termination on pad at a code, its code bits as DC sources."""
    lines = [f"Vterm{index} term{index} 0 {vdd if bit else 0}" for index, bit in enumerate(bits(code, 5))]
    return lines + [f"Xtermination {pad} term0 term1 term2 term3 term4 {supply} {ground} termination"]


# The defaults of the impedance calibration codes are those it finds at tt, which the DRIVER
# register resets to.
TYPICAL = Codes()


TERMINATION_OHM = 40.0

# Codes found by the impedance calibration: tt 15, ff 7, ss 26, ss with res_scale 0.85 and
# cap_scale 0.90 15, ff with res_scale 1.15 and cap_scale 1.10 18. The range bit must be set at
# tt, ff and the ss crossing and clear at ss and the ff crossing.
RANGE_BELOW = 17


def cancel_range_for(termination):
    """The canceller's range bit for a calibrated termination code, as the logic sets it."""
    _check(termination, 1, 31, "termination")
    return int(termination < RANGE_BELOW)


def calibrated_termination(corner, folder, report=print):
    """The termination code nearest 40 ohm at VDD/2 at this corner, with its resistance.

    Benches that hold no driver run this search of the termination alone, the one that the
    driver bench makes for the lane.
    """
    from cosfex import spice

    lines = [f"* Termination calibration at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", "vsupply vdd 0 {vdd}", "vpad pad 0 {vdd/2}",
             *termination_lines("pad", 0, "{vdd}", ground="0"),
             "cw_term0 term0 0 {1e-15*cap_scale*wire_scale}", ".option noopiter gminsteps=0",
             ".control", "let ohms = vector(32)", "let code = 1", "while code < 32", "  let bit = 0", "  while bit < 5",
             "    let level = {vdd} * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))",
             "    alter vterm$&bit dc = $&level", "    let bit = bit + 1", "  end", "  op",
             "  set point = $curplot", "  setplot const",
             "  let ohm = ({$point}.v(vdd) - {$point}.v(pad)) / {$point}.i(vpad)",
             "  destroy $point", "  let ohms[$&code] = ohm", "  let code = code + 1", "end",
             "let code = 1", "while code < 32", "  let ohm = ohms[$&code]",
             "  echo \"termination_ohm_code_$&code = $&ohm\"", "  let code = code + 1", "end",
             ".endc", ".end"]
    text = "\n".join(lines).replace("{vdd}", f"{corner.vdd:g}") + "\n"
    done = spice.run(folder, "termination", text, report=report)
    names = [f"termination_ohm_code_{code}" for code in range(1, 32)]
    values = done.measures(names)
    code = min(range(1, 32), key=lambda code: abs(values[f"termination_ohm_code_{code}"] - TERMINATION_OHM))
    ohm = values[f"termination_ohm_code_{code}"]
    report(f"termination: {ohm:.2f} ohm at code {code}")
    return code, ohm
