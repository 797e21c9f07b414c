#!/usr/bin/env python3
"""Canceller gain plot"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "cosfex.sim.canceller" / "spec" / "canceller"
COMMAND = "python3 tools/plot_canceller_gain.py (after signoff sim signoff/cosfex.toml canceller at tt, ss and ff)"
STYLE = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def load(folder):
    path = Path(folder) / "canceller_figures.json"
    try:
        data = json.loads(path.read_text())
        figures = data["figures"]
        tau_n = figures["tau_n_ps"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"plot_canceller_gain: cannot read {path}: {error}")
    return data["corner"], figures, tau_n


def ratios(figures, tau_n, side):
    codes = list(range(-15, 16))
    values = []
    for code in codes:
        if code == 0:
            values.append(0.0)
            continue
        name = f"gain_{side}_{'p' if code > 0 else 'm'}{abs(code)}_ps"
        if name not in figures:
            raise SystemExit(f"plot_canceller_gain: no figure {name}")
        values.append(figures[name] / tau_n)
    return codes, values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain per canceller code at each corner, over tau_n")
    parser.add_argument("folders", nargs="*", help="bench run folders (default: the tt, ss and ff runs)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "canceller_gain.png"))
    arguments = parser.parse_args(argv)
    folders = arguments.folders or [RUNS / corner for corner in ("tt", "ss", "ff")]

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for folder in folders:
        corner, figures, tau_n = load(folder)
        print(f"plot_canceller_gain: {corner}, tau_n {tau_n:.3f} ps")
        for side, style in (("left", "-"), ("right", ":")):
            codes, values = ratios(figures, tau_n, side)
            axis.plot(codes, values, style, marker="." if side == "left" else None,
                      color=STYLE.get(corner, "k"), label=f"{corner}, tau_n {tau_n:.2f} ps" if side == "left" else None)

    # budget marks of the cancelling sign
    axis.axhspan(2.1, 2.37, xmin=0.95, xmax=1.0, color="tab:blue", alpha=0.2, label="tt full-scale window")
    axis.axhline(1.6, color="tab:green", lw=0.8, ls="--", label="ff full scale 1.6")
    axis.axhline(-1.0, color="tab:green", lw=0.8, ls="-.", label="ff opposite full scale 1.0")
    axis.set_xlabel("canceller code (positive: bank from the pad)")
    axis.set_ylabel("equivalent coupling / tau_n")
    axis.set_xlim(-15.5, 15.5)
    axis.grid(True)
    axis.legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.005, f"written by {COMMAND}", fontsize=5, color="grey")
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90, metadata={"Description": f"written by {COMMAND}"})
    print(f"plot_canceller_gain: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
