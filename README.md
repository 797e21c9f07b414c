# Cosfex

Cosfex is the data-bit slice of a GDDR-style memory-controller PHY on the ASAP7 predictive
FinFET kit at 0.7 V. One single-ended pin carries NRZ data at 16 Gb/s with pseudo-open-drain
(POD) signalling, and an 8 GHz differential clock (WCK) is forwarded beside it. The receiver
cancels the far-end crosstalk of the two neighbouring lines with a differentiated copy of each
neighbour's pad voltage, and slices the data at half rate with a loop-unrolled one-tap DFE.
Every block of the data and clock paths is a hand-written transistor-level SPICE subcircuit,
simulated in ngspice through the project's own coupled three-line channel model.

```
 bench 8 GHz ──► clock_divider ──┐ 4 and 2 GHz
 d0..d7 at 2 GHz ──► serialiser ─┴► driver ─► pad ═╗ channel: 3 coupled RLGC lines ╔═ pad ─┬─ termination (40 ohm to VDD)
                                 left neighbour ───╫───────────────────────────────╫──┐    R_s 150 ohm
                                right neighbour ───╨───────────────────────────────╨─┐│    │
                                                       fext_canceller ◄──────────────┴┴──► rx_in ─► slicer x5 ─► dfe_select ─► deserialiser ─► q0..q7, e0..e3
 WCK/WCKB ═ clock pair ═► clock_receiver ─► delay_line ─► clock_buffer ─► slicers, dfe_select, deserialiser      ▲
                                                               └► clock_divider ─► 4 and 2 GHz            ref_dac x3 (thr_hi, thr_lo, thr_err)
```

## Results

RESULTS_TABLE

## Setting up

You need ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Python 3.11
with numpy, matplotlib and pytest (`pip install -r requirements.txt`), and `signoff`, the
project's sign-off command. Two commands cover normal use:

```
make lane    # the typical lane on transistors, and its eye plot in doc/plots/eye_tt.png
make test    # every test, then signoff run on signoff/cosfex.toml, then signoff/pending
```

`signoff` judges every row of the specification that is locked in `signoff/cosfex.limits.toml`.
Its last line is the verdict. Only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending` with its reason, and `SIGNOFF FAIL`
fails CI. `.ci/run` installs the Python packages in a virtual environment and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | the twelve leaf blocks, one subcircuit a file, and the parents `transmitter.sp`, `receiver.sp` and `lane.sp` |
| `channel/` | the coupled three-line channel, its pads and the WCK pair |
| `cosfex/` | the lane bench and its measurements (raw reader, PRBS, bit comparison, eye, energy) |
| `codes/` | the lane's codes for each corner, written by `tools/find_codes.py` |
| `tools/` | code sweeps (driver, trim, delay) and the channel plot |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | design review, design notes and plots |

## The lane bench

`python3 -m cosfex.lane`, run by `signoff` as bench `lane` at each corner, writes the whole lane
deck from the corner's header and the twelve cells, and runs ngspice once from its operating
point. The bench feeds the serialiser PRBS7 words at 2 GHz and the 8 GHz clocks through source
resistors with 10 to 15 ps edges, drives WCK through the clock pair, and toggles both neighbours
on their own PRBS7 seeds through 40 ohm, launched with the victim's first bit at the pad. Each
slicer carries a seeded mismatch draw (delvtrand, sigma 30 mV/sqrt(nfin) a device). The bench
compares the deserialiser's words with the bits sent after a latency search at any bit offset,
and measures the DFE-conditioned eye on rx_in at the slicer clock crossings and the energy drawn
from the three IP supplies (transmitter, receiver, clock path, with both terminations).

The codes (driver impedance, slicer trim, thresholds, delay and canceller gains) come from
`codes/lane_CORNER.toml`, found by `make codes CORNER=tt`. Training on the link model will
replace these files.

## Status

What is not met or not built yet is listed, each with its reason, in `signoff/pending`.
`doc/design_review.rst` keeps the review of the plan, and `doc/design_notes.rst` every design
failure met so far with its cause and fix.
