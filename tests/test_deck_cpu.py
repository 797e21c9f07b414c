"""CPU time of the deck benches"""

import re
import resource
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("delay_line", "driver", "ref_dac")
FIRST = "let cpu_seconds = 0"
LAST = 'echo "cpu_seconds = $&cpu_seconds"'
SCHEDULE = "/proc/$$/schedstat"

# An RC ladder stepped at 1 ps keeps ngspice busy for about a CPU second
LADDER = "\n".join([f"r{index} n{index} n{index + 1} 100\nc{index} n{index + 1} 0 10f"
                    for index in range(40)])


def cpu_lines(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    start = text.index(FIRST)
    return text[start:text.index(LAST, start) + len(LAST)]


def run_ladder(folder, lines, stop="60n"):
    deck = folder / "ladder.sp"
    deck.write_text(f"* ladder\nv1 n0 0 sin(0.35 0.35 8g)\n{LADDER}\n.control\ntran 1p {stop} 0 1p\n"
                    f"{lines}\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.returncode, done.stdout + done.stderr, seconds


def test_every_deck_reads_its_time_the_same_way():
    found = {name: cpu_lines(name) for name in DECKS}
    print(f"checking the CPU lines of {', '.join(DECKS)}")
    assert len(set(found.values())) == 1
    assert SCHEDULE in found["driver"]


def test_printed_time_matches_the_run(tmp_path):
    code, log, seconds = run_ladder(tmp_path, cpu_lines("driver"))
    printed = re.findall(r"^cpu_seconds = (\S+)$", log, re.M)
    print(f"ngspice printed {printed} against {seconds:.3f} CPU s measured from outside")
    assert code == 0
    assert len(printed) == 1
    assert seconds > 0.4
    assert float(printed[0]) == pytest.approx(seconds, rel=0.1, abs=0.03)


@pytest.mark.parametrize("content", [None, "garbled 12 3\n", "0 0 0\n", ""])
def test_unreadable_time_stops_the_run(tmp_path, content):
    schedule = tmp_path / "schedstat"
    if content is not None:
        schedule.write_text(content)
    print(f"reading the CPU time from a file holding {content!r}")
    lines = cpu_lines("driver").replace(SCHEDULE, str(schedule))
    code, log, _ = run_ladder(tmp_path, lines, stop="1n")
    assert code != 0
    assert "error: no CPU time could be read" in log
    assert not re.search(r"^cpu_seconds =", log, re.M)
