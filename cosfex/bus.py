"""Neighbour canceller banks on the victim pad"""

from cosfex.canceller import CORE_PORTS, ROOT, CancellerError, gate_levels, series_resistor, subckt_ports

SIDES = ("left", "right")
PREFIX = {"left": "l", "right": "r"}

# Six slicer inputs (five and the dummy error slicer) at the mean of one slicer's input read by ac
# at tt, 1.43 fF with its clock low and 2.27 fF with it high
SLICER_LOAD = 11.1e-15

# A far-end pad of the unmodelled line beyond a neighbour, quiet at VDD on its termination
BEYOND_OHM = 40.0
BEYOND_PAD = 200e-15


def side_ports(node):
    """The core's ports of one side, named node_suffix, in the core's own order."""
    gates = [f"{node}_{gate}{index}" for gate in ("gd", "gi", "gn") for index in range(4)]
    return " ".join([f"{node}_sign", f"{node}_sign_b", *gates])


def check_core():
    """The banks wire the core by this port list; a changed core must fail here."""
    wanted = ["left", "right", "sum", *CORE_PORTS, "linv", "rinv", "vdd", "vss"]
    found = subckt_ports(ROOT / "analog" / "fext_canceller.sp", "fext_canceller_core")
    if found != wanted:
        raise CancellerError(f"fext_canceller_core ports are {' '.join(found)}, the bus banks wire "
                             f"{' '.join(wanted)}")


def bank_lines(pad, left_pad, right_pad, codes, vdd, supply="vnb", ground="vss"):
    """Deck lines of the bus's two other canceller banks on the victim pad.

    In a bus the left neighbour's receiver cancels its own right neighbour, the victim, and the
    right neighbour's receiver its left one. So the left bank sees the victim pad on its right
    side at the victim's left code, because it couples the same pair of lines, and the right bank
    sees it on its left side at the victim's right code. The far side of each bank faces a line
    that is not modelled. It is held quiet at VDD by a 40 ohm termination on a 200 fF pad and set
    to the victim's other code, as a uniform bus would train it, so that it loads the bank's own
    rx_in as in the bus. Each bank sums into a dummy rx_in behind R_s from its neighbour's pad, with
    the rx_in wire load and the input capacitance of six slicers. The banks draw from supply.
    """
    check_core()
    rs = series_resistor()
    facing = {"left": ("right", codes.cancel_left), "right": ("left", codes.cancel_right)}
    beyond = {"left": codes.cancel_right, "right": codes.cancel_left}
    lines = []
    for bank, neighbour_pad in (("left", left_pad), ("right", right_pad)):
        name = f"bus_{bank}"
        victim_side, victim_code = facing[bank]
        far_side = "left" if victim_side == "right" else "right"

        # quiet pad of the line beyond
        far_pad = f"{name}_beyond"
        lines += [f"R{name}_beyond {far_pad} {supply} {BEYOND_OHM:g}",
                  f"C{name}_beyond {far_pad} {ground} {BEYOND_PAD:.4g}"]

        # dummy rx_in of the neighbour's receiver
        rx_in = f"{name}_rx_in"
        lines += [f"R{name}_s {neighbour_pad} {rx_in} {{{rs}}}",
                  f"C{name}_w_rx_in {rx_in} {ground} {{1e-15*cap_scale*wire_scale}}",
                  f"C{name}_slicers {rx_in} {ground} {SLICER_LOAD:.4g}"]

        # gate levels of both sides
        inputs = {victim_side: pad, far_side: far_pad}
        codes_by_side = {victim_side: victim_code, far_side: beyond[bank]}
        ports = {}
        for side in SIDES:
            node = f"{name}_{PREFIX[side]}"
            for suffix, level in gate_levels(codes_by_side[side]).items():
                lines.append(f"V{node}_{suffix} {node}_{suffix} 0 {vdd if level else 0}")
            ports[side] = side_ports(node)

        # the bank, with the victim's range bit, since every termination in the bus calibrates alike
        lines.append(f"V{name}_range_b {name}_range_b 0 {0 if codes.cancel_range else vdd}")
        lines.append(f"X{name} {inputs['left']} {inputs['right']} {rx_in} {ports['left']} {ports['right']} "
                     f"{name}_range_b {name}_linv {name}_rinv {supply} {ground} fext_canceller_core")
    return lines
