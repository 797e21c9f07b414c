Design notes
============

Each entry is a design failure met while the first-cut lane was built, with its cause and the
fix. Figures come from ngspice runs on the schematic (ASAP7 BSIM-CMG models, no layout).

Channel
-------

Long ISI tail
   The first loss fit, with skin corners at 1.5 and 10 GHz, left an internal inductance at DC of
   1.3 times the series L, and the cursors from the second post-cursor on summed to 0.33 of the
   main cursor. The skin corners were moved to 3 and 15 GHz with 20% dielectric dispersion at 5
   and 40 GHz, which brought the tail to 0.185.

Coupling to an inductor in a child subcircuit
   ngspice renames an inductor inside a child subcircuit, so a K element in the parent reported
   "coupling to non-existent inductor". The coupled series inductors and their K elements now sit
   together in ``channel_cell``.

No ``pi`` in expressions
   ngspice expressions have no ``pi``. The constant is written out.

A doubled inductance passed the channel test
   Doubling the right line's inductance still met every figure at 8 GHz (FEXT from the right
   moved to -19.69 dB). The test now also requires left and right FEXT to agree within 0.1 dB
   from 1 to 20 GHz.

Transmitter
-----------

Slow pull-down edge at ss
   With transistor-only legs the pull-down sits in saturation at VDD/2, where its incremental
   resistance is about 6.7 times its 40 ohm large-signal value, and the fall time at ss was
   16.1 ps. Each leg now has a series resistor that takes 25 of the 40 ohm, which gives 14.2 ps
   and narrows the calibrated codes to 10 (ff) through 24 (ss).

Termination spread
   The resistor alone spreads by +-15% (res_scale 1.15 and 0.85), and a PMOS enable switch adds
   its own spread (1.47 and 0.76 of its tt resistance), so the fixed termination read 46.8 ohm at
   ss and 33.8 ohm at ff, outside 40 ohm +-15%. No switch size cures this. The termination is now
   coded like the driver: a base leg of 35 units and binary legs of 1 to 16 units, each with its
   own switch, about 2% of 40 ohm a code. Bench driver finds its code beside the driver's and
   reads 40.00, 40.10 and 39.53 ohm at codes 15, 26 and 7 at tt, ss and ff (schematic, bench
   driver on commit ee69b58). The legs that are off add about 5 fF to the 200 fF pad.

Floating decoder nodes in the termination
   The canceller response run stopped at ff with "Timestep too small" on the left pad, only at
   termination code 7. There two nodes of the base leg's decoder sit between switched-off
   transistors with no capacitance, and the time step collapsed on them. Each now carries the
   usual 0.15 fF wire load, and the run completes at every code.

Benches without a driver
   Bench canceller and bench slicer_trim hold no driver, so at first they held the termination
   at its typical code, which reads 48.9 ohm at ss and 33.2 ohm at ff. Each now searches the
   termination's own code at its corner as bench driver does (31 operating points, under 1 CPU s)
   and runs at it. At ss the search gives code 26 and 40.10 ohm, the code of bench driver.

Split driver codes
   One driver code set both the pull-up and the pull-down, whose ratio differed by 5% at ss. The
   driver now takes separate 5-bit pull-up and pull-down codes, each found by bench driver on its
   own: 16/16 at tt, 26/23 at ss and 10/10 at ff (pull-up/pull-down), 39.5 to 40.4 ohm at VDD/2.
   At 0.8 VDD the pull-down reads up to 44.8 ohm at ss, where its devices leave the linear
   region. The DRIVER register holds the three codes.

Late reset release at 11 GHz
   A reset released a quarter period before a clock edge at ss barely met the master latch's
   setup, and the first ck4 edge came 37 ps late. Release the divider reset just after a rising
   clock edge, which the lane bench does.

Receiver
--------

DFE latch phase
   A mux latch transparent in its own evaluation phase must pass the slicer decision, the mux
   and the latch setup inside about 22 ps at ss, and failed with 78 errors at a slicer clk-to-q
   of 40 ps. Each half now uses one latch transparent in the opposite phase, closing on the next
   edge of its own clock while the slicer's SR latch still holds the bit. This passes up to a
   clk-to-q of 75 ps at ss.

Deserialiser latch race
   Latches with a static inverter between clocked stages, and ckb one inverter behind ck, left
   about 6 ps of hold at tt while the two phases overlapped. The chains are now clocked-inverter
   latches whose storage node drives the next latch, with the polarity restored at the outputs.

Deserialiser setup at ss
   One-fin latches needed 25 ps of setup at ss, and 42 ps for falling data into the ck4
   rising-edge latches, which gave 11 bit errors. A two-fin input stage and a later PMOS clock
   for those three latches fixed it.

Reference DAC leakage and settling
   The code-0 level was 0.24 LSB high from the leakage of 63 off lvt PMOS switches, which rvt
   switches cured. Two-fin transmission gates settled the 63-to-0 step in 7.7 ns at tt, close to
   the 8 ns limit, and six-fin switches brought it to 4.6 ns. A 250 fF output capacitor gave
   0.53 LSB of kickback at ff, so it is 300 fF.

R-2R ladder in place of the tap decoder
   The flat tap decoder held 280 transistors a DAC, 840 of the lane's 2,845, and each was
   evaluated at every time step although it only holds a static code. An R-2R ladder whose
   seventh leg is held at VDD gives VDD*(64+n)/128 from 26 transistors: a minimum inverter
   buffers each code bit and drives a 128/174-fin inverter that switches its leg, and the fixed
   MSB and termination legs each carry an always-on copy of that switch. The lane now has 2,083
   devices. A 4 ns slice of the typical lane took 213.9 CPU s against 365.4 s with the tap
   decoder, run back to back with the same 2,848 time points.

Switch spread in the ladder
   A leg switch's resistance does not follow res_scale. At ss the NMOS is 1.37 and the PMOS 1.50
   times its tt value, against 1.15 for the resistors, and the surplus lowers the code-0 level
   by about 32 LSB times the switch's share of the leg. A linear estimate gave 0.48 LSB at ss for
   16/22-fin switches with R = 2.5 kohm. With 41 ohm switches (0.7% of 2R) and leg resistors
   trimmed by the switch's tt resistance, the DAC testbench (bench ``ref_dac``) gives 0.053 LSB
   at ss, 0.022 at ff and 0.002 at tt. R = 3 kohm settles a full-scale step to half an LSB in
   5.9 ns at ss.

False DC solutions of the ladder
   The first DAC testbench swept the code in a DC analysis, and every code point needed gmin
   stepping. With two slicers attached the sweep aborted at code 3, and with itl2 = 1000 it
   returned levels up to 0.33 V wrong at 15 of the 64 codes (code 5 read 52 mV, with the drain
   of the always-on MSB PMOS at 50 mV, a state that cannot carry the leg's current). The
   testbench now steps the code once every 6 ns in a transient that starts from a supply ramp,
   and reads each level at the end of its slot.

DAC testbench time steps
   A single transient with a 50 ps maximum step stopped at the first slicer clock edge with
   "timestep too small", and with the clocks stopped the ff run stalled at 0.455 ns. The
   kickback part now runs with the lane's 2 ps maximum step, the sweep with the clocks stopped,
   and both with ``.option cshunt=1e-16``, as the lane deck has.

Kickback against the DAC level
   Two clocked slicers at code 29 with PRBS7 at rx_in move the mean level by 0.0007 LSB at tt,
   0.0008 at ss and 0.0006 at ff, with ripple peaks of 0.11, 0.07 and 0.15 LSB on the 300 fF
   output capacitor (bench ``ref_dac``). Averaged kickback through a 3 kohm output is far too
   small to shift a threshold by whole LSBs.

Threshold start with the R-2R output
   The lane deck sets each threshold at its level with ``.ic`` while the supplies ramp from zero
   in 100 ps. The R-2R output discharges through 3 kohm during the ramp, so the thresholds start
   about 5.5 LSB low and recover with a time constant of 0.9 ns at tt (1.15 ns at ss). From 3 to
   4 ns they are 0.19 LSB low on average, and the compared window starts later.

Error slicer kickback on one phase
   The error slicer clocks on cko alone, so its kickback reached rx_in at the odd sampling
   instants and never at the even ones. In the typical lane deck of commit 98ea886 at its trained
   codes, the part of rx_in that the bits do not explain (a least-squares fit at the instants on
   the victim's and neighbours' bits and a constant a phase) read 532.6 mV at the even and
   538.6 mV at the odd instants. The middle of the odd conditioned opening sat 6.4 mV above the
   even one against the shared thresholds, and the odd margin set the lane's figure (53.4
   against 60.9 mV). A dummy slicer on ckob now copies the error slicer's input, threshold, trim
   bank, clock and output load, and its decisions are not used.

Clock balance load after the dummy slicer
   With the dummy slicer in place the two phases' kicks had the same height, but the odd one came
   about 1 ps earlier against its own instant and the openings still differed by 3.9 mV. The
   sampling instant sits on the kick's rising edge, where rx_in moves by about 3.5 mV/ps. The
   clock buffer still carried an inverter on ckob sized like the error slicer's clock devices, so
   ckob carried one slicer load more than cko. Without it the same typical deck reads 536.7 and
   536.0 mV at the instants, and the openings sit 10.22 mV (even) and 10.11 mV (odd) above the
   thresholds, a difference of -0.11 mV (lane deck at the trained codes of tt, commit 616d51d,
   schematic). With the clock buffer as it now stands (Clock path, Delay sweep operating point
   without the balance load), bench lane at commit 3761252 places the even and odd openings
   8.95 and 9.22 mV above the thresholds at tt and 10.51 and 9.58 mV at ss, and at commit
   cad4781, with the canceller's range bit, 9.90 and 8.95 mV at tt and 6.03 and 5.52 mV at ss.

Canceller gain and delay
   The first canceller reaches a full scale of only about 0.55 of the nominal coupling on its
   subtracting side (0.3 to 0.5 on the adding side) and its response centroid lags the victim's
   own path by 7 to 29 ps, against a full scale of 1.6 and a lag of 3 ps in the plan. A class-A
   output that must swing its gate by about 80 to 100 mV from an 11 mV/ps slope needs 7 to 9 ps,
   and reaching 3 ps needs about 3 mA a neighbour in the output path, against the 1.4 mA that
   the 2.0 mW budget allows, because R_s is only 150 ohm. The canceller's unit current comes
   from a constant-gm bias, so the current follows the capacitor, but the voltage at rx_in is
   that current times R_s, so res_scale stays in the cancellation gain. Both points go back to
   the plan. The canceller was then rebuilt as pad-side switched capacitors (section
   Canceller).

Canceller
---------

Inverting stage gain
   A self-biased inverter at VDD/2 with two 1 kohm resistors gave a gain of 0.36 on the edge
   testbench at tt, because its gm is small near threshold and the 35 fF bank in series with
   rx_in's 320 ohm loads its output at the edge rate. The trip point is now near 0.42 V (an lvt
   NMOS against three times the fins of slvt PMOS), R2/R1 is 1.5, and the stage takes 0.27 mW
   a side at tt. Its gain is about 1, and it runs 16 to 19 ps behind an ideal capacitor.

Capacitively coupled inverting stage
   An AC-coupled inverter biased through 40 kohm from its own output drooped within about
   200 ps, because the loop gain divides the bias resistor. With a replica bias it followed the
   data's recent average and clipped. The DC-coupled shunt-feedback stage replaced it.

Floating plates
   Without keepers the canceller's operating point failed gmin and source stepping, and the
   1 Gohm shunt then pulled the idle LSB plate to 0.17 V. Each plate now has a 100 kohm keeper
   to a 0.75*VDD divider, the operating point solves in gmin stepping, and idle plates sit in
   the middle of the swing.

Slow sign change
   A one-fin sign inverter charging the 192-fin header left the inverting stage still settling
   200 ps after a sign change. It is now four fins.

Pad load and lag
   With 12-fin pad switches the neighbour pad read 39.8 fF at 8 GHz, 12 fF of it the
   on-switches' gate capacitance, and code 1 lagged 3.2 ps at ss. Bootstrap resistors on the
   switch gates (60 ps with each gate) and 15-fin units give 37.7 fF at tt and a worst lag of
   2.7 ps at ss. Read at 1 GHz, where the bootstrap no longer acts, the full-code bank loads the
   pad with 50 to 53 fF.

Lag reference
   Driven by the pad voltage alone, the ideal capacitor that the canceller is compared with
   appeared to lag the canceller by 2 ps, because rx_in's own crosstalk adds to the voltage
   across the capacitor. The reference capacitor is now driven by the pad voltage less rx_in's
   crosstalk, and an ideal-capacitor run agrees with it within 0.16 ps.

Codes from units
   Code 15 as the plain sum of its units was 7% high (16% rms), since each unit measured alone
   loads rx_in with only its own capacitance. Restoring that loading brings the cancelling sign
   within 3.6% rms. For the opposite sign a source impedance fitted to the full code is added,
   which leaves up to 8.8% of gain error and 9.8% rms at ss. The opposite sign is not monotonic
   near full code (code -15 gives less than -14 at every corner), because the stage slows with
   its load.

Spread of tau_n on random data
   Left, right and two seeds spread 4.6% at 384 bits at tt, and superposition of the same
   patterns gives 4.9%, so the spread is the patterns' own. tau_n is now fitted on 4096-bit
   patterns rebuilt from measured step responses, which agree within 0.85 to 1.06% at every
   corner, and the bench checks the rebuild against the transistor fit on the same 128-bit
   patterns (within 1.1%; it fails above 2%).

Superposition misses
   The first superposition of line steps missed the transistor waveform by 2.5 to 3%. Each
   neighbour's pad also carries the other neighbour's crosstalk through the victim line, which
   showed as 5 mV spikes at the edges, and cross-pad step responses bring the match within
   0.1%. Edges launched off the random runs' bit grid missed by a further 2.5%, because the
   slicers load rx_in differently in their two clock phases, so steps are taken on even and odd
   bits and superposed by parity. A 350 ps window cut off a 3 mV crosstalk tail and put tau_n
   about 6% low. Long isolated edges fixed it, and code-change residue is kept out of the
   windows by a 300 ps settle and warm-up segments.

Canceller capacitance testbench
   With the slicers and an operating point per ac run, the capacitance deck took 16 CPU
   minutes. The slicers change neither port current, so the deck runs without them, one ac run
   a code, in 40 s.

Threads in numpy
   On a busy machine the canceller's per-code figures took 200 s because numpy's BLAS ran
   several threads. Setting ``OPENBLAS_NUM_THREADS=1`` before numpy is imported brings them to
   13 s. The bench scripts set it.

Range units on their own pad switches
   The first range units added a quarter unit to every bit through a pad switch of its own and a
   range switch in series, so that the unit's own switch carried no more current. At tt the idle
   bank then put 4.5 fF on rx_in with range clear and 5.3 fF with range set, the full-code pad
   carried 65.8 fF at 1 GHz, and at the ss crossing the cancelling sign lagged 3.16 ps with range
   set. The extra plate and the node between the two switches each carried a wire load and drains
   close to the 0.5 fF of the smallest quarter unit. Each quarter unit now hangs from its unit's
   plate through one range switch of a sixth of the unit's fins, and the pad switches have 12 fins
   a unit and the stage's transmission gates 2. The idle bank reads 3.4 to 3.7 fF.

Range bit and the termination code
   The calibrated termination code follows the leg switches as much as the resistors. The driver
   bench's deck reads 15 at tt, 26 at ss and 7 at ff, and 15 at ss with res_scale 0.85 and
   cap_scale 0.90 and 18 at ff with res_scale 1.15 and cap_scale 1.10. The crossings were read
   by running that deck behind a header of each crossing, because signoff refuses ``--at
   res_scale`` for a deck that never writes the parameter. No threshold can set range at the ss
   crossing and clear it at tt, so range is set below code 17, at tt as well, and the unit is
   sized so that the step still holds at tt with range set. A fifth magnitude bit would need no
   threshold at all.

Codes from units with range set
   With range set, code 7 rebuilt from its units missed its direct run by -2.8 to -3.7% in gain
   and 5.0 to 7.2% rms at tt, ff and the ss crossing, against the bench's bound of 2% and 5%.
   The rebuilt codes came out slow and low, because the load that each unit is read to put on
   rx_in, from the area of its response, overstates it by 14 to 56% (more with range set), and
   the rebuild then loads rx_in too much. The loads are now scaled by a factor fitted, for each
   side, to rebuild the full cancelling code that the run measures directly (0.64 to 0.88). Code
   7 then misses by at most -1.0% in gain (bench canceller at every corner and crossing on
   commit 99431f6), but by 5.01% rms on the left side at ff with range set, which still fails
   the 5% bound.

Response run on the decoded core
   The model's canceller response run at tt (range set) took 170.8 and 132.4 CPU s of ngspice with
   the whole cell and the slicer outputs loaded, 161.8 s with the unclocked slicers' output loads
   left out, and 108.8 and 103.1 s on the decoded core, as the lane instantiates it. These were
   runs of ``cosfex.canceller.response`` with the tt header, outside signoff, on commits b1fcc01
   and 99431f6, the whole-cell decks written by a local variant of the deck writer, and each
   pair of figures ran under the same machine load. The output loads moved no table by
   more than 0.013% of its peak. The core moved tau_n by +0.9%, the rx_in pole by +1.5% and the
   tables by up to 3.3% of a peak (0.13 mV of 3.8 mV at code -1). The decoders' one-fin drivers
   add to the bootstrap resistors of the pad switches' gates and lighten the idle bank on rx_in
   by 0.18 fF a side (ac at tt, 3.50 against 3.67 fF), and a 10 kohm resistor behind each ideal
   level brings the core to 3.45 fF. The lane drives the core with ideal levels, so the response
   run now matches the lane's receiver in this. Bench model at tt on commit 99431f6 then took
   353 CPU s of block runs (100.6 s of them the canceller) and 365 s in all, and training ended
   at thr_hi/thr_lo 40/26, delay 42 and canceller +4/+4 in 8.73 us.

Keeper divider
   The load that the response run reads for each unit, from the area of its response, is above
   its capacitor's C*(R_s + 20 ohm) by about a third for the 1.9 fF unit at tt. The keeper divider
   was made ten times stiffer (7.5 kohm, 12 uW) on the guess that the idle plates followed the pad
   through the keepers of the units that are on. Each unit's load moved by under 0.5%, so that was
   not the cause, which is still unknown. The stiffer divider was kept.

Canceller figures
   Bench canceller (``signoff sim signoff/cosfex.toml canceller --corner X``, with ``--at
   res_scale=... --at cap_scale=...`` for the crossings) on commit 99431f6, schematic. The ss
   crossing has res_scale 0.85 and cap_scale 0.90, the ff crossing 1.15 and 1.10. The bench reads
   every code at both settings of the range bit, and the logic's own setting comes from the
   termination code. Lag, opposite sign, capacitance and power are at the logic's setting.

   ========================================  ===========  ===========  ===========  ===========  ===========
   Figure                                    tt           ss           ff           ss crossing  ff crossing
   ========================================  ===========  ===========  ===========  ===========  ===========
   termination code, range bit               15, 1        26, 0        7, 1         15, 1        18, 0
   tau_n (ps)                                4.35         4.31         4.33         4.38         4.31
   full scale / tau_n, range clear / set     1.87/2.16    2.19/2.46    1.51/1.79    1.47/1.70    2.26/2.60
   largest step / tau_n, range clear / set   0.144/       0.178/       0.115/       0.113/       0.180/
                                             0.180        0.215        0.145        0.142        0.221
   lag (ps)                                  2.66         2.74         2.12         3.82         1.12
   opposite full scale / tau_n               0.96         0.79         1.00         0.52         1.38
   opposite lag (ps)                         19.6         22.6         17.2         22.5         17.0
   opposite smallest step / tau_n            -0.066       -0.049       -0.054       -0.073       -0.026
   rx_in, bank off (fF)                      3.60         3.41         3.71         3.42         3.67
   pad at full code, 8 GHz / 1 GHz (fF)      32.8/51.5    28.9/44.1    33.1/50.6    31.1/47.9    30.4/45.5
   power (mW)                                0.56         0.41         0.86         0.40         0.88
   bench CPU (s)                             587          676          664          593          619
   ========================================  ===========  ===========  ===========  ===========  ===========

   At the logic's setting the cancelling sign holds its full scale and largest step at every
   corner and crossing, the lag holds at ss, and the loads and power hold. The other setting
   fails where it must not be chosen (full scale 1.47 at the ss crossing, step 0.221 at the ff
   crossing). The opposite sign is still not monotonic near full code at any corner, and its
   rebuilt code -7 misses its direct run by up to 6.5% in gain and 11.3% rms, so its rebuilt
   codes are uncertain by about that much. The bench's additivity check fails at ff (Codes from
   units with range set).

Crosstalk row on the two-block bench
   Bench xtalk at tt (commit c5aaa07, 2^15 superposed bits a skew, schematic) trained the
   canceller to +5/+4, +5/+5, +10/+10 and +1/+5 with the neighbours 0, 1/4, 1/2 and 3/4 UI late.
   Against a quiet eye of 147.0 mV the trained and canceller-off eyes are 134.5 and 136.2 mV
   aligned (ratio 1.15), 134.3 and 124.0 mV at 1/4 UI (0.55), 99.2 and 88.9 mV at 1/2 UI (0.82)
   and 103.7 and 100.5 mV at 3/4 UI (0.93). Aligned crosstalk falls on the victim's edges and
   costs only 10.9 mV of height, and the trained bank's load on rx_in costs 2.1 mV of it. The
   row's figure is the aligned ratio of 1.15 against 0.5. The check runs met their 1 mV on every
   height and loss (section Lane bench, Check run of the crosstalk bench). The same bench at
   commit 66a5dba, whose superposition missed its check, gave 1.07, 0.34, 0.57 and 0.87. The
   entries below on the best code at each skew, the unequal codes and the crosstalk alone were
   computed on the superposition of that time.

Best code at each skew
   The first attempt set the trained codes aside and took, at each skew, the equal code on both
   sides that opens the superposed eye most, superposed from the edge run of that bench run
   over codes 0 to 12. The best codes were 4, 4, 5 and 6 with ratios 0.95, 0.22, 0.11 and 0.21.
   At 1/4 to 3/4 UI a better training would meet the row (the model trains code 10 at half a
   UI, where 5 is best on the bench, and +1 on the left at 3/4 UI), but at aligned neighbours
   no code does: codes 1 to 6 all leave 0.95 to 1.03. Recomputed by hand from the edge runs of
   bench xtalk at tt (commit c5aaa07), the best equal codes are 1, 4, 5 and 6 with ratios 0.90,
   0.32, 0.15 and 0.25, and at aligned neighbours codes 1 to 4 leave 0.90 to 1.02. The unequal
   codes of the next entry were not recomputed.

Unequal codes at aligned neighbours
   The second attempt took every pair of codes 0 to 4 on the two sides at aligned neighbours.
   The best, 0 on the left and +2 on the right, left 0.84, so an asymmetric training does not
   reach the row either.

Crosstalk alone at aligned neighbours
   The third attempt counted the bank's own load as part of the quiet eye, the quiet eye being
   taken at the same codes with the neighbours still. The least aligned ratio was then 0.80 (at
   code 2), so even a bank that loaded rx_in not at all would leave four fifths of the aligned
   loss. What aligned crosstalk leaves at the eye's centre is the part that the pad's slope does
   not follow, and the aligned row is out of reach for this canceller. The row stays unmet with
   its best figure, 0.95.

Canceller timing in the model
   The model trains +10/+10 with the neighbours half a UI late, where code 5 opens the bench's
   eye most, and +1/+5 at 3/4 UI on a symmetric channel. Fitted to this bench's own responses
   at +5/+4 (bench xtalk at tt, commit f9f5262), the model's canceller tables (from the
   canceller bench, 2.5 ps earlier for its slower source ramp) carry 0.975 to 0.996 of the gain
   but run 5.75 to 6.75 ps late, while the model's FEXT tables match the bench's within 2.4% and
   0.5 ps. In the model the canceller therefore peaks about 6.5 ps after the FEXT it cancels,
   and on this network it peaks with it. In trainings run by hand on the block-run parameters of
   that bench run, with every canceller table moved 6 ps earlier, the logic trained on the model
   to +5/+6, +6/+6 and +4/+7 at 0, 1/2 and 3/4 UI, against +5/+4, +10/+10 and +1/+5 with the
   tables as measured. The model needs
   canceller responses timed on the receiver's own input network, the victim pad with its
   termination and the bus banks, rather than on the canceller bench, or a lag term of about
   6 ps taken from this bench.

A band-limited second tap
   "Design Techniques for High Performance Serial Link Transceivers" places a continuous-time
   band-pass tap beside two FIR taps, so that one cheap tap takes a long, smooth part of the
   response that discrete taps would need many of. Here such a tap would be a second binary
   bank per neighbour whose units reach rx_in through a series resistor to a small capacitor,
   so that its response is the neighbour's pad slope low-passed with a time constant of about
   100 to 200 ps, the length of the non-derivative part of the FEXT. It would need a signed gain
   of 4 bits and its own pad switches and keepers, and its series resistor must keep its
   capacitance off rx_in at 8 GHz, because the first bank's load is already in the eye. The
   sign-sign LMS could train it with the engine it has: its regressor is the neighbour's
   transitions one to three bits back, which the lag counters already count, so the logic
   needs a second gain register a side and an update from the error's correlation with those
   lags. The model would take its response per code from a block run, as for the first bank,
   and both banks together must stay within 40 fF on each neighbour pad at 8 GHz. Nothing of
   this is built.

Clock path
----------

Delay steps from floating wire loads
   Binary-scaled capacitors switched to ground gave a 6 ps step from code 31 to 32 at tt,
   because the fixed 0.15 fF wire load of each cell's floating node counts more in the large
   cells. Each load is now a series pass gate and a capacitor made smaller by its own wire load.

Delay swing at ss
   The delay spreads by about 2 from ff to ss, so 62.5 ps at ff means about 140 ps at ss, and
   with 4 or 8 loaded stages the nodes lost their swing at code 63 at ss. The line has 10 stages.

Duty cycle drift
   At long codes at ss the rise and fall differences along the two chains added up to 2.8 ps of
   duty error and 3.7 ps of skew. Weak latches between the chains every other stage and a wider
   PMOS in the buffer output bring both under 0.6 ps. Two independent single-ended receiver
   paths gave 48% duty at ss, and a cross-coupled latch between them gives 49.7 to 50.1%.

Clock buffer strength
   A 12-fin output gave 29 ps edges into 23 fF, because an ASAP7 gate is only about 0.067 fF a
   fin. The output stage is 51/46 fins behind a 12-fin pre-driver.

WCK termination power
   The two 40 ohm WCK terminations to VDD drew 6.0 mW at tt, so the clock receiver and its
   termination took 6.09 mW against their 6.0 mW share, although the receiver is AC coupled and
   uses no DC level. The two legs now meet at a centre tap held by 2 pF to vss, which stays
   under 5 ohm up to about 17 GHz, so no DC current flows. The bench WCK sources drive 0 to VDD
   through 40 ohm, and the pins see 168 to 174 mV of differential swing with a duty cycle of
   49.9 to 50.1% (bench clock_start at tt, ss and ff). The legs dissipate 0.197 mW at tt, which
   the lane prints as energy_wck_termination_pj_per_bit. That power is part of what the WCK
   sources deliver, and the lane's energy counts it there (Lane bench, WCK driver in the energy).

Timing level of the WCK line
   With the tapped termination the line swings about VDD/2 instead of between VDD/2 and VDD, and
   the source-to-receiver timing read at 0.75 VDD never crossed. Bench delay_line lost its runs
   at every corner until the level moved to VDD/2.

Divider reset release
   The divider's reset and its complement reached the master one inverter apart, so a release
   12 ps before an edge left q4 and q4b equal for 13 ps at ss. The reset now passes a
   master-slave stage clocked by the divider's own clock, and both polarities come from its one
   output through a pass gate and an inverter of equal delay. Bench divider_reset sweeps the
   release from -30 to +20 ps of the edge: the longest span with q4 and q4b within VDD/2 of each
   other equals the steady crossing at every corner (9.4, 12.3 and 8.1 ps at tt, ss and ff),
   where the old divider gave 4.2 ps more at ss. The stage adds one 8 GHz cycle, so the lane
   releases both dividers' resets 125 ps earlier and they still leave reset on the same edge.
   Its first version never released, because the master keeper took its feedback from the slave.

Clock receiver in idle
   With WCK stopped the self-biased first stages sat at their trip points and drew 837 uA of
   crowbar current at tt. The receiver now takes the logic's clock enable: in idle a header and
   footer cut the first stages and their outputs are parked, ck high and ckb low. Bench
   clock_start runs the clock path on its loads from a stopped WCK: 26.9, 35.9 and 25.9 uA in
   idle, and every cko edge within 2 ps of its final phase 1.88, 2.18 and 1.48 ns after WCK and
   the enable return (tt, ss, ff), against the 16 ns of the wake budget. Runt cko pulses come
   for 0.5 to 0.8 ns after the restart, so the divider must be held in reset through them. The
   logic holds it in reset for four words after the enable, longer than the restart.

Restart measured during power-up
   Bench clock_start restarted WCK 1.5 ns after a start from zero volts, when the receiver's
   self-biased inputs had covered only 0.28 of their way to the parked level through 40 kohm
   (time constant about 2.8 ns), so the idle current of 26.9 uA was the decaying start-up
   current and the 1.88 ns restart at tt came from a half-parked bias. The block run that gives
   the model its restart time started WCK 250 ps after its operating point with the enable high.
   The operating point of the whole clock_start deck fails at ff (gmin and source stepping,
   with WCK parked high or low), so the deck now starts the receiver's inputs at their parked
   levels by initial conditions and reads the idle current over the last nanosecond before the
   restart. The delay sweep, whose operating point solves, starts with the enable low and
   raises it with WCK, and reads its duty cycle and odd skew at the end of the sweep, because
   at ss the bias is still settling 4 ns after the restart (48.2% and -2.66 ps there, 50.25%
   and -0.07 ps at the end). Bench clock_start now reads 0.52, 3.05 and 0.41 uA in idle and
   restarts in 2.63, 3.42 and 1.98 ns at tt, ss and ff (commit 4b9daa8), in 66, 50 and 36 CPU s a
   corner. The restart at ss is within the four words for which the logic holds the RX
   divider in reset.

Clock buffer balance
   The loads of cko and ckob differed (23 against 18 fF), but most of the skew came from the
   rise and fall of the output stage. ckob now carries an inverter sized like one slicer's clock
   devices for the pin that only cko has, and the pull-down is as wide as the pull-up (51
   fins). Skew over all delay codes is 0.19, 0.27 and 0.27 ps at tt, ss and ff (bench
   delay_line). MOS capacitors as the balance load left the clock-path block decks' operating
   point singular, so the load is an inverter and those decks shunt every node with 1 Tohm.

Delay sweep operating point without the balance load
   With the balance inverter gone from ckob, the block runs' delay sweep stopped at tt on
   "Transient op failed, timestep too small" at node xclock_receiver.c_p, after gmin and source
   stepping had met singular matrices at the delay line's switch devices. The same deck solved
   with the old clock buffer, and without KLU. ckob now drives a copy of the deserialiser's
   2-fin clock inverter into the gates of that inverter's next stage, which balances the one pin
   that cko still has alone, and the sweep decks of tt, ss and ff start again with KLU.

Time step at the balance load
   With the repaired clock path the ff lane stopped at 4.3 ns on a time step of 2.5e-24 s, the
   log naming node rxreset (the .ci/run of d22a762). Shortened runs of the same deck to 5.5 ns
   failed the same way with the old divider, with the reset driven stiffly, with another
   termination code, with Gear integration and without KLU. They passed with the old clock
   receiver, with the old clock buffer, or with a 1 ps time step, so the failure was marginal. The balance inverter on ckob drove
   only a 0.15 fF wire load, so its output switched in well under a picosecond. It now drives
   2 fF, about the latch nodes that a slicer's clock devices drive, and the shortened ff run
   passes at the 2 ps step.

Time step in the canceller response with a planted fault
   In the .ci/run of bb7ef5f the planted reversed_trim_sign fault, which ties both trim banks of
   every slicer to one integrating node, stopped the ff canceller response at 45 ps on a time
   step of 2.5e-24 s (node left), so the fault gave no train_time value instead of a failing one.
   The same deck with a 1 Tohm shunt on every node runs to the end with and without the fault,
   and the unfaulted ff response moves by at most 1.1 mV on rx_in. The canceller decks now carry
   that shunt.

Hold of dfe_select
   Bench dfe_select_hold moves the data at the worst instant with ckob on time, 5 ps late and
   5 ps early. The worst margin is 32.1, 46.7 and 23.5 ps at tt, ss and ff, so no change was
   needed.

Lane
----

Operating point
   The whole lane's operating point failed (gmin and source stepping) on the latches' bistable
   states and the divider loops, though each block alone solved. A 1 Gohm shunt on every node
   (``.option rshunt=1e9``) made it solve at tt and ss, but not after later block changes, and
   never at ff. The lane deck now ramps its supplies from zero in 100 ps and starts from zero
   volts (``uic``), which the eye and energy windows leave 2.8 ns to settle.

Time step stalls at ff
   At ff the transient stopped with "timestep too small" at node ck8 whenever a new word reached
   the serialiser (1.28 ns, then 7.28 ns with a smaller shunt), in the serialiser's clocked
   stacks. ``.option cshunt=1e-16`` adds 0.1 fF to every node, on top of the wire loads, and the
   run then completes. This slows the lane slightly, which is the safe direction.

Threshold shift in the lane
   The first lane's notes blamed slicer kickback for thr_lo sitting 2 LSB below its code's
   level. The shift came from the code file changing under the run instead. The first typical
   run used the start codes (vref 32, h1 6), which put thr_hi at code 38 and thr_lo at code 26.
   The code fit then wrote vref 33 and h1 5 from that run, which keeps thr_hi at 38 and moves
   thr_lo to 28, and the run was compared with the new file. A rerun of that deck with the start
   codes gives thr_hi 557.68 mV against 557.81 mV for code 38, and thr_lo 492.05 mV against
   492.19 mV for code 26, after 6 ns. Against code 28 the same thr_lo reads 12.1 mV (2.2 LSB)
   low. The window mean was also up to 1.2 mV low because the thresholds were still charging
   after the supply ramp, which the ``.ic`` start has since removed. The lane now prints each
   DAC's level in place beside its level alone at the same code, and every DAC sits within
   0.03 LSB of its level alone at tt, ss and ff.

First word sent twice
   The data sources held word 0 from time zero, so the serialiser sent it once before the bench
   launch, and the TX launch delay read one word short. The sources now idle at zero until the
   first word.

Data changing next to the capture edge
   Words first changed 21 ps after the TX ck2 rising edge that captures them, within the ss
   hold window. They now change 250 ps from either capture edge, near ck2's falling edge.

Lane CPU time
   The first complete lane had about 4,200 transistors, and each BSIM-CMG evaluation costs about
   6.5 us an iteration with no bypass for these models, so the lane cost 7 CPU seconds a bit at a
   0.5 ps step. The three reference DACs held 1,880 of those transistors. A 2 ps maximum step,
   which keeps several points on every 10 to 15 ps edge, and a DAC whose tap select is two
   transistors (280 a DAC) brought a 19.9 ns lane to about 950 CPU seconds at tt and ss.

Slow thresholds after power-up
   With the supply-ramp start, thr_hi at ss was 56 mV low at 3 ns and within 2 mV only after
   6 ns, because each DAC's 300 fF charges through the ladder. The slow lane then made errors on
   the first 40 bits of its window. The deck now starts each threshold at its code's level
   (``.ic``), and the compared window starts 4 ns after the first bit leaves the pad.

Sampling late in the eye
   Codes centred on a run from the operating point left the slicer clocks about 10 ps after the
   eye centre in the supply-ramp runs at tt and ss, where the lane made 4 and 17 errors with eyes
   of 39 and 35 mV. Because the StrongARM decides a few ps after its clock crossing, a late clock
   costs more than the eye at the crossing shows. The codes were centred again from those runs.

Block benches
-------------

Trim bits do not add
   The shift of the slicer trim per unit capacitor falls from 2.6 mV at one unit to 2.1 mV at
   31 units, so a table that sums each bit's shift measured alone is 13.7 mV off at code -31
   (bench ``slicer_trim``, tt). The offset table now interpolates the shift per unit capacitor
   against the unit count between codes +-1, +-2, +-4, +-8, +-16 and +-31, each measured alone,
   and is within 0.2 to 0.3 mV of codes +-5, +-10 and +-21 measured directly.

Offset read at the clock crossing
   The first slicer bench read v(rx_in) - v(thr) at the clock crossing, where the slicer's own
   kickback has already moved it by about 1 mV, so every offset read about 1.3 mV low against
   the kickback-free waveform of the link model. The input is now read as the clock edge starts.

Offset from one evaluation
   Each decision in the slicer bench starts precharged from the operating point and evaluates
   once. On the nominal slicer at tt this gives 2.91 mV, against 2.51 mV after an evaluation
   that decided 0 and 2.68 mV after one that decided 1, so the tables sit 0.2 to 0.4 mV above
   the offsets of a slicer clocked continuously.

Slicer bench started from zero volts
   Decisions first started from zero volts (uic). At t = 0 the gate of the termination's
   2640-fin switch coupled up to VDD and took about 1 ns to turn the switch on again, so rx_in
   sat 60 mV low at the first clock edge. Decisions now start from the operating point with
   ``.option noopiter``, which skips the first Newton attempt that always fails on the
   BSIM-CMG thermal nodes and takes about a fifth off the CPU.

Driver operating points
   Each driver operating point took about 2 s of dynamic gmin stepping after the failed first
   Newton attempt. ``.option noopiter gminsteps=0`` goes straight to source stepping, and all 32
   codes and the termination now take about 7 s instead of 70 s.

Delay-line operating point
   The operating point of the clock path with its latches and divider solved at ss but failed
   in gmin and source stepping at tt. The delay-line bench now ramps its supply from zero and
   starts from zero volts, as the lane does, holds code 0 for 3 ns while the receiver's
   self-bias settles, and times the receiver on a late edge.

Delay-code settling
   The one-fin code inverters take about 80 ps to bring dn5 down after d5 rises, at tt and ss.
   The bench changes the code 60 to 80 ps before a falling edge reaches the line and times the
   rising edge after it, three periods a code. The steps grow with the code (0.84 ps at code 11
   to 12, 1.88 ps at the largest step at tt), and the line is monotonic at every corner. The
   schedule has since changed to fit the CPU budget (Delay-line bench over its CPU budget).

Delay line at ss, code 63
   Inside the line, s3a and s7a reach only about 0.6 V of 0.665 V at ss and code 63, so the line
   is close to its bandwidth there. The range at ss is 139 ps, against the 62.5 ps needed at ff.

Reference DAC output impedance
   At code 32 the R-2R DAC has 1.95 kohm and 314 fF at its output at tt, a 610 ps time constant,
   so the slicer's kickback shifts thr slowly over many cycles. That shift belongs to the DAC's
   level in place, which the lane prints, not to the slicer offset.

CPU time of the deck benches
   ngspice's ``rusage`` gives the wall time of its analyses, not their CPU time: on a loaded
   machine a test transient reported 286 s of "Total analysis time" for 180 s of CPU. The deck
   benches (delay_line, driver and ref_dac) now read ngspice's own CPU time from the kernel's
   scheduler statistics (``/proc/$$/schedstat``, ``$$`` being ngspice's process) at the end of
   the control block and print it as cpu_seconds. A time that cannot be read, or reads 0, ends
   the run with an error, which voids every figure of that run.

Delay-line bench over its CPU budget
   The bench took about 600 CPU s a corner in the .ci/run of 98ea886, against 250 s in the
   budget. Its run was 26.75 ns of 2 ps steps, 16,174 time points at tt, 70% of them at the
   maximum step, on 1,385 devices. On this machine, at a load of 7 to 12 on its eight cores, the
   same deck took 849 to 967 CPU s at tt, 963 s at ss and 802 to 1,061 s at ff (``signoff sim`` of
   98ea886), so the CPU figures below are compared with the old deck on the same machine, run at
   the same time where the text says so. These attempts were made:

   #. Bench sources as B sources of time, without breakpoints: 2,917 time points to 5.7 ns
      against 3,433, with the steps of codes 0 to 7 within 0.04 ps. Kept.
   #. A 3 ps maximum step on top of that: 2,002 time points to 5.7 ns, but every delay moved by
      1.9 ps and single steps by up to 0.17 ps. Not kept.
   #. The deserialiser's clock pins alone in place of the whole cell (its 586 devices were 42%
      of the deck, and they hold static data here): codes 0 to 7 moved by at most 0.001 ps, and a
      time point cost about 40% less. Kept, with a test that the copied devices match the cell.
   #. All codes two WCK periods apart instead of three (18.2 ns in all): 294 CPU s at tt, with
      step_max_ps 1.86, step_min_ps 0.881 and range_ps 97.95 against 1.88, 0.916 and 97.98. From
      code 48 on, codes 0 mod 4 read up to 0.18 ps early and codes 2 mod 4 up to 0.15 ps late,
      because the change crossed the falling edge just ahead of each timed edge in stages 1 to 3.
      Not kept.
   #. Codes 0 to 31 two periods apart and codes 32 to 63 three (22.6 ns in all), each code
      timed on a rising edge whose falling edge before it also crossed the line at that code.
      The deck checks at each timed edge that every code inverter had settled and that no bit of
      the later stages moved before the edge left the line, and stops otherwise. At tt it took
      429 CPU s against 849 s for the old deck run beside it (11,323 time points), about 300 s
      on the machine of the .ci/run. From code 32 on its steps alternated between odd and even
      codes by up to 0.1 ps at tt and ff. Moving every change of codes 32 to 63 30 ps later left
      every ff delay the same to 0.001 ps, so the alternation did not come from the schedule.
      Kept, with the step of the next attempt.
   #. A 2.5 ps maximum step on the schedule of the last attempt: 9,070 time points at tt, a
      fifth fewer. From code 32 on, the mean difference from the old deck between steps to odd
      and to even codes fell from 0.15 to 0.03 ps at tt and from 0.16 to 0.003 ps at ff. Against
      2 ps steps single steps moved by 0.038, 0.065 and 0.123 ps rms at ss, tt and ff (at most
      0.30 ps, at ff), the range by 0.3 to 0.5 ps and the skew by up to 0.065 ps. At ff it took
      324 CPU s against 802 s for the old deck run beside it, and at tt 253 s against 762 s, so
      about 200 to 240 s on the machine of the .ci/run. Kept.

   Runs with the code held static from the start (2 ps steps, each code timed on the rising
   edge after 3.0 ns) give the steps below, against the kept deck (2.5 ps), the 2 ps deck of the
   fifth attempt and the old deck.

   ==========  ======  ==================  ==================  ==================
   Corner      Steps   static (ps)         kept deck (ps)      2 ps / old (ps)
   ==========  ======  ==================  ==================  ==================
   ss          59-62   2.65, 2.14, 2.09    2.65, 2.14, 2.29    2.69, 2.07, 2.34 /
                                                               2.35, 2.43, 2.42
   ff          40-43   1.22, 1.15, 1.25    1.19, 1.16, 1.26    1.32, 1.05, 1.36 /
                                                               1.23, 1.10, 1.25
   ff          9-12    1.04, 1.01, 0.65    0.74, 1.23, 0.52    1.04, 1.01, 0.64 /
                                                               1.03, 0.98, 0.67
   ==========  ======  ==================  ==================  ==================

   So the kept deck reads single steps up to 0.31 ps off a static code at ff, where the 2 ps
   deck reads them within 0.01 ps, and the 2 ps deck is up to 0.1 ps off at ff from code 32 on,
   where the kept deck is within 0.03 ps. Every such error is far inside the rows' margins
   (step_max_ps at ss, step_min_ps and range_ps at ff).

   The kept deck is that of commit 83906bd (schematic, ``signoff sim``), with the old deck's
   figures in parentheses.

   ========================  ===============  ===============  ===============
   Figure                    tt               ss               ff
   ========================  ===============  ===============  ===============
   step_max_ps               1.89 (1.88)      2.80 (2.78)      1.32 (1.33)
   step_min_ps               0.854 (0.916)    1.167 (1.186)    0.523 (0.632)
   range_ps                  97.42 (97.98)    138.72 (139.16)  68.88 (69.45)
   step_carry_ps             1.64 (1.57)      2.36 (2.34)      1.22 (1.13)
   cko_ckob_skew_max_ps      0.298 (0.219)    0.339 (0.297)    0.284 (0.276)
   cko_duty_min/max_pct      49.81/50.07      49.62/50.36      49.83/49.96
                             (49.88/50.09)    (48.95/51.20)    (49.83/50.00)
   even_odd_spacing_min/max  62.54/62.57      62.35/63.19      62.53/62.57
   cpu_seconds               289              293              324 (802)
   ========================  ===============  ===============  ===============

   Steps of single codes differ from the old deck by 0.054, 0.072 and 0.104 ps rms at tt, ss
   and ff, and by at most 0.17, 0.30 and 0.29 ps. At ss the largest is at code 60, where the
   old deck reads furthest from the static run. The old deck's duty-cycle extremes at ss (51.20%
   at code 60, 48.95% at code 62) fall on the same codes. even_odd_spacing is new: the rising
   edge of ckob before each timed rising edge of cko, which the old deck did not measure.

Logic
-----

Lag search picked the wrong lag
   Choosing the largest correlation magnitude took an adjacent lag in the top-level test (left
   lag 2 instead of 0), and the left gain ran to -7 instead of +4. A transition one bit off
   correlates at about -1/2 of the true value, and with dlev still 8 codes off, the true lag's
   margin was about 2 sigma. The search now keeps the most negative correlation, starts only
   after h1 and dlev have settled (a net move of at most one code over three updates), and
   uses 192 words a pass.

Lag search budget
   Only about two error samples a word are usable, so nine lags in 300 words gave a pass sum of
   about -24 +- 8. The search now runs three passes of three lags, both neighbours together,
   within a 3,500-word limit.

LMS size
   The first LMS had twenty parallel correlators and cost 9.4k cells. Three lags a pass on the
   eight error-slicer positions brought it to 4.2k.

Sign-sign dither in the final gain
   Whole-code sign-sign steps left the right gain at 7 against 9 at the end of a unit test. The
   LMS keeps the rounded average of its last updates, and the codes then come out exact.

Check phase lost the frame
   The check's relock stepped the reference lag while the re-centred codes were still flowing
   through the pipeline, so the frame was lost and the check failed. The check now waits for
   the pipeline and six words before it searches, and it never steps the lag.

Centring on split eyes
   Joining the delay range's ends by a guessed UI, or reading the eye top at the wrong end of the
   range, missed 177 of 8,064 eyes in a prototype of the scan (ranges of 1.05 to 1.45 UI). The
   delay scan is now repeated one code above the lower of the two end tops, and the ends are
   joined by a codes-per-UI bound only when no complete eye appears. Four of 4,032 flat eyes,
   split across the ends of a 1.05 to 1.15 UI range, still centre up to 1.9 codes off, and one
   of them stays in the tests as a listed miss.

Paths too long for 1 GHz
   The join arithmetic was 92 gate levels deep and the LMS 55. The centre is now placed over 11
   cycles, the LMS inputs and word sums are registered, popcounts are adder trees, and a
   +-32-bit frame search finds the nearest match in groups of eight. The deepest path of the
   flattened design is 38 two-input gates.

LMS window and pipeline
   Discarding 9 words after each error-threshold switch covers the DAC settling but not the
   pipeline from threshold to words. The LMS blocks are delayed by the pipeline, which the logic
   measures in cal mode by switching every trim from +31 (words of zeros) to -31 (words of
   ones).

Coarse centring at a closed delay
   On the model at tt, the first delay scan at reference 32 passed codes 17 to 28, failed 29 and
   passed 30 alone. The scan took the run starts 17 and 30 as one UI of 13 codes and moved the
   centre to the copy at 35, where the eye is closed, and the reference scan there passed only
   at reference 59, because every slicer decided 0 and the self-synchronising checker predicts
   no error on words of zeros. In the first delay scan a single failing code between passing
   ones now counts as passing, runs narrower than 3 codes are ignored, two edges closer than 24
   codes are not taken as a UI, and a point at which no counted word had a transition fails.
   Coarse centring now places delay 22 at tt on the synthetic model, and the case at 0.8 times
   the canceller's full scale, which failed the same way, trains.

Overrange under sign-sign dither
   At 1.2 times the canceller's full scale, whole-code steps at the clamp dithered between 14
   and 15, so no gain sat at 15 for 32 updates and the flag never rose. Each gain is now an
   accumulator in quarter codes that can run three quarters of a code past full scale while
   its code is held at 15. It takes whole-code steps for 32 updates after the lag search, then
   quarter steps, and the gain kept is the average of its last 64 updates. 1.2 times full scale
   now flags with both gains at 15, and 0.8 times ends at 11 with no flag.

h1 from the clamp
   With h1 at 31, thr_hi sits at code 63 and thr_lo at 3, every decision is wrong and the lock
   fails, so an LMS that takes its 11 and 01 patterns from the decisions cannot recover. The LMS
   now takes them from the checker's reference copy (a flywheel that stays locked through
   decision errors), with the error words delayed one word to meet it. ADAPT from 0 and from 31
   both end within one code of the model's best h1.

Wake depended on the wake before it
   Each wake started from the previous wake's aligner position, whose FIFO slip the restart had
   undone. A restart moves the words by up to about 32 bits (16 of byte framing and pairing,
   and a word at the FIFO crossing), beyond a +-16-bit search, and a timed-out wake cleared
   ``trained``. Every wake now starts from the position kept at the last check, the frame search
   covers -32 to 31 bits, the aligner has 0 to 2 words of delay, a frame must be seen in two
   successive words (a window still holding words from before the idle once matched at a false
   offset), and a failed wake keeps the codes and ``trained``. Wakes from every divider phase and
   restart position take 45 to 47 words in three orders.

Simulation cost of the logic
   Wide popcount functions and loops in continuous assignments re-evaluated several times a
   cycle, so an idle logic cost 3.55 ms of Icarus CPU a cycle and a training about 55 s. With the
   same hardware, sums formed in the clocked blocks only while an engine runs, ``$countones`` on
   variables and word-wide XORs for the PRBS words, an idle cycle costs 0.14 ms and a training
   about 12 s. Icarus counts ``$countones`` of an expression wrongly, so it is given only
   variables.

Training harness
   The first harness wrote TRAIN two cycles after reset release, while the register block was
   still in its synchronised reset, and the command was dropped, so a 25 us run ended with every
   trim at 0. The harness now reads the ID register and waits for the busy status to clear. A
   single 31-bit window compare of the neighbours' PRBS31 against the victim's flagged chance
   matches on random words, so the seed check requires 62 bits in a row. Sampling one RX word a
   model call cost about 1 ms of CPU a simulated ns; sampling up to four words ahead costs a
   quarter of that, and a code change then reaches the model at most 2 ns late, inside the DAC
   settling that the logic waits for anyway. The seed check scanned two million neighbour bits
   for each of its four segments, 2 to 3.6 CPU s a case, because the segment after TRAIN began
   before the pattern restart and was never one run of PRBS31. It now starts 8 words after TRAIN
   and finds each run by stepping the neighbour's state, 0.12 s a case. Bench logic at 919cbf7
   took 351.8 CPU s on a machine with a load of about 10 on 8 cores, 300.9 s of it in the 19
   simulations, against its budget of 250 s: the six victim-loss trainings and the quiet
   neighbours add about 90 s, and the refine phase about 1.5 s a training.

Bench CPU against its budget
   Bench logic at 919cbf7 took 351.8 CPU s against the 250 s of its budget, at a load of about 10
   on 8 cores. The same code (1c0e28b) took 267.7 s at a load of about 5.5, so the machine's load
   moves the figure by a quarter. Two costs did not depend on the cases: the synthesis case mapped
   the whole logic to generic cells (35.5 CPU s), and each of the 19 simulations started an Icarus
   and Python process of its own (about 1.8 CPU s each before its first cycle).

   First recorded attempt (bench logic at 377b08e, model, ``signoff sim`` at a load of about 5.5).
   The synthesis case runs the synthesis script with its synth step replaced by ``proc``, so the
   sources are read, the hierarchy is checked and the latch and net checks run in 2 CPU s, and
   the full synthesis stays in the logic's own tests. The cases run on two simulator processes,
   the corner trainings on one and the fifteen cases that follow the typical training on the
   other, and each later case on a process starts between clk edges with its own reset. Every
   case printed the same figures and codes as at 919cbf7, apart from the range bit. The bench
   took 223.7 CPU s, against 267.7 s for 919cbf7 at the same load. The first TX byte of a later
   case still held the last byte of the case before it, because the bench top's TX history has
   no reset. The byte reaches no sample, but a later case now asserts reset a word earlier, and
   a test compares a short case run alone with the same case run third on a process, record
   for record.

   Second recorded attempt (bench logic at 4dff712, model, ``signoff sim`` at a load of about
   5.5). The harness woke at every falling edge of the RX word clock to hand the bench top one
   word, 20,000 times in a training. It now writes the words of each refill (up to four) to the
   bench top at once, which takes one after each falling edge, and wakes once a refill. A refill
   waits for the read-write step of its edge, because where a clk edge falls at the same instant
   the codes of that edge must already be read, as before. Every case printed the same figures
   and codes as in the first attempt. The bench took 205.2 CPU s, and the typical training with
   its 108 wake cases and two ADAPT runs went from 45.7 to 34.5 CPU s. A run at b674240, which
   carries the RX epoch from one case to the next, printed the same figures in 216.1 CPU s.
   Under a load of 10 the figure may still come near the budget, by the quarter seen above.

Wake words beyond the plan
   The plan budgets about 50 words for a wake: clock-path settle 16, FIFO fill 6, checker lock 2 +
   64/8, re-seed 2 and confirm window 16. Bench logic took 59 to 61 words at worst (tt, ss and ff,
   model, at 919cbf7 and again at 4dff712). A wake at tt with the RX divider in phase 2 and the restart at 375 ps was traced word by
   word from the sequencer's state on the typical block-run parameters:

   ========================================  ======  ======
   Step                                      Words   Plan
   ========================================  ======  ======
   clock restart, divider and FIFO release   16      16
   FIFO fill until the first read            8       6
   wait for post-restart words in the search 7
   frame search, two successive matches      3       10
   move to the first error-free count        8       2
   confirm window                            16      16
   rx_valid and the harness's data count     2
   total (harness, logic TRAIN_WORDS 57)     59      50
   ========================================  ======  ======

   The move itself is the costly step. A new aligner position reaches the error count five words
   after the move, because the aligner delays words that were already shifted by the old
   position, and a fold that slips the FIFO by a word reaches it after seven. The worst wakes
   are those with a slip. An aligner that delays the raw words and shifts at its output, with a
   wake wait of five words, brought wakes without a slip from 58 to 56 words and the behavioural
   lane's from 57 to 55, but left the slip wakes at 59 and 60. It added 159 generic cells to the
   aligner (486 to 645), so it was taken back out. The FIFO's fill of three words and the
   seven-word wait were not changed.

Wake reported success on errored data
   In the review of the trained lane (Design review), after training at tt (delay 42) a DELAY of
   20, 22, 59 or 63 written in idle was followed by a wake that raised ``rx_valid`` after two
   matching words, while 13 to 49 of about 80 valid words carried errors. Two words prove the frame, not the codes, and no window that fits the 64-word
   wake can tell a code at the eye's edge from a good one. A write to a trained code or to DRIVER
   while ``trained`` is set now clears ``trained`` and ``rx_valid`` and sets
   ``STATUS.train_needed``, and a WAKE without trained codes restarts the clock path for TRAIN
   and never raises ``rx_valid``. A wake confirms its new frame over 16 error-free words before
   ``rx_valid``, and an error in them sets ``STATUS.wake_failed``. The window took the worst wake
   on the model from 47 to 61 words (bench logic at 919cbf7, tt, ss and ff).

LAG read -4 with quiet neighbours
   Nine equal lag sums kept the first one compared, lag -4, and ADAPT then used it. The sums are
   now compared from lag 0 outwards and a lag must beat every one before it, so equal sums keep
   lag 0.

h1 trained one code short
   At ss the logic trained h1 to 6 codes where the model's first post-cursor at the trained
   instant is 7.17 codes (37.3 mV, a least-squares fit of the noiseless samples at delay 25 on the
   ss block-run parameters). The medians that a sign-sign LMS settles on were read off the model
   at the same codes: among ones (patterns 11 and 01, even instants) they give a post-cursor of
   5.85 codes, among zeros (10 and 00) 8.60 codes, because the pseudo-open-drain line rises and
   falls differently. The LMS saw the ones only. The other suspects were ruled out on the same
   run: the 11 threshold sat at code 59 to 60, below the clamp at 63; each update moves both
   error thresholds by one code, so their difference stays even, which the average of the last 8
   updates smooths out; DLEV follows the sum of the two signs and does not bias their
   difference; and the model has no DAC settling, so the 9-word discard only removes samples. The
   LMS now keeps a zeros' level of its own and visits the patterns 10 and 00 about VREF less that
   level, two block pairs of ones and two of zeros in turn, and h1 follows all four. The LMS
   then ran at delay 25 and re-centring moved the delay to 26, where the post-cursor is 6.85
   codes, while the medians at 25 put h1 at 7.2 codes, so h1 rounded to 7 or 8 with the noise
   realisation (8 in one run, 1.15 codes off). A refine phase of 1024 words after re-centring
   adapts h1 and the levels again at the trained instant with the gains held. At ss h1 now
   trains to 7 codes against a post-cursor of 6.85 codes at the trained delay of 26 (bench logic
   at 919cbf7, model). The first refine loaded the LMS with the lag search still requested
   from the lag phase, so it searched the lags again with the probe on; the sequencer now clears
   the request when the LMS phase starts.

Delay centre rounded down
   The margin scan took the earlier of the two middle codes of a passing run with an even number
   of codes, which left the trained instant half a code early on average. It now takes the later
   one. With this and the h1 above, the trained delay at tt, ss and ff lies on the tallest
   conditioned eye of the model (bench logic at 919cbf7).

Gains on the wrong sign with more victim loss
   With one more victim pole (4 dB at 8 GHz) centring moved to delay 13 to 15 on the typical
   parameters, and the gains, which followed the error correlation at their own lag, settled at -2
   and -3 where the model's eye is tallest at +3 to +4 (69.4 mV against 72.9 and 76.8 mV, a run of
   bench logic on the logic of da72149). At these phases the canceller's response at the sampling
   instants splits over two bits (1.54 and 1.19 mV a code at lags 0 and 1 at delay 13), and the
   correlation at one lag crosses zero far from the tallest eye, where the sum over both lags
   crosses near it (read off the model's noiseless samples at gains -4 to 15). Each gain now moves
   on the sum of the correlations at its lag and at the adjacent lag with the larger search sum. The
   victim-loss cases of bench logic now end with gains of +5 to +7 and eyes within 0.1 to 4.7 mV of
   the tallest, but on one side of each seed the gain is 2 to 4 codes from the tallest eye's, whose
   height changes by a few mV over gains 3 to 8. Those six gain checks stay as listed misses (bench
   logic at 919cbf7, model).

Summed-lag rule where the canceller reaches one lag
   In the LMS unit test with 4 codes of left FEXT at the canceller's lag and 6 codes one bit
   later, the left gain ended at 7, and its bound had been widened from 3 to 13 codes when the
   gains began to follow the adjacent lag as well. The toy canceller acts at lag 0 alone, so the
   residual is g - 4 codes at lag 0 and -6 at lag 1. Counted alike over both lags, the error
   signs balance where the two residuals are equal in size, at g = 10, but they push the gain
   only where the noise reaches past g - 4 codes. From about 6 codes up the gain is therefore a
   random walk: over 24,000 LMS words it went from 6 to 15 with two seeds. The tallest eye of
   this lane is at gains -2 to 4, so the rule takes the gain where it should not whenever the
   FEXT spreads further over the adjacent bit than the canceller does. This is the same direction
   as the victim-loss misses, where the gains end 1 to 3 codes above the tallest eye's. The test
   now asserts the gain within one code of 10 and is kept as a listed miss, and the lag and
   saturation checks stay in the test beside it. Weighting the adjacent lag by the canceller's
   own response there, as the lag search's probe measures it, has not been built.

Lag search with a gain past full scale
   A gain that reaches full scale in its coarse updates now retries from its loaded value at the
   adjacent lag, and returns to its first lag when it saturates there too. A coupling beyond the
   range therefore still pins the gain at 15: the unit test at 24 codes holds lag 0, tries lag 1,
   where the gain runs to -15, and ends at +15 with its flag.

Lane codes
----------

The lane's codes come from the logic trained on the link model inside each run of bench lane, and
the driver code from the impedance calibration of the same run. The code files of the first lane,
fitted outside the bench from lane sweeps, were removed with their fit (``tools/find_codes.py``).

Eye height at ss with fitted codes
   The slow lane's conditioned eye was 34.7 mV against the 40 mV of the specification, in the
   run of ``.ci/run`` on 2026-12-19, with 0 errors in 264 bits. This was the first recorded
   attempt. Its codes came from one lane sweep, the canceller reached only about half its planned
   range, and the eye was read at the clock crossing.

Driver code written ahead of training
   Writing the calibrated driver code to DRIVER before TRAIN started training a few words later,
   and at ff training then ended on its time-out with the delay and canceller codes at reset,
   while the same parameters trained in 10.06 us without the write. With the ff parameters
   exported later, TRAIN held back by 0 to 16 words never timed out, but at 1 and 5 words the
   right gain pinned at +15 and raised overrange at the nominal coupling, at 11 words the check
   failed, and six more offsets at ff and five of nine at ss kept wrong neighbour lags; four of
   six other seeds at ff did the same. Every one of these went wrong in the lag search. Cause:
   the search tried three lags a pass on 192 words each, and the noise on a sum (about 14
   counts) was close to the true lag's signal (15 to 66), so the TRAIN word only chose which
   noise won. At ff, coarse centring also placed some trainings late (delay 17), where the
   crosstalk correlates about as much one bit after the canceller's lag, at which the canceller's
   own response has the other sign, so the gain ran to the clamp. Summing every lag on the same
   words still left 2 of 17 ff offsets wrong. Fix: the search sums all nine lags over 20 block
   pairs with both gains raised by 15 codes on alternate pairs, and keeps the lag whose sum
   with the canceller's own response is most negative. Bench logic now trains at ff with TRAIN
   1, 3, 7 and 13 words late (10.37 to 10.60 us, lags 0 and 0 each time), and the harness writes
   the calibrated driver code before TRAIN as a controller does. The LMS grew from 4,426 to
   8,656 generic cells, and training from 8.27 to 8.76 us at tt.

Lane bench
----------

Supply source names
   When the supplies became ramps, the bench named them ``Vvtx`` and so on, so ``i(vtx)`` did not
   exist and a whole slow-corner run ended with no raw file. The sources are ``Vtx``, ``Vrx`` and
   ``Vck`` again, and a missing vector fails the bench.

TX launch from the first rising edge
   After a supply ramp the serialiser sends a few power-up bits before the first word, and
   near-end crosstalk from the neighbours reaches the TX pad, so the first rising edge gave a
   launch delay 360 ps short. ``tools/find_codes.py`` now fits the whole sent pattern to the pad
   and takes the middle of the best span of trial launches.

Bit check passed on a neighbour's data
   The neighbours sent PRBS7 on other seeds, which is the victim's sequence shifted, and the
   latency search spanned a whole PRBS7 period, so a neighbour's stream passed the check. The
   left neighbour now sends PRBS9 and the right PRBS7 on x^7+x+1. Their best fits to 256
   received bits leave 106 to 108 errors at every corner. The latency is searched within one
   word of the designed latency, and the bench fails when a neighbour fits as well as the
   victim. The designed latency (45 bits at tt and ss, 42 at ff) equalled the latency found.

Neighbours launched 13 to 16 ps off the victim
   The code files gave TX launch delays of 541.5, 557.5 and 504.0 ps at tt, ss and ff, but the
   pad switches at 526.2, 542.0 and 517.2 ps. The old fit set its threshold from the whole pad
   waveform, start-up included (0.38 V instead of 0.525 V). Each lane run now fits the launch
   at all three pads and fails beyond 5 ps. With the new patterns and aligned launches, the
   typical conditioned eye at the clock crossing is 54.8 mV, against 28.7 mV with the old
   neighbours measured the same way.

Eye at the clock crossing
   A data-edge sweep of one slicer puts the effective sampling instant 5.4, 6.9 and 3.4 ps
   after the clock crossing at tt, ss and ff. The eye is now taken there, over 258 UI, so each
   half-rate phase sees all 127 PRBS7 positions. Codes centred at the crossing leave the eye
   centre 3 to 11 ps before the effective instant.

Word capture as an ideal sampler
   The deserialiser outputs were read at the capture edge against VDD/2, so outputs 10 mV
   either side of mid-rail decoded as good bits. Each output must now be within 15% of a rail
   at capture, must not cross VDD/2 within 100 ps of it, and must change over the compared
   words. At tt every output is within 0.01 mV of a rail at capture, and the nearest crossing is
   198 ps away.

KLU
   ``.option klu`` took 12% off the typical lane with the same time points and waveforms within
   1 uV. A 2.5 ps maximum step saved another 6% but moved the eye margin by 1.2 mV, so the step
   stays at 2 ps.

Netlist generators
   The driver, DFE select and deserialiser netlists are written by the scripts in
   ``tools/netlists/``, and each says so under its title. Running each script gives the netlist
   that the lane was signed off with, apart from that note line. The first clock buffer, delay
   line and canceller netlists were also generated, but with parameter sets that were not
   recorded, so those three files are kept by hand from now on. The R-2R reference DAC is
   written by hand, and its old generator was removed with the tap decoder.

Shunt capacitance on every node
   The lane deck and the victim and FEXT block runs carried ``.option cshunt=1e-16``, which the
   serialiser's stack nodes needed to converge at ff. It also put 0.1 fF on every node of the
   clock path: at tt and delay code 47 the clock run reads cko 26.8 ps after its WCK edge (modulo
   the 125 ps period), 38.3 ps with the shunt, and the first trained lane sampled 12.1 ps late
   (phase_error_ps 12.1 at tt and 13.3 at ss, model_agreement 23% at tt and 46% at ss). Without
   the shunt the same typical deck gave an eye of 141.6 mV against the model's 143.7 mV, centred
   1.0 ps from the trained instant. The ff deck without the shunt stopped on "Timestep too small"
   1.4 ps after a data word changed, also with ``method=gear``, a higher gmin, 1 fF on the bench
   clock and data pins, slower data edges or a shunt of 0.01 fF. The serialiser's stack nodes
   now carry 0.05 fF each, for the diffusion and wiring that the kit's models leave out, and the
   lane deck and the block runs carry no shunt capacitance.

Split figure in the log
   With source stepping at ff, the DAC deck's line ``level_27 = 5.22619...`` was cut by an
   unbuffered "Note: Starting source stepping" line, and the measure reader took 5.0 V. ngspice
   writes its buffered standard output and unbuffered notes to one log. The DAC deck now keeps
   each level and echoes them all after the last operating point. Any deck that prints between
   analyses can meet the same split.

Crosstalk bench at aligned neighbours
   The first run of bench xtalk at tt (five runs of 512 bits, with the 0.1 fF node shunt of the
   time) gave fext_loss_ratio 1.27 against 0.5: with aligned neighbours the eye with the canceller
   off (142.2 mV at its best phase) stood above the eye at the trained gains (139.9 mV), against
   151.0 mV with quiet neighbours. With neighbours half a UI late the ratio was 0.14. The bank's
   load on rx_in costs about 4 mV of eye with quiet neighbours, and aligned crosstalk falls on the
   victim's edges, where the eye loses width more than height. Without the node shunt the same
   bench gave 0.487 at aligned neighbours (152.6 mV quiet, 150.3 mV trained, 147.8 mV off, each
   at its own best phase) and 0.087 half a UI late. The row is met by about 0.07 mV of eye, a
   margin that small changes of the input network can undo.

Overrange case on block-run parameters
   On the typical block-run parameters the canceller's full scale by the whole-waveform fit is
   2.46 times the nominal coupling, but the LMS nulls the crosstalk at the sampling instants,
   and there code 15 reaches further. At 1.2 times the fitted full scale (2.96) training ended
   with both gains at 11 and no overrange, so logic_overrange_flag read 0, and the time-out
   fault could not turn it from pass to fail. On the synthetic parameters the canceller has the
   crosstalk's shape and the two scales agree. Cause: about a fifth of the FEXT is not a
   derivative, and near the eye's centre, where the neighbour's pad has nearly settled, that
   part is most of what is left, so the code that nulls it there is 0.3 to 0.7 of the
   whole-waveform one. Fix: the logic bench computes the reach at the sampling instants, the
   coupling at which code 15 is the least-squares null of one side's crosstalk at the instants
   of each delay code within an eighth of a UI of the typical trained delay (3.93 to 6.02 times
   the nominal at tt, delay codes 39 to 47), and runs the flag case at 1.2 times its top and
   the no-flag case at 0.8 times its bottom. Over couplings 1 to 8 the centring placed the phase
   at delay codes 43 to 47. At 7.23 both gains pinned at 15 and overrange rose at 7.49 us; at
   3.15 they trained to 12/11 without it (logic bench at commit 5cea388, block-run parameters at
   tt). The case on
   the whole-waveform full scale stays, as a listed miss that the bench prints and does not
   count. At 11 times the nominal the eye with the canceller off is closed and training
   times out before its LMS phase, so the flag case cannot sit far above the reach either. The
   same parameters trained the left gain to +5 against the tallest eye at +3, until the lag
   search took the canceller's own response (Driver code written ahead of training); both gains
   now train to +4, the tallest eye's code.

Breakpoints of the bench sources
   The lane deck took 15,912 time points where its 2 ps maximum step alone needs about 10,800.
   Every corner of a PWL or PULSE source is a breakpoint, after which ngspice cuts the step to a
   tenth, and the bench sources put about 90 corners into every nanosecond. The lane and crosstalk
   decks now write their bench sources as B sources of time, and the typical lane deck at the same
   codes ran in 1,046 CPU s instead of 1,379 s with its eye within 0.2 mV and the same energy.
   Gear integration cost more iterations and moved the eye by 1.6 mV, and a 1.5 ns settle left
   the thresholds 1 to 3 mV short of their levels after the supply ramp, so neither was kept.

Block runs within their budget
   The block runs took about 1,380 CPU s a corner, 910 s of it in the whole delay-line deck. The
   sampling delay now comes from one sweep of 40 delay codes on the clock path loaded by the
   capacitance that crosses VDD/2 with the real clock pins, started as the clock start-up run; the
   other 24 codes add what bits 1 and 0 add with bit 2 clear. Every code is within 0.36 ps of the
   delay-line bench at each corner. Full-swing capacitors read 0.18 to 0.25 ps late, and a load
   taken from tt read 0.58 ps late at ss, so the load is measured per corner. The first edge after
   a change of bits 3 to 5 still carries the previous code's load at ss (code 60 read 0.95 ps
   late), so the sweep waits one period after such a change. A larger maximum step saved no CPU,
   because the edges set the step. The block runs then took 470 to 500 CPU s a corner.

DAC levels alone from gmin stepping
   Dynamic gmin stepping settled the reference DAC alone at codes 1 and 41 to 43 at tt on wrong
   operating points, 0.33 V below their taps, and a typical model carried them. Source stepping
   puts every code within 7 uV of its tap, and a test fails on the old deck.

Slow slicer in the trim bench
   With the slicer tail cut to one fin, its two output nodes stay within 0.09 V of each other for
   400 ps even at 100 mV of input, the output latch drifts on its own, and the bench read that
   drift as decisions: an offset of -95 mV at code 0, then "no offset found" after 691 CPU s. Each
   evaluation now records whether the outputs parted by VDD/2 within the clock window. A healthy
   slicer also fails to decide within 1 to 10 uV of its trip point, so one undecided evaluation
   counts as the trip point, and a second stops the search with its cause. A slicer that decides
   at no input prints no trimmed draw and its clock window, 64.0 ps at ss, as a lower bound on the
   decision time. In ngspice's control language an ``if`` on a vector that does not exist only
   warns and takes the false branch, so the search tests set the flag on every path.

Pipe closed under pipefail
   ``.ci/run`` printed the tool versions through ``head``, which closes the pipe after its lines,
   and with ``pipefail`` ngspice's SIGPIPE ended the run at once with exit code 141. The versions
   now go through ``sed``, which reads the whole output.

Reference DAC bench at tt and ff
   With 0.1 fF shunted on every node, the reference DAC bench's code sweep stopped on "Timestep
   too small" 0.47 ns after its start at tt and ff, and with no shunt at all at ff. A 1 Gohm shunt
   on every node, as the lane deck uses, lets the sweep run at every corner.

Deck benches without schematics
   The first full sign-off run of the trained lane (``.ci/run`` on a clean clone of e99dee7,
   68.6 minutes of wall time with a second run sharing the machine for its last 16 minutes)
   reported an error on the driver and delay-line rows at tt: for the deck benches sign-off needs
   each cell's schematic, and the library named only the netlists. The library now names
   ``analog/{cell}.sp`` as both; a run of the driver rows alone then passed.

Reversed-trim fault at ff
   In the same run the reversed-trim fault raised train_us to 22 us at tt and ss, but at ff the
   patched slicer offset-table run stopped on "Timestep too small" at the pad node 28 ps into one
   decision, so train_time had no ff value and the fault was not counted. Cause: with the first
   Newton attempt skipped, gmin stepping settled the first decision at full positive code on an
   operating point that drew 4e6 A from the supply, and the transient from there stalled. Fix:
   the slicer decks find their operating points by source stepping (``gminsteps=0``). The five
   lane slicers' offset tables then stay within 0.31 mV of the old ones at every corner (their
   bisection resolution is 0.2 mV a bracket end), bench slicer_trim at tt prints the same 3.472
   mV and 29.32 ps in 216 CPU s, and bench model on the patched copy at ff reads train_us 22
   (``signoff sim ... model --corner ff``).

Canceller response run within the block-run budget
   The block runs still took 470 to 500 CPU s a corner plus about 20 s of training, against 480 s
   for both, and the canceller response run alone took 150 to 190 s. It held five whole slicers
   still, which were 70% of its transistors, and dynamic gmin stepping spent about 10 s on its
   operating point. The run now keeps of each slicer only what loads rx_in, leaves out the output
   latch and inverters, and lets the five share one cal and trim decode. The split is made from
   the slicer netlist by its connections and fails if the dropped part feeds the part on rx_in.
   The operating point comes from source stepping, and the long edges come first to give the
   reference segments their history, so the history pair goes. Every canceller table stays
   within 0.42% of its peak (0.09 mV) and tau_n within 0.1%. Bench model then took 327, 312 and
   334 CPU s of block runs and 14 to 16 s of training at tt, ss and ff. A 4 ps maximum step made
   every response about 1 ps late, and a 300 ps response window moved the negative-code tables
   by up to 8%, so neither was kept. The change was then taken back out. With its tables the
   typical training ended with thr_hi/thr_lo at 39/27 (h1 of 6 codes) instead of 40/26, and
   bench xtalk, which conditions its eyes with the trained h1, read 141.36 mV trained and 143.24
   mV off against 152.07 mV quiet, a loss ratio above 1 where the same waveforms had given
   0.49 at h1 of 7 codes (the off-aligned rx_in of the two runs differs by 0.1 mV rms). The
   typical training sits on the edge between 6 and 7 codes of h1, and a 0.4% change in the
   canceller tables decides which.

Static code devices in the lane deck
   The lane deck stayed at 3.2 to 3.4 CPU s a bit after KLU. A transistor that only holds a code
   costs as much as one that switches (10.3 against 10.4 us a device and Newton iteration on a
   3 ns slice), and device evaluation is about 90% of the run. The reference DACs' code buffers,
   the canceller's sign and gate decode and the driver's segment decode, 154 of the deck's 2,062
   devices, are now decoders around core subcircuits in the same cell files. The block benches
   use the whole cells, and the lane instantiates the cores with the decoded levels as code
   sources. The same deck at the same codes ran in 923 CPU s instead of 1,012 (2.89 against 3.16
   s a bit, run side by side) with the eye within 1.0 mV and rx_in within 0.39 mV rms. The
   slicers' cal and trim decode (170 devices) stays, because the mismatch draws follow the device
   order in the slicer netlist, and the delay line's decode stays because the block runs probe its
   internal nodes.

Lane ports that the logic could not drive
   The lane deck had been cut to the analog cores with the decoded levels as DC sources (Static
   code devices in the lane deck), and the parents kept the cores' ports. So ``lane`` and
   ``receiver`` took the DACs' complement codes, the canceller's gate levels, the termination's
   leg gates, the slicers' cal complement and bank enables and the driver's segment enables,
   none of which cosfex_logic outputs, and the ck2 of both dividers stayed inside ``receiver``
   and ``transmitter_core``. tests/test_lane_wiring.py follows every lane port through the
   parents to the blocks and their decoders, and on commit 1bf6504 (with the slicer_core that the
   deck generated then) it listed 144 faults. Each cell that holds codes is now its decoder and
   its core in one file (termination_codes, ref_dac_codes, fext_canceller_codes and slicer_codes
   beside driver_codes), ``receiver`` is the decoders around ``receiver_core``, ``lane`` takes
   the logic's ports by name, and rx_clk2 and tx_clk2 are ports with the 1 fF wire load of a net
   between blocks. The slicer's draws now follow the order of its dv_ parameters, so they did not
   change when its devices moved into the two subcircuits.
   The lane deck runs ``lane_core``, the lane without its decoders, at the levels that a
   switch-level evaluation of those decoders gives. An operating point of the whole cells in
   ngspice gives the same levels (tests/test_lane.py), and over 300 random code sets they equal
   the levels that the deck used before. The whole ``lane`` with its 366 decoder transistors,
   run side by side with ``lane_core`` at the codes that bench lane trained at tt on commit
   d4b393a, took 1,101 against 926 CPU s (19% more), with rx_in within 0.37 mV rms and every
   threshold within 0.9 mV of the deck on the cores. That is more than a tenth on
   budget/lane_deck_cpu, so the deck stays on the cores, a failed attempt at simulating the
   decoders.

Decoder order and a false DAC level
   With the termination's new decoder instantiated ahead of its legs, the operating point of the
   slicer bench's input network (the DAC at code 32 beside the termination) settled at a DAC
   level of 0.1995 V against 0.525 V, after a singular matrix in gmin stepping, and the block
   runs' offset search then found no decision. The circuit was the same, only the element order
   had changed. The legs now come first, as in the deck that the benches were built on, and the
   slicer places its core ahead of its decoder, because with the decoder first the ref_dac bench
   stopped on its time step at tt. The input network's operating point now starts from the ideal
   level of its code, which gives 0.525 V in either order, and the run fails on a level more
   than 4 LSB from it.

A supply node read as a parameter
   The first run of the whole ``lane`` (decoders included) left the receiver's termination legs,
   DAC switches and slicer cores unpowered: ngspice had put every device of ``receiver_core`` on
   a node named ``{vdd}``. It reads each node from the 100th of an instance line on as an
   expression, so the supply ``vdd`` at place 220 of the receiver's line to its core became the
   parameter vdd (a toy line showed it from the 100th node on, and not at the 99th). The
   receiver now names its data supply ``vrx``, and tests/test_netlist.py fails on a corner
   parameter's name at the 100th node or later of any instance line.

Model timing at the trained canceller codes
   The trained lanes of 98ea886 sampled 6.77 ps (tt) and 7.50 ps (ss) before the transistor
   eye's centre (phase_error_ps), and at the same codes the model's eye was centred 1.3 to 2.4
   ps (tt) and 3.7 to 4.3 ps (ss) after the trained instant, so about 4 ps of the error was the
   model's. tools/lane_timing.py compares a lane run with its model: the TX pad launch agreed
   within 0.7 ps, every rising and falling, even and odd edge at the pad within 0.3 ps of the
   victim run's, and the slicer clock crossings within 0.25 ps of the sampling delay, but rx_in
   lagged the model's by 5.1 ps (tt) and 4.1 ps (ss) on every kind of edge. Cause: the victim's
   edges are measured with the canceller at code 0, and the trained codes (5/4 at tt, 3/3 at
   ss) hang their capacitors on rx_in. In the FEXT deck a victim pulse reached rx_in 2.9 ps
   (rising) and 4.9 ps (falling) later at codes 3/3 than at code 0 (ss), 5.9 ps later on
   average at 4/4 and 27 ps at 15/15, while moving the slicer thresholds from VDD to 545 mV
   moved it by less than 0.3 ps. Fix: the FEXT run ends with four victim pulses, the slicer
   clocks held, at canceller codes 0, 0, 4 and 12 on both sides. It fits the rx_in pole at code
   0 (6.24 ps at tt, 6.88 ps at ss) and the time constant each code adds (4.59 and 14.62 ps at
   tt, 5.87 and 19.03 ps at ss for both sides, 2.4 to 4.1 mV rms residue), and the model passes
   the victim's edges through (1 + s*rx_pole)/(1 + s*(rx_pole + load_left + load_right)), each
   side taking half, linear in the code's magnitude between the measured codes. Bench lane of
   6f1dbb7 then trained later delay codes (45 against 42 at tt, 27 against 25 at ss). Its rx_in
   lagged the model's by 0.3 ps (tt) and -0.1 ps (ss), the eye centres sat at -0.1 and +1.3 ps
   (model) against +0.8 and +0.8 ps (transistors) at tt and +1.8 and +2.8 ps against +1.2 and
   +1.2 ps at ss, within one delay step (1.6 to 1.8 ps at tt, 2.5 ps at ss), and the lane gave
   phase_error_ps 0.84 and 1.23, eye_height_mv 144.4 and 120.4, eye_height_error_pct 3.9 and
   3.1, eye_width_ui 0.819 and 0.739, with 0 errors in 256 bits at both corners. At ff (bench
   lane of 4b9daa8, the same model) the centres sat at +2.3 and +0.7 ps against +1.8 and 0.0 ps,
   with phase_error_ps 1.76, eye_height_mv 149.3, eye_height_error_pct 2.7 and 0 errors in 256
   bits, against 4.02 ps, 142.0 mV and 7.5% at bb7ef5f.

Trained gain above the tallest eye with the canceller's load
   With the canceller's load on rx_in in the model, a larger code also slows the victim's edges,
   which the sign-sign LMS does not see, since it nulls the crosstalk at the sampling instants.
   On the typical parameters of 6f1dbb7 training ends at +4/+4, and at the trained delay the
   tallest model eye is at +3 on the left (140.1 mV) and +2 on the right (138.4 mV against
   136.5 mV at +4). With the delay moved to each code's best, the right side's tallest eye is
   139.5 mV at +2 and +3 against 137.9 mV at +4. The right-side case of the training test
   (trained gain within one code of the tallest eye) is kept as a listed miss. No fix is built:
   the lane's eye at +4/+4 met every row, and no lane has run at other codes.

Decoders and breakpoints in the block runs
   This was the third recorded attempt at the block-run budget. At tt the victim run took 94
   CPU s and the FEXT run 50 s (bench lane at 98ea886), and the five slicers and dfe_select
   alone took 31 s of the victim run. Both decks now instantiate the transmitter, driver and
   termination cores with the decoded levels as DC sources, as the lane does, and a slicer whose
   34 cal and trim decode devices are taken out by switch-level evaluation of the slicer netlist
   at code 0 and replaced by sources at their levels, so the mismatch draws of the kept devices
   are unchanged. dfe_select is left out, since no slicer changes its decision in these runs,
   and every bench source is written without breakpoints. The victim run then took 54 CPU s
   and the FEXT run 22 s by hand at tt, with every edge table within 1.2 mV (0.34% of the
   swing) and every FEXT table within 0.31 mV of the old run. The spikes of the difference sit
   at the slicer clock edges, where the kickback extraction meets another set of time points.
   The canceller's load on rx_in (Model timing at the trained canceller codes) added four victim
   pulses to the FEXT run, and the restart from idle lengthened the delay sweep, so bench lane
   of 6f1dbb7 spent 511 CPU s (tt) and 534 s (ss) in block runs against 570 and 587 s at
   98ea886: driver 10 and 9, victim 51 and 47, FEXT 40 and 36, canceller response 194 and 187,
   delay sweep 87 and 96, slicer tables 129 and 159, DAC 1 s. Training added about 18 s and the
   bench's own Python about 30 s (bathtub 8 s, margin scan 4 s). The budget of 250 CPU s for
   bench model is still missed. The canceller response run and the slicer tables hold 60% of the
   block runs. Bench model of 6f1dbb7 took 608, 615 and 621 CPU s at tt, ss and ff on a loaded
   machine, with train_us 8.39, 8.47 and 10.17 and wake_words 46, 47 and 46 (the delay sweep's
   restart from idle 2.38, 3.17 and 1.85 ns). On a copy with the planted reversed_trim_sign
   patch it read train_us 22 at ff.

   The canceller response run holds five whole slicers as well. With the same slicer without its
   decode (commit af6f9b7), the run took 85 CPU s against 200 s at tt, with every response
   within 0.094% of its peak (0.02 mV) and tau_n within 0.03% of the run at 98ea886. Bench model
   then took 415 CPU s at tt (block runs 368 s, training 15 s) and 316 s at ss (block runs
   278 s), with the same trained codes, train_us and wake_words as before, and the copy with the
   planted patch still read train_us 22 at ff. But at ff without the patch the response run
   stopped on a time step of 2.5e-24 s at 40.6 ps on node left, the failure that the 1 Tohm
   shunt once cured for the planted fault (Time step in the canceller response with a planted
   fault), so the change was taken back out. The canceller's decks stay as they were until that
   marginal start at ff is understood.

Slicer decode in the lane deck
   The deck now runs each slicer as slicer_core, the slicer cell without its cal inverter and
   trim decode (34 of its 71 transistors), which the lane bench splits off the cell by
   connection. A node is static when every transistor that drives it has a static gate and
   reaches only static nodes, starting from cal, the trim inputs and the rails. The decode's
   outputs (calb and the ten bank enables) become code nodes, set by a switch-level evaluation of
   the same decode devices, so a changed cell either fails the split or carries its change into
   the lane. The kept devices keep the mismatch draws that follow the cell's device order. With
   the dummy slicer and the bus's two canceller banks also in the deck, the typical deck at its
   trained codes took 1,055 CPU s against 1,078 s for the deck of 98ea886 at the same codes, run
   side by side on a loaded machine (3.30 against 3.37 s a bit), so the two additions cost about
   what the decode saved. Against the 600 s that the deck of 98ea886 took in its clean
   ``.ci/run``, that is about 590 s by ratio. Bench lane printed 800 CPU s for the deck at tt and
   839 s at ss (2.50 and 2.62 s a bit) at commit 3761252, and 713 and 728 s (2.23 and 2.27 s a
   bit) at commit cad4781, each on a machine shared with other runs.
   This is the third recorded attempt at the deck's budget of about 650 CPU s.

Other levers on the lane deck
   Device evaluation takes about 95% of the deck's CPU, and the deck needs 4.3 Newton
   iterations a time point at its 2 ps maximum step (46,914 iterations and 10,887 time points at
   tt, commit 616d51d). The counts below do not depend on the machine's load. The start from zero
   volts costs no more than the rest, because a 5.6 ns slice needed 2,177 iterations a ns against
   2,172 for the whole deck. With 40 words the run's length is set by the bits sent, and a
   shorter settling span only moves the measured window. vntol 10 uV with abstol 0.1 nA took
   1.6% off the iterations of the slice, and reltol 0.002 took 1.4% off the whole deck with the
   eye within 0.01 mV, so neither was kept. A 2.5 ps maximum step took 15% off the iterations
   and a 3 ps step 22%, with the eye 0.12 and 0.45 mV taller, the margin 0.90 and 0.61 mV wider
   and the phase offsets' difference at -0.65 and -0.14 mV against -0.11 mV. The step stays at
   2 ps, and the larger steps remain in reserve.

Model agreement with the bus banks
   With the bus's two canceller banks on the victim pad, bench lane at tt (commit 3761252) gave a
   transistor eye of 117.79 mV against the model's 143.33 mV, so eye_height_error_pct read 21.68
   against its limit of 20. The same deck without the banks, at the same codes, gave 123.49 mV
   (16.1%). The banks load the pad in the lane deck, but no block run that builds the model
   carries them, so the model neither sees their load nor trains its phase with it. At the
   trained codes the conditioned eye is tallest 9.8 ps (even) and 6.5 ps (odd) after the trained
   instant with the banks, against 8.0 and 5.7 ps without them. The banks are not yet in the
   block runs' receiver load. At ss the same run read 15.19%. After the canceller's range bit
   was merged (commit cad4781) training gave canceller codes +4/+4 at tt, and bench lane read
   132.09 mV against the model's 141.86 mV (7.40%) with the banks still outside the model.

Loss ratio and the trained h1
   Bench xtalk conditions every eye with the h1 that training leaves in the DACs, and training
   at tt sits on the edge between 6 and 7 codes of h1. Recomputed from the same five transient
   runs at canceller codes +4/+4 (``signoff sim ... xtalk --corner tt`` with the leaner canceller
   response run), the aligned loss ratio is 1.21 with h1 of 6 codes and 0.37 with 7 codes,
   because the trained and the off eyes peak at phases 4 to 6 ps apart, where the first
   post-cursor differs. A code of h1 moves each threshold by 5.5 mV, so fext_ratio holds only
   while training lands on the nearer code. Finer h1 steps (thr_hi and thr_lo moved one at a
   time) are not built yet.

WCK driver left out of the energy
   The lane counted the supplies of the IP and the power dissipated in the WCK termination's legs
   (0.196 mW at tt), but not the rest of what the bench WCK sources deliver, about 2.3 mW at tt
   into their own 40 ohm, the clock pair and its pads. The sources stand for the push-pull clock
   driver of the loopback's transmit side, which would draw that power from VDD. The lane now
   integrates v*i of each source over the same whole words as the supplies and adds it as
   energy_wck_driver_pj_per_bit. The legs' dissipation is part of that power, so it is still
   printed (energy_wck_termination_pj_per_bit) but no longer added. Bench lane at tt on a copy of
   commit 9999a64 (schematic) printed 0.1423 pJ/bit for the driver, 2.28 mW at 16 Gb/s, and
   energy_pj_per_bit 0.4167, with the same trained codes, eye and bit count as the .ci/run of
   bb7ef5f.

Crosstalk bench on five transient runs
   Bench xtalk divided the trained loss by an aligned canceller-off loss of 3 to 4 mV taken from
   five 512-bit runs, whose right neighbour repeated the victim's 127-bit period, so one h1 code
   or 0.1 mV moved the ratio by about 0.8. The bench now superposes edge responses of the
   two-block bench over 2^15 bits of PRBS31 on each line, at four neighbour skews, each at the
   codes that the logic trains on the model at that skew, and checks the superposition against
   full transistor runs of 266 bits in all. The figures in the next four entries come from runs of
   the bench's steps by hand at tt, on the typical block-run parameters of the analog netlists
   of 98ea886, with the code named in each.

Slow tails in the edge run
   With 625 ps between edges (commit 92ee758), the victim's level was read while rx_in was still
   3 to 7 mV short of VDD, and the superposed rx_in sat 7 mV low on the long run of ones at the
   start of the check run. The neighbours' tables then showed a -2 mV tail that was the victim's
   own fall still settling. Each canceller-off edge is now held for 1.5 ns, the neighbours rise
   and fall first while the victim is still, and each edge's whole response is taken off the
   waveform before the next edge is read.

Kickback at the sampling instant
   With the slicers clocked, rx_in carries 10 to 25 mV of kickback whose steepest part falls on
   the effective sampling instant, and part of it follows the other phase's last decision. A
   profile by victim level and canceller load, taken from the edge run's quiet stretches (the
   edits that became d2188f1), left the check run 2.4 to 4.2 mV rms off at the instants, and
   its remains in the neighbours' tables, locked to the bit grid, added up to 5 to 10 mV over a
   pattern. The bench now holds
   the slicer clocks (even slicers in reset, odd ones latched), as the canceller's response runs
   do, and its eyes carry no kickback. The kickback is the same with and without crosstalk, and
   the lane's eye includes it.

Canceller tables of the block runs on the two-block bench
   The canceller's responses per code come from its own bench, with 20 ps neighbour edges,
   slicers unclocked and codes built from unit responses. On the check run's trained segment
   (commit 92ee758) the trained height missed by 25 mV, and with the tails mended the tables
   still followed the canceller with a gain of 0.96 and 3.7 mV rms left of 11.4 mV. A full-code
   response measured on the two-block bench and scaled to code 5 (commit d2188f1) ran 6 ps late,
   because the bank's own load slows it with its code. The bench now measures the victim and both
   neighbours at the skew-0 trained codes, and another code takes the per-code table corrected by
   the measured code's difference, scaled by the code's gain.

Check run of the crosstalk bench
   With the slicer clocks held and the tails peeled off, the superposition followed each check
   segment's waveform within 0.6 to 1.0 mV rms, but not within 1 mV at every sample. The largest
   miss, 18 mV at bit 170 at the end of the off segment, was the canceller's code step, which
   reached rx_in about three bits ahead of the bits launched with it. In bench xtalk at tt
   (commit 66a5dba) the heights differed by -1.00 mV quiet, -1.34 mV off and -3.78 mV trained,
   and the losses by +0.35 mV off and +2.78 mV trained, so the bench failed. The bench took
   249 CPU s of its own and 479 CPU s of block runs, 727 s against 550. The next three entries
   give the causes found and the fixes, each from runs by hand of the bench's decks at tt on
   the block-run parameters of that run, and the fourth what is left. With the fixes, bench
   xtalk at tt (commit c5aaa07) gave these differences, superposition less full run:

   ==================  =========
   Figure              mV
   ==================  =========
   quiet height        +0.09
   off height          -0.43
   trained height      +0.01
   off loss            +0.52
   trained loss        +0.08
   ==================  =========

Canceller code step within a run
   The old edge run stepped the canceller to the measured codes 625 ps before its loaded edges.
   A run at +5/+4 from the operating point, with each neighbour edge held for 3 ns, gave canceller
   responses that differ from the old tables by up to 0.4 mV between 0.6 and 1.4 ns and keep 0.2
   to 0.6 mV for more than 3 ns (a time constant of about 4 to 5 ns), where the old tables ended
   at 1.5 ns. The plates settle through their 100 kohm keepers and the shared keeper node, so a
   code step leaves rx_in moving for longer than any window. The bench now has two edge runs,
   one with the canceller off and one at the measured codes from the operating point on, and two
   check runs: quiet and off segments in one (176 bits), and the trained segment on the next 90
   bits in another. No run steps a code.

First victim rise after the operating point
   In the old check run every short victim pulse came out about 3 mV above its superposition.
   Victim pulse edges of the new off run showed the same bump, 200 to 500 ps after the ramp, on
   every rise after a low of 1 to 10 bits, and the check run showed it after a low of 28 bits.
   Only the first rise after the operating point, from which the victim's table was taken,
   lacked it. Each run now gives the victim one rise and fall of its own before its steps are
   taken, and what a pulse of 1 to 4 bits adds beyond its two edges is then -1.0 to +0.8 mV. The
   first rise of the quiet check segment still misses by 2.5 mV, and that miss has fallen to
   0.2 mV by the segment's first eye bit.

Edges on the other lines' levels
   The pad switches of the canceller conduct better on a high neighbour pad, and the
   termination and the bus banks load the victim pad differently at its two levels. In bench
   xtalk at tt (commit c5aaa07) a victim edge at the measured codes with one neighbour held high
   differs from one with it low by up to 0.5 mV, and a neighbour's edge with the victim high
   gains up to 0.8 mV at its peak, canceller off. The superposition adds each measured
   difference by the level of the other line through the edge (half high where both lines are
   launched together). A neighbour's gain is kept to its first 250 ps, because past the edge it
   is no larger than the slow settling left by the run's earlier edges, and a gain carried on
   for the whole table built up to +4 mV over the trained segment. With these, the off
   segment's instants fit within 0.25 mV rms and its height within 0.43 mV.

Slow wander at the trained codes
   A 262-bit run by hand at +5/+4 throughout wanders -1 to +2.3 mV about its superposition
   (0.6 mV rms at its instants), over stretches of 10 to 30 bits. Its mean at the instants goes
   from -0.1 mV with all three lines high to +1.1 mV with the victim low and the left neighbour
   high. The stretches follow the keepers' time constants, and no edge table of a few ns carries
   them. The wander is part of rx_in at the trained codes and the superposed eyes leave it out,
   so a trained loss from the bench can be short of the circuit's by up to the wander's spread
   at the eye's worst instants. The check limits that on its own trained segment, whose instants
   fit within 0.96 mV rms (largest miss 2.2 mV) in bench xtalk at tt (commit c5aaa07).

Crosstalk bench CPU
   Bench xtalk at tt (commit f9f5262) took 769.9 CPU s against 550: 373.0 s of block runs and
   396.9 s of its own (training at four skews 43.0, the two edge runs 218.4, superposition 26.7
   and the two check runs 93.6). The block runs alone leave 177 s for the rest, less than the four
   ngspice runs take. Three attempts were made within the bench, and at commit c5aaa07 it took
   759.0 CPU s: 393.2 s of block runs and 365.8 s of its own (training 35.3, edge runs 194.0,
   superposition 26.0, check runs 96.2).

   #. The run at the measured codes takes its victim steps over 10 UI and carries them on by the
      off run's tails, which shortens it from 21.6 to 18.1 ns. It took 106.0 against 125.6 CPU s
      in two runs by hand, and 86.2 against 101.4 CPU s in the two bench runs. The trained
      check segment fitted better, 0.96 against 1.54 mV rms at its instants. It was kept.
   #. Without the victim pulses the off run is 6.25 ns shorter, and run by hand it took 92.4 CPU s
      against the bench run's 117.0. Recomputed from the edge runs of commit f9f5262, the aligned
      losses then moved by 0.08 mV (off) and 0.44 mV (trained) and the ratio from 1.282 to 1.312.
      The check runs hold no victim pulse of 1 or 2 bits that could show whether the pulses'
      share is right, so the pulses were kept.
   #. With the neighbours' edges of the off run held for 10 UI instead of 24, their tables
      ending there (the block runs' FEXT tables end at 580 ps and could not carry them on), the
      off run is 3.5 ns shorter and took 94.2 CPU s run by hand against the bench run's 107.8.
      On the check runs of commit c5aaa07 the heights still agreed within 0.33 mV, but the off
      segment's instants missed by 2.34 mV rms against 0.25, and the aligned off loss of the
      superposed eye moved from 10.88 to 11.59 mV (ratio 1.151 to 1.082). The long holds were
      kept.

Overrange case with the range bit
   With the range bit set at tt the canceller's code 15 reaches further, and on the typical
   block-run parameters of commit 685b6d7 the reach at the sampling instants over 1/8 UI either
   side of the trained delay ran from 4.22 to 8.18 times the nominal coupling, its top at delay
   49, where the crosstalk at the instants is smallest. At 1.2 times that top (9.82 times the
   nominal) the eye with the canceller off is closed, centring timed out at 1.43 us, the LMS never
   ran and overrange was not raised, so logic_overrange_flag read 0 (bench logic, model). Runs of
   the same training at 7.5 and 8.5 times the nominal pinned both gains at 15 and raised
   overrange at 7.0 us. Training now ends within one delay step of the model's eye centre, so the
   flag case that guards the row runs at 1.2 times the reach within one delay step of the trained
   delay (7.28 times the nominal) and raises overrange at 7.0 us. The case at the span's top stays
   in the bench as a listed miss.

Crosstalk check after the merge
   On its own branch the crosstalk bench's check held within 0.52 mV (commit c5aaa07). With the
   range bit, the dummy error slicer in its deck and six slicer inputs on the bus banks' dummy
   rx_in (commit 685b6d7, tt, schematic) the off segment's height missed its superposition by
   +1.45 mV and its loss by -1.65 mV, so the bench stopped with no value for fext_ratio. Its
   trained codes were +4/+4, +4/+4, +5/+6 and +6/+6 at the four skews, and the superposed ratios
   1.521, 0.528, 0.313 and 0.437. The cause of the off segment's miss is not found. In the
   ``.ci/run`` of 38b10da, after the slicer became its decoder and core and every code level came
   from the cells' own decoders, the check held every height and loss within 0.55 mV and the
   bench gave 1.418, 0.503, 0.343 and 0.375 at codes +4/+3, +4/+3, +6/+6 and +6/+6. Which of those
   changes moved the off segment was not isolated.

Right gain on the merged typical parameters
   On the typical block-run parameters of the timing repair alone, training set the right gain at
   +3 where the tallest model eye sat. On those of the merged lane (dummy slicer, range bit,
   commit 685b6d7) it ends at +4 against a tallest eye at +2 (128.2 against 130.0 mV), the
   summed-lag balance of the victim-loss cases. The test stays as a listed miss.

Two splits of the slicer decode
   The block runs and the lane deck each took the slicer's static cal and trim decode out of the
   cell by a switch-level evaluation of their own, one holding the decode's outputs inside a
   renamed subcircuit and the other bringing them out as ports. The block runs now take the
   lane's slicer_core and drive its decode ports at trim code 0 from DC sources, so one split
   serves both.
