"""Icarus runs of the lane logic under cocotb"""

from pathlib import Path

from cocotb_tools.runner import get_runner

LOGIC = Path(__file__).resolve().parents[1]
BUILD = LOGIC.parent / "build" / "logic"

MODULES = {
    "cosfex_regs": ["cosfex_regs.sv"],
    "cosfex_tx_gearbox": ["cosfex_tx_gearbox.sv"],
    "cosfex_rx_gearbox": ["cosfex_rx_gearbox.sv"],
    "cosfex_align": ["cosfex_align.sv"],
    "cosfex_prbs_gen": ["cosfex_prbs_gen.sv"],
    "cosfex_prbs_check": ["cosfex_prbs_check.sv"],
    "cosfex_trim": ["cosfex_trim.sv"],
    "cosfex_margin_scan": ["cosfex_margin_scan.sv"],
    "cosfex_lms": ["cosfex_lms.sv"],
    "cosfex_train": ["cosfex_train.sv"],
}


def sources(top):
    """Every source file a top needs, the whole logic for cosfex_logic."""
    if top == "cosfex_logic":
        return sorted(LOGIC.glob("cosfex_*.sv"))
    return [LOGIC / name for name in MODULES[top]]


def run(top, test_module, test_dir, parameters=None, env=None, name=None, precision="1ps"):
    """Build top in its own folder and run the cocotb tests of test_module against it."""
    runner = get_runner("icarus")
    build_dir = BUILD / (name or top)
    print(f"building {top} in {build_dir}")
    runner.build(
        sources=sources(top),
        hdl_toplevel=top,
        build_args=["-g2012"],
        build_dir=build_dir,
        parameters=parameters or {},
        timescale=("1ns", precision),
        always=False,
    )
    return runner.test(
        hdl_toplevel=top,
        test_module=test_module,
        test_dir=test_dir,
        build_dir=build_dir,
        extra_env=env or {},
        seed=1,
        results_xml=str(build_dir / "results.xml"),
    )
