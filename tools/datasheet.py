#!/usr/bin/env python3
"""Doubled-wire datasheet"""

import argparse
import csv
import datetime
import hashlib
import json
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WIRES = (1, 2)
# rough CPU seconds a run, from the CI run of c19d24c and single bench runs: xtalk 2700, lane 1650, model 530, canceller 570,
# delay_line 860 (ss, doubled wires), slicer_trim 300, ref_dac and driver under 150
LONGEST = ("xtalk", "lane", "model", "canceller", "delay_line", "slicer_trim")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ROW_LINE = re.compile(r"^row (\S+), (\w+)")
LOGS = ("run.log", "post.log", "command.log")
SOURCE = {"lane": "transistors", "xtalk": "transistors", "slicer_trim": "transistors",
          "delay_line": "transistors", "driver": "transistors", "canceller": "transistors",
          "ref_dac": "transistors", "model": "model", "logic": "logic simulation"}
SOURCE_OF_FIGURE = {"lane.eye_height_error_pct": "model against transistors",
                    "lane.phase_error_ps": "model against transistors"}
ENERGY = {"energy_vtx_pj_per_bit": "transmitter", "energy_vrx_pj_per_bit": "receiver with data termination",
          "energy_vck_pj_per_bit": "clock path with WCK termination", "energy_pj_per_bit": "lane, every supply"}


class DatasheetError(RuntimeError):
    """A run, file or figure that the datasheet needs is missing or unusable."""


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def git(*arguments, cwd=ROOT):
    result = subprocess.run(["git", *arguments], cwd=cwd, capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)} in {cwd} failed: {result.stderr.strip()}")
    return result.stdout.strip()


# configuration

def load_config(path):
    config = tomllib.loads((ROOT / path).read_text())
    include = ROOT / config["include"]
    limits = tomllib.loads(include.read_text())
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    corners = [corner["name"] for corner in limits["corner"]]
    return benches, corners, limits["spec"]


def swept(benches):
    """Benches that have corners, the longest first."""
    names = [name for name, bench in benches.items() if "no_corners" not in bench]
    return sorted(names, key=lambda name: LONGEST.index(name) if name in LONGEST else len(LONGEST))


def run_name(bench, corner, wire):
    return f"{bench}_{corner}_wire{wire}"


# sweep

def simulate(config, out, bench, corner, wire):
    name = run_name(bench, corner, wire)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--at", f"wire_scale={wire}",
               "--out", str(out / name), "-j", "1"]
    started = datetime.datetime.now(datetime.timezone.utc)
    with (out / f"{name}.log").open("w") as log:
        returncode = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    (out / f"{name}.json").write_text(json.dumps({"command": " ".join(command), "returncode": returncode,
                                                  "started": started.isoformat(), "seconds": seconds}))
    print(f"datasheet: {name} finished with exit code {returncode} after {seconds:.0f} s", flush=True)
    return name, returncode


def sweep(arguments):
    benches, corners, _ = load_config(arguments.config)
    ci_run, out = Path(arguments.ci_run), Path(arguments.runs).resolve()
    jobs = []
    for bench in swept(benches):
        for corner in corners:
            jobs.append((bench, corner, 2))
            if not (ci_run / "spec" / bench / corner).is_dir():
                jobs.append((bench, corner, 1))
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    record = {"started": now(), "commit": git("rev-parse", "HEAD"),
              "dirty": bool(git("status", "--porcelain", "--untracked-files=no")),
              "ci_run": str(ci_run), "cores": arguments.jobs, "runs": [run_name(*job) for job in jobs]}
    (out / "sweep.json").write_text(json.dumps(record, indent=1))
    print(f"datasheet: {len(jobs)} runs on {arguments.jobs} cores into {out}", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: simulate(arguments.config, out, *job), jobs))
    record["finished"] = now()
    (out / "sweep.json").write_text(json.dumps(record, indent=1))
    odd = [f"{name} (exit {code})" for name, code in results if code]
    print(f"datasheet: sweep done; runs with a non-zero exit, a missed row or a failure: {', '.join(odd) or 'none'}")
    return 0


# reading runs

def figures_in(folder):
    """Every value printed as 'name = number' in a run's logs, by name."""
    found, logs = {}, [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds none of {', '.join(LOGS)}")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found.setdefault(match.group(1), set()).add(float(match.group(2)))
    return found


def spec_values(out):
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open() as handle:
        return [(row["row"], row["where"].split()[0], float(row["value"])) for row in csv.DictReader(handle)]


class Run:
    """One bench at one corner and wire load: its folder, its logs' figures and signoff's row values."""

    def __init__(self, label, out, folder, date, commit):
        self.label, self.out, self.folder, self.date, self.commit = label, out, folder, date, commit
        self.figures = figures_in(folder)
        self.rows = {}

    def figure(self, name):
        values = self.figures.get(name)
        if not values:
            raise DatasheetError(f"{self.folder} prints no figure {name}")
        if len(values) > 1:
            raise DatasheetError(f"{self.folder} prints {name} with {len(values)} different values")
        return next(iter(values))

    def search(self, pattern):
        """The groups of the first log line that matches pattern, as numbers."""
        for name in LOGS:
            path = self.folder / name
            if path.is_file():
                match = re.search(pattern, path.read_text(errors="replace"), re.M)
                if match:
                    return [float(group) for group in match.groups()]
        raise DatasheetError(f"no log in {self.folder} has a line matching {pattern!r}")

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        return path


def check_sweep_run(runs, name):
    """A sweep run counts if signoff sim exited 0, or 1 with only met and missed rows and one missed."""
    status_path, log_path = runs / f"{name}.json", runs / f"{name}.log"
    for path in (status_path, log_path):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run make datasheet")
    code = json.loads(status_path.read_text())["returncode"]
    text = log_path.read_text(errors="replace")
    states = [match.group(2) for match in map(ROW_LINE.match, text.splitlines()) if match]
    if code == 0 or (code == 1 and "missed" in states and set(states) <= {"met", "missed"}):
        return
    tail = "\n".join(text.splitlines()[-5:])
    raise DatasheetError(f"run {name} failed (exit code {code}); the end of {log_path}:\n{tail}")


def sweep_run(runs, sweep, bench, corner, wire):
    name = run_name(bench, corner, wire)
    check_sweep_run(runs, name)
    out = runs / name
    folders = [path for path in (out / "spec" / bench).glob(f"{corner}*") if path.is_dir()]
    if len(folders) != 1:
        raise DatasheetError(f"{out / 'spec' / bench} holds {len(folders)} run folders for {corner}, not one")
    run = Run("datasheet sweep", out, folders[0], sweep["started"], sweep["commit"])
    run.rows = {row: value for row, where, value in spec_values(out) if where == corner}
    return run


def ci_run(ci, bench, corner):
    folder = ci["path"] / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"the CI run {ci['path']} has no run of {bench} at {corner}, and the sweep made none")
    run = Run("CI run", ci["path"], folder, ci["date"], ci["commit"])
    run.rows = {row: value for row, where, value in ci["values"] if where == corner}
    return run


def load_ci(path, commit):
    path = Path(path)
    report_path = path / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing: CI_RUN must be a finished signoff run")
    report = json.loads(report_path.read_text())

    # refuse a CI run of other inputs, so both columns show one design
    changed = [name for name, digest in report.get("inputs", {}).items()
               if not (ROOT / name).is_file() or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest]
    if changed:
        raise DatasheetError(f"the CI run in {path} simulated other inputs than this checkout "
                             f"({', '.join(changed)}): point CI_RUN at a run of this design")
    date = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    if not commit:
        commit = git("rev-parse", "HEAD", cwd=path)
    failed = {item["name"]: item["text"] for item in report["checks"]["spec"]["items"] if item["status"] == "fail"}
    return {"path": path, "date": date.strftime("%Y-%m-%d %H:%M UTC"), "commit": commit,
            "values": spec_values(path), "failed": failed}


class Runs:
    """Every run the datasheet reads, by bench, corner and wire load."""

    def __init__(self, arguments):
        self.benches, self.corners, self.rows = load_config(arguments.config)
        self.path = Path(arguments.runs)
        sweep_path = self.path / "sweep.json"
        if not sweep_path.is_file():
            raise DatasheetError(f"{sweep_path} is missing: the sweep has not finished (make datasheet)")
        self.sweep = json.loads(sweep_path.read_text())
        if "finished" not in self.sweep:
            raise DatasheetError(f"{sweep_path} has no finish time: the sweep did not finish")
        self.ci = load_ci(arguments.ci_run, arguments.ci_commit)
        self.cache = {}

    def get(self, bench, corner, wire):
        key = (bench, corner, wire)
        if key not in self.cache:
            print(f"datasheet: reading {bench} at {corner}, wire_scale {wire}", flush=True)
            if "no_corners" in self.benches[bench]:
                folders = [path for path in (self.ci["path"] / "spec" / bench).glob("*") if path.is_dir()]
                if len(folders) != 1:
                    raise DatasheetError(f"the CI run holds {len(folders)} runs of {bench}, not one")
                self.cache[key] = ci_run(self.ci, bench, folders[0].name)
            elif wire == 2 or (self.path / f"{run_name(bench, corner, 1)}.json").is_file():
                self.cache[key] = sweep_run(self.path, self.sweep, bench, corner, wire)
            else:
                self.cache[key] = ci_run(self.ci, bench, corner)
        return self.cache[key]


# writing

def number(value):
    return f"{value:.4g}"


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(map(str, widths))}")
    text.append("")
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}".rstrip())
        text.extend(f"     - {cell}".rstrip() for cell in line[1:])
    return "\n".join(text) + "\n"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return f"{', '.join(parts)} {row.get('unit', '')}".strip()


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def row_value(runs, row, corner, wire):
    bench, name = row["figure"].split(".", 1)
    run = runs.get(bench, corner, wire)
    if row["name"] in run.rows:
        return run.rows[row["name"]], run
    if run.label == "CI run" and row["name"] in runs.ci["failed"] and corner in row.get("corners", runs.corners):
        raise DatasheetError(f"row {row['name']} failed in the CI run: {runs.ci['failed'][row['name']]}")
    return run.figure(name), run


def spec_table(runs):
    header = ["Row", "Corner", "Limit", "wire_scale 1", "margin", "wire_scale 2", "margin", "Status", "From"]
    lines = []
    for row in runs.rows:
        bench, name = row["figure"].split(".", 1)
        title = f"{row['about']} (``{row['name']}``)" + (", stretch" if row.get("stretch") else "")
        if bench not in runs.benches:
            lines.append([title, "all", limit_text(row), "not measured", "", "not measured", "",
                          f"no {bench} bench in the configuration yet", ""])
            continue
        source = (SOURCE_OF_FIGURE.get(row["figure"]) or SOURCE.get(bench)
                  or ("transistors" if "deck" in runs.benches[bench] else None))
        if source is None:
            raise DatasheetError(f"bench {bench} has no source (transistors, model or logic) in SOURCE")
        for corner in runs.corners:
            cells, states = [], []
            for wire in WIRES:
                value, run = row_value(runs, row, corner, wire)
                slack = margin(row, value)
                state = "met" if slack >= 0 else "missed"
                states.append(state)
                cells += [f"{number(value)} {row.get('unit', '')}".strip(), f"{slack:+.4g}"]
            status = " / ".join(states)
            if corner not in row.get("corners", runs.corners):
                status += f"; does not bind at {corner}"
            if "no_corners" in runs.benches[bench]:
                source_text = f"{source}, no corner or wire load: the CI run's figure in both columns"
            else:
                source_text = source
            first = corner == runs.corners[0]
            lines.append([title if first else "", corner, limit_text(row) if first else "", *cells,
                          status, source_text])
    return list_table(header, lines, [30, 6, 12, 10, 8, 10, 8, 14, 14])


def runs_table(runs):
    header = ["Bench", *[f"{corner}, wire_scale {wire}" for corner in runs.corners for wire in WIRES]]
    lines = []
    for bench in [*swept(runs.benches), *[name for name in runs.benches if "no_corners" in runs.benches[name]]]:
        lines.append([bench, *[runs.get(bench, corner, wire).label for corner in runs.corners for wire in WIRES]])
    return list_table(header, lines)


def columns(runs):
    return [f"{corner}, wire {wire}" for corner in runs.corners for wire in WIRES]


def block_table(runs, bench, names, label=lambda name: f"``{name}``"):
    lines = [[label(name), *[number(runs.get(bench, corner, wire).figure(name)) for corner in runs.corners
                             for wire in WIRES]] for name in names]
    return list_table(["Figure", *columns(runs)], lines)


def per_code(runs, bench, prefix):
    """Codes printed as PREFIX_code_N at every corner and wire load, in order."""
    codes = None
    for corner in runs.corners:
        for wire in WIRES:
            pattern = re.compile(rf"^{prefix}_code_(\d+)$")
            found = sorted(int(match.group(1)) for match in map(pattern.match, runs.get(bench, corner, wire).figures)
                           if match)
            if codes is not None and found != codes:
                raise DatasheetError(f"bench {bench} prints {prefix} for other codes at {corner}, wire {wire}")
            codes = found
    return codes


def code_table(runs, bench, prefix, unit):
    codes = per_code(runs, bench, prefix)
    if not codes:
        raise DatasheetError(f"bench {bench} prints no {prefix}_code_N table")
    lines = [[str(code), *[number(runs.get(bench, corner, wire).figure(f"{prefix}_code_{code}"))
                           for corner in runs.corners for wire in WIRES]] for code in codes]
    return list_table([f"Code ({unit})", *columns(runs)], lines)


def canceller_tables(runs):
    text = []
    for side in ("left", "right"):
        lines = []
        for code in [*range(-15, 0), *range(1, 16)]:
            key = f"{side}_{'p' if code > 0 else 'm'}{abs(code)}_ps"
            cells = []
            for corner in runs.corners:
                for wire in WIRES:
                    run = runs.get("canceller", corner, wire)
                    cells.append(f"{run.figure('gain_' + key):.3g} / {run.figure('lag_' + key):.3g}")
            lines.append([f"{code:+d}", *cells])
        text.append(f"{side.capitalize()} neighbour, each code's equivalent coupling (comparable with "
                    "``tau_n_ps``) and its lag against an ideal capacitor, both in ps:\n")
        text.append(list_table(["Code", *columns(runs)], lines))
    return "\n".join(text)


def section(title, body):
    return f"{title}\n{'-' * len(title)}\n\n{body}\n"


def require(runs, bench):
    if bench not in runs.benches:
        raise DatasheetError(f"the configuration has no {bench} bench, which the datasheet's block figures need")


def copy_plot(source, target):
    if not source.is_file():
        raise DatasheetError(f"{source} is missing")
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)
    print(f"datasheet: {source} -> {target}")


def write(arguments):
    runs = Runs(arguments)
    sweep, ci = runs.sweep, runs.ci
    for bench in ("lane", "driver", "slicer_trim", "ref_dac", "canceller", "model"):
        require(runs, bench)
    commit = sweep["commit"][:12] + (" with uncommitted changes" if sweep["dirty"] else "")

    text = [".. Generated by make datasheet (tools/datasheet.py) from the runs it names. Do not edit.", "",
            "Datasheet", "=========", "",
            f"This page is generated by ``make datasheet``, last run on {now()} from the sweep of "
            f"{sweep['started']} on commit {commit}. The sweep at doubled wire loads runs outside CI. "
            "Rerun ``make datasheet`` after CI has run on the design you release.", "",
            "Cosfex is the data-bit slice of a GDDR-style controller PHY on ASAP7 at 0.7 V. One single-ended "
            "NRZ pin carries 16 Gb/s with a forwarded 8 GHz clock, and the receiver cancels the far-end "
            "crosstalk of both neighbours with a trained, differentiated copy of each neighbour's pad voltage. "
            "No analog block is drawn on ASAP7, so the layout step is a repeat of every margin with all wire "
            "loads doubled (corner parameter ``wire_scale = 2``). Every transistor figure is from the "
            "schematic with its estimated wire loads, and no figure is from an extracted layout.", ""]

    # tabulate the rows
    text.append(section("Specification rows", 
                        "Each row of the specification is given at every corner, at the estimated wire loads "
                        "(``wire_scale 1``) and doubled (``wire_scale 2``). The margin is the distance to the "
                        "limit, negative where a figure misses it. A row that the specification sets at fewer "
                        "corners is still reported at the others, marked where it does not bind.\n\n"
                        + spec_table(runs)))

    # name the runs
    body = (f"The ``wire_scale 1`` column comes from the CI run in ``{ci['path']}`` ({ci['date']}, commit "
            f"{ci['commit'][:12]}), except where that run has no run of a bench at a corner: CI runs a bench only "
            "at the corners its rows name, so ``make datasheet`` runs those at ``wire_scale 1`` itself. "
            f"The ``wire_scale 2`` column and those extra runs come from the datasheet sweep ({sweep['started']} "
            f"to {sweep['finished']}, commit {commit}) in ``{runs.path}``.\n\n" + runs_table(runs))
    text.append(section("Runs", body))

    # add the block figures
    text.append(section("Canceller", "Gain and lag per code, from bench canceller.\n\n"
                        + block_table(runs, "canceller", ["tau_n_ps", "full_scale_ratio", "lag_ps"])
                        + "\n" + canceller_tables(runs)))
    text.append(section("Slicer trim", "From bench slicer_trim, 30 mismatch draws at each corner.\n\n"
                        + block_table(runs, "slicer_trim", ["trim_lsb_mv", "trim_range_mv", "offset_sigma_mv",
                                                            "offset_residual_mv", "resolve_ps"])))
    levels = r"^ref_dac: levels ([\d.]+) V at code 0 to ([\d.]+) V at code 63"
    ends = [[f"level at code {code} (V)", *[f"{runs.get('ref_dac', corner, wire).search(levels)[index]:.4f}"
                                            for corner in runs.corners for wire in WIRES]]
            for index, code in enumerate((0, 63))]
    dac = list_table(["Figure", *columns(runs)], ends) + "\n" + block_table(
        runs, "ref_dac", ["inl_lsb", "step_min_lsb", "step_max_lsb", "settle_ns", "kickback_lsb"])
    trained = block_table(runs, "lane", [f"dac_thr_{name}_in_place_mv" for name in ("hi", "lo", "err")])
    text.append(section("Reference DAC", "Linearity, settling and kickback from bench ref_dac, and the trained "
                        "thresholds in place in the lane, from bench lane.\n\n" + dac + "\n" + trained))
    impedance = [code_table(runs, "driver", prefix, "ohm") for prefix in ("pulldown_ohm", "pullup_ohm")]
    if per_code(runs, "driver", "termination_ohm"):
        impedance.append(code_table(runs, "driver", "termination_ohm", "ohm"))
    calibrated = sorted(name for name in runs.get("driver", runs.corners[0], 1).figures
                        if name.endswith("_code") or name in ("termination_ohm", "pulldown_ohm", "pullup_ohm"))
    text.append(section("Driver and termination", "Impedance at VDD/2 per code, from bench driver: pull-down, "
                        "pull-up and, where the bench prints one, termination. The calibrated codes and their "
                        "impedances follow.\n\n" + "\n".join(impedance) + "\n" + block_table(runs, "driver", calibrated)))
    energy = sorted(name for name in runs.get("lane", runs.corners[0], 1).figures
                    if re.match(r"^energy_\w+_pj_per_bit$", name))
    text.append(section("Energy", "Energy per bit by supply, from bench lane over its whole words, in pJ per bit.\n\n"
                        + block_table(runs, "lane", [*energy, "energy_pj_per_bit"],
                                      lambda name: f"{ENERGY.get(name, name)} (``{name}``)")))

    # copy the plots
    plots = Path(arguments.plots)
    copy_plot(runs.get("lane", "ss", 1).file("eye.png"), plots / "eye_ss_wire1.png")
    copy_plot(runs.get("lane", "ss", 2).file("eye.png"), plots / "eye_ss_wire2.png")
    copy_plot(runs.get("model", "tt", 2).file("bathtub.png"), plots / "bathtub_tt_wire2.png")
    bathtub = json.loads(runs.get("model", "tt", 2).file("bathtub.json").read_text())
    relative = Path("plots")
    text.append(section("Plots", f"The DFE-conditioned eye at rx_in at ss, transistors, from bench lane: "
                        f"``wire_scale 1`` ({runs.get('lane', 'ss', 1).label}) and ``wire_scale 2`` (datasheet sweep).\n\n"
                        f".. image:: {relative / 'eye_ss_wire1.png'}\n\n.. image:: {relative / 'eye_ss_wire2.png'}\n\n"
                        f"The bathtub from the link model at tt, ``wire_scale 2``, from bench model. It is an "
                        f"estimate under Gaussian slicer noise of {bathtub['noise_v'] * 1e3:.1f} mV rms and "
                        f"Gaussian clock jitter of {bathtub['jitter_s'] * 1e12:.2f} ps rms, over "
                        f"{bathtub['phase_bits']} bits of PRBS31 a phase and {bathtub['voltage_bits']} bits at the "
                        f"trained phase.\n\n.. image:: {relative / 'bathtub_tt_wire2.png'}\n"))

    Path(arguments.out).write_text("\n".join(text))
    print(f"datasheet: wrote {arguments.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep every margin at doubled wire loads and write the datasheet")
    parser.add_argument("mode", choices=("sweep", "write"))
    parser.add_argument("--config", default="signoff/cosfex.toml")
    parser.add_argument("--ci-run", default=str(ROOT / "build" / "signoff" / "cosfex"))
    parser.add_argument("--ci-commit", default="", help="commit of the CI run (default: its checkout's HEAD)")
    parser.add_argument("--runs", default=str(ROOT / "build" / "datasheet"), help="the sweep's run folders")
    parser.add_argument("--jobs", type=int, default=1, help="sweep: runs at once, one core each")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args(argv)
    try:
        return sweep(arguments) if arguments.mode == "sweep" else write(arguments)
    except KeyError as error:
        print(f"datasheet: error: a file it reads has no entry {error}", file=sys.stderr)
    except (DatasheetError, OSError, ValueError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
