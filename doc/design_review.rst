Design review
=============

The table lists every finding of the design reviews with the case that fails, its severity,
the fix as built and the test or bench run that covers it now. R1 to R10 come from a reading of
the lane plan and the specification before any design work, with arithmetic and small numpy
estimates of the channel, and D1 to D3 from a second reading of the same two documents. No
circuit was simulated for either reading. L1 to L8 come from the first transistor lane, read
from its netlists, its channel, its lane bench and measurements and the typical lane's
waveforms, with single-block runs where a number was in doubt and an independent ac and FFT
check of the channel. S1 to S6 come from revision 2 of the plan. S1 to S5 were worked by
arithmetic, a numpy ABCD estimate of the victim line and a cycle model of the FIFO. S6 comes
from two feasibility runs of the canceller on transistors in ngspice at tt, ss and ff, with
rough circuits and ideal bias that are not part of the design. T1 to T14 come from the trained
lane of 98ea886, read from a clean run of the whole sign-off, its netlists, benches and energy
count, the slow lane deck rerun with 170 saved nodes, independent numpy and ngspice analyses of
the channel, cases on the logic and link model in cocotb, the short benches at the crossed
corners, and one feasibility run of the logic through the stock OpenROAD flow. U1 to U5 come from
revision 3 of the plan, worked by arithmetic and two small numpy scripts, a Monte Carlo of the lag
search and a toy channel built from superposed edge responses.

A test is named by its file and function, and a bench by its corners and the rows of the
locked limits that it prints. Bench logic trains on the link model's parameters of tt, ss and
ff, and on a synthetic stand-in of a corner while that corner's parameters from block runs are
not yet written to the test cases. "Not built yet" names the part of the work that carries the
fix, and the finding stays in the project's list of pending rows until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model sliced with one fixed residual offset, so in cal mode the trim search saw the
       same sign at every code and ended at +-31. On transistors that is about 124 mV of offset
       against a half-eye of 35 to 50 mV, and every corner makes bit errors.
     - high
     - Block runs measure each of the five lane slicers at the lane seed, its untrimmed offset
       and its offset per trim code on each sign, and the model slices against that table. The
       lane deck carries the same seeded mismatch draw, so the codes that the logic's trim
       search finds on the model hold on the transistors.
     - * tests/test_model.py::test_trim_search_converges_on_a_known_offset_table
       * tests/test_model_training.py::test_trim_search_converges_on_a_known_offset_table
       * tests/test_model_training.py::test_reversed_trim_sign_walks_to_a_rail
       * tests/test_mismatch.py::test_same_seed_same_draw_and_slicers_differ
       * bench logic, cases train_tt, train_ss and train_ff (every trim within one code of the
         smallest offset), row logic_failures
       * bench lane at tt, ss and ff, rows lane_errors and lane_bits
       * fault reversed_trim_sign in bench model, row train_time (train_us 22 at tt and ff with
         the patch, against 8.3 and 10.1 without it, by signoff sim on a patched copy)
   * - R2
     - The model had no absolute timing. TX launch delay, WCK insertion delay and slicer
       aperture differ by two or three gate delays, 16 to 32 ps at ss, against an eye of about
       +-11 ps at 0.35 UI, so a delay code trained on the model misses the transistor eye. A
       10 ps error costs about 20 mV of eye at ss.
     - high
     - Every model time is measured from the bench 8 GHz edge. The TX launch delay runs
       through the serialiser's last stage and the driver, the sampling delay of each delay
       code runs from the WCK pad to the slicer clock on its real load (bench delay_line), and
       the slicer's aperture offset comes from a data-edge sweep. The lane launches its
       neighbours at the model's TX launch and takes its eye at the model's aperture. It fails
       when its own TX pad launches more than 5 ps away, and it prints phase_error_ps.
     - * tests/test_blocks.py::test_victim_edges_recover_launch_swing_and_both_edges
       * tests/test_blocks.py::test_measure_wires_each_run_to_its_parameter
       * tests/test_lane_measure.py::test_wrong_launch_fails
       * tests/test_bench.py::test_lane_mode_compares_the_model_eye_with_the_transistor_eye
       * bench lane at ss, rows eye_height_ss and eye_width_ss
       * bench lane at tt, ss and ff, stretch row phase_agreement
       * bench lane at tt, ss and ff, row model_agreement
   * - R3
     - With one static error threshold, the two clusters of samples of a current one lie on
       either side of it and sign(e)·d(k-1) is +1 on about 99% of samples. h1 then climbs to
       its clamp within about 32 updates, thr_hi reaches code 63 and every bit after a one
       reads as zero.
     - high
     - The LMS alternates thr_err between vref + dlev + h1 (pattern 11) and vref + dlev - h1
       (pattern 01) in 32-word blocks and discards 9 words after each switch. h1 follows the
       difference of the two error signs and dlev their sum. The patterns come from the PRBS
       checker's reference copy, which stays locked when every decision is wrong, so the LMS
       also recovers from h1 at its clamp.
     - * logic/tests/test_lms_unit.py::test_lms (h1 from 0 and from the clamp at 31, errors on
         even and on odd positions)
       * logic/tests/test_lms_unit.py::test_lms_saturation_and_signs
       * bench logic, cases h1_from_0 and h1_from_31 (h1 within one code of the model's
         optimum), row logic_failures
   * - R4
     - The model's ideal differentiator trains the nominal canceller code. With 5 to 10 ps of
       lag in the canceller, that code leaves an eye-loss ratio of 0.45 to 1.7 with aligned
       neighbours, against a limit of 0.5, where the best transistor code gives 0.13 to 0.29.
     - high
     - The canceller is a bank of capacitors from each neighbour's pad into rx_in, with no
       active stage in the cancelling sign and a lag budget of 3 ps at ss. The model adds each
       code's measured rx_in response from the canceller's block run, and training runs PRBS31
       on all three lines from seeds at least 2^20 bits apart.
     - * tests/test_blocks.py::test_canceller_tables_are_resampled_onto_the_model_grid
       * tests/test_model_training.py::test_trained_canceller_gain_within_one_code_of_the_best
         (both gains on the typical block-run parameters at the tallest eye's code, +4 and +4,
         since the lag search keeps the canceller's own lag)
       * tests/test_train.py::test_neighbours_are_far_from_the_victim_and_a_near_copy_is_caught
       * bench canceller at tt, ss and ff (lag of every code, lag_ps)
       * bench xtalk at tt, row fext_ratio (0.487)
   * - R5
     - At 3 times the nominal coupling with full scale at 2 times, both gains pin at +-15 but
       the residual costs only 20 to 40 mV of a 105 mV eye. The check passes and no flag is
       raised, because the old rule fired only above about 5 times.
     - medium
     - overrange is raised when a canceller gain has sat at +-15 for the last 32 updates of
       the LMS phase, whatever the check then says, and a failed check has its own status
       bit. Each gain is an accumulator in quarter codes that can run past full scale, so the
       sign-sign dither at the clamp cannot hide a pinned gain.
     - * logic/tests/test_train_unit.py::test_train (cases overrange_at_lms_end and
         check_fails)
       * logic/tests/test_lms_unit.py::test_lms_saturation_and_signs (1.2 times full scale is
         flagged, 0.8 times is not)
       * logic/tests/test_cosfex_logic_unit.py::test_train_and_wake (left coupling of 18 codes)
       * bench logic, cases coupling_1.2_sampling_reach (flagged) and
         coupling_0.8_sampling_reach (not flagged), on the canceller's reach at the sampling
         instants over the phases within an eighth of a UI of the typical trained delay, rows
         logic_overrange_flag and logic_failures
       * bench logic, cases coupling_1.2_full_scale and coupling_0.8_full_scale, on the
         whole-waveform full scale. The flag case is a listed miss: 1.2 times that full scale
         lies inside what code 15 covers at the sampling instants (Design notes, Overrange case
         on block-run parameters), and it stands in the project's pending list.
       * fault timeout_never_expires, row logic_overrange_flag
   * - R6
     - A runt edge on a WCK restart, or a reset released near an edge, moves the RX divider
       by one 8 GHz cycle, so every word rotates by 2 bits. The self-synchronising checker
       relocks within 7 bits and wake passes on wrong data.
     - high
     - The latency found in training is kept with the codes. Wake restarts the clock path,
       takes the new alignment in one step from the PRBS checker's lock offset and confirms it
       in two successive words. The bench judges every wake at the kept latency, so data at any
       other latency never counts as clean.
     - * tests/test_train.py::test_wake_judged_at_the_kept_latency
       * logic/tests/test_train_unit.py::test_train (case idle_and_wake)
       * bench logic, cases wake_phase0_at0ps to wake_phase3_at875ps (all four RX divider
         phases at eight restart positions, on the parameters of tt, ss and ff), row
         logic_failures
       * bench model at tt, ss and ff, row wake_time
   * - R7
     - A misnamed clock port makes OpenSTA create a virtual clock with only a warning, every
       register is unclocked, slack reads INF and all five flow rows pass.
     - medium
     - The flow script must fail on any unclocked register, and the planted slip keeps the
       clock bound but types its period in ns where the ASAP7 constraints take ps.
     - Not built yet (the logic's OpenROAD flow and its fault flow_period_in_ns, fourth part of
       the work).
   * - R8
     - Benches share no results, so the block runs repeat for lane and model at three corners,
       for xtalk and for every fault rerun. With 5 to 15 CPU minutes of block runs and 6 to
       16 minutes of lane deck, the ss lane bench needs 22 to 32 minutes on one core against a
       default limit of 30.
     - medium
     - Bench lane and bench model have 60 minutes each, bench delay_line 40, and benches
       slicer_trim, canceller and logic 30. Bench lane and bench model print the CPU seconds of their block runs, training and lane deck together.
       The lane deck starts from a supply ramp, because the whole lane's operating point did
       not solve reliably, and runs with KLU and a 2 ps maximum step (Design notes, section
       Lane).
     - * tests/test_blocks.py::test_measure_wires_each_run_to_its_parameter (CPU seconds of
         every block run added up)
       * tests/test_lane.py::test_deck_launches_neighbours_with_the_victim (KLU in the deck)
       * bench lane and bench model at tt, ss and ff (cpu_seconds, inside their 60 minutes)
   * - R9
     - Revision 1's canceller gain followed res_scale × cap_scale, 0.77 at ff to 1.25 at ss.
       With 15 steps, a full scale of at least 2 times nominal and an LSB of at most a sixth
       of it allow a spread of only 1.25, against 1.62.
     - medium
     - Revision 2's gain is C·(R_s + 20 Ω) and still spreads with res_scale × cap_scale, so
       the budgets are set in multiples of τ_n: full scale at least 1.6·τ_n at ff and an LSB
       of at most τ_n/5 at ss. Full scale is sized between 2.1 and 2.37·τ_n at tt, the window in
       which both hold over the corners.
     - * tests/test_canceller.py::test_sign_summary_takes_the_worse_side
       * bench canceller at tt, ss and ff (full_scale_ratio, lsb_ratio and lsb_min_ratio,
         printed with no row, and the bench fails when the cancelling sign is not monotonic)
   * - R10
     - Lesser points. The eye sum was 69 mV, not 70. The divider was budgeted to 9 GHz, below
       the 10 GHz of the 20 Gb/s stretch. A cal switch that shorts rx_in to a DAC trims at the
       wrong common mode. At ff the delay range is exactly 1 UI, so the eye can straddle codes
       0 and 63. The LMS needs the lag between rx_error and the neighbours' data. The WCK
       termination draws about 6 mW. A six-deep DAC tap tree cannot settle in 8 ns with the
       capacitance that kickback needs. The half-rate StrongARM evaluates for only about 60 ps
       at 48% duty.
     - low
     - The eye sum is corrected in the plan. The divider is sized for 11 GHz at ss. cal
       connects the slicer's own input gate to thr. The margin scan joins the ends of the delay
       range as D2 describes. The LMS searches the lag over +-4 bits. The WCK termination is
       counted in the lane's energy. The DAC is an R-2R ladder with a decoupled output in place
       of the tap tree. The slicer must resolve 10 mV within 60 ps at ss, inside its evaluation
       half-cycle.
     - * divider: no bench runs it above 8 GHz yet (bench lane20g is not built)
       * cal switch: bench slicer_trim at tt, ss and ff, rows slicer_offset and
         slicer_samples
       * delay range: bench delay_line at ff, row delay_range, and the cases of D2
       * lag search: logic/tests/test_lms_unit.py::test_lms (both lags found) and
         ::test_lms_lag_of_the_canceller (the canceller's lag kept with crosstalk one bit past
         it); bench logic, cases train_ff_late_1, 3, 7 and 13 (lags as in train_ff with TRAIN
         started later), row logic_failures
       * WCK termination: bench lane at tt, row lane_energy
       * DAC settling: bench ref_dac at tt, ss and ff (settle_ns, printed with no row)
       * StrongARM: bench slicer_trim at ss, row slicer_resolve
       * fault slicer_tail_one_fin in bench slicer_trim at ss, row slicer_resolve
   * - D1
     - Wake checked only at the kept latency and slipped by whole words. An RX divider that
       restarts 2, 4 or 6 bits away leaves every word misframed.
     - high
     - The alignment is made after the FIFO, on clk, over a window that selects any bit offset
       with 0 to 2 words of delay. Wake starts from the position kept at the last check,
       searches -32 to 31 bits around it and needs the frame in two successive words.
     - * logic/tests/test_align_unit.py::test_align (all 48 positions)
       * logic/tests/test_cosfex_logic_unit.py::test_train_and_wake (eight restart positions,
         each back at the trained latency)
       * bench logic, cases wake_phase0_at0ps to wake_phase3_at875ps on tt, ss and ff and
         wake_again_* at tt, row logic_failures
       * bench model at tt, ss and ff, row wake_time
   * - D2
     - Joining delay code 63 to code 0 puts the centre of a wrapped eye at code 63 or 0 when
       the delay range is longer than 1 UI.
     - medium
     - The margin scan measures the codes per UI from the two eye edges it finds and joins the
       ends only after that offset, or by a codes-per-UI bound when no complete eye appears. A
       flat eye 8 codes tall split across the ends of a 1.05 to 1.15 UI range can still centre
       up to 1.9 codes off (Design notes, section Logic).
     - * tests/test_margin_scan.py::test_centre_over_one_ui (ranges of 1 to 2 UI, the eye at
         16 positions over a UI, centred within one code)
       * tests/test_margin_scan.py::test_scan_engine_cases
       * tests/test_margin_scan.py::test_flat_split_eye_miss (the known miss, an expected
         failure)
       * bench logic, cases train_tt, train_ss and train_ff
   * - D3
     - The 2:1 gearbox between the 2 GHz words and the 1 GHz logic belonged to no block, and
       its clock crossing was undefined in both directions.
     - medium
     - Both gearboxes are logic modules of their own. The TX gearbox runs at a fixed phase
       from clk. The RX gearbox captures on the RX 2 GHz clock, pairs the bytes into 16-bit
       words and crosses into clk through an asynchronous FIFO with Gray pointers, with hold
       and skip slips and a restart.
     - * logic/tests/test_rx_gearbox_unit.py::test_rx_gearbox
       * logic/tests/test_rx_gearbox_unit.py::test_rx_gearbox_slips
       * logic/tests/test_tx_gearbox_unit.py::test_tx_gearbox
       * bench logic, cases rx_clock_* (RX word clock restarted at 44 instants over a word, on
         the parameters of tt), row logic_failures
   * - L1
     - The neighbours sent PRBS7 on other seeds, which is the victim's sequence shifted. Fed
       a neighbour's stream, the bit check found a latency with no errors, so a swapped
       channel port would sign off, and the crosstalk fit absorbed the victim's post-cursors 4
       to 7.
     - high
     - The victim sends PRBS7, the left neighbour PRBS9 and the right neighbour PRBS7 on the
       reciprocal polynomial, none of them a shift of the victim's. The check fails when either
       neighbour's stream fits the received bits as well as the victim's or rx_in does not show
       the victim, and the alignment is searched within one word of the designed latency
       (Cosfex lane architecture, section Channel). In training all three lines run PRBS31
       from seeds far apart.
     - * tests/test_lane_measure.py::test_neighbour_stream_fails
       * tests/test_lane_measure.py::test_port_swapped_lane_fails
       * tests/test_lane_measure.py::test_designed_latency_window_is_one_word
       * tests/test_lane.py::test_stimulus_sends_three_different_patterns
       * tests/test_prbs.py::test_reciprocal_prbs7_is_prbs7_backwards_and_no_shift_of_it
       * tests/test_train.py::test_a_neighbour_stream_fails_the_run
   * - L2
     - The -20 dB FEXT of the specification is against the near-end incident wave, but the
       canceller differentiates the neighbour's far-end pad voltage, which has lost 8 dB. It
       must match about -12 dB at 8 GHz, a τ_n of 4 to 5 ps, not 2 ps. The first canceller
       reached about a quarter of τ_n, lagged the victim's FEXT by 10 to 21 ps, and its fitted
       codes changed sign between corners on a symmetric channel.
     - high
     - The canceller bench measures τ_n on the channel before any sizing, and every canceller
       budget is a multiple of it. Each neighbour has a binary bank of capacitors from its pad
       into rx_in, switched on the pad side, with no added delay, and full scale is sized
       between 2.1 and 2.37·τ_n at tt. The codes come from training.
     - * tests/test_canceller.py::test_known_coupling_through_a_known_pole
       * bench canceller at tt, ss and ff (tau_n_ps, full_scale_ratio, lsb_ratio and lag_ps)
       * bench logic, cases coupling_0.8_full_scale and coupling_1.2_full_scale
       * bench xtalk at tt, row fext_ratio (0.487)
   * - L3
     - The eye height was the opening alone, so with vref 5 mV outside the eye it still read
       330 mV. It was read at the clock crossings, though the slicer decides a few ps later
       (runs with 39 and 35 mV at the crossing made 4 and 17 errors), and each phase saw only
       116 of the 127 PRBS7 positions.
     - high
     - The eye is taken at the slicer clock crossing plus the aperture offset from the
       slicer's block run, over 258 UI, and the lane fails when a phase misses any of the 127
       positions. The margin of the eye about the simulated thresholds is printed beside the
       height.
     - * tests/test_lane_measure.py::test_threshold_outside_the_eye_gives_a_negative_margin
       * tests/test_eye.py::test_threshold_outside_the_eye_gives_a_negative_margin
       * tests/test_lane_measure.py::test_eye_follows_the_aperture
       * tests/test_lane_measure.py::test_good_lane_passes_with_its_eye
       * bench lane at tt, ss and ff (eye_margin_mv beside eye_height_mv)
   * - L4
     - Word capture was an ideal sampler, so outputs 10 mV either side of VDD/2 decoded as
       264 good bits.
     - high
     - Each word output must sit within 15% of a rail at its capture edge and must not cross
       VDD/2 within 100 ps of it. An output that never changes fails, and so does a supply
       current missing from the run.
     - * tests/test_lane_measure.py::test_mid_rail_output_fails
       * tests/test_lane_measure.py::test_stuck_output_fails
       * tests/test_lane_measure.py::test_neighbour_stream_fails
       * tests/test_lane_measure.py::test_misnamed_supply_fails
       * The 100 ps stability check has no case of its own.
   * - L5
     - The vref, h1, delay, canceller and launch codes of the first lane came from a fit whose
       log was not kept, the code files' headers were changed after the fit, and the
       canceller's step of 1 mV a code was a typed-in value.
     - medium
     - Bench lane runs the block runs, builds the model, trains the logic on it in Icarus and
       runs the corner's transistor deck at the trained codes, all in one run. The TX launch
       delay is measured in every lane run and checked against the model's.
     - * tests/test_bench.py::test_lane_mode_compares_the_model_eye_with_the_transistor_eye
       * tests/test_bench.py::test_lane_mode_without_the_lane_runner_fails
       * tests/test_lane_measure.py::test_wrong_launch_fails
       * bench lane at tt, ss and ff, rows lane_errors, lane_bits and model_agreement
       * the lane deck takes no code from a file: bench lane writes the codes of its own
         training to its run folder (tests/test_bench.py::test_trained_codes_file_reads_back)
   * - L6
     - 37.5 Ω·res_scale plus the enable switch gives 46.8 Ω at ss and 33.8 Ω at ff, outside
       40 Ω +-15%, and the resistor alone spreads by +-15%.
     - medium
     - A coded termination of a base leg and binary legs, each with its own switch, about 2%
       of 40 ohm a code. Bench driver finds its code beside the driver's two codes, and the
       DRIVER register carries all three. Bench canceller and bench slicer_trim, which hold no
       driver, search the same code themselves.
     - * bench driver at tt, ss and ff (termination_code, termination_ohm, the table per code)
       * tests/test_train.py::test_training_starts_from_the_calibrated_driver_and_termination_codes
       * tests/test_bench.py::test_lane_takes_the_calibrated_driver_and_termination_codes
       * bench lane at tt, ss and ff, with the termination at the code of bench driver
   * - L7
     - thr_lo sat 2 LSB below its code's level in the first lane. Slicer kickback was blamed,
       but two clocked slicers with a random input moved the DAC output by under 0.1 mV on
       average at tt.
     - low
     - The shift came from the code file changing under the run, not from the circuit (Design
       notes, section Lane). The thresholds now start at their codes' levels, and the lane
       prints each DAC's level in place beside its level alone at the same code.
     - * bench lane at tt, ss and ff (dac_thr_hi_shift_lsb, dac_thr_lo_shift_lsb and
         dac_thr_err_shift_lsb, printed against the 1/2 LSB budget with no row)
       * bench ref_dac at tt, ss and ff (kickback_lsb, printed with no row)
       * tests/test_ref_dac_post.py::test_kickback_mean_and_peak
   * - L8
     - Lesser points. The WCK termination burns 6.1 mW through two 40 Ω legs to VDD,
       although the receiver is AC coupled. One driver code sets both the pull-up and the
       pull-down, whose ratio already differs by 5% at ss. The divider's reset and its
       complement reach the master one inverter apart, so a release 12 ps before an edge
       leaves q4 and q4b equal for 13 ps. The hold of dfe_select at ff is about five gate
       delays against the cko/ckob skew. The clock buffer's loads differ (23 against 18 fF).
       The clock receiver draws crowbar current when WCK stops.
     - low
     - Differential WCK termination, separate pull-up and pull-down codes, the divider reset
       retimed on its own clock, the hold of dfe_select checked with +-5 ps of skew, balanced
       clock-buffer loads and a receiver gated in idle.
     - * bench driver at tt, ss and ff (driver_pd_code, driver_pu_code, pulldown_ohm and
         pullup_ohm at VDD/2 and at 0.8 VDD; rows driver_pulldown and driver_pullup)
       * bench clock_start at tt, ss and ff (differential swing and duty cycle on the tapped
         WCK termination, the power in its legs, idle current and restart from a stopped WCK)
       * bench divider_reset at tt, ss and ff (release swept from -30 to +20 ps of the edge)
       * bench dfe_select_hold at tt, ss and ff (ckob on time, 5 ps late and 5 ps early)
       * bench delay_line at tt, ss and ff (cko_ckob_skew_max_ps into the real loads)
       * bench lane at tt, row lane_energy, with the power dissipated in the WCK
         termination's legs (energy_wck_termination_pj_per_bit)
       * tests/test_clock_benches_post.py and tests/test_energy.py
   * - S1
     - The far-end pad is about 19 Ω at 8 GHz, so each coupling capacitor loads rx_in. At the
       trained code the rx_in time constant becomes about 15 ps, and 25 to 32 ps with the
       unused units attached. A linear estimate takes the ss eye from 82 mV to 75 mV, or to
       49 mV with full arrays.
     - high
     - The switches sit on the pad side of each unit, so their parasitics load the 200 fF pad
       rather than rx_in, and R_s is 330 Ω. The load of the trained capacitance on rx_in is
       inherent, and the DFE takes the first post-cursor that it adds.
     - * bench canceller at tt, ss and ff (rx_in_cap_off_ff, rx_in capacitance at every code,
         pad_cap_full_ff, lag_ps at ss)
       * bench lane at ss, row eye_height_ss
   * - S2
     - In a 4-entry asynchronous FIFO the pointers' round trip through two synchronisers each
       way frees a slot only 6 or 7 RX edges after it was written. At one word a cycle four
       writes alternate with three drops, and 43% of the words are lost at every phase.
     - high
     - The FIFO has 8 entries, reads start at a fixed fill, and full and empty are error flags
       only.
     - * logic/tests/test_rx_gearbox_unit.py::test_rx_gearbox (16 RX phases over a word at
         three clock periods, no word lost and no flag)
       * logic/tests/test_rx_gearbox_unit.py::test_rx_gearbox_slips (a 1% frequency offset
         raises a flag)
       * bench logic, cases rx_clock_* on the parameters of tt, row logic_failures
   * - S3
     - A trial slip on the RX side costs at least 5 words, so 16 trials take up to 80 words,
       96 with settling, against 64. A restart 250 ps later can move a word across a clk edge,
       which adds 16 bits of latency that no slip of 0 to 15 undoes.
     - high
     - The alignment is made on clk after the FIFO, by 48 positions over a 32-bit window with
       0 to 2 words of delay, and wake takes it in one step from the PRBS checker's lock
       offset, searched -32 to 31 bits around the kept position.
     - * logic/tests/test_align_unit.py::test_align
       * bench logic, cases wake_phase0_at0ps to wake_phase3_at875ps on tt, ss and ff, and
         cases rx_clock_* at tt with restarts 1 ps either side of the clk edges, row
         logic_failures
       * bench model at tt, ss and ff, row wake_time
   * - S4
     - 256 instants a phase need about 76 words, 48 CPU minutes at 4.7 s a bit and 56 with
       training, against 60. Five xtalk runs of 1016 bits at about 0.75 s a bit take 63
       minutes against a default of 30.
     - medium
     - The eye needs only 254 UI, where each phase sees all 127 PRBS7 positions, and the lane
       takes 258 UI from 40 words. The lane deck runs with KLU and a 2 ps maximum step, and
       each DAC is an R-2R ladder of 26 transistors (Design notes, sections Lane and
       Receiver). The xtalk bench
       is planned with 508 bits a run and its own minutes.
     - * tests/test_lane_measure.py::test_good_lane_passes_with_its_eye (at least 255
         instants and 32 compared words)
       * bench lane at tt, ss and ff (cpu_seconds, inside its 60 minutes)
       * bench xtalk at tt, row fext_ratio (0.487)
   * - S5
     - The transient fit (4.05 ps) and the 8 GHz ratio (4.9 ps) differ by 21%, and the
       full-scale window is 13% wide, so a canceller sized on one misses on the other, with
       1.41·τ_n at ff or an ss LSB of τ_n/4.4.
     - medium
     - τ_n is defined once, as the least-squares coefficient that fits the victim's FEXT at
       rx_in to -τ·dV/dt of the neighbour's pad voltage through the same rx_in pole, over the
       whole waveform. The canceller bench fits it on 4096-bit patterns rebuilt from measured
       step responses, fails when that rebuild misses the transistor fit by more than 2%, and
       fails when left, right and two seeds spread by more than 3%.
     - * tests/test_canceller.py::test_known_coupling_through_a_known_pole
       * tests/test_canceller.py::test_a_factor_of_two_in_the_pole_is_seen
       * tests/test_canceller.py::test_swapped_sign_comes_back_negative_and_is_refused
       * bench canceller at tt, ss and ff (tau_n_ps, tau_n_spread_pct and
         superposition_error_pct)
       * bench xtalk at tt, row fext_ratio (0.487)
   * - S6
     - The gm-cell canceller of revision 2, with one neighbour at full code and 2.8 mA a tail,
       met its full scale (9.9 ps at tt, 7.8 ps at ff) but lagged 4.1 ps at ss in small
       signal. Its rising and falling edges fitted at +10.8 and -3.6 ps, because the pad-side
       device leaves saturation near VDD, and it put 13 fF a neighbour on rx_in against about
       3. At 8 mW a neighbour the small-signal lag came to 2.5 ps, but the edges did not.
     - high
     - Each neighbour drives a bank of capacitors from its pad into rx_in, switched on the
       pad side with bootstrapped switch gates and a keeper on every floating plate, and R_s
       is 330 Ω. The opposite sign drives the bank from a linear inverting stage whose lag is
       stated. That sign is not monotonic near full code (Design notes, section Canceller).
     - * tests/test_canceller.py::test_lag_of_a_delayed_copy
       * tests/test_canceller.py::test_sign_summary_takes_the_worse_side
       * bench canceller at tt, ss and ff (lag_ps, opposite_lag_ps, full_scale_ratio,
         lsb_ratio, rx_in_cap_off_ff, pad_cap_full_ff, opposite_pad_cap_full_ff and power_mw)
       * bench xtalk at tt, row fext_ratio (0.487)
   * - T1
     - Bench xtalk divided the trained loss by an aligned canceller-off loss of 3.4 to 4.1 mV
       from five 512-bit runs, and the right neighbour's reciprocal PRBS7 shares the victim's
       127-bit period. One h1 code or 0.1 mV moved the ratio by about 0.8, and recorded runs of
       one design gave 1.27, 0.49, 1.21, 0.37, -0.003 and 0.296.
     - high
     - The bench measures the two-block bench's edge responses on transistors (victim, each
       neighbour, at canceller code 0 and at the trained codes, with the bus's two other banks
       on the pad) and superposes them over 2^15 bits of PRBS31 on each line at neighbour skews
       of 0, 1/4, 1/2 and 3/4 UI, each skew at the codes that the logic trains on the model at
       that skew, each eye with its own least-squares h1 at its own best phase. Two full
       transistor runs of 262 bits check the superposition, and the bench fails when a height
       or loss misses by more than 1 mV. The slicer clocks are held, because their kickback at
       the sampling instant follows the other phase's decisions and no superposition carries
       it. The honest aligned ratio is 1.151, so the row stands in the pending list after three
       recorded attempts (Design notes, Crosstalk row on the two-block bench).
     - * tests/test_xtalk.py::test_known_residual_ratio_is_recovered (0.3 within 0.05 with h1
         one code either side)
       * tests/test_xtalk.py::test_check_run_fails_when_the_superposition_misses
       * tests/test_xtalk.py::test_agreeing_check_passes_and_each_miss_fails
       * tests/test_xtalk.py::test_worst_skew_is_picked_in_either_order
       * bench xtalk at tt, row fext_ratio (1.151 aligned, pending)
   * - T2
     - After training at tt, IDLE, DELAY written to 20, 22, 59 or 63 and WAKE, STATUS read
       trained and rx_valid after 44 to 58 words while 13 to 49 of about 80 valid words
       carried errors. rx_valid rose after two matching words.
     - high
     - Wake confirms the new frame over 16 error-free words (256 bits) before rx_valid and
       sets wake_failed otherwise. A write to any trained code while trained is set clears
       trained and rx_valid, and a WAKE then sets train_needed and never raises rx_valid.
     - * logic/tests/test_train_unit.py::test_train (wake_window, code_written_in_idle)
       * bench logic, idle-write cases (DELAY 20, 22, 59 and 63, a VREF and a trim, each
         followed by WAKE) on tt, ss and ff, row logic_failures
       * bench model at tt, ss and ff, row wake_time
   * - T3
     - With 4 dB more victim loss at 8 GHz centring moved to delay 16, the search kept lags
       (1, 1), both gains railed at +15 and overrange was raised at nominal coupling (model eye
       45.2 against 79.8 mV at +5/+5); at 6 dB the gains ended +15/-1.
     - high
     - The nine lags are counted in parallel over the same words, the probe's effect chooses
       the lag from lag 0 outwards so that equal sums keep lag 0, and a gain that saturates in
       its coarse updates falls back to the adjacent lag. Each gain follows the correlation at
       its lag and the adjacent lag with the larger search sum. The trainings now end trained
       with eyes within 0.1 to 4.7 mV of the tallest, but one gain a seed ends 2 to 4 codes
       from the tallest eye's, a listed miss (Design notes, Summed-lag rule where the canceller
       reaches one lag).
     - * logic/tests/test_lms_unit.py::test_lms_lag_monte_carlo (24 seeded trials)
       * logic/tests/test_lms_unit.py::test_lms_lag_of_the_canceller
       * logic/tests/test_lms_unit.py::test_lms_gain_with_fext_spread (a listed miss)
       * bench logic, cases victim_loss_4dB and victim_loss_6dB over three seeds (their gain
         checks listed misses), row logic_failures
   * - T4
     - At ss the trained h1 was 6 codes (31.1 mV) where the first post-cursor at the trained
       instants was 41.6 mV, and the trained instant sat 7.5 ps early, half of it in the model.
     - high
     - The model's victim edges carry the load that the canceller at its code puts on rx_in,
       fitted from victim pulses at four codes, which was the 4 to 5 ps of the model's timing.
       The margin scan rounds a centre on a half code to the later code. The LMS adapts h1 on
       the zeros' patterns as well as the ones', whose post-cursors differ because the line
       rises and falls differently, and re-adapts h1 for 1024 words after re-centring.
     - * bench logic, cases train_tt, train_ss and train_ff (h1 within one code of the
         model's post-cursor at the trained instant, delay within one step of the model's eye
         centre), row logic_failures
       * bench lane at tt, ss and ff, rows eye_height_ss and phase_agreement (stretch)
       * tools/lane_timing.py on a lane run folder (model against transistor eye centres)
   * - T5
     - The delay line's switched load capacitors are written (C - 0.15 fF·wire_scale)·cap_scale,
       so the doubled wire loads cannot reach the delay line.
     - medium
     - Not built yet: the doubled-wire datasheet carries it.
     - Not built yet (doc/datasheet_double_wire in the pending list).
   * - T6
     - At tt the bench WCK source delivers 2.28 mW into the clock pair, and only the 0.196 mW
       dissipated in the termination legs was counted in the lane's energy.
     - medium
     - The lane integrates v·i of both bench WCK sources over the same whole words as the
       supplies, as the transmit side's push-pull clock driver would draw it from VDD, adds it
       to energy_pj_per_bit and prints it as energy_wck_driver_pj_per_bit. The legs'
       dissipation is part of it and is printed beside it, no longer added.
     - * tests/test_energy.py::test_push_pull_sources_of_known_power
       * tests/test_energy.py::test_source_without_its_current_fails
       * bench lane at tt, row lane_energy
   * - T7
     - Bench clock_start restarted WCK at 1.5 ns, while the receiver's parked node was still
       at 0.28 of its swing, so its 26.9 uA idle current was start-up current, and the model's
       restart time came from a run started 250 ps after power-up.
     - medium
     - Bench clock_start starts from the parked state by initial conditions and reads the idle
       current over the last nanosecond before the restart, and the block run that gives the
       model its restart time starts from the operating point with the enable low: 0.52, 3.05
       and 0.41 uA, restart 2.63, 3.42 and 1.98 ns at tt, ss and ff.
     - * tests/test_clock_benches_post.py::test_idle_current_is_read_in_the_last_nanosecond_before_the_restart
       * bench clock_start at tt, ss and ff (outside CI)
       * bench model at tt, ss and ff, row wake_time
   * - T8
     - The victim pad carried none of the bus's other canceller banks, which put 33.3 fF at
       8 GHz and 50.5 fF at 1 GHz on a pad at full code and feed each neighbour's rx_in back.
     - medium
     - Two canceller cores at the trained codes hang on the victim pad in the lane and xtalk
       decks, each into a dummy rx_in behind R_s with its wire load and six slicer inputs, the
       far side of each on a quiet pad at the victim's other code. Bench canceller prints the
       pad capacitance at 1 and 8 GHz: 32.8 and 51.5 fF at tt at full code. The block runs
       that feed the model do not carry the banks.
     - * tests/test_bus.py::test_each_bank_faces_the_victim_pad_with_that_pair_code
       * tests/test_canceller.py::test_known_capacitor_reads_back
       * bench canceller at tt, ss and ff (pad_cap_full_ff and the 1 GHz figure, outside CI)
       * bench lane at tt, ss and ff; bench xtalk at tt
   * - T9
     - At ff with res_scale 1.15 and cap_scale 1.10 the largest step was 0.227·tau_n, and a
       unit small enough for that left 1.55·tau_n of full scale at the opposite crossing.
     - medium
     - A range bit adds a quarter unit to every bit of the cancelling sign where the
       termination code is below 17 (set at tt, ff and the ss crossing, clear at ss and the ff
       crossing, with 1 to 2 codes of margin), set by the logic from the calibrated code. Full
       scale 1.70 to 2.46·tau_n and largest step 0.142 to 0.180·tau_n at the five corners and
       crossings.
     - * tests/test_canceller.py::test_range_bit_follows_the_termination_code
       * logic/tests/test_cosfex_logic_unit.py::test_reset_known (cancel_range at termination codes 0 to 26)
       * bench canceller at tt, ss, ff and both passive crossings (outside CI)
   * - T10
     - The error slicer sat on cko only, so the clock-synchronous part of rx_in was +0.5 mV at
       the even instants and +7.0 mV at the odd ones, and the odd eye set the margin.
     - medium
     - A sixth, dummy slicer on ckob carries the error slicer's input, threshold, trim bank and
       output load, in the receiver, the block runs and the offset tables, and the clock
       buffer's ckob balance load became one deserialiser clock inverter. The lane prints each
       phase's offset of the opening's middle against the thresholds.
     - * tests/test_eye.py::test_phase_offsets_follow_a_shifted_phase
       * tests/test_eye.py::test_phase_without_zeros_fails
       * bench lane at tt, ss and ff (phase_offset_difference_mv within 2 mV)
   * - T11
     - The stock ASAP7 flow left -412 ps of setup slack at the slow corner after 21 minutes of
       repair, 26,285 cells, and detailed routing unfinished after 84 minutes.
     - high
     - Not built yet: the logic's pipelining and the flow bench carry it.
     - Not built yet (bench/flow and the five flow rows in the pending list).
   * - T12
     - The clean run of 98ea886 spent about 10,300 CPU seconds, about 86 minutes on two cores
       before any flow.
     - high
     - Every bench prints cpu_seconds (deck benches read ngspice's own CPU time from the
       scheduler and stop when they cannot). The victim and FEXT block runs take the decoded
       cores, the canceller response deck its core, the lane deck the slicers without their
       decode, the delay-line deck the deserialiser's clock-pin stages and B-source stimuli,
       and the logic bench runs its cases on two simulator processes. Bench lane, model, xtalk,
       delay_line and slicer_trim are still over their budgets and stand in the pending list.
     - * tests/test_deck_cpu.py::test_unreadable_time_stops_the_run
       * cpu_seconds of every bench in the .ci/run; the sum in each closing note
   * - T13
     - Lesser points: ref_dac at the fast crossings, LAG -4/-4 with quiet neighbours,
       STATUS.timeout kept into the next wake, a margin-scan test against 1.0000000000000009,
       the even/odd spacing, divider_reset from q4 = q4b, the serialiser's even/odd width,
       dfe_select's loop at ss, the opposite sign at codes -13 to -15, WCK at 152 mV at two
       crossings, three generated netlists.
     - low
     - LAG now stays at 0 with quiet neighbours and TRAIN or WAKE clears STATUS.timeout. The
       delay-line bench prints even_odd_spacing at every code. The rest is not built yet: the
       doubled-wire datasheet and the crossed corners carry it.
     - * logic/tests/test_lms_unit.py::test_lms_lag_of_the_canceller (quiet_neighbours)
       * logic/tests/test_train_unit.py::test_train (timeout_cleared_by_commands)
       * bench logic, case quiet_neighbours, row logic_failures
       * bench delay_line at tt, ss and ff (even_odd_spacing)
       * the rest not built yet (doc/datasheet_double_wire in the pending list)
   * - T14
     - At the slow corner clk's tree is 198 to 265 ps deep and tx_clk2's 46 to 75 ps, so the
       TX gearbox's middle-of-cycle marker failed setup by 136 ps.
     - high
     - Not built yet: the logic's flow carries it.
     - Not built yet (bench/flow in the pending list).
   * - U1
     - Nine lags searched one at a time see 15 to 33 useful error samples a lag in 300 words,
       and the wrong lag wins in 35 to 68% of searches.
     - high
     - The nine lags are counted in parallel over the same words on 12-bit saturating
       counters.
     - * logic/tests/test_lms_unit.py::test_lms_lag_monte_carlo (24 seeded trials, all 48
         lags found)
       * bench logic, victim-loss cases over three seeds, row logic_failures
   * - U2
     - No wake window that fits 64 words can check a code written in idle: a code at the
       eye's edge passes 256 bits 77% of the time at a bit error rate of 1e-3.
     - high
     - A code written while trained clears trained, and WAKE reports that training is needed.
     - * logic/tests/test_train_unit.py::test_train (code_written_in_idle)
       * bench logic, idle-write cases on tt, ss and ff, row logic_failures
   * - U3
     - Time-shared at k frame offsets a word, the checker's lock takes 2 + 64/k words, so the
       wake fits 64 words only with k of 8 or more.
     - medium
     - Not built yet: the logic's flow narrows the checker. Today's checker compares all 64
       offsets a word, and the worst wake of bench logic takes 59 to 61 words.
     - * bench model at tt, ss and ff, row wake_time
       * the time-shared checker not built yet (bench/flow in the pending list)
   * - U4
     - The crosstalk row applied one trained code at skews it was never trained for.
     - medium
     - Each skew is judged at the codes that the logic trains on the model with the neighbours
       launched that skew late. The model's canceller tables run about 6 ps late on the
       two-block bench, so the codes trained at 1/2 and 3/4 UI are not the bench's best.
     - * tests/test_xtalk.py::test_model_skew_moves_only_the_neighbours
       * bench xtalk at tt, each skew's codes and losses
   * - U5
     - The lane and xtalk budgets could not be met, and the sum left out driver and lane20g.
     - medium
     - Budgets of lane 900, xtalk 550, driver 30 and lane20g 600 CPU s, each bench printing
       cpu_seconds.
     - * cpu_seconds of every bench in the .ci/run; the sum in each closing note
   * - V1
     - The lane's code ports took decoded levels and both word clocks stayed inside, so the
       logic could not be wired to it.
     - low
     - The cells' decoders sit in receiver and transmitter, and rx_clk2 and tx_clk2 are ports.
     - * tests/test_lane_wiring.py
