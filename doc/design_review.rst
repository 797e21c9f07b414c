Design review
=============

The lane plan was reviewed once before design work by reading, with arithmetic and small
numpy estimates of the channel. A second reading of the plan and the specification added
cases D1 to D3. No circuit was simulated for either reading. The first transistor lane was
then reviewed from its netlists, its bench and its typical waveforms (L1 to L8), and the
revised plan was read again, with two feasibility runs of the canceller (S1 to S6). The table
gives each failing case, its severity, the fix (or the reason for none) and the test or run
that covers it now. "Not built yet" means the part that carries the fix comes later. Those
entries stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A model that slices with one fixed residual offset makes every trim search end at
       +-31, about 124 mV of offset against a half-eye of 35 to 50 mV.
     - high
     - The model will take each lane slicer's untrimmed offset and its offset per trim code
       from block runs at the lane seed. The lane's slicers carry that seeded draw now
       (``cosfex/mismatch.py``), and their trim codes come from a search on the same draw
       (``tools/trim_search.py``).
     - Lane bench at tt (met). Model test and the reversed-trim fault: not built yet.
   * - R2
     - The model has no absolute timing, so a trained delay code can miss the transistor eye
       by 16 to 32 ps at ss.
     - high
     - Model timing will be measured from the bench 8 GHz edge. The lane bench measures the
       eye at the real slicer clock crossings and launches the neighbours at the victim's
       measured TX launch delay.
     - Lane bench eye figures at every corner. phase_error_ps and model_agreement: not built
       yet.
   * - R3
     - One static error threshold drives h1 to the clamp within about 32 updates.
     - high
     - The LMS will alternate thr_err between vref + dlev + h1 and vref + dlev - h1 in
       32-word blocks. The error slicer and its own DAC are in the lane now.
     - Not built yet (logic).
   * - R4
     - The canceller's lag is not in the model, so the trained gain is wrong on transistors.
     - high
     - The canceller is built with its delay budget (within 3 ps of the victim's pad-to-rx_in
       delay). The model will use its measured gain and delay per code.
     - fext_ratio bench: not built yet.
   * - R5
     - Overrange needs a closed eye, so 3x nominal coupling raises no flag.
     - medium
     - The flag will be raised when a gain has sat at +-15 for the last 32 LMS updates.
     - Not built yet (logic).
   * - R6
     - A runt WCK edge moves the RX divider by one 8 GHz cycle and wake does not see it.
     - high
     - The latency is kept with the codes, and wake checks at it. Extended by D1.
     - Not built yet (logic, model).
   * - R7
     - A misnamed clock port makes every register unclocked and the flow rows pass.
     - medium
     - The flow script will fail on any unclocked register, and the planted slip types the
       period in ns.
     - Not built yet (flow).
   * - R8
     - Block runs repeat ten times and the slow lane can pass 30 minutes.
     - medium
     - Bench lane has 60 minutes and the lane prints the CPU seconds it used. The deck starts
       from a supply ramp, not from its operating point, which did not solve reliably (see the
       design notes), and costs about 1,500 CPU seconds a corner.
     - Lane bench (cpu_seconds at each corner).
   * - R9
     - With gain following res_scale x cap_scale, the canceller's range and resolution
       cannot both hold over corners.
     - medium
     - The canceller's unit current comes from a constant-gm bias on a resistor like R_s.
     - Canceller bench over codes: not built yet.
   * - R10
     - Lesser points: the eye sum, the divider's top frequency, the cal switch's common
       mode, a 1 UI delay range at ff, the LMS lag, the WCK termination's power, the DAC's
       settling and the StrongARM's evaluation time.
     - low
     - The divider is built for 11 GHz, the cal switch connects the slicer's own gate to
       thr, the DAC has a flat one-level decoder, and the WCK termination is counted in the
       lane's energy. The wrap of the delay scan is taken up by D2.
     - Lane bench energy at tt. The rest: the block benches, not built yet.
   * - D1
     - Wake checks only at the kept latency and slips by whole words. An RX divider that
       restarts 2, 4 or 6 bits away leaves every word misframed.
     - high
     - Wake must find the latency at any bit offset and apply that slip to the words within
       64 words. The model's wake case must run from all four RX divider phases.
     - Not built yet (logic, model). The lane bench itself compares bits at any bit offset.
   * - D2
     - Joining delay code 63 to code 0 puts the centre of a wrapped eye at code 63 or 0 when
       the range is longer than 1 UI.
     - medium
     - The margin scan must join the two ends only after offsetting them by the measured
       number of codes per UI, and its pytest cases must sweep the eye across a full UI for
       ranges from 1 to 2 UI.
     - Not built yet (logic).
   * - D3
     - The 2:1 gearbox between the 2 GHz words and the 1 GHz logic belongs to no block, and
       its clock crossing is undefined in both directions.
     - medium
     - The gearbox must be a real block with slip control and a defined clock relation or a
       small FIFO, tested with the RX word clock swept over a full word period.
     - Not built yet (logic). The lane bench feeds and reads 2 GHz words directly.
