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
COMMAND = "python3 tools/plot_canceller_gain.py (after signoff sim signoff/cosfex.toml canceller at each corner)"
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange", "tab:brown")


def load(folder):
    path = Path(folder) / "canceller_figures.json"
    try:
        data = json.loads(path.read_text())
        figures = data["figures"]
        tau_n = figures["tau_n_ps"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"plot_canceller_gain: cannot read {path}: {error}")
    return data.get("label", data["corner"]), figures, tau_n


def ratios(figures, tau_n, side, suffix=""):
    codes = list(range(-15, 16))
    values = []
    for code in codes:
        if code == 0:
            values.append(0.0)
            continue
        name = f"gain_{side}_{'p' if code > 0 else 'm'}{abs(code)}_ps{suffix}"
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

    figure, axis = plt.subplots(figsize=(6.4, 4.6))
    for colour, folder in zip(COLOURS, folders):
        corner, figures, tau_n = load(folder)
        selected = int(figures.get("cancel_range", 0))
        print(f"plot_canceller_gain: {corner}, tau_n {tau_n:.3f} ps, range bit {selected}")

        # the logic's range setting solid, the other one thin
        for cancel_range in (selected, 1 - selected):
            suffix = f"_range{cancel_range}"
            if f"gain_left_p15_ps{suffix}" not in figures:
                continue
            for side, style in (("left", "-"), ("right", ":")):
                codes, values = ratios(figures, tau_n, side, suffix)
                label = None
                if side == "left":
                    label = f"{corner}, tau_n {tau_n:.2f} ps, range {cancel_range}"
                axis.plot(codes, values, style, marker="." if side == "left" and cancel_range == selected else None,
                          lw=1.4 if cancel_range == selected else 0.6, color=colour, label=label)

    # budget marks
    axis.axhline(1.6, color="k", lw=0.8, ls="--", label="full scale 1.6")
    axis.axhline(-1.0, color="k", lw=0.8, ls="-.", label="ff opposite full scale 1.0")
    axis.set_xlabel("canceller code (positive: bank from the pad)")
    axis.set_ylabel("equivalent coupling / tau_n")
    axis.set_xlim(-15.5, 15.5)
    axis.grid(True)
    axis.legend(fontsize=6, loc="upper left")
    figure.text(0.01, 0.005, f"written by {COMMAND}", fontsize=5, color="grey")
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90, metadata={"Description": f"written by {COMMAND}"})
    print(f"plot_canceller_gain: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
