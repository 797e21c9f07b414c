"""Training trace plot"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cosfex import train  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "training_trace.png"
COMMAND = "python3 tools/plot_training_trace.py"


def main():
    parameters, source = train.corner_parameters("tt")
    print(f"training at tt on parameters from {source}")
    result = train.train(parameters, name="trace_tt", simulator=train.Simulator(ROOT / "build" / "trace"))
    print(f"train_us {result.train_us:.3f} ({'reached' if result.reached else 'not reached'}), "
          f"wake_words {result.wake_words}, codes {train.describe(result.codes)}")
    for failure in result.failures:
        print(f"  {failure}")
    train.plot_trace(result, OUTPUT, footer=f"{COMMAND}, parameters from {source}")
    print(f"written {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
