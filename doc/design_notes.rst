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
   the lane's energy counts beside the supplies (energy_wck_termination_pj_per_bit).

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

Clock buffer balance
   The loads of cko and ckob differed (23 against 18 fF), but most of the skew came from the
   rise and fall of the output stage. ckob now carries an inverter sized like one slicer's clock
   devices for the pin that only cko has, and the pull-down is as wide as the pull-up (51
   fins). Skew over all delay codes is 0.19, 0.27 and 0.27 ps at tt, ss and ff (bench
   delay_line). MOS capacitors as the balance load left the clock-path block decks' operating
   point singular, so the load is an inverter and those decks shunt every node with 1 Tohm.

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
   to 12, 1.88 ps at the largest step at tt), and the line is monotonic at every corner.

Delay line at ss, code 63
   Inside the line, s3a and s7a reach only about 0.6 V of 0.665 V at ss and code 63, so the line
   is close to its bandwidth there. The range at ss is 139 ps, against the 62.5 ps needed at ff.

Reference DAC output impedance
   At code 32 the R-2R DAC has 1.95 kohm and 314 fF at its output at tt, a 610 ps time constant,
   so the slicer's kickback shifts thr slowly over many cycles. That shift belongs to the DAC's
   level in place, which the lane prints, not to the slicer offset.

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
   settling that the logic waits for anyway.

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

Loss ratio and the trained h1
   Bench xtalk conditions every eye with the h1 that training leaves in the DACs, and training
   at tt sits on the edge between 6 and 7 codes of h1. Recomputed from the same five transient
   runs at canceller codes +4/+4 (``signoff sim ... xtalk --corner tt`` with the leaner canceller
   response run), the aligned loss ratio is 1.21 with h1 of 6 codes and 0.37 with 7 codes,
   because the trained and the off eyes peak at phases 4 to 6 ps apart, where the first
   post-cursor differs. A code of h1 moves each threshold by 5.5 mV, so fext_ratio holds only
   while training lands on the nearer code. Finer h1 steps (thr_hi and thr_lo moved one at a
   time) are not built yet.
