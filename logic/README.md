# Cosfex lane logic

The lane logic trains and runs one Cosfex data bit. It sends PRBS words to the serialiser, takes the
deserialised words from the receiver across an asynchronous FIFO, aligns them to the transmitted
words, and sets every analog code of the lane: slicer trims, thresholds, sampling delay, canceller
gains and driver code. A sequencer trims the slicers, centres the sampling point with the margin
scan, adapts the DFE tap and both canceller gains with one sign-sign LMS engine, and checks the
result. Idle keeps every code and the word alignment, and wake restores the link in a few tens of
words.

Everything runs on `clk`, the 1 GHz TX word clock, with 16-bit words (bit 0 is the first bit
sent). The write side of the RX gearbox runs on `rx_clk2`, and the second byte of each TX word
leaves on `tx_clk2`. Every module is synthesisable SystemVerilog, one module a file.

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
| driver_code | out | 5 | from register DRIVER |
| thr_hi, thr_lo, thr_err, delay_code | out | 6 each | DAC and delay-line codes |
| cancel_left, cancel_right | out | 5 each | {sign, magnitude[3:0]}, sign 1 selects the inverting stage |
| trim_ehi, trim_elo, trim_ohi, trim_olo, trim_err | out | 6 each | {tsign, magnitude[4:0]}, tsign 1 for a positive code |
| cal, force_hi, force_lo | out | 1 each | slicer cal mode and the dfe_select force inputs |
| rx_clock_enable | out | 1 | clock receiver running, 0 in idle |
| rx_divider_reset | out | 1 | RX divider held in reset while 1 |
| trained, idle, overrange, check_failed, timeout | out | 1 each | status, as in register STATUS |

Every output comes straight from a flip-flop that reset sets to a known value.

The TX word that the generator presents on the rising edge k of `clk` leaves as its low byte on
`tx_d` from the `tx_clk2` edge in the middle of cycle k and as its high byte from the edge that
coincides with edge k+1. The neighbour words sampled on edge k (`left_data`, `right_data`) must be
the words launched together with that same victim word.

## Register map

Registers are 16 bits wide. A write takes effect on the clock edge at which `write` is high.
`rdata` is registered: it shows the register addressed on the edge at which `read` is high, from
that edge until the next read. Bits not listed read as 0. While a sequence runs (STATUS.busy),
writes to the registers marked "code" are ignored, because the sequencer owns them.

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | ID | RO | 0xC0F5 | identification |
| 0x01 | COMMAND | WO | 0 | one-cycle commands: bit 0 TRAIN, 1 IDLE, 2 WAKE, 3 ADAPT, 4 BIST_SCAN, 5 BIST_POINT, 6 ABORT, 7 CLEAR |
| 0x02 | STATUS | RO | | bit 0 trained, 1 idle, 2 overrange, 3 check_failed, 4 timeout, 5 busy, 6 rx_valid, 7 fifo_error, 8 centre_estimated, [15:12] phase |
| 0x03 | CONTROL | RW | 0x0002 | [1:0] pattern (0 PRBS7, 1 PRBS15, 2 or 3 PRBS31), bit 4 cal, bit 5 force_hi, bit 6 force_lo (used while no sequence runs) |
| 0x04 | DRIVER | RW | 16 | [4:0] driver code |
| 0x05 | VREF | RW code | 32 | [5:0] reference, the centre of the data thresholds |
| 0x06 | H1 | RW code | 8 | [5:0] DFE tap in DAC codes, two's complement |
| 0x07 | DLEV | RW code | 20 | [5:0] data level above VREF that the error slicer tracks |
| 0x08 | DELAY | RW code | 32 | [5:0] sampling delay code |
| 0x09 | CANCEL_LEFT | RW code | 0 | [4:0] {sign, magnitude} |
| 0x0A | CANCEL_RIGHT | RW code | 0 | [4:0] {sign, magnitude} |
| 0x0B..0x0F | TRIM_EHI, TRIM_ELO, TRIM_OHI, TRIM_OLO, TRIM_ERR | RW code | 0 | [5:0] {tsign, magnitude} |
| 0x10 | H1_PRESET | RW | 8 | [5:0] loaded into H1 by TRAIN |
| 0x11 | ALIGN | RW code | 0x0207 | [4:0] window position (below), [12:8] reference lag in words |
| 0x12 | LATENCY | RW code | 0x080C | [4:0] code-to-word pipeline in words, [12:8] neighbour delay in words |
| 0x13 | LAG | RO | 0 | [3:0] left lag, [7:4] right lag, bits, two's complement |
| 0x14 | SCAN | RW | 0x0083 | [3:0] words counted a point in coarse centring, [7:4] in re-centring, [11:8] errors allowed at a passing point |
| 0x15 | BIST_POINT | RW | 0x2020 | [5:0] reference, [13:8] delay for BIST_POINT |
| 0x16 | BIST_DWELL | RW | 8 | [7:0] words counted at each BIST point |
| 0x17 | BIST_ERRORS | RO | 0 | checker errors at the last BIST_POINT, saturating |
| 0x18 | BIST_PASS | RO | 0 | passing points of the last BIST_SCAN |
| 0x19 | BIST_EYE | RO | 0 | [6:0] passing delay codes at VREF, [14:8] passing references at DELAY |
| 0x1A | ERRORS | RO | 0 | checker errors since reset or CLEAR, saturating |
| 0x1B | SCAN_RESULT | RO | 0 | [6:0] codes per UI (0 when not measured), bit 8 split eye, bit 9 centre from a narrower level, bit 10 centre from a one-UI join |
| 0x1C | TRAIN_WORDS | RO | 0 | words the last training or wake took, saturating |
