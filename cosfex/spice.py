"""ngspice runs"""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""

# ngspice can abort a transient and still exit 0, so the log is read for these
_FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|\baborted\b|simulation interrupted|"
                     r"\bfailed!", re.I)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    """An ngspice run failed, or gave no usable result."""


@dataclass(frozen=True)
class Corner:
    """The corner that signoff gives a command bench."""

    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float
    header: Path
    netlist: Path
    folder: Path

    def sub(self, name):
        """A run folder of its own under the bench's folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder


def corner_from_environment():
    """Corner, supply, parameters and files of the signoff run this process belongs to."""
    try:
        return Corner(name=os.environ["SIGNOFF_CORNER"], process=os.environ["SIGNOFF_PROCESS"],
                      vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                      res_scale=float(os.environ["SIGNOFF_RES_SCALE"]),
                      cap_scale=float(os.environ["SIGNOFF_CAP_SCALE"]),
                      wire_scale=float(os.environ["SIGNOFF_WIRE_SCALE"]),
                      header=Path(os.environ["SIGNOFF_HEADER"]),
                      netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                      folder=Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    except ValueError as error:
        raise SpiceError(f"a signoff corner variable is not a number: {error}") from None


@dataclass(frozen=True)
class Run:
    """A finished ngspice run: its folder, log text, CPU seconds and raw file (or None)."""

    folder: Path
    log: str
    cpu_seconds: float
    raw: Path | None

    def measures(self, names, optional=()):
        """Values printed as 'name = number'; every name must be there, optional ones may not."""
        return measures(self.log, names, optional)


def run(folder, name, text, raw=None, may_fail=(), report=print):
    """Write deck name.sp into folder, run ngspice in batch on it, and check the log.

    raw names the raw file that the deck writes, which must then exist. A failed measure fails
    the run unless its name is in may_fail.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / f"{name}.sp").write_text(text)
    raw_path = folder / raw if raw else None
    if raw_path and raw_path.exists():
        raw_path.unlink()

    # run and time it
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with (folder / f"{name}.log").open("w") as log:
        # Line-buffered, so a note on stderr cannot land inside a printed figure
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # check the log, the exit code and the raw file
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    tolerated = [re.compile(rf"\bmeasure\s+{re.escape(measure)}\b|\.meas\w*\s+\w+\s+{re.escape(measure)}\b",
                            re.I) for measure in may_fail]
    bad = [line.strip() for line in log_text.splitlines()
           if _FAILED.search(line) and not any(pattern.search(line) for pattern in tolerated)]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {folder / name}.sp (exit {done.returncode}): "
                         f"{'; '.join(bad[:3]) or 'no error line'}")
    if raw_path and not raw_path.exists():
        raise SpiceError(f"ngspice wrote no {raw_path}; see {folder / name}.log")
    if report:
        report(f"{name}: ngspice done in {seconds:.1f} CPU s")
    return Run(folder=folder, log=log_text, cpu_seconds=seconds, raw=raw_path)


def measures(log, names, optional=()):
    """Values of 'name = number' lines in an ngspice log; the last line of a name wins."""
    values = {}
    for name in [*names, *optional]:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({_NUMBER})\b", log, re.M | re.I)
        if found:
            values[name] = float(found[-1])
        elif name not in optional:
            raise SpiceError(f"no value for {name} in the ngspice log")
    return values
