"""Lane ports against the logic's ports"""

import re
import tomllib
from collections import Counter, defaultdict
from pathlib import Path

import pytest

from cosfex import netlist

ROOT = Path(__file__).resolve().parent.parent
SLICERS = ("ehi", "elo", "ohi", "olo", "err")

# lane ports that the logic does not drive: bench clocks and reset, the controller's driver
# enable, the line ends, the WCK pair and the supplies
OUTSIDE = {"ck8", "ck8b", "txreset", "driver_enable", "left_near", "right_near", "left_far", "right_far",
           "wck_near", "wckb_near", "vtx", "vrx", "vck", "vss"}

# the logic's ports that the lane carries
LOGIC_OUTPUTS = ("tx_d", "driver_pd_code", "driver_pu_code", "termination_code", "thr_hi", "thr_lo", "thr_err",
                 "delay_code", "cancel_left", "cancel_right", "cancel_range",
                 *(f"trim_{slicer}" for slicer in SLICERS), "cal", "force_hi", "force_lo", "rx_clock_enable",
                 "rx_divider_reset")
LOGIC_INPUTS = ("tx_clk2", "rx_clk2", "rx_q", "rx_e")

DECODERS = {"ref_dac_codes": "ref_dac_core", "termination_codes": "termination_core",
            "fext_canceller_codes": "fext_canceller_core", "slicer_codes": "slicer_core",
            "driver_codes": "driver_core"}


def logic_ports(path=ROOT / "logic" / "cosfex_logic.sv"):
    """{port: (direction, width)} of cosfex_logic."""
    text = Path(path).read_text()
    header = text[text.index("module cosfex_logic"):text.index(");")]
    found = {match[3]: (match[1], int(match[2]) + 1 if match[2] else 1)
             for match in re.finditer(r"\b(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", header)}
    if not found:
        raise AssertionError(f"no ports read from {path}")
    return found


def bits(name, width):
    return [name] if width == 1 else [f"{name}{bit}" for bit in range(width)]


def stop_cells(root=ROOT):
    cells = tomllib.loads((root / "signoff" / "cosfex.toml").read_text())["library"]["cells"]
    return {*cells, *(f"{cell}_codes" for cell in cells), *(f"{cell}_core" for cell in cells), "channel", "wck_pair"}


def flatten(cells, top, stop):
    """{net: [(path, subcircuit, port)]} of top down to the stop subcircuits.

    Top's own nets keep their names, and a net inside an instance is named by its path.
    """
    endpoints = defaultdict(list)

    def walk(name, path, binding):
        for instance in cells[name].instances:
            if instance.model not in cells:
                raise AssertionError(f"{path}{instance.name} is a {instance.model}, which no netlist defines")
            child = cells[instance.model]
            if len(instance.nodes) != len(child.ports):
                raise AssertionError(f"{path}{instance.name} gives {len(instance.nodes)} nets to "
                                     f"{child.name}, which has {len(child.ports)} ports")
            nets = [binding.get(node, f"{path}{node}") for node in instance.nodes]
            where = f"{path}{instance.name.lower()}"
            if child.name in stop:
                for port, net in zip(child.ports, nets):
                    endpoints[net].append((where, child.name, port))
            else:
                walk(child.name, where + ".", dict(zip(child.ports, nets)))

    walk(top, "", {port: port for port in cells[top].ports})
    return endpoints


def net_of(endpoints, where, port):
    found = [net for net, ends in endpoints.items() for end in ends if end[0] == where and end[2] == port]
    if len(found) != 1:
        raise AssertionError(f"{where} port {port} is on {len(found)} nets")
    return found[0]


def wanted_endpoints(name, bit):
    """Counter of (subcircuit, port) that bit `bit` of the logic's port `name` must reach."""
    if name == "tx_d":
        return {("serialiser", f"d{bit}"): 1}
    if name in ("driver_pd_code", "driver_pu_code"):
        return {("driver_codes", f"{name[7:9]}{bit}"): 1}
    if name == "termination_code":
        return {("termination_codes", f"t{bit}"): 1}
    if name.startswith("thr_"):
        return {("ref_dac_codes", f"n{bit}"): 1}
    if name == "delay_code":
        return {("delay_line", f"d{bit}"): 1}
    if name.startswith("cancel_") and name != "cancel_range":
        side = name[7]
        if bit == 4:
            return {("fext_canceller_codes", f"{side}sign"): 1, ("fext_canceller_core", f"{side}sign"): 1}
        return {("fext_canceller_codes", f"{side}{bit}"): 1}
    if name == "cancel_range":
        return {("fext_canceller_codes", "range"): 1}
    if name.startswith("trim_"):
        return {("slicer_codes", "tsign" if bit == 5 else f"t{bit}"): 1}
    if name == "cal":
        return {("slicer_codes", "cal"): len(SLICERS), ("slicer_core", "cal"): len(SLICERS) + 1}
    if name in ("force_hi", "force_lo"):
        return {("dfe_select", name): 1}
    if name == "rx_clock_enable":
        return {("clock_receiver", "enable"): 1}
    if name == "rx_divider_reset":
        return {("clock_divider", "reset"): 1}
    if name == "tx_clk2":
        return {("clock_divider", "ck2"): 1, ("serialiser", "ck2"): 1}
    if name == "rx_clk2":
        return {("clock_divider", "ck2"): 1, ("deserialiser", "ck2"): 1}
    if name in ("rx_q", "rx_e"):
        return {("deserialiser", f"{name[3]}{bit}"): 1}
    raise AssertionError(f"no wiring is known for the logic's {name}")


def wiring_faults(cells, logic):
    """Every way in which the lane cannot be wired to the logic port for port."""
    faults = []
    lane_ports = set(cells["lane"].ports)
    facing = {}
    for name in (*LOGIC_OUTPUTS, *LOGIC_INPUTS):
        if name not in logic:
            faults.append(f"cosfex_logic has no port {name}")
            continue
        direction, width = logic[name]
        if direction != ("output" if name in LOGIC_OUTPUTS else "input"):
            faults.append(f"cosfex_logic's {name} is an {direction}")
        for bit, port in enumerate(bits(name, width)):
            facing[port] = (name, bit)
    missing = sorted(set(facing) - lane_ports)
    if missing:
        faults.append(f"lane lacks the ports {' '.join(missing)}")
    extra = sorted(lane_ports - set(facing) - OUTSIDE)
    if extra:
        faults.append(f"lane ports {' '.join(extra)} take no output of cosfex_logic")

    endpoints = flatten(cells, "lane", stop_cells())

    # each logic bit reaches its decoder, or the cell itself where the cell has no decoder
    for port, (name, bit) in facing.items():
        if port not in lane_ports:
            continue
        found = Counter((subckt, pin) for _, subckt, pin in endpoints.get(port, []))
        if found != Counter(wanted_endpoints(name, bit)):
            faults.append(f"lane port {port} reaches {dict(found)}, not {wanted_endpoints(name, bit)}")

    # no lane port drives a decoded level of a core
    for port in sorted(lane_ports - OUTSIDE - set(facing)):
        for where, subckt, pin in endpoints.get(port, []):
            if subckt in DECODERS.values():
                faults.append(f"lane port {port} drives {subckt} {pin} in {where} with no decoder between")

    # each decoder's outputs reach the same-named ports of its own core
    for net, ends in list(endpoints.items()):
        for where, subckt, pin in ends:
            # a decoder's inputs are the lane's own ports, its outputs nets inside the lane
            if subckt not in DECODERS or pin in ("vdd", "vss") or "." not in net:
                continue
            cores = [end for end in endpoints[net] if end[0] != where]
            if not cores or any(end[1] != DECODERS[subckt] or end[2] != pin for end in cores):
                faults.append(f"{where} output {pin} reaches {cores}, not {DECODERS[subckt]} {pin}")

    # the right DAC and the right trim decoder behind each slicer
    faults += _slicer_faults(endpoints)

    # every divider's word clock leaves the lane
    for net, ends in endpoints.items():
        for where, subckt, pin in ends:
            if subckt == "clock_divider" and pin == "ck2" and net not in ("tx_clk2", "rx_clk2"):
                faults.append(f"ck2 of {where} stays inside the lane on {net}")

    # both word clocks from their own dividers
    for clock, ck, reset in (("tx_clk2", "ck8", "txreset"), ("rx_clk2", None, "rx_divider_reset")):
        dividers = [where for where, subckt, pin in endpoints.get(clock, []) if subckt == "clock_divider"]
        for where in dividers:
            if net_of(endpoints, where, "reset") != reset:
                faults.append(f"{clock} comes from {where}, whose reset is not {reset}")
            if ck and net_of(endpoints, where, "ck") != ck:
                faults.append(f"{clock} comes from {where}, which is not clocked by {ck}")
    return faults


def _slicer_faults(endpoints):
    faults = []
    groups = {"hi": ("ehi", "ohi"), "lo": ("elo", "olo"), "err": ("err", "dummy")}
    for group, slicers in groups.items():
        decoder = [end[0] for end in endpoints.get(f"thr_{group}0", []) if end[1] == "ref_dac_codes"]
        if len(decoder) != 1:
            faults.append(f"thr_{group} reaches {len(decoder)} DAC decoders")
            continue
        core = [end[0] for end in endpoints[net_of(endpoints, decoder[0], "nb0")] if end[1] == "ref_dac_core"]
        if len(core) != 1:
            faults.append(f"the thr_{group} decoder feeds {len(core)} ladders")
            continue
        level = net_of(endpoints, core[0], "out")
        fed = sorted(end[0].rsplit(".", 1)[-1] for end in endpoints[level] if end[1] == "slicer_core")
        if fed != sorted(f"x{slicer}" for slicer in slicers):
            faults.append(f"the thr_{group} ladder feeds the slicers {fed}")
    for slicer in SLICERS:
        decoder = [end[0] for end in endpoints.get(f"trim_{slicer}0", []) if end[1] == "slicer_codes"]
        if len(decoder) != 1:
            faults.append(f"trim_{slicer} reaches {len(decoder)} slicer decoders")
            continue
        cores = sorted(end[0].rsplit(".", 1)[-1] for end in endpoints[net_of(endpoints, decoder[0], "ena0")]
                       if end[1] == "slicer_core")
        wanted = sorted([f"x{slicer}", *(["xdummy"] if slicer == "err" else [])])
        if cores != wanted:
            faults.append(f"trim_{slicer} decodes into the slicers {cores}, not {wanted}")
    return faults


def net_sets(endpoints, skip):
    """The nets as sets of endpoints, with the skipped subcircuits and the parents' core level left
    out of the paths."""
    found = set()
    for ends in endpoints.values():
        kept = frozenset((where.replace(".xcore.", "."), subckt, pin) for where, subckt, pin in ends
                         if subckt not in skip)
        if kept:
            found.add(kept)
    return found


def test_lane_takes_the_logic_port_for_port():
    print("following every lane port into the blocks and their decoders")
    faults = wiring_faults(netlist.project(), logic_ports())
    for fault in faults:
        print(f"  {fault}")
    assert not faults


def test_lane_core_is_the_lane_without_its_decoders():
    # The lane deck runs lane_core at the decoded levels, so apart from the decoders both must
    # connect every block the same way.
    cells = netlist.project()
    stop = stop_cells()
    lane = net_sets(flatten(cells, "lane", stop), skip=set(DECODERS))
    core = net_sets(flatten(cells, "lane_core", stop), skip=set())
    print(f"comparing {len(lane)} nets of lane with {len(core)} of lane_core")
    assert lane == core


def test_a_miswired_lane_fails(tmp_path):
    # Swapped DAC bits, a word clock taken from the wrong divider and a lost trim bit must each
    # be named.
    for folder in ("analog", "channel"):
        (tmp_path / folder).mkdir()
        for path in (ROOT / folder).glob("*.sp"):
            (tmp_path / folder / path.name).write_text(path.read_text())
    receiver = tmp_path / "analog" / "receiver.sp"
    text = receiver.read_text()
    text = text.replace("Xdac_hi_codes thr_hi0 thr_hi1", "Xdac_hi_codes thr_hi1 thr_hi0")
    text = text.replace("Xdivider cko ckob rx_divider_reset ck4 ck4b rx_clk2", "Xdivider cko ckob rx_divider_reset ck4 ck4b ck2")
    text = text.replace("Xolo_codes cal trim_olo5 trim_olo0", "Xolo_codes cal trim_olo5 vss")
    receiver.write_text(text)
    cells = netlist.read(*sorted((tmp_path / "analog").glob("*.sp")), *sorted((tmp_path / "channel").glob("*.sp")))
    faults = wiring_faults(cells, logic_ports())
    print("\n".join(faults))
    assert any(fault.startswith("lane port thr_hi0 reaches {('ref_dac_codes', 'n1')") for fault in faults)
    assert any(fault.startswith("lane port rx_clk2 ") for fault in faults)
    assert any(fault.startswith("lane port trim_olo0 reaches {}") for fault in faults)


def test_a_logic_port_the_lane_lacks_fails():
    logic = {**logic_ports(), "thr_hi": ("output", 7)}
    faults = wiring_faults(netlist.project(), logic)
    assert faults == ["lane lacks the ports thr_hi6"]


@pytest.mark.parametrize("text", ["", "module cosfex_logic ();\nendmodule\n"])
def test_unreadable_logic_ports_fail(tmp_path, text):
    path = tmp_path / "cosfex_logic.sv"
    path.write_text(text)
    with pytest.raises((AssertionError, ValueError)):
        logic_ports(path)
