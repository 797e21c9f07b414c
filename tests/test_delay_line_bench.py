"""Delay-line bench against the cells it copies"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PINS = {"ck8": "cko", "ck4": "ck4", "ck2": "ck2"}
STAGES = ("Nc8a", "Npc8a", "Nc8b", "Npc8b", "Nc4a", "Npc4a", "Nc4b", "Npc4b", "Nc2a", "Npc2a",
          "Nc2b", "Npc2b")


def devices(text):
    """Device lines by name, as (nodes, model, nfin), comments dropped."""
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Nn":
            nfin = re.search(r"\bnfin=(\d+)", line)
            found[words[0]] = (words[1:5], words[5], int(nfin.group(1)) if nfin else None)
    return found


def cell_lines(name):
    text = (ROOT / "analog" / f"{name}.sp").read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(f".ends {name}", start)]


def test_deserialiser_pin_stages_match_the_cell():
    cell = devices(cell_lines("deserialiser"))
    deck = devices((ROOT / "benches" / "delay_line.sp").read_text())
    print(f"comparing {len(STAGES)} copied devices with the deserialiser netlist")
    for name in STAGES:
        nodes, model, nfin = cell[name]
        mapped = [PINS.get(node, "0" if node == "vss" else node) for node in nodes]
        assert deck[name] == (mapped, model, nfin), name


def test_deserialiser_pin_stages_are_all_that_the_pins_drive():
    # every device whose gate sits on a clock pin, or on the node after it, must be copied
    cell = devices(cell_lines("deserialiser"))
    driven = {name for name, (nodes, _, _) in cell.items()
              if nodes[1] in {*PINS, *(f"{pin}n" for pin in PINS)}}
    print(f"devices driven by the clock pins and their first nodes: {sorted(driven)}")
    assert driven == set(STAGES)


def test_deck_leaves_out_the_whole_deserialiser():
    deck = (ROOT / "benches" / "delay_line.sp").read_text()
    assert not re.search(r"^x\w*\s.*\bdeserialiser\s*$", deck, re.M | re.I)
