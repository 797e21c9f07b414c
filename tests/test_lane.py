"""Lane bench stimulus and codes"""

import numpy as np
import pytest

from cosfex import lane, mismatch
from cosfex.codes import CodeError, Codes
from cosfex.prbs import prbs7

TIMING = lane.Timing(tx_launch=500e-12, aperture=5e-12)
TRAINED = Codes(driver_pd=16, driver_pu=16, termination=15, thr_hi=37, thr_lo=27, thr_err=57, delay=40, cancel_left=3, cancel_right=4,
                trim={"ehi": -7, "elo": -2, "ohi": 0, "olo": 1, "err": 3})


def code_value(nodes, prefix, width=6):
    return sum(nodes[f"{prefix}{bit}"] << bit for bit in range(width))


def test_code_nodes_follow_the_codes():
    print("checking the code ports of the lane")
    codes = Codes(driver_pd=16, driver_pu=21, termination=9, thr_hi=37, thr_lo=27, thr_err=57, delay=40,
                  cancel_left=-3, cancel_right=4, trim={"ehi": 6, "elo": -6, "ohi": 0, "olo": 31, "err": -1})
    nodes = lane.code_nodes(codes)
    assert (code_value(nodes, "thr_hi"), code_value(nodes, "thr_lo"), code_value(nodes, "thr_err")) == (37, 27, 57)
    assert code_value(nodes, "delay_code") == 40
    assert (code_value(nodes, "driver_pd_code", 5), code_value(nodes, "driver_pu_code", 5),
            code_value(nodes, "termination_code", 5)) == (16, 21, 9)

    # positive trim sets tsign on the top bit, negative canceller sets the sign on the top bit
    assert (nodes["trim_ehi5"], code_value(nodes, "trim_ehi", 5)) == (1, 6)
    assert (nodes["trim_elo5"], code_value(nodes, "trim_elo", 5)) == (0, 6)
    assert (nodes["trim_olo5"], code_value(nodes, "trim_olo", 5)) == (1, 31)
    assert (nodes["trim_err5"], code_value(nodes, "trim_err", 5)) == (0, 1)
    assert (nodes["cancel_left4"], code_value(nodes, "cancel_left", 4)) == (1, 3)
    assert (nodes["cancel_right4"], code_value(nodes, "cancel_right", 4)) == (0, 4)

    # every key is a port of the lane
    assert set(nodes) <= set(lane.cells()["lane"].ports)


def test_lane_nodes_decode_the_codes():
    print("checking the decoded code ports of the lane")
    codes = Codes(driver_pd=0b10110, driver_pu=0b01101, termination=0b00110, thr_hi=37, thr_lo=27, thr_err=57,
                  delay=40, cancel_left=-3, cancel_right=4, trim={"ehi": 6, "elo": -6, "ohi": 0, "olo": 31, "err": -1})
    nodes = lane.lane_nodes(codes)
    outside = {"ck8", "ck8b", "txreset", "tx_clk2", "left_near", "right_near", "left_far", "right_far",
               "wck_near", "wckb_near", "rx_divider_reset", "rx_clock_enable", "rx_clk2", "vtx", "vrx", "vck",
               "vss", *[f"tx_d{index}" for index in range(8)], *[f"rx_q{index}" for index in range(8)],
               *[f"rx_e{index}" for index in range(4)]}
    assert set(nodes) == set(lane.lane_ports()) - outside

    # pull-down segments follow their code, pull-up segments the complement of theirs
    assert (nodes["en_base"], nodes["en_baseb"]) == (1, 0)
    assert [nodes[f"en_pd{index}"] for index in range(5)] == [0, 1, 1, 0, 1]
    assert [nodes[f"en_pu{index}b"] for index in range(5)] == [0, 1, 0, 0, 1]

    # a termination leg is on with its gate low, and the base leg with any code but 0
    assert [nodes[f"tg{index}"] for index in range(5)] == [1, 0, 0, 1, 1]
    assert nodes["tgb"] == 0
    assert lane.lane_nodes(Codes(termination=0))["tgb"] == 1

    # the DACs take complement codes
    assert (code_value(nodes, "hib"), code_value(nodes, "lob"), code_value(nodes, "erb")) == (63 - 37, 63 - 27,
                                                                                          63 - 57)

    # left -3 turns on the stage switches of bits 0 and 1, right +4 the pad switch of bit 2
    assert (nodes["lsign"], nodes["lsignb"], nodes["rsign"], nodes["rsignb"]) == (1, 0, 0, 1)
    assert [nodes[f"lgd{index}"] for index in range(4)] == [1, 1, 1, 1]
    assert [nodes[f"lgi{index}"] for index in range(4)] == [0, 0, 1, 1]
    assert [nodes[f"lgn{index}"] for index in range(4)] == [1, 1, 0, 0]
    assert [nodes[f"rgd{index}"] for index in range(4)] == [1, 1, 0, 1]
    assert [nodes[f"rgi{index}"] for index in range(4)] == [1, 1, 1, 1]
    assert [nodes[f"rgn{index}"] for index in range(4)] == [0, 0, 0, 0]


def test_codes_out_of_range_are_refused():
    with pytest.raises(CodeError):
        Codes(thr_hi=64)
    with pytest.raises(CodeError):
        Codes(trim={"ehi": 32, "elo": 0, "ohi": 0, "olo": 0, "err": 0})


def test_bit_stream_edges_are_at_bit_boundaries():
    points = lane.pwl_bits(np.array([0, 1, 1, 0]), 1e-9, 62.5e-12, 10e-12, 0.0, 0.7)
    assert points[0] == (0.0, 0.0)
    assert points[1:] == [(1.0625e-9, 0.0), (pytest.approx(1.0725e-9), 0.7),
                          (1.1875e-9, 0.7), (pytest.approx(1.1975e-9), 0.0)]


def test_stimulus_sends_three_different_patterns():
    stim = lane.stimulus(36, TIMING)
    assert stim.victim.size == stim.left.size == stim.right.size == 288
    assert np.array_equal(stim.victim, prbs7(288, lane.VICTIM_SEED))
    assert stim.first_bit == pytest.approx(lane.FIRST_WORD + 500e-12)
    assert stim.stop == pytest.approx(stim.first_bit + 288 * lane.UI + lane.TAIL)

    # Check that neither neighbour is a shift of the victim over a PRBS7 period
    victim = stim.victim[:127]
    for stream in (stim.left, stim.right):
        agreement = max(np.count_nonzero(stream[shift:shift + 127] == victim) for shift in range(150))
        print(f"best agreement with the victim: {agreement} of 127")
        assert agreement < 96


def test_deck_launches_neighbours_with_the_victim(tmp_path):
    from cosfex.spice import Corner
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, res_scale=1, cap_scale=1, wire_scale=1,
                    header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    codes, timing = TRAINED, TIMING
    stim = lane.stimulus(8, timing)
    text = lane.deck(corner, codes, timing, stim, lane.LANE_SEED)
    assert ".option rshunt=1e9 klu" in text and "cshunt" not in text
    assert f"Vc_hib0 hib0 0 {0 if codes.thr_hi & 1 else 0.7}" in text
    assert f"Vc_en_pd4 en_pd4 0 {0.7 if codes.driver_pd & 16 else 0}" in text
    assert f"Vc_en_pu4b en_pu4b 0 {0 if codes.driver_pu & 16 else 0.7}" in text
    assert f"Vc_tg0 tg0 0 {0 if codes.termination & 1 else 0.7}" in text
    left = next(line for line in text.splitlines() if line.startswith("Bleft "))
    first_edge = float(left.split("pwl(time, ")[1].split(", ")[1].split(",")[0].rstrip("p")) * 1e-12
    first_one = int(np.argmax(stim.left))
    assert first_edge == pytest.approx(stim.first_bit + first_one * lane.UI - lane.PAD_LAG - lane.LINE_EDGE / 2,
                                      abs=1e-15)
    assert "v(xlane.xrx.thr_err)" in text.split(".save")[1]


def pwl_table(line):
    pairs = line.split("pwl(time, ")[1].rstrip(")").split(", ")
    return [(float(time.rstrip("p")) * 1e-12, float(volts)) for time, volts in (pair.split(",") for pair in pairs)]


def test_bench_sources_have_no_breakpoints(tmp_path):
    from cosfex.spice import Corner
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, res_scale=1, cap_scale=1, wire_scale=1,
                    header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    stim = lane.stimulus(8, TIMING)
    lines = lane.deck(corner, TRAINED, TIMING, stim, lane.LANE_SEED).splitlines()

    # only the supplies keep PWL corners, and no PULSE is left
    print("sources with breakpoints:", [line.split()[0] for line in lines if "PWL(" in line])
    assert {line.split()[0] for line in lines if "PWL(" in line} == {"Vtx", "Vrx", "Vck", "Vnb"}
    assert not any("PULSE(" in line for line in lines)
    names = {line.split()[0] for line in lines if line.startswith("B")}
    assert names == {"Bck8", "Bck8b", "Btxreset", "Brxreset", "Bleft", "Bright", "Bwck", "Bwckb",
                     *[f"Bd{index}" for index in range(8)]}

    # every table runs past the stop and ends flat
    for line in lines:
        if line.startswith("B"):
            table = pwl_table(line)
            assert table[-1][0] > stim.stop and table[-1][1] == table[-2][1]
            assert all(later[0] >= earlier[0] for earlier, later in zip(table, table[1:]))


def test_clock_points_follow_the_pulse():
    points = lane.clock_points(5e-12, 125e-12, 10e-12, 0.0, 0.7, 300e-12)
    times = np.array([time for time, _ in points])
    volts = np.array([volts for _, volts in points])
    grid = np.arange(0.0, 300e-12, 0.5e-12)
    wave = np.interp(grid, times, volts)

    # a PULSE(0 0.7 5p 10p 10p 52.5p 125p) sampled on the same grid
    phase = (grid - 5e-12) % 125e-12
    pulse = np.select([grid < 5e-12, phase < 10e-12, phase < 62.5e-12, phase < 72.5e-12],
                      [0.0, 0.7 * phase / 10e-12, 0.7, 0.7 * (1 - (phase - 62.5e-12) / 10e-12)], 0.0)
    assert np.max(np.abs(wave - pulse)) < 1e-9
    assert times[-1] > 300e-12 - 125e-12

    # inverted, from time zero
    points = lane.clock_points(0.0, 125e-12, 10e-12, 0.7, 0.0, 200e-12)
    assert points[:3] == [(0.0, 0.7), (10e-12, 0.0), (62.5e-12, 0.0)]


def test_source_without_breakpoints_holds_its_last_level():
    text = lane.pwl_source("x", "x", [(0.0, 0.0), (1e-9, 0.0), (1.015e-9, 0.7)], 40.0, breakpoints=False)
    source, resistor = text.splitlines()
    assert source.startswith("Bx x_src 0 V=pwl(time, ")
    assert pwl_table(source)[-1] == (pytest.approx(1.015e-9 + lane.HOLD), 0.7)
    assert resistor == "Rx x_src x 40.0"
    assert lane.pwl_source("x", "x", [(0.0, 0.0), (1e-9, 0.7)], 40.0).startswith("Vx x_src 0 PWL(0.000p")


def test_lane_nodes_match_the_cells_own_decoders(tmp_path):
    # Each decoding cell at its operating point, for codes of both canceller signs, against the
    # levels that the lane deck puts on the cores in their place.
    from cosfex import spice
    from cosfex.blocks import corner_by_name

    corner = corner_by_name("tt", tmp_path / "corner")
    cases = [Codes(driver_pd=0b10110, driver_pu=0b01101, termination=0b10011, thr_hi=37, thr_lo=26, thr_err=57,
                   cancel_left=-3, cancel_right=4, cancel_range=1, trim={"ehi": 6, "elo": -6, "ohi": 0, "olo": 31, "err": -1}),
             Codes(driver_pd=0b01001, driver_pu=0b10010, termination=0b01100, thr_hi=63, thr_lo=0, thr_err=42,
                   cancel_left=15, cancel_right=-15, cal=1, trim={"ehi": -31, "elo": 17, "ohi": 1, "olo": -2, "err": 9}),
             Codes(driver_pd=0, driver_pu=31, termination=0, thr_hi=0, thr_lo=63, thr_err=0, cancel_left=0,
                   cancel_right=0)]
    for index, codes in enumerate(cases):
        print(f"decoders at {codes.driver_pd}/{codes.driver_pu}/{codes.termination} {codes.thr_hi}/{codes.thr_lo}/{codes.thr_err} "
              f"{codes.cancel_left:+d}/{codes.cancel_right:+d} trims {codes.trim}")
        nodes = lane.code_nodes(codes)
        wanted = lane.lane_nodes(codes)
        bus = lambda name, width: " ".join(f"{name}{bit}" for bit in range(width))
        sources = [f"Vc_{node} {node} 0 {0.7 if bit else 0}" for node, bit in nodes.items()]
        probes = {}
        lines = [f".include {corner.header}", f".include {corner.netlist}", "Vsupply vdd 0 0.7", "Venable enable 0 0.7",
                 *sources,
                 f"Xcodes enable {bus('driver_pu_code', 5)} {bus('driver_pd_code', 5)} "
                 f"{' '.join(lane.DRIVER_ENABLES)} vdd 0 driver_codes",
                 f"Xtermination pad {bus('termination_code', 5)} vdd 0 termination", "Vpad pad 0 0.35"]
        for name in lane.DRIVER_ENABLES:
            probes[name] = f"v({name})"
        probes["tgb"] = "v(xtermination.gb)"
        for bit in range(5):
            probes[f"tg{bit}"] = f"v(xtermination.g{bit})"
        for name, prefix in (("thr_hi", "hi"), ("thr_lo", "lo"), ("thr_err", "er")):
            lines.append(f"Xdac_{prefix} {bus(name, 6)} {name} vdd 0 ref_dac")
            for bit in range(6):
                probes[f"{prefix}b{bit}"] = f"v(xdac_{prefix}.nb{bit})"
        lines.append("Xcanceller left right sum cancel_left4 cancel_left0 cancel_left1 cancel_left2 cancel_left3 "
                     "cancel_right4 cancel_right0 cancel_right1 cancel_right2 cancel_right3 cancel_range vdd 0 fext_canceller")
        probes["rangeb"] = "v(xcanceller.range_b)"
        lines += ["Vleft left 0 0.5", "Vright right 0 0.5", "Rsum sum 0 1k", "Vin in 0 0.5", "Vthr thr 0 0.5", "Vclk clk 0 0"]
        for side in ("l", "r"):
            probes[f"{side}signb"] = f"v(xcanceller.{side}sign_b)"
            for bit in range(4):
                for kind in ("gd", "gi", "gn"):
                    probes[f"{side}{kind}{bit}"] = f"v(xcanceller.{side}{kind}{bit})"
        for slicer in mismatch.LANE_SLICERS:
            trims = " ".join(f"trim_{slicer}{bit}" for bit in (5, 0, 1, 2, 3, 4))
            lines.append(f"X{slicer} in thr clk cal {trims} q_{slicer} qb_{slicer} vdd 0 slicer")
            probes[f"{slicer}_calb"] = f"v(x{slicer}.calb)"
            for side in "ab":
                for bit in range(5):
                    probes[f"{slicer}_en{side}{bit}"] = f"v(x{slicer}.en{side}{bit})"
        prints = "\n".join(f'echo "{name} = $&{vector}"' for name, vector in probes.items())
        deck = "* cell decoders\n" + "\n".join(lines) + f"\n.control\nop\n{prints}\n.endc\n.end\n"
        log = spice.run(tmp_path / f"case{index}", "decoders", deck, report=None).log
        levels = spice.measures(log, list(probes))
        assert set(probes) == {node for node in wanted if node not in nodes} - {"lsign", "rsign"}
        for name, volts in levels.items():
            assert abs(volts - 0.7 * wanted[name]) < 0.05, (name, volts, wanted[name])


@pytest.mark.parametrize("code", [6, -6, 0, 31, -31])
def test_slicer_decode_levels_follow_the_trim_code(code):
    bits = [(abs(code) >> index) & 1 for index in range(5)]
    for cal in (0, 1):
        levels = lane.decoded("slicer_codes", {"cal": cal, "tsign": int(code > 0),
                                               **{f"t{index}": bit for index, bit in enumerate(bits)}})
        assert levels["calb"] == 1 - cal

        # a positive code switches side a, any other side b
        assert [levels[f"ena{index}"] for index in range(5)] == (bits if code > 0 else [0] * 5)
        assert [levels[f"enb{index}"] for index in range(5)] == (bits if code <= 0 else [0] * 5)


def test_lane_nodes_carry_each_slicer_decode():
    codes = Codes(trim={"ehi": 6, "elo": -6, "ohi": 0, "olo": 31, "err": -1}, cal=1)
    nodes = lane.lane_nodes(codes)
    assert [nodes[f"{slicer}_calb"] for slicer in mismatch.LANE_SLICERS] == [0] * 5
    assert [nodes[f"ehi_ena{index}"] for index in range(5)] == [0, 1, 1, 0, 0]
    assert [nodes[f"elo_enb{index}"] for index in range(5)] == [0, 1, 1, 0, 0]
    assert [nodes[f"err_enb{index}"] for index in range(5)] == [1, 0, 0, 0, 0]
    assert not any(key.startswith("trim_") for key in nodes)


def test_slicer_core_holds_no_decode():
    cells = lane.cells()
    core, decoder = cells["slicer_core"], cells["slicer_codes"]
    print(f"slicer_core holds {len(core.transistors)} transistors, slicer_codes {len(decoder.transistors)}")
    assert len(decoder.transistors) == 34
    assert {"ina", "inb", "tail", "swinp", "calp", "ta4", "tb0"} <= lane.core_devices()
    assert not {"calinvn", "tsinvp", "ena0n", "enb4d"} & lane.core_devices()


def test_deck_holds_the_dummy_and_alters_kept_devices(tmp_path):
    from cosfex.spice import Corner
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, res_scale=1, cap_scale=1, wire_scale=1,
                    header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)
    text = lane.deck(corner, TRAINED, TIMING, lane.stimulus(8, TIMING), lane.LANE_SEED)
    alters = [line for line in text.splitlines() if line.startswith("alter ")]
    assert any(".xdummy.nina[" in line for line in alters)
    assert not any(".ncalinvn[" in line or ".nena0n[" in line for line in alters)
    assert len(alters) == 6 * len(lane.core_devices())
    assert f"Xlane {' '.join(lane.lane_ports())} lane_core" in text
    receiver = (lane.ROOT / "analog" / "receiver.sp").read_text()
    assert "Xdummy rx_in thr_err ckob" in receiver
