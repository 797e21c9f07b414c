"""Reference DAC levels alone"""

from cosfex import spice
from cosfex.codes import bits, dac_level


class DacError(RuntimeError):
    """The DAC run gave no usable level."""


def deck(corner, codes):
    """The DAC block alone on its supply, one operating point per code, each level printed."""
    lines = [f"* Reference DAC alone at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", f"Vdd vdd 0 {corner.vdd}", "Vss vss 0 0"]
    lines += [f"Vn{index} n{index} 0 0" for index in range(6)]

    # Gmin stepping settled codes 1 and 41 to 43 at tt about 0.33 V below their taps, so every
    # operating point goes straight to source stepping.
    lines += ["Xdac n0 n1 n2 n3 n4 n5 out vdd vss ref_dac", ".option noopiter gminsteps=0", ".control"]
    for code in codes:
        for index, bit in enumerate(bits(code, 6)):
            lines.append(f"alter vn{index} dc={corner.vdd if bit else 0}")
        lines += ["op", "set point = $curplot", "setplot const", f"let level_{code} = {{$point}}.out",
                  "destroy $point"]

    # Print every level after the last operating point: a line printed between two of them can be
    # split in the log by the solver's notes, which ngspice writes unbuffered.
    lines += [f'echo "level_{code} = $&level_{code}"' for code in codes]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels_alone(corner, folder, codes):
    """Output level of the ref_dac block alone at each code, {code: volts}, from one ngspice run."""
    codes = sorted(set(codes))
    if not codes:
        raise DacError("no DAC code to run")
    for code in codes:
        dac_level(code, corner.vdd)
    run = spice.run(folder, "dac_alone", deck(corner, codes))
    values = run.measures([f"level_{code}" for code in codes])
    levels = {code: values[f"level_{code}"] for code in codes}

    # refuse a level that is not a tap of the supply
    for code, volts in levels.items():
        if not 0.0 < volts < corner.vdd:
            raise DacError(f"DAC code {code} gives {volts:.4f} V, outside the supply")
    return levels
