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

Every lane figure below comes from one `signoff run signoff/cosfex.toml` of `.ci/run` in a
clean clone on 2026-12-19, from the schematic: every block as ASAP7 transistors in ngspice, no
layout, 41 PRBS7 words sent with both neighbours toggling. The channel figures come from the
channel model's own ac test (`tests/test_channel.py`).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bit errors in bits compared | 0 in 264 | 0 in 264 | 0 in 264 | 0 in at least 254 |
| DFE-conditioned eye height at rx_in | 28.6 mV | 34.7 mV | 50.7 mV | at least 40 mV at ss (not met) |
| DFE-conditioned eye width at rx_in | 0.427 UI | 0.432 UI | 0.488 UI | at least 0.35 UI at ss |
| energy per bit, all three IP supplies | 0.717 pJ | 0.602 pJ | 0.843 pJ | at most 2.0 pJ at tt |
| of which clock path with WCK termination | 0.413 pJ | 0.345 pJ | 0.482 pJ | |
| of which receiver with data termination | 0.281 pJ | 0.227 pJ | 0.345 pJ | |
| of which transmitter | 0.023 pJ | 0.030 pJ | 0.017 pJ | |
| CPU time of the lane deck | 1526 s | 1501 s | 1579 s | |

| Channel (model, tt) | Value | Target |
|---|---|---|
| victim S21 at 8 GHz, 40 ohm ports, no pads | -8.00 dB | -8 +-0.5 dB |
| FEXT from each neighbour at 8 GHz | -20.19 dB | -20 +-1 dB |

A single lane run proves no low error rate, and ngspice's devices are noiseless in transient:
the bit counts above are all that was compared. The eye is measured at the slicer clock
crossings, and the typical eye is plotted in `doc/plots/eye_tt.png`. The channel's loss and
coupling are plotted in `doc/plots/channel.png`.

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
deck from the corner's header and the twelve cells, and runs ngspice once, starting from a
supply ramp with each threshold at its code's level. The bench feeds the serialiser PRBS7 words at 2 GHz and the 8 GHz clocks through source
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
