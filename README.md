# Cosfex

Cosfex is the data-bit slice of a GDDR-style memory-controller PHY on the ASAP7 predictive
FinFET kit at 0.7 V. One single-ended pin carries NRZ data at 16 Gb/s with pseudo-open-drain
(POD) signalling, and an 8 GHz differential clock (WCK) is forwarded beside it. The receiver
cancels the far-end crosstalk of the two neighbouring lines with binary capacitor banks from each
neighbour's pad into its input node, behind a 330 ohm series resistor, and slices the data at half
rate with a loop-unrolled one-tap DFE. The lane logic, in SystemVerilog, trims the slicers, centres
the sampling point with a margin scan, and trains the DFE tap and both canceller gains by
sign-sign LMS. Every block of the data and clock paths is a hand-written transistor-level SPICE
subcircuit, simulated in ngspice through the project's own coupled three-line channel model.

```
 bench 8 GHz ──► clock_divider ──┐ 4 and 2 GHz
 d0..d7 at 2 GHz ──► serialiser ─┴► driver ─► pad ═╗ channel: 3 coupled RLGC lines ╔═ pad ─┬─ termination (coded, 40 ohm to VDD)
                                 left neighbour ───╫───────────────────────────────╫──┐    R_s 330 ohm
                                right neighbour ───╨───────────────────────────────╨─┐│    │
                                                       fext_canceller ◄──────────────┴┴──► rx_in ─► slicer x5 (+1 dummy) ─► dfe_select ─► deserialiser ─► q0..q7, e0..e3
 WCK/WCKB ═ clock pair ═► clock_receiver ─► delay_line ─► clock_buffer ─► slicers, dfe_select, deserialiser      ▲
                                                               └► clock_divider ─► 4 and 2 GHz            ref_dac x3 (thr_hi, thr_lo, thr_err)
```

## Results

Every figure below comes from the schematic: every block as ASAP7 transistors in ngspice, no
layout, unless the table says it comes from the link model. Unless a row names another run, the
figures come from one `.ci/run` of commit 38b10da on a clean clone on 2026-12-22, whose sign-off
ran bench lane at each corner: each lane run measures the blocks, trains the logic in Icarus on the
link model built from those runs, and then simulates the whole lane at the trained codes with 40
PRBS7 words, both neighbours toggling and the bus's two other canceller banks on the victim pad.
These are the figures at wire_scale 1. The repeat with the wire loads doubled (`make datasheet`)
has not run on this design yet.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bit errors in bits compared | 0 in 256 | 0 in 256 | 0 in 256 | 0 in at least 254 |
| DFE-conditioned eye height at rx_in | 135.5 mV | 122.6 mV | 148.7 mV | at least 40 mV at ss |
| eye margin about the simulated thresholds | 51.1 mV | 55.0 mV | 62.9 mV | |
| DFE-conditioned eye width at rx_in | 0.749 UI | 0.716 UI | 0.767 UI | at least 0.35 UI at ss |
| middle of the even and odd openings against the thresholds | 18.1, 15.2 mV | 6.2, 5.5 mV | 11.1, 11.3 mV | plan: the two within 2 mV |
| model eye against transistor eye (eye_height_error_pct) | 2.0% | 4.8% | 0.5% | at most 20% |
| trained instant to the eye's centre (phase_error_ps) | 1.6 ps | 1.2 ps | 1.9 ps | at most 4 ps (stretch) |
| energy per bit, the IP's three supplies and the WCK driver | 0.427 pJ | 0.371 pJ | 0.461 pJ | at most 2.0 pJ at tt |
| of which receiver with data termination | 0.225 pJ | 0.192 pJ | 0.246 pJ | |
| of which clock path | 0.039 pJ | 0.029 pJ | 0.035 pJ | |
| of which WCK driver (bench source, its delivered power) | 0.142 pJ | 0.128 pJ | 0.157 pJ | |
| of which transmitter | 0.021 pJ | 0.022 pJ | 0.023 pJ | |
| power dissipated in the WCK termination (part of the WCK driver's) | 0.012 pJ | 0.011 pJ | 0.014 pJ | |
| trained codes: delay, thr_hi/thr_lo, canceller left/right, range bit | 45, 39/25, +4/+3, 1 | 27, 42/26, +2/+3, 0 | 11, 40/26, +2/+3, 1 | |
| calibrated codes: driver pull-down/pull-up, termination | 16/16, 15 | 23/26, 26 | 10/10, 7 | |
| CPU of the whole bench (of which the lane deck) | 1201 s (803 s) | 1219 s (777 s) | 1233 s (815 s) | plan: 900 s |

The energy now counts the power that the bench WCK source delivers, its supply charge times VDD,
as the push-pull clock driver of the loopback's transmit side would draw it. The earlier figures
counted only the power dissipated in the WCK termination's legs, which is part of it.

| Link model and logic | tt | ss | ff | Limit |
|---|---|---|---|---|
| training time from reset (model, train_us) | 9.40 us | 9.42 us | 11.08 us | at most 20 us |
| wake from idle, worst of the wake cases (model, wake_words) | 59 words | 60 words | 59 words | at most 64 words |
| voltage margin at 1e-12 (model estimate, vmargin_1e12_mv) | 47.9 mV | 47.3 mV | 58.1 mV | at least 20 mV (stretch) |
| CPU of bench model (block runs and training) | 406 s | 418 s | 389 s | plan: 250 s |
| logic bench on the tt, ss and ff model parameters: failures, unknown outputs, overrange flag | 0, 0, 1 | | | 0, 0, 1 |
| fext_loss_ratio at neighbour skews of 0, 1/4, 1/2 and 3/4 UI (bench xtalk) | 1.418, 0.503, 0.343, 0.375 | | | at most 0.5 at tt |
| canceller-off and trained losses at the same skews (bench xtalk) | 11.0/15.5, 24.1/12.1, 57.5/19.7, 47.1/17.6 mV | | | |

Bench xtalk superposes the two-block bench's edge responses over 2^15 bits of PRBS31 on each line,
each skew at the canceller codes that the logic trains on the model at that skew (+4/+3, +4/+3,
+6/+6 and +6/+6). Its check against two full transistor runs held every height and loss within
0.55 mV of the superposition. The ratio at aligned neighbours misses the limit, and the row stands
in `signoff/pending`.

| Blocks | tt | ss | ff | Limit |
|---|---|---|---|---|
| slicer residual offset after trim, worst of 30 draws of threshold mismatch, sigma 30 mV/√nfin on each slicer device | 3.43 mV | 3.28 mV | 3.13 mV | at most 8 mV |
| slicer decision time 10 mV beyond the residual | 29.3 ps | 41.7 ps | 21.3 ps | at most 60 ps at ss |
| slicer trim LSB and range | 2.01, 59.4 mV | 2.04, 60.0 mV | 2.02, 59.8 mV | |
| delay step largest and smallest, range over 64 codes | 1.89, 0.85, 97.4 ps | 2.80, 1.17, 138.7 ps | 1.32, 0.52, 68.9 ps | step at most 4 ps at ss, range at least 62.5 ps at ff |
| cko/ckob skew and even/odd spacing, worst over the delay codes (bench delay_line) | 0.26 ps, 62.50 to 62.52 ps | 0.29 ps, 62.29 to 63.13 ps | 0.24 ps, 62.50 to 62.53 ps | plan: at most 2 ps, 62.5 +-2.5 ps |
| driver pull-down and pull-up at VDD/2, calibrated codes | 39.5, 39.9 ohm | 40.4, 39.6 ohm | 40.1, 39.5 ohm | 36 to 44 ohm |
| driver pull-down and pull-up at 0.8 VDD, same codes | 42.6, 38.5 ohm | 44.8, 37.5 ohm | 42.3, 38.5 ohm | |
| termination at its calibrated code, and its pad capacitance | 40.00 ohm, 6.2 fF | 40.10 ohm, 6.3 fF | 39.53 ohm, 6.9 fF | plan: 40 ohm +-10% |
| CPU of bench delay_line, slicer_trim and driver | 279, 228, 6 s | 284, 223, 6 s | 307, 241, 7 s | plan: 250, 200, 30 s |
| clock path restarted from idle: idle current in the last ns, restart to the final phase (bench clock_start) | 0.52 uA, 2.63 ns | 3.05 uA, 3.55 ns | 0.40 uA, 1.98 ns | plan: restart within 16 ns |
| WCK at the receiver pins: differential swing, duty cycle, power in the termination (bench clock_start) | 173 mV, 50.15%, 0.197 mW | 174 mV, 49.98%, 0.171 mW | 168 mV, 50.06%, 0.221 mW | plan: at least 150 mV, 50 +-2% |
| divider reset released from -30 to +20 ps of the edge: longest q4 = q4b span against steady (bench divider_reset) | 9.4 against 9.4 ps | 12.3 against 12.3 ps | 8.1 against 8.1 ps | |
| dfe_select hold margin with cko/ckob skewed by +-5 ps (bench dfe_select_hold) | 32.1 ps | 46.7 ps | 23.5 ps | |
| canceller range bit, tau_n, full scale and largest step over tau_n | 1, 4.35 ps, 2.16, 0.180 | 0, 4.31 ps, 2.19, 0.178 | 1, 4.33 ps, 1.79, 0.145 | plan: full scale at least 1.6, step at most 0.2 |
| canceller lag, opposite-sign full scale and lag | 2.66 ps, 0.96, 19.6 ps | 2.74 ps, 0.79, 22.6 ps | 2.12 ps, 1.00, 17.2 ps | plan: lag at most 3 ps at ss |
| canceller on rx_in (bank off), on a neighbour pad at full code at 8 and 1 GHz, power | 3.60, 32.8, 51.5 fF, 0.56 mW | 3.41, 28.9, 44.1 fF, 0.41 mW | 3.71, 33.1, 50.6 fF, 0.86 mW | plan: 4 fF, 40 fF at 8 GHz, 1 mW |
| reference DAC INL and largest step | 0.002, 1.003 LSB | 0.053, 1.003 LSB | 0.022, 1.011 LSB | |

| Channel (model, tt) | Value | Target |
|---|---|---|
| victim S21 at 8 GHz, 40 ohm ports, no pads | -8.00 dB | -8 +-0.5 dB |
| FEXT from each neighbour at 8 GHz | -20.19 dB | -20 +-1 dB |

The logic bench took 241 CPU s in that run, and bench xtalk 842 CPU s. The budgets of the plan
that these figures miss stand in `signoff/pending`. The clock_start rows come from that bench at
tt, ss and ff on commit
cc65488 (`signoff sim`), which starts the clock path from its parked state. The
divider_reset and dfe_select_hold rows come from those benches at tt, ss and ff on commit bb7ef5f,
and the reference DAC rows from bench ref_dac at commit 8626db2 (`signoff sim`, outside the
`.ci/run`, which runs no bench without a row). The canceller rows come from bench canceller at
commit 99431f6, at the range setting that the logic takes from each corner's termination code. At
the passive crossings (ss with res_scale 0.85 and cap_scale 0.90, ff with 1.15 and 1.10) the same
bench read full scale 1.70 and 2.26 times tau_n and largest step 0.142 and 0.180 times tau_n, with
the range bit set at the first and clear at the second. The logic bench's cases at 1.2 times the
whole-waveform full scale and at 1.2 times the top of the sampling reach are listed misses.

A single lane run proves no low error rate, and ngspice's devices are noiseless in transient: the
bit counts above are all that was compared. The eye is the DFE-conditioned eye on rx_in at the
effective sampling instants (slicer clock crossing plus the aperture offset that the block runs
measure), over 258 UI. vmargin_1e12_mv is an estimate from the model with 1 mV rms of Gaussian
slicer noise and 0.5 ps rms of Gaussian clock jitter, extrapolated to a bit error rate of 1e-12.
The plots in `doc/plots/` are the eye at ss (`eye_ss.png`, bench lane at ss in the `.ci/run` of
38b10da), the model's margin scan at tt (`margin_scan_tt.png`, bench model at tt in the same
run), the model's bathtub at tt (`bathtub_tt.png`, same run, with the noise and jitter above), the
training trace at tt (`training_trace.png`, logic trained on the tt block-run parameters of commit
c19d24c), the canceller's gain per code (`canceller_gain.png`, bench canceller at the five corners
and crossings at commit 99431f6), the crosstalk eyes (`xtalk_eyes.png`, bench xtalk at tt in the
`.ci/run` of 38b10da) and the channel (`channel.png`, channel model).

## Setting up

You need ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Icarus
Verilog 13 and Yosys for the logic, Python 3.11 with numpy, matplotlib, pytest and cocotb
(`pip install -r requirements.txt`), and `signoff`, the project's sign-off command. These commands
cover normal use:

```
make test                 # every test, then signoff run on signoff/cosfex.toml beside the logic's module tests, then signoff/pending
make lane CORNER=ss       # the lane at one corner on transistors, and its eye plot in doc/plots/eye_CORNER.png
make margin-scan          # the model's margin scan at tt in doc/plots/margin_scan_tt.png
make model-cases          # each corner's model parameters from bench model, exported to tests/cases
make plots                # the channel plot and the training trace
make datasheet            # every bench at tt, ss and ff with the wire loads doubled, then doc/datasheet.rst
```

`make datasheet` is the layout step of this project. ASAP7 has no drawn analog blocks, so every
margin is repeated with all wire loads doubled (`--at wire_scale=2`), one bench a core, and
`doc/datasheet.rst` is written from those runs and from the last `signoff run` (by default
`build/signoff/cosfex`, or `CI_RUN=...`). The sweep takes about 8 CPU hours, so it stays out of CI.

`signoff` judges every row of the specification that is locked in `signoff/cosfex.limits.toml`.
Its last line is the verdict. Only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending` with its reason, and `SIGNOFF FAIL`
fails CI. `.ci/run` installs the Python packages in a virtual environment and runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | the twelve leaf blocks, one block a file with its decoder and core where it holds codes, and the parents `transmitter.sp`, `receiver.sp` and `lane.sp` |
| `channel/` | the coupled three-line channel, its pads and the WCK pair |
| `benches/` | the plain ngspice decks of the block benches (driver and termination, delay line, reference DAC, clock start, divider reset, dfe_select hold) and their post scripts |
| `cosfex/` | the link model (`model.py`), the block runs that feed it (`blocks.py`), the bench script (`bench.py`: model, lane, xtalk), the lane and crosstalk decks, the slicer and canceller benches, the training harness (`train.py`) and the measurements |
| `logic/` | the lane logic in SystemVerilog, one module a file, its register map and its module tests |
| `tools/` | plots, the datasheet sweep and writer, and the netlist generators that a designer runs by hand |
| `tests/` | pytest cases, their inputs in `tests/cases/` (the model parameters of each corner, written by `make model-cases`), and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |

## Wiring the lane to the logic

The subcircuit `lane` in `analog/lane.sp` takes the ports of `cosfex_logic` by name, with bit k of
a bus on the port NAMEk (`thr_hi0` to `thr_hi5` for `thr_hi[5:0]`). Each code passes through the
decoder of its own cell inside `transmitter` and `receiver`, so you wire the logic's outputs to the
lane as they are.

| Lane ports | Logic port | Decoder in the lane |
|---|---|---|
| tx_d0..7, tx_clk2 | tx_d, tx_clk2 (from the TX divider) | none |
| rx_q0..7, rx_e0..3, rx_clk2 | rx_q, rx_e, rx_clk2 (from the RX divider) | none |
| driver_pd_code0..4, driver_pu_code0..4 | driver_pd_code, driver_pu_code | driver_codes |
| termination_code0..4 | termination_code | termination_codes |
| thr_hi0..5, thr_lo0..5, thr_err0..5 | thr_hi, thr_lo, thr_err | ref_dac_codes, one a DAC |
| cancel_left0..4, cancel_right0..4, cancel_range | cancel_left, cancel_right (sign on bit 4), cancel_range | fext_canceller_codes |
| trim_ehi0..5 to trim_err0..5, cal | trim_* (tsign on bit 5), cal | slicer_codes, one a slicer (the dummy slicer shares the error slicer's) |
| delay_code0..5, force_hi, force_lo, rx_clock_enable, rx_divider_reset | the same | none |

The other ports of `lane` come from outside the logic: the bench 8 GHz clocks `ck8` and `ck8b`,
the TX divider's reset `txreset`, the controller's driver enable `driver_enable`, the line ends,
the WCK pair and the supplies. `lane_core` is the same lane without the static decoders, with each
decoded level as a port. The lane deck runs it, because a transistor that only holds a code costs
as much CPU as one that switches, and it sets each level to what the cell's own decoder gives for
the trained code.

## The lane bench

`python3 -m cosfex.bench lane`, run by `signoff` as bench `lane` at each corner, first runs the
block runs of `cosfex/blocks.py` through the corner's header and cells: driver and termination
calibration, victim edges, FEXT of each neighbour with the canceller's load on rx_in per code,
canceller response per code, sampling delay per delay code with the clock's restart from idle,
slicer offsets per trim code at the lane's mismatch seed with the aperture offset, and the DAC
levels. The link model is built from them, and the logic trains on it in Icarus under cocotb
(trim, centring by the margin scan, LMS of h1, data level and both canceller gains, check, idle
and wake). The whole lane deck then runs once at the trained codes,
with the driver and termination codes of the calibration and the canceller's range bit that the
logic sets from the termination code. The deck feeds the serialiser PRBS7 words and the 8 GHz
clocks, drives WCK push-pull through the clock pair with the clock receiver enabled, sends PRBS9 on
the left neighbour and reciprocal PRBS7 on the right, launched with the victim's first bit at the
pad, and hangs the bus's two other canceller banks on the victim pad, each into a dummy rx_in
behind R_s. The bench compares the deserialiser's words with the bits sent within one word of the
designed latency, fails if a neighbour's stream fits as well, checks every word output against the
rails at its capture edge, and measures the eye, each phase's offset of the opening's middle
against the thresholds, and the energy from the three IP supplies with the data termination plus
the power that the bench WCK source delivers. It prints the model's eye at the same codes beside
it (eye_height_error_pct) and the distance from the trained instant to the transistor eye's centre
(phase_error_ps). Bench model stops after training, and bench xtalk runs the receiver's input
network and the channel with bench-driven lines instead of the lane.

## Status

What is not met or not built yet is listed, each with its reason, in `signoff/pending`.
`doc/design_review.rst` keeps the review of the plan, and `doc/design_notes.rst` every design
failure met so far with its cause and fix.
