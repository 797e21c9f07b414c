"""Synthesis script: the design passes, and a latch or an unknown module fails"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

LOGIC = Path(__file__).resolve().parents[1]


def synthesise(tmp_path, patch=None):
    """Run logic/synth.ys on a copy of the sources, with patch(file name, text) applied."""
    copy = tmp_path / "logic"
    copy.mkdir()
    for source in LOGIC.glob("*.sv"):
        text = source.read_text()
        if patch:
            text = patch(source.name, text)
        (copy / source.name).write_text(text)
    shutil.copy(LOGIC / "synth.ys", copy / "synth.ys")
    result = subprocess.run(["yosys", "-s", "logic/synth.ys"], cwd=tmp_path,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_design_passes(tmp_path):
    print("synthesising the logic to generic cells")
    code, log = synthesise(tmp_path)
    assert code == 0, log[-2000:]
    totals = re.findall(r"^\s+(\d+) cosfex_logic$", log, re.MULTILINE)
    assert totals, "no cell count in the log"
    cells = int(totals[-1])
    print(f"cosfex_logic: {cells} generic cells")
    assert 5000 < cells < 30000
    assert "Found and reported 0 problems" in log


def test_latch_fails(tmp_path):
    def latch(name, text):
        if name != "cosfex_align.sv":
            return text
        text = text.replace("    always_ff @(posedge clk",
                            "    logic held;\n    always_latch if (position[0]) held = data_in[0];\n\n"
                            "    always_ff @(posedge clk")
        return text.replace("data_out  <= data_now;", "data_out  <= data_now ^ {15'd0, held};")
    code, log = synthesise(tmp_path, latch)
    print(f"planted latch: exit code {code}")
    assert code != 0 and "Assertion failed" in log


def test_unknown_module_fails(tmp_path):
    def missing(name, text):
        if name != "cosfex_logic.sv":
            return text
        return text.replace("    assign rx_data = aligned_data;",
                            "    cosfex_missing stand_in (.clk);\n    assign rx_data = aligned_data;")
    code, log = synthesise(tmp_path, missing)
    print(f"unknown module: exit code {code}")
    assert code != 0 and "cosfex_missing" in log
