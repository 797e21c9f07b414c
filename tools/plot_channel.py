"""Channel loss and crosstalk plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cosfex.channel_ac import at, channel_ac, db  # noqa: E402

NYQUIST = 8e9
OUTPUT = ROOT / "doc" / "plots" / "channel.png"


def main():
    print("ac of channel_core, 10 MHz to 40 GHz")
    ac = channel_ac()
    band = ac["frequency"] <= 20e9
    gigahertz = ac["frequency"][band] / 1e9

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    curves = [("s21", "victim S21", "-"), ("fext_left", "FEXT from left", "--"),
              ("fext_right", "FEXT from right", ":")]
    for key, label, style in curves:
        value = db(at(ac["frequency"], ac[key], NYQUIST))
        print(f"{label} at 8 GHz: {value:.2f} dB")
        axes.plot(gigahertz, db(ac[key][band]), style, label=f"{label} ({value:.1f} dB at 8 GHz)")
        axes.plot(NYQUIST / 1e9, value, "o", color=axes.lines[-1].get_color())
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 40 ohm ports")
    axes.set_title("channel_core without pads")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
