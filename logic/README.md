# Cosfex lane logic

The lane logic trains and runs one Cosfex data bit. It sends PRBS words to the serialiser, takes the
deserialised words from the receiver across an asynchronous FIFO, aligns them to the transmitted
words, and sets every analog code of the lane: slicer trims, thresholds, sampling delay, canceller
gains, and the driver and termination codes. A sequencer trims the slicers, centres the sampling
point with the margin scan, adapts the DFE tap, the data level and both canceller gains with one
sign-sign LMS engine, and checks the result. Idle keeps every code and the word alignment, and
wake restores the link in a few tens of words.

Everything runs on `clk`, the 1 GHz TX word clock, with 16-bit words (bit 0 is the first bit
sent). The write side of the RX gearbox runs on `rx_clk2`, and the TX gearbox hands bytes to the
serialiser on `tx_clk2`. Every module is synthesisable SystemVerilog, one module a file, and every
flip-flop has an asynchronous reset.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 1 GHz logic clock, the TX word clock |
| rst_n | in | 1 | reset, asserted low, asynchronous assertion, released on `clk` inside |
| addr, wdata, write, read, rdata | in/out | 8, 16, 1, 1, 16 | register bus on `clk` |
| tx_clk2 | in | 1 | TX 2 GHz from the divider that makes `clk`, rising edges aligned with those of `clk` |
| tx_d | out | 8 | d0..d7 to the serialiser, d0 sent first, changes on the rising edge of `tx_clk2` |
| rx_clk2 | in | 1 | RX 2 GHz word clock, asynchronous to `clk`, stops in idle |
| rx_q | in | 8 | q0..q7 on `rx_clk2`, q0 the earliest bit |
| rx_e | in | 4 | e0..e3 on `rx_clk2`, error slicer decisions on q0, q2, q4 and q6 |
| left_data, right_data | in | 16 | neighbours' transmit words on `clk`, bit 0 first |
| rx_data, rx_valid | out | 16, 1 | aligned received words on `clk` |
| driver_pd_code, driver_pu_code, termination_code | out | 5 each | from register DRIVER |
| thr_hi, thr_lo, thr_err, delay_code | out | 6 each | DAC and delay-line codes |
| cancel_left, cancel_right | out | 5 each | {sign, magnitude[3:0]}, sign 1 selects the inverting stage |
| cancel_range | out | 1 | canceller range bit, 1 while the termination code in DRIVER is below RANGE_BELOW |
| trim_ehi, trim_elo, trim_ohi, trim_olo, trim_err | out | 6 each | {tsign, magnitude[4:0]}, tsign 1 for a positive code |
| cal, force_hi, force_lo | out | 1 each | slicer cal mode and the dfe_select force inputs |
| rx_clock_enable | out | 1 | clock receiver running, 0 in idle |
| rx_divider_reset | out | 1 | RX divider held in reset while 1 |
| trained, idle, overrange, check_failed, timeout | out | 1 each | status, as in register STATUS |

Every output comes straight from a flip-flop, so it is known from the first cycle of reset.

The code-to-word pipeline that the probe measures (LATENCY[4:0]) must be below 31 words, and the
reference lag below 32 words, or training times out in the reset or lock phase.

The word that the transmit generator presents after the rising edge k of `clk` leaves as its low
byte on `tx_d` from the `tx_clk2` edge in the middle of cycle k, and as its high byte from the edge
that coincides with edge k+1. The neighbour words sampled on edge k must be the words launched
together with that same victim word. The receiver may present `rx_q` with any byte pairing and at
any phase of `rx_clk2` against `clk`, because the alignment is found after the FIFO.

## Register map

Registers are 16 bits wide. A write takes effect on the clock edge at which `write` is high.
`rdata` is registered: it shows the register addressed on the edge at which `read` is high, from
that edge until the next read. Bits not listed read as 0. While a sequence runs (STATUS.busy),
writes to the registers marked "code" are ignored, because the sequencer owns them.

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | ID | RO | 0xC0F5 | identification |
| 0x01 | COMMAND | WO | 0 | one-cycle commands: bit 0 TRAIN, 1 IDLE, 2 WAKE, 3 ADAPT, 4 BIST_SCAN, 5 BIST_POINT, 6 ABORT, 7 CLEAR |
| 0x02 | STATUS | RO | | bit 0 trained, 1 idle, 2 overrange, 3 check_failed, 4 timeout, 5 busy, 6 rx_valid, 7 fifo_error, 8 centre from a join, 9 wake_failed, 10 train_needed, [15:12] phase |
| 0x03 | CONTROL | RW | 0x0002 | [1:0] pattern (0 PRBS7, 1 PRBS15, 2 or 3 PRBS31), bit 4 cal, bit 5 force_hi, bit 6 force_lo (used while no sequence runs) |
| 0x04 | DRIVER | RW | 0x3E10 | [4:0] driver pull-down code, [9:5] driver pull-up code, [14:10] termination code (0 disables it). The reset holds the codes calibrated at tt (16, 16 and 15). The lane does not calibrate its own impedance. Write DRIVER before TRAIN with the codes that an impedance calibration outside the lane finds; the README gives the codes that meet 40 ohm at each corner. DRIVER also sets `cancel_range`. |
| 0x05 | VREF | RW code | 32 | [5:0] reference, the centre of the data thresholds |
| 0x06 | H1 | RW code | 8 | [5:0] DFE tap in DAC codes, two's complement |
| 0x07 | DLEV | RW code | 20 | [5:0] data level above VREF that the error slicer tracks |
| 0x08 | DELAY | RW code | 32 | [5:0] sampling delay code |
| 0x09 | CANCEL_LEFT | RW code | 0 | [4:0] {sign, magnitude} |
| 0x0A | CANCEL_RIGHT | RW code | 0 | [4:0] {sign, magnitude} |
| 0x0B..0x0F | TRIM_EHI, TRIM_ELO, TRIM_OHI, TRIM_OLO, TRIM_ERR | RW code | 0 | [5:0] {tsign, magnitude} |
| 0x10 | H1_PRESET | RW | 8 | [5:0] loaded into H1 by TRAIN |
| 0x11 | ALIGN | RW code | 0x0200 | [5:0] aligner position 0..47, [12:8] reference lag in words |
| 0x12 | LATENCY | RW code | 0x080C | [4:0] code-to-word pipeline in words, [12:8] neighbour delay in words |
| 0x13 | LAG | RO | 0 | [3:0] left lag, [7:4] right lag, in bits, two's complement |
| 0x14 | SCAN | RW | 0x0063 | [3:0] words counted a point in coarse centring, [7:4] in re-centring, [11:8] errors allowed at a passing point |
| 0x15 | BIST_POINT | RW | 0x2020 | [5:0] reference, [13:8] delay for BIST_POINT |
| 0x16 | BIST_DWELL | RW | 8 | [7:0] words counted at each BIST point |
| 0x17 | BIST_ERRORS | RO | 0 | checker errors at the last BIST_POINT, saturating |
| 0x18 | BIST_PASS | RO | 0 | passing points of the last BIST_SCAN |
| 0x19 | BIST_EYE | RO | 0 | [6:0] passing delay codes at VREF, [14:8] passing references at DELAY |
| 0x1A | ERRORS | RO | 0 | bit errors against the reference pattern while rx_valid, since reset or CLEAR, saturating |
| 0x1B | SCAN_RESULT | RO | 0 | [6:0] codes per UI (0 when not measured), bit 8 split eye, bit 9 centre from a narrower level, bit 10 centre from a join |
| 0x1C | TRAIN_WORDS | RO | 0 | words the last training or wake took, saturating |

The thresholds are thr_hi = VREF + H1, thr_lo = VREF - H1 and thr_err = VREF + DLEV + H1, each
clamped to 0..63. In the LMS blocks thr_err moves to VREF + DLEV - H1 for patterns 01 and to VREF -
L0 + H1 and VREF - L0 - H1 for patterns 10 and 00, where L0 is the zeros' level that the LMS
keeps internally. During a scan the scanned reference takes the place of VREF.

The status bits that the sequence and the codes set are these:

| Bit | Name | Set | Cleared |
|---|---|---|---|
| 0 | trained | a training or ADAPT whose check sees no error | TRAIN, a failed check, a write to a trained code |
| 2 | overrange | a gain at +15 or -15 for the last 32 updates of the LMS phase | TRAIN, ADAPT, CLEAR |
| 3 | check_failed | a bit error in the check | TRAIN, ADAPT, CLEAR |
| 4 | timeout | a phase or a wake that ran out of words | TRAIN, WAKE, ADAPT, CLEAR |
| 6 | rx_valid | a training that ends trained, or a wake whose window is error-free | TRAIN, ADAPT, IDLE, a write to a trained code |
| 9 | wake_failed | a wake with an error in its 16-word window, or with no frame within 64 words | TRAIN, WAKE |
| 10 | train_needed | a write to a trained code while trained, or a WAKE without trained codes | a sequence that ends trained |

The trained codes are DRIVER, VREF, H1, DLEV, DELAY, CANCEL_LEFT, CANCEL_RIGHT, the five TRIM
registers, ALIGN and LATENCY. A write to any of them while `trained` is set clears `trained` and
`rx_valid`, because no wake window can tell a code at the eye's edge from a good one (a bit error
rate of 1e-3 passes 256 bits 77% of the time). You must then train again. DRIVER counts because
the eye and `cancel_range` follow it.

`cancel_range` is 1 while DRIVER[14:10] is below RANGE_BELOW, a localparam of cosfex_logic that is
17, and it is 1 in reset, where DRIVER holds termination code 15. The calibrated termination code
follows the leg switches as well as the resistors: the driver bench reads 15 at tt, 26 at ss and 7
at ff, and 15 at the ss crossing and 18 at the ff crossing. The bit is therefore set at tt, ff and
the ss crossing and clear at ss and the ff crossing, because no threshold can set it at the ss
crossing and clear it at tt.

The aligner position p takes the word on `rx_data` from bit p mod 16 of the window over the last
two raw words, delayed by two words for p 0..15, one word for 16..31 and none for 32..47, so each
step of p takes the stream one bit later. The probe measures the pipeline at position 0, and the
lock in training takes off the words that the frame's position saves. Later frames (the check's
and every wake's) keep the latency of `rx_data`, so they keep the pipeline too. The reference lag
is the number of words by which the reference copy of the pattern runs behind the transmitted
one, and `rx_data` then repeats the transmitted words one word less than that later.
A lag k in LAG means that the victim's error at bit n is correlated with the neighbour's
transition between bits n+k-1 and n+k.

## Training

Write TRAIN to COMMAND. The sequencer clears the status, restarts the pattern generators and then
runs the phases below. Each phase is a counter that expires at its limit; a phase that waits for
an engine sets `timeout` and ends the training when its count expires. The LMS phase always runs
its full count.

| Phase | Work | Limit (words) |
|---|---|---|
| reset | restarts the RX clock path and FIFO, then measures the code-to-word pipeline: every slicer in cal mode at trim +31 decides 0, the trims switch to -31 and the words until the first ones leave the aligner at position 0 give LATENCY[4:0] | 100 |
| trim | each slicer in turn, in cal mode with dfe_select forced, by the shared trim search, each output the majority of 32 samples | 1200 |
| coarse centring | margin scan centre from VREF towards delay code 32; DLEV starts two codes above the eye top | 2000 |
| lock | from aligner position 0, adds a word to the reference lag every 7 words until the aligned words match the reference copy of the pattern at one offset in two successive words | 250 |
| lag search | LMS on H1 and DLEV; once both have settled, 20 block pairs sum every neighbour lag of -4..4 on the same words, with both gains raised by 15 codes on alternate pairs, and the lag with the largest sum is kept, lag 0 on equal sums | 3500 |
| LMS | H1, DLEV and both gains in 32-word blocks; the codes kept are the averages of the last 64 gain updates and 8 level updates; overrange is judged at the end | 4000 |
| re-centring | margin scan centre from the trained codes towards the current delay | 3100 |
| refine | LMS on H1, DLEV and the zeros' level at the re-centred codes with the gains held; the codes kept are the averages of the last 8 level updates | 1024 |
| check | relocks the frame, then counts bit errors against the reference for 256 words | 500 |

The limits add up to 15,674 words (15.67 us). The lock searches offsets of -32..31 bits, and the
lag rises a word at a try, so the first match from position 0 lies at an offset of 16..31 and the
frame is kept at a position of 16..31, in the middle of the aligner's range, which leaves a word
either way for the restarts after it.

A training on the link model with the typical block-run parameters (bench logic at 919cbf7,
train_tt) took these words a phase: reset 44, trim 660, coarse centring 684, lock 119, lag search
1,627, LMS 4,000, re-centring 1,002, refine 1,024 and check 287, 9,447 in all (9.45 us). Against
the behavioural lane of the unit tests a training takes about 9,400 words.

The LMS moves thr_err every 32 words, through two block pairs of ones, each the 11 level (VREF +
DLEV + H1) and then the 01 level (VREF + DLEV - H1), and two of zeros, each the 10 level (VREF - L0 +
H1) and then the 00 level (VREF - L0 - H1). H1 follows the ones and the zeros alike, because the
pseudo-open-drain line rises and falls differently: on the slow corner's model the ones alone give a
post-cursor 1.3 codes short of the one that the data slicers see, and the zeros one 1.4 codes long.
The pattern of each sample is taken from the reference copy of the PRBS, which stays locked whatever
the slicers decide, and not from the received decisions. The LMS therefore recovers from codes at
which every decision is wrong, such as H1 at the clamp, where thr_hi sits at 63 and thr_lo near 0.
The reference word lines up with the aligned word before it, so the error words are delayed by one
word to meet it and the neighbour delay is the reference lag. The error words carry the threshold
set LATENCY[4:0] + 1 words earlier, so the block boundaries are delayed by that pipeline, and the
first 10 and the last word of each delayed block are not used. H1 moves by the difference of the two
block signs once a pair of blocks, and DLEV (or L0, in a pair of zeros) by their sum. H1 and DLEV
are averaged over their last 8 updates (the last 768 words of the LMS phase) and the gains over
their last 64 updates (the last 2,048 words), and the rounded averages are kept. The gains take the
longer window because at a weak coupling the error signs pull them back only slowly and their
fraction wanders for tens of updates.

Each canceller gain is an accumulator in quarter codes, which moves once a block against the sign of
the correlation between the error signs and the neighbour's transitions at its lag and at the
adjacent lag with the larger search sum, counted alike. Where the sampling phase splits the
canceller's response over two bits, as with more victim loss, one lag alone settles the gain far
from the tallest eye. After the lag search of a training it moves a whole code for 32 updates, to
reach a coupling near full scale early in the phase, and a quarter code after that. The code applied
is the accumulator rounded, and the accumulator may run three quarters of a code past full scale,
where the code stays at 15. The code then holds at the clamp while sign-sign steps dither the
fraction, which unit steps on the code itself could not do.

The lag search counts all nine lags in parallel over the same words, on 12-bit saturating
counters, and keeps the lag at which the 15-code probe changes the error correlation most. Each
lag's sum is the correlation with the probe less twice the correlation at the loaded gains: the
probe's effect, less the correlation that the gains must cancel. The probe is what picks the lag
at which the canceller acts: at a late sampling phase the crosstalk correlates about as strongly
one bit after the canceller's lag, where the canceller's own response has the other sign, and a
gain adapted there runs to the clamp. A coupling far beyond the probe hides its effect in
saturated error signs, and the correlation then decides. The sums are compared one lag a cycle
from lag 0 outwards (0, -1, 1, -2, ..), and a lag must beat every one before it, so equal sums,
as with quiet neighbours, keep lag 0. The gains return to their loaded values when the search
ends. It starts only when H1 and DLEV have moved by at most one code over their last three
updates, because the error signs carry no crosstalk while the error threshold is far from the
data level.

A gain that reaches full scale in its 32 whole-code updates retries from its loaded value at the
adjacent lag with the larger sum, and returns to its first lag for good when it saturates there
too. A lag one bit off therefore gets a second try, while a coupling beyond the range still pins
the gain: at the wrong neighbour of the true lag the gain runs to the other rail.

`overrange` is raised when a canceller gain code has sat at +15 or -15 for the last 32 updates
of the LMS phase, whatever the check then says. A coupling of 1.2 times the canceller's full
scale keeps its code at 15 through the last updates, and one of 0.8 times settles near code 12.
Against the link model the scale that counts is the canceller's reach at the sampling instants,
since the error signs see the crosstalk only there. On the typical block-run parameters code 15
reaches 3.9 to 6.0 times the nominal coupling at the phases within an eighth of a UI of the
trained one, further than the 2.46 of the whole-waveform fit, so bench logic flags at 1.2 times
the top of that span and not at 0.8 times its bottom.
A check that sees any bit error sets `check_failed` and leaves `trained` clear.

ADAPT runs the sequence from the lag phase on the frame, trims, centring and neighbour lags kept
from training, with no lock, so it works from any written H1. Its LAG phase only waits for H1 and
DLEV to settle, because with the gains near their best no lag stands out, and its gains move in
quarter codes from their kept values. On the synthetic link model ADAPT from H1 0 took about
5,400 words and from H1 31 about 7,250, and both ended within one code of the model's best H1.
In five runs the gains ended at 6 to 8 (left) and 7 to 8 (right), where the tallest eye is at 7
to 8 and 6 to 7; at nominal coupling that eye changes by about 3 mV over the whole gain range.

## Idle and wake

IDLE stops the clock receiver (`rx_clock_enable` = 0), holds the RX divider and the FIFO in
reset, and clears `rx_valid`. Every code, the aligner position and the reference lag are kept,
and the reference copy of the pattern keeps running with the transmitter.

WAKE returns the aligner to the position kept from the last training or ADAPT, enables the clock
receiver, releases the divider after 4 words and the FIFO after 16, and reads from the FIFO once 3
words are in it. Seven words later the checker compares the aligned words with the reference in
one step over offsets of -32..31 bits, and the aligner moves by the offset seen in two successive
words. A position that would leave 0..47 is folded back by 16 bits with a one-word slip of the
FIFO, so the latency of `rx_data` is the one found in training. Six words later the new frame
reaches the checker's error count, and the first error-free word starts a window of 16 words
(256 bits); `rx_valid` rises only when every word of the window is error-free, because the RX
divider can restart in any of its four phases. The first word may wait up to four more words,
because a slip and a change of the aligner's word delay leave a few mixed windows. An error in
the window sets `wake_failed` and leaves `rx_valid` clear.

The window confirms the frame, not the codes. A code written in idle clears `trained` (see the
register map), and a WAKE without trained codes enables the clock path for TRAIN, sets
`train_needed` and never raises `rx_valid`.

A restart moves the received words by up to 16 bits of byte framing and pairing and by a word
where the FIFO's read start crosses a `clk` edge, about 32 bits in all. Every wake therefore
starts from the kept position, and its result does not depend on the wakes before it; a wake
that started from the position of the previous one would carry that wake's FIFO slip, which the
restart undoes, and could need more than the search covers.

The wake limit is 64 words. A wake that finds no frame within it sets `timeout` and
`wake_failed`, leaves `rx_valid` clear, and keeps the trained codes and `trained`. TRAIN and WAKE
clear `timeout` and `wake_failed`.

| Wake cases (bench logic at 919cbf7, link model) | tt | ss | ff |
|---|---|---|---|
| cases: four RX divider phases at eight restart positions, at tt also the RX word clock swept over a word in 25 ps steps and the 32 cases in another order | 108 | 32 | 32 |
| worst words to error-free valid data at the kept latency | 61 | 60 | 59 |

Against the behavioural lane of the unit tests every one of the eight restart positions took 57
words.

## Margin scan and BIST

The margin scan sets a reference and a delay code, waits for the pipeline, skips 3 guard words
and counts the checker's mismatches over the words set in SCAN. A point passes when its count is
at most SCAN[11:8] and at least one counted word had a transition: the self-synchronising checker
predicts no error on words of zeros, which every point above the eye gives. Centring makes a
delay scan at the start reference. In that first scan a single failing code between two passing
ones is taken as passing, and a run narrower than 3 codes inside the range is ignored, because
noise at the eye edges would otherwise split the eye or add a run and give a false codes per UI.
Two edges fewer than 24 codes apart are not taken as a UI either, because the delay range of one
to two UI gives 32 to 64 codes per UI. A complete passing run gives the delay centre, the later
of its two middle codes when it has an even number of codes, and of its copies one UI apart the
one nearest the target delay is taken.
The delay range is longer than one UI at most corners, so an eye can be split across the two ends
of the range. The scan then reads the eye top at delay codes 0 and 63 and repeats the delay scan
one code above the lower top, where the narrower eye is complete. When no complete run appears
there, the two ends are joined by an estimate of the codes per UI taken from the narrowest split
scan, never by joining code 63 to code 0. A reference scan through the chosen delay, upwards and
then downwards until the first fail, gives the reference centre.

BIST_SCAN scans all 64 references by 64 delay codes at BIST_DWELL words a point and reports the
passing points and the eye width and height through VREF and DELAY. BIST_POINT counts the errors
of one point. The trained codes return when the scan ends.

## Modules and size

| Module | Function | Generic cells |
|---|---|---|
| cosfex_logic | top, output registers, neighbour delay memory (32 words) | 2,591 of its own |
| cosfex_regs | register block | 852 |
| cosfex_train | sequencer, phase counters, probe, lock and wake | 1,551 |
| cosfex_tx_gearbox | 16 bits at 1 GHz to 8 bits at 2 GHz, fixed phase | 29 |
| cosfex_rx_gearbox | byte pairing on `rx_clk2`, 8-entry Gray-pointer FIFO | 532 |
| cosfex_align | 32-bit window, 16 offsets, 0, 1 or 2 words of delay | 486 |
| cosfex_prbs_gen | PRBS7, 15 or 31, 16 bits a word (two instances) | 246 each |
| cosfex_prbs_check | self-synchronising error count and frame offset against the reference over -32..31 bits | 2,824 |
| cosfex_trim | trim search, one slicer at a time | 691 |
| cosfex_margin_scan | pipelined point counts, centring and 2-D scan | 2,930 |
| cosfex_lms | sign-sign LMS, lag search and fallback | 10,337 |
| total | | 23,315, of them 3,429 flip-flops |

The counts are Yosys generic cells from `logic/synth.ys`. There is no multiplier or divider; the
widest arithmetic is a 16-bit saturating count. Flattened, mapped by `abc` to two-input gates and
measured by `ltp -noff`, the longest path is 39 gates, from the margin scan's error sum to its
pass count. The LMS alone gives 29 gates, its lag compare, because it compares its lag sums one
lag a cycle, sums its two lag correlations in the block accumulator and judges a saturated gain a
cycle after its update. Placing a scan centre takes eleven cycles and the frame search encodes
its nearest match in groups of eight for the same reason.

The engines form their sums inside their clocked blocks and hold their input registers while
they do not run, and every population count is `$countones` of a variable (Icarus counts an
expression given to it wrongly). The hardware is the same, but Icarus evaluates the logic only
when it is used: on bench logic at 4dff712 a training on the link model cost 7.7 to 9.6 CPU seconds
of simulation, one with the 32 wake cases about 13, and the typical training with 108 wake cases
and two ADAPT runs 34.5, with well under a second more for the harness's checks.

## Synthesis and tests

Run from the project root:

    yosys -s logic/synth.ys

It reads the sources with `read_slang`, refuses unknown modules, synthesises to generic cells,
fails on any latch and on any problem that `check` finds, and prints the cell counts of every
module. Bench logic runs the same script with its synth step replaced by `proc` and
without the cell counts, so its synthesis case reads, elaborates and checks the design in about 2
CPU seconds, and the full synthesis runs in `test_synth_unit`.

The module tests run under pytest and drive each module in Icarus through cocotb:

    python -m pytest logic/tests tests/test_margin_scan.py

| Test | What it shows |
|---|---|
| test_prbs_gen_unit | PRBS7, 15 and 31 words match a Python reference (which matches the project's PRBS7), restart on load, hold |
| test_prbs_check_unit | three mismatches for each isolated bit error, about half the bits for random words, frame offsets -32..31 found, none 33 bits away or without a search |
| test_align_unit | all 48 positions give the stream from one more bit each, data and error lanes alike |
| test_tx_gearbox_unit | bytes in order and the low byte in the middle of the cycle, with `clk` 40 ps either side of `tx_clk2` |
| test_rx_gearbox_unit | no word lost or mixed at 16 RX phases with the RX clock exact and 300 ppm either way; slips; restart; a 1% offset raises a flag |
| test_trim_unit | ten slicers with known offset tables end within one code of their best code; offsets beyond the range end at the rail |
| test_lms_unit | H1, DLEV and both gains reach the built lane's values within one code from H1 presets of 0 and 31, on even and odd error positions; a post-cursor of 6 codes among ones and 9 among zeros trains H1 to 7 or 8; lags found; with crosstalk one bit past the canceller's lag the search keeps the canceller's lag and the gain stays inside the range; quiet neighbours keep lag 0; with 4 codes of FEXT at the canceller's lag and 6 one bit later the gain must end within a code of 10, where the summed-lag rule balances, and ends at 7, a listed miss; a gain pinned at +15 tries the adjacent lag, returns and is flagged; a coupling of 1.2 times full scale keeps its code at 15 and is flagged while one of 0.8 times settles within a code of 12; a Monte Carlo of 24 seeded trials (lags -3..3, couplings 0.5 to 3 codes, half of them with up to 1.5 times more FEXT one bit late) finds all 48 lags |
| test_train_unit | each waiting phase gives up at exactly its limit with timeout set; the LMS runs 4000 words; overrange judged at its end; a failed check; wake and its time-out; rx_valid 15 words after the window starts, an error in the window reports wake_failed; a code write clears trained and the next WAKE reports train_needed; WAKE and TRAIN clear timeout |
| test_regs_unit | reset values, field widths, one-cycle commands, sequencer ownership of the codes; exactly the trained-code registers mark a write while no sequence runs |
| test_cosfex_logic_unit | every output known after reset; cancel_range in reset and against termination codes 0, 7, 15, 16, 17, 18 and 26; training against a behavioural lane, then wake from eight restart positions at the trained latency; coupling beyond full scale raises overrange |
| test_synth_unit | the design synthesises with no problem; a planted latch and an unknown module each make the script fail |
| tests/test_margin_scan.py | centre within one code for delay ranges of 1 to 2 UI with the eye at 16 places across a UI, eyes 20 and 8 codes tall, a half-code centre on the later code, closed eye, nearest copy, 2-D scan and single point; one listed miss |

A wider survey of the centring (ranges of 1 to 2 UI in steps of 0.05 UI, eye widths of 0.35, 0.5
and 0.65 UI, eyes 8 and 20 codes tall, 32 places across a UI, 4,032 eyes) found the reference
centre exact every time and the delay centre within one code in all but 4 eyes. Those were eyes 8
codes tall, split across the ends of a 1.05 to 1.15 UI range, where no level shows a complete copy
and the codes per UI are bounded only by the range; the worst was 1.9 codes off. One of them is
kept in `tests/test_margin_scan.py` as an expected failure.
