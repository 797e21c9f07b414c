"""SPICE subcircuit reader"""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RAILS = {"vdd": 1, "vss": 0}


class NetlistError(ValueError):
    """A netlist cannot be read, or a decoder gives no clean level."""


@dataclass(frozen=True)
class Element:
    """One line of a subcircuit: a transistor (nodes d g s b), a passive, or an instance."""

    name: str
    nodes: tuple
    text: str
    model: str = ""

    @property
    def channel(self):
        """'n' or 'p' for a transistor, '' for anything else."""
        if self.name[0].upper() == "N" and self.model.startswith(("nmos", "pmos")):
            return self.model[0]
        return ""


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    parameters: tuple
    elements: tuple
    path: Path

    @property
    def instances(self):
        return tuple(element for element in self.elements if element.name[0].upper() == "X")

    @property
    def transistors(self):
        return tuple(element for element in self.elements if element.channel)


def _element(line):
    words = line.split("$")[0].split()
    kind = words[0][0].upper()
    if kind == "X":
        plain = [word for word in words[1:] if "=" not in word]
        return Element(words[0], tuple(word.lower() for word in plain[:-1]), line, plain[-1].lower())
    if kind in "NM":
        return Element(words[0], tuple(word.lower() for word in words[1:5]), line, words[5].lower())
    if kind in "RCLVIB":
        return Element(words[0], tuple(word.lower() for word in words[1:3]), line)
    if kind in "EG":
        return Element(words[0], tuple(word.lower() for word in words[1:5]), line)
    if kind == "K":
        return Element(words[0], (), line)
    raise NetlistError(f"an element this reader does not know: {line}")


def read(*paths):
    """{name: Subcircuit} of every subcircuit in the files given, continuation lines joined."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I):
            name = match[1].lower()
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice ({found[name].path}, {path})")
            header = match[2].split()
            body = [line.strip() for line in match[3].splitlines()]
            elements = tuple(_element(line) for line in body if line and not line.startswith("*"))
            found[name] = Subcircuit(name, tuple(word.lower() for word in header if "=" not in word),
                                     tuple(word for word in header if "=" in word), elements, Path(path))
    if not found:
        raise NetlistError(f"no subcircuit in {', '.join(str(path) for path in paths)}")
    return found


def project(*folders):
    """Every subcircuit of the project's analog blocks and channel."""
    return read(*[path for folder in folders or ("analog", "channel")
                  for path in sorted((ROOT / folder).glob("*.sp"))])


def levels(decoder, inputs):
    """Logic level of every output port of a static decoder for the input levels given.

    A switch-level evaluation: a transistor conducts with its gate at 1 (n) or 0 (p) and passes
    the level of one end to the other. An output that no conducting path reaches, or two levels
    that meet on one node, fail.
    """
    missing = [port for port in inputs if port not in decoder.ports]
    if missing:
        raise NetlistError(f"{decoder.name} has no input {', '.join(missing)}")
    values = {**RAILS, **inputs}
    changed = True
    while changed:
        changed = False
        for device in decoder.transistors:
            drain, gate, source, _ = device.nodes
            if gate not in values or values[gate] != (device.channel == "n"):
                continue
            for near, far in ((drain, source), (source, drain)):
                if near in values and far not in values:
                    values[far] = values[near]
                    changed = True
                elif near in values and values[far] != values[near]:
                    raise NetlistError(f"{decoder.name} shorts {near} to {far} at {inputs}")
    outputs = [port for port in decoder.ports if port not in RAILS and port not in inputs]
    floating = [port for port in outputs if port not in values]
    if floating:
        raise NetlistError(f"{decoder.name} leaves {', '.join(floating)} floating at {inputs}")
    return {port: int(values[port]) for port in outputs}
