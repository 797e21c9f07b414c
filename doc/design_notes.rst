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
   its own spread (1.47 and 0.76 of its tt resistance), so the termination reads 46.8 ohm at ss
   and 33.8 ohm at ff, outside 40 ohm +-15%. No switch size cures this. A coded termination, like
   the driver's, is the fix, and it is not built yet. No row of the specification depends on it.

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
   the plan. The canceller's bench and the fext_ratio row are not built yet.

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
   The two 40 ohm WCK terminations alone draw 6.0 mW at tt, so the clock receiver and its
   termination take 6.09 mW against their 6.0 mW share. The delay line and clock buffer use at
   most 0.66 mW of their 4.0 mW, so the lane total is not at risk.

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
   In the lane at tt, thr_lo settles 11 mV (2 LSB) below its code's level while thr_hi is within
   0.1 mV, although the DAC alone is within 0.01 LSB at every code. The likely cause is the
   average kickback current of the two low slicers into the DAC's 1.2 kohm output. The eye is
   measured against the thresholds as simulated, so the figures hold, but the kickback budget of
   half an LSB is not met in the lane. The slicer and DAC benches, not built yet, must show it.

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

Lane codes
----------

The code files in ``codes/`` were written by ``tools/find_codes.py`` from these sweeps, all on
the schematic at each corner, with the lane seed 11:

- Driver code search (``tools/driver_code.py``, 32 codes at VDD/2): code 16 at tt (39.5 ohm
  pull-down, 39.9 ohm pull-up), 24 at ss (39.4 and 41.5 ohm), 10 at ff (40.1 and 39.5 ohm).
- Trim search (``tools/trim_search.py``, binary search in cal mode on each of the five slicers at
  its lane-seed draw): ehi -7, elo -2, ohi 0, olo +1, err +3 at tt, with residual offsets from
  -2.25 to +2.75 mV. At ss -8, -2, 0, +1, +4, and at ff -8, -2, -1, +1, +3.
- Delay sweep (``tools/delay_sweep.py``, 64 codes): mean step 1.57 ps at tt, 2.22 ps at ss and
  1.12 ps at ff.
- Lane runs at each corner, from whose rx_in samples at the slicer clock crossings a
  least-squares fit over the sampling phase gives the phase of the widest conditioned eye (the
  delay code), the eye's middle level (the reference code) and the first post-cursor (h1), and a
  joint fit with the neighbours' transitions gives the canceller correction. Each corner's file
  says which run it came from.

Eye height at ss
   The slow lane's conditioned eye is 34.7 mV against the 40 mV of the specification, in the
   run of ``.ci/run`` on 2026-12-19, with 0 errors in 264 bits. This is the first recorded
   attempt. Its codes come from one lane sweep, the canceller reaches only about half its planned
   range, and the kickback of the slicers shows as a dip in rx_in at every sampling instant
   (``doc/plots/eye_tt.png``). The row stays open in ``signoff/pending``.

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

Netlist generators
   The driver, DFE select and deserialiser netlists are written by the scripts in
   ``tools/netlists/``, and each says so under its title. Running each script gives the netlist
   that the lane was signed off with, apart from that note line. The first clock buffer, delay
   line and canceller netlists were also generated, but with parameter sets that were not
   recorded, so those three files are kept by hand from now on. The R-2R reference DAC is
   written by hand, and its old generator was removed with the tap decoder.
