Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. Each fault below came with a failing case worked by hand. The fix went
into the plan or into the first circuits, and every finding names the test or run that covers it.
The status column says what that test or run showed at the last recorded run, and nothing more.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A fixed pump current against a starved line spans 30 to 170 times in line gain between 4 ns
       at ss and 12 ns at ff. Sized for 12 ns the loop locks too slowly at 4 ns, and sized for 4 ns
       it rings or diverges at 12 ns.
     - lock or phase error fails
     - Pump current mirrored from a replica of the starving NMOS on vctrl, so the loop gain per
       cycle stays within 0.05 to 0.5.
     - dll bench at 4 and 12 ns, every corner; prints loop_gain
     - Met. Pump current of four replica starver currents. In the CI run of c66efa6, at the 25 ps step ceiling, the loop gain is 0.076 (ss_hot, 4 ns) to 0.330 (ff_cold, 12 ns), so ss_hot at 4 ns sits below the 0.1 of the budget and locks in 69 cycles, and every corner locks at 4 and 12 ns within 17 to 69 cycles.
   * - R2
     - Below the zero-temperature point the starving current rises with temperature, so ff_hot is
       the fastest corner at low vctrl, and 750 ps per stage there needs vctrl near 0.28 V.
     - lock fails at 12 ns, ff_hot
     - Stage sized so that 750 ps is reached at ff_hot with vctrl of 0.5 V or more.
     - dll bench at 12 ns, ff_hot; prints vctrl_v
     - Met. 750 ps per stage at ff_hot is reached at vctrl = 0.646 V with 0.10 V of overdrive (a stage run), and the dll bench at ff_hot and 12 ns locks there in 26 cycles with 8.2 ps of phase error.
   * - R3
     - Only pull-downs are starved, so rising and falling edges see different loads and the low
       phase of the reference vanishes within 8 to 16 stages.
     - the DLL does not work
     - Both starved nodes of a stage carry the same load.
     - dll bench at 4 and 12 ns; prints duty_pct of the master output
     - Fixed. Master output duty 45.4 to 48.5% at 4 and 12 ns at every corner.
   * - R4
     - ss is slower cold than hot, so 4 ns would lock with vctrl within 0.35 V of vdd, the UP
       source leaves saturation and pump mismatch gives 25 to 40 ps of static error.
     - phase error margin lost
     - Stage of 170 ps or less at vctrl = vdd at ss_cold, PFD reset pulse of 150 ps or less.
     - dll bench at 4 ns, ss_cold; prints vctrl_v
     - Mostly met. A stage at vctrl = vdd takes 168.9 ps rising and 170.9 ps falling at ss_cold (a stage run), and ss_cold at 4 ns locks with vctrl at 0.916 V (vdd less 0.70 V) and 14.7 ps of phase error (CI run of c66efa6). The phase detector's reset pulse is 157 to 368 ps against 150 ps (listed).
   * - R5
     - Nothing between trig and the pixel switches tracked the lock. Six to nine plain gates add
       0.6 ns at ss_cold and the peak error reaches 1.7 taps.
     - capture peak fails at ss_cold
     - Tap buffers and Start and Stop drivers are starved stages on vctrl, loaded as in the master
       line.
     - row bench at every corner (peak_error_taps); taps bench times the pixel switch gates
     - Fixed. In the CI run of c66efa6 the peak error is 0.129 tap at tt and 0.277 tap at worst (ff_cold).
   * - R6
     - Pixels whose window closes early keep collecting after Stop. At ff_hot the photodiode goes
       below ground and the off Stop switch drains IN, adding 7 to 20% of full signal.
     - capture rows fail at ff_hot
     - The photodiode reset returns at the pixel's own closing tap.
     - row bench at ff_hot; transfer bench prints overexposure_mv
     - Fixed. Capture rows met at ff_hot (FWHM 2.147 ns, peak error 0.099 tap in the CI run of c66efa6), and overexposure_mv is printed.
   * - R7
     - With fixed vacc and vrpd the dark overdrive rises by about 220 mV from ss_cold to ff_hot, and
       the RN swing leaves the Acc device only 0.02 to 0.2 V on the last shot.
     - linearity fails at hot corners
     - Dark overdrive of about 50 mV at ss_cold, C_RN/C_IN of 8 or more, swing budgeted at ss_hot
       and ff_hot, and a replica-derived Acc level if the corners do not close.
     - row bench at ss_hot and ff_hot (linearity_pct, signal_mv); prints acc_vds_mv
     - Met. In the CI run of c66efa6, on the extracted row, Acc keeps 374 mV of drain-source voltage at ss_hot and the 16-shot line error is 0.23% at worst (ff_hot). The replica-derived Acc level was not needed.
   * - R8
     - In the subthreshold tail the dark step depends on the Acc width, so a barrier taken at 3 or
       30 ns misses the frame's 4 ns pulse by 25 to 340 mV on RN after 16 shots.
     - model agreement fails
     - The model fits the barrier and its tail at two widths and evaluates them at the frame's own
       gated width.
     - model bench at every corner
     - Met. The model bench fits the dark step and the gain at Acc gate widths of 3.6 and 4.4 ns and evaluates them at the frame's own width (3.82 to 3.97 ns over the corners). model_agreement is 0.77 to 1.54% of full signal at the five corners in the CI run of c3a4062.
   * - R9
     - With arm high for three cycles a late trigger leaves a short Acc pulse and a silent partial
       transfer, and a missing trigger drops a dark pedestal with no flag.
     - wrong data without a flag
     - A separate window in shot cycle 0, Acc gated by tap 20, fired read back and missed raised.
     - sequencer testbench in Icarus; sequencer bench around the model
     - Met. The sequencer bench around the model (missed, late, double and early triggers, shot periods of 5 and 25 cycles, 1, 16 and 32 shots) shows 0 failures in 4747 checks in the CI run of c3a4062. It found that a second trigger in shot cycle 1 cleared the launch flop, which now holds once set (design notes, "Second trigger clearing the launch flop").
   * - R10
     - The limits expand to about 75 runs, and a whole-circuit run may take 17 min, which puts CI
       past its 30 minute aim.
     - CI too slow
     - DLL rows at 4 and 12 ns only, 12 mismatch samples at two corners, faults on short benches,
       the whole-circuit run timed at ss_cold.
     - CI wall time printed by the CI script; row bench CPU time in the README
     - Open. In the CI run of c3a4062 the whole-row bench took 924 to 1041 s of analysis time a corner and 1688 s at ff_cold (listed), and CI, with the model bench and four faults, 4931 s against 75 minutes (listed). The taps, trigger and row benches start at each corner's settle time, and window_select has 22 devices.
   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - A shot every five reference cycles cannot follow a source slower than 50 MHz. At a 4 ns
       reference and a 10 MHz source only every fifth shot sees a pulse, so a frame collects 4
       pulses instead of 16 and raises missed. No port sets the shot period.
     - sources below 50 MHz unusable
     - The sequencer takes period[7:0], the shot period in reference cycles (5 or more), and
       spends the extra cycles in pixel reset. arm is an output, so the source can be timed from it.
     - sequencer testbench in Icarus, a frame at a 25-cycle period (the sequencer_rtl_bench row)
     - Fixed in the sequencer and run in Icarus. No whole-row frame at 10 MHz has been simulated (listed).
   * - S2
     - Start returns on the same tap at which Stop falls. Stop falls through a starved pull-down
       while Start rises through a full PMOS, so both switches can be on together and IN is reset
       with the photodiode, most at a 12 ns reference where a stage takes 750 ps.
     - signal lost at long periods
     - Start is a NAND of its opening tap and the pixel's own Stop gate node, so the reset can only
       return after Stop has fallen.
     - row bench at 4 ns; a run of the pixels at a 12 ns reference
     - Fixed in window_select, and Start now waits for the sensed Stop. The trigger bench at 12 ns (ff_hot, ss_cold and tt, recorded in the design notes) shows IN does not rise after the reset returns, and reset_interlock holds it at 4 ns at every corner.
   * - S3
     - A reference that steps from 12 to 4 ns while the DLL is enabled loses an edge in the PFD and
       can settle on two periods (500 ps taps). Start at minimum delay only protects a fresh enable.
     - false lock, wrong time axis
     - Detect a line delay above about 1.5 periods from the master taps and restart through the
       enable sequence.
     - dll bench with a 12 to 4 ns reference step
     - Built. A harmonic guard on master tap 5 restarts the loop. On the dll_step bench at tt the line is back on one period 95 cycles after a step from 12 to 4 ns, and the guard does not trip during a lock from enable at any corner or period (dll_guard_quiet).
   * - S4
     - A latch set by trig while window is high fires on the window's own edge when trig is already
       high, so a trigger that rose 0.5 ns early launches the line two taps late and counts as fired.
     - silent peak error
     - launch is an edge-triggered flop clocked by trig, with window as data, cleared while arm is
       low.
     - a transistor bench with an early trigger that stays high into the window
     - Fixed and run. On the trigger bench the early shot launches nothing, fired stays low and missed is raised (early_trigger rows).

Review of the first whole-row runs
----------------------------------

The first whole-row runs were read block by block, with the waveforms and the simulation time of a
typical row run, and eight more faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - In lock the pump leaves a net charge on vctrl each period, which the loop cancels with a
       phase error of that charge over the pump current. At two thirds of a starver current (about
       3 uA at 12 ns) about 1 fC left the line 348 ps short at tt and 514 ps at ff_hot, and at
       ss_cold and 4 ns the UP source left saturation (116 ps).
     - lock and phase error fail at 9 of 10 points
     - Pump current four replica starver currents, steered between vctrl and an idle node held at
       vctrl by a diode of four starvers, unit devices throughout, stacked precharge, loop capacitor
       resized.
     - dll bench at 4 and 12 ns at every corner; pump bench (pump_offset, 20 ps)
     - Met. In the CI run of c66efa6 the phase error is 1.2 to 18.7 ps (ss_hot, 12 ns) and the lock takes 17 to 69 cycles, and the pump bench leaves 3.0 to 19.8 ps (ss_cold) against its 20 ps, after the down switch's turn-on was delayed by a narrower first driver pull-down (design notes, "Excess down charge with the matched detector").
   * - D2
     - The loop gain was taken from ratios of successive errors around the period, so a loop that
       settled to an offset printed a gain of -2e-9.
     - wrong budget figure
     - Gain from the settling toward the final delay, left out when the line does not settle.
     - unit tests with a geometric settle to an offset of either sign
     - Fixed. The tests pass, and the dll bench prints 0.076 to 0.34 over the corners.
   * - D3
     - The taps INL under mismatch reached 0.519 tap in one of 12 samples at ff_cold.
     - taps_inl_mismatch fails
     - Every starver is W 3 L 0.7, 2.8 times the area at about the same W/L.
     - taps_inl_mismatch and taps_dnl_mismatch, 12 samples at tt and ff_cold
     - Met. In the CI run of c66efa6, with the taps bench at a 25 ps step ceiling, the worst INL is 0.310 tap (ff_cold sample 10) and the worst DNL 22.3% (ff_cold sample 11), and every sample's line is within 24.8 ps at its launch.
   * - D4
     - The whole-row run took 30 CPU minutes alone and 44 to 69 inside CI, which took 83 minutes
       of wall time.
     - CI refused
     - xtrtol of 7 once a run at one corner matches the strict run, and the dark frame 20 cycles
       after the slowest measured lock.
     - analysis_s of the row bench at every corner; CI wall time
     - Partly met. xtrtol 7 matched the strict run at tt (design notes). In the CI run of c66efa6 the row took 1341 to 1448 s at four corners and 2346 s at ff_cold against the 1500 s of the revised budget (listed), and CI 4460 s against 4500 s. Four attempts are recorded in the design notes, the last the corner's settle time.
   * - D5
     - Stop floated high for up to three taps before its selected tap, 2.25 ns at 12 ns, and leakage
       or coupling could droop it.
     - signal lost at long periods
     - Stop is held by an off PMOS to vdd and sensed by a low-threshold inverter, which returns the
       photodiode reset and finishes the Stop fall.
     - trigger bench at 12 ns at ff_hot and ss_cold (recorded), reset_interlock at 4 ns
     - Fixed. At 12 ns the waiting Stop stays at or above vdd, IN does not rise after the reset
       returns, and the last pixels' step is 86.5 mV at ff_hot (54.4 mV at 4 ns).
   * - D6
     - The static error moved by 14 ps between integration methods and the tap spacing by 1.8 ps
       between trtol 1 and 7.
     - rows decided by numerics
     - One method for every bench, a pump whose offset does not rest on switch charge, and one dll
       run at half the step ceiling.
     - the strict and relaxed row runs at tt; a half-step dll run
     - Run. The half-step dll run at tt moved the lock point by 6.6 ps, and xtrtol 7 moved the row's tap spacing by 0.3 ps. At ff_hot and 4 ns the lock point moved from 40 ps short at 50 ps to 7 ps long at 25 ps and 8 ps short at 12.5 ps, so the dll and dll_step benches run at 25 ps (design notes). The taps bench followed, after the matched detector's line sat 27.8 ps long at tt at 50 ps against 3.8 ps at 25 ps.
   * - D7
     - The captured profile peaks about 0.17 ns after the window centres taken from the gate edges.
     - peak error margin at ss_cold
     - Find the cause and give t0 at every corner.
     - capture_peak at every corner; the taps bench prints t0_ns
     - Cause found. The aperture bench at the five corners shows the switches cutting off well above vdd/2 on slow starved gate falls, so the aperture centres 116 to 181 ps before the gate-edge centre (46 to 150 ps in a bright pixel), and the profile fit adds nothing (design notes). The taps bench prints t0_ns (0.82 to 1.12 ns) and capture_peak is 0.10 to 0.28 tap in the CI run of c66efa6. The estimate from the aperture is too large at ff_cold and the gate edges move 11 to 75 ps from shot to shot, neither explained yet (listed).
   * - D8
     - Half of the dark step on RN is the feedthrough of the falling Acc gate, which a model built
       from IN and the barrier alone would miss.
     - model agreement fails
     - The model carries the feedthrough as its own term.
     - model bench at every corner
     - Met. The model carries the feedthrough of the falling Acc gate as its own term, fitted from the pixel runs (8.4 to 11.6 mV a shot over the corners, printed by the model bench), and model_agreement holds at every corner.

Review of the revised plan
--------------------------

The revised plan was read against the netlists and the recorded runs, and five more cases were
found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - A harmonic guard that samples the reference with a late master tap sees the high phase both
       at minimum delay and at two periods, and would restart every normal lock.
     - the DLL never locks
     - The guard flop is clocked by master tap 5, and a trip holds until vctrl is back above every
       lock point.
     - dll_guard_quiet at 4 and 12 ns at every corner; dll_reference_step
     - Met. guard_trips is 0 at every corner at 4 and 12 ns in the CI run of c66efa6, and after a 12 to 4 ns step the line is back on one period within 61 (ff_cold) to 144 cycles (ss_hot).
   * - V2
     - A model with windows at the gate edges misses the captured profile by 0.17 ns, 11% of full
       signal on the steepest pixel.
     - model agreement fails
     - Window edges from an aperture run.
     - model bench
     - Met. The model takes each window's edges from probes stepped over the Start and Stop edges in its locked-line run (open -188 to -278 ps, close -77 to -178 ps in a dim pixel and +61 to -120 ps in a bright one, printed by the model bench), and model_agreement holds at every corner.
   * - V3
     - A model bench with its own full frame, and a model fault that reruns it, bring CI to 65 to
       92 minutes.
     - CI past its budget
     - The model bench reads RN after the 16th shot, and every long bench prints its time.
     - analysis_s of every long bench; CI wall time
     - Open. The model bench reads RN right after the 16th shot, 155 reference cycles against the row bench's 277, and prints the analysis time of each of its runs. The clean-clone CI run of c3a4062 took 4931 s against 75 minutes (listed, README, Results).
   * - V4
     - Acc gated by tap 20 opens 0.1 to 0.6 ns before the last Stop has fallen when the trigger is
       late in shot cycle 0.
     - wrong data without a flag
     - Acc waits for a copy of the last Stop gate in the row driver, driven from tap 20 by one
       starved Stop leg and read at the Stop sense threshold.
     - trigger bench, trigger 3.5 ns into shot cycle 0 (late_trigger_overlap, late_trigger_transfer)
     - Fixed. No overlap at any corner, and the late shot moves 6.6% (tt) to 11.0% (ss_cold) less than a normal one because its Acc pulse is shorter (listed), in the CI run of c66efa6.
   * - V5
     - The drawn row has a dummy pixel at each end that the schematic lacks.
     - LVS fails
     - Both dummies are in spice/pixel_row.sp with their switches tied off.
     - lvs of pixel_row
     - Fixed. LVS matches and DRC is clean in Magic and KLayout.

Review of the drawn row
-----------------------

The landed design with its drawn pixel row was read block by block, and its benches were run again
under mismatch, at two step ceilings, with and without device bypass, with one pixel's window
wiring slipped, and from a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - In lock the up and down switches are both on for the reset pulse of the phase detector
       (200 to 450 ps), and the up side was mirrored from one replica unit onto four. Six
       fixed-seed samples at ss_hot and 4 ns settled up to 63.9 ps off, two of them outside the
       lock window.
     - dll_phase_error fails on a third of the samples
     - Every phase detector device at four times minimum width, because the detector's up and
       down paths, not the currents, set most of the spread. Replica of four starver units into
       four mirror units, as the down side is built. The reset pulse stays long (next column).
     - dll_phase_error_mismatch (12 samples at ss_hot and 4 ns); make dll-mc at 12 ns
     - Met. In the CI run of c66efa6 the 12 samples at ss_hot and 4 ns settled 1.7 to 35.5 ps off (sample 2 the worst) against 17.0 ps nominal, with locks of 60 to 85 cycles; the pump's balance that brought the cold corners within 20 ps moved their mean about 17 ps short, so the worst rose from 30.6 ps. The reset pulse is 157 to 368 ps over the corners and samples, so the 150 ps budget is not met (listed). make dll-mc at 12 ns leaves 4 of 12 samples outside 40 ps at ss_hot and at ff_hot (README; listed).
   * - E2
     - The taps, trigger and row benches run at a 50 ps step ceiling, where the lock point moves
       with the ceiling (INL 0.144 against 0.086 tap at ff_cold).
     - INL margin and t0 set partly by the integrator
     - Every bench that launches or starts a frame prints the master line's error at that moment
       and fails past 40 ps. The 25 and 50 ps pair is recorded.
     - taps_line_error on every taps run, mismatch samples included; the pair in the design notes
     - Met. The taps bench runs at 25 ps, as the dll bench does. In the CI run of c66efa6 the line is 2.7 to 18.4 ps off at launch over the corners and within 24.8 ps in all 24 mismatch samples. The 25 and 50 ps pair at ff_cold is in the design notes.
   * - E3
     - At turn-off each output switch of the pump opens one gate before its idle switch closes.
     - corner-dependent offset, met
     - None. Make-before-break drivers were built and taken out again, because under mismatch
       their switch overlap spread from 137 to 272 ps and the static error reached 101.5 ps, and
       ss_cold at 4 ns lost lock (design notes, "Short reset pulse against the pump switches").
     - pump_offset at every corner; dll_phase_error_mismatch
     - Open by reason. pump_offset is 3.0 to 19.8 ps over the corners in the CI run of c66efa6, met.
   * - E4
     - The trigger bench loaded the Acc line with 4 gates where the row has 18.
     - a project row on a lighter load than the product
     - The trigger bench holds all 16 pixels, the two dummies and the 16 column sinks.
     - late_trigger_overlap and late_trigger_transfer
     - Fixed. late_trigger_overlap is 0 ps and late_trigger_transfer 4.8 (ff_cold) to 11.0% (ss_cold) in the CI run of c66efa6, with the Acc, reset and select lines loaded by 18 pixels and 16 sinks.
   * - E5
     - The row bench's pulse gave 438 mV at tt where full signal is 400 mV.
     - a main row decided by a miscalibrated stimulus
     - Pulse peak 6.70 uA in the row and trigger benches, same shape and timing.
     - main_typical and main_corners; signal_mv at tt
     - Fixed. 402.6 mV at tt on the extracted row (0.64% above 400 mV) in the CI run of c66efa6, and 367.4 (ss_hot) to 444.2 mV (ff_hot) over the corners, so main_corners has 11% margin below its ceiling.
   * - E6
     - CI took 4962 and 5624 s of its 7200 s before the mismatch row, the model bench and the
       remaining faults.
     - CI refused once the specification is complete
     - settle_cycles per corner for every 4 ns bench, checked by the line error at launch; dll runs
       of 150 cycles at 4 ns and 100 at 12 ns, where a later lock leaves no lock figure and fails
       the row; no bypass where the DLL or the pump is simulated.
     - CI wall time and each long bench's analysis time, printed by .ci/run
     - Partly met. The settle times, the shorter dll runs and the line check are in, and no bench uses bypass. In the CI run of c66efa6 CI took 4460 s, within 75 minutes by 40 s (earlier runs took 4962 to 5624 s, and a rerun of the same sources 3257 s, with the row at ff_cold in 1660 s), and the row bench 2346 s at ff_cold against 1500 s (listed).
   * - E7
     - The taps and trigger benches wired the DLL, launch, mirror line and window selects
       themselves, and no bench simulated the streak_row cell.
     - a wiring error in the product would ship unseen
     - The taps and trigger benches instance streak_control, and a test compares the row bench's
       top-level wiring with the streak_row cell net by net.
     - tests/test_row_wiring.py in make test; the taps, trigger and row benches
     - Fixed. The test passes in make test and fails on swapped, dropped and replaced nets in copies of the netlists. The taps and trigger benches instance streak_control, and on that wiring tap 20 was found to carry the row driver's Stop copy on top of its end load (design notes, "Tap 20 loaded twice"), now corrected.
   * - E8
     - A 3-tap window on pixel 5 at w = 4 passed every row.
     - a pixel with a wrong window ships signed off
     - The row bench measures every pixel's Start and Stop edges and prints the worst window error.
     - window_error (project row, 0.25 tap) at every corner
     - Met. window_error_taps is 0.044 (ss_cold) to 0.168 tap (ff_cold) in the CI run of c66efa6, 0.084 at tt. A swapped Stop input leaves a whole tap.
   * - E9
     - make typ printed the row through signoff's one-line summary, which stops at tap 10.
     - the main target does not show its result
     - make typ names its run folder and ends with a table of taps, profile, FWHM, peak error,
       signal and V_RN of the peak pixel per shot.
     - make typ PEX=1 at tt
     - Fixed. make typ PEX=1 at tt named build/typ-extracted/spec/row/tt and printed the table (before the phase detector change).

Power, bias levels and power-up
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 16 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - The power row omitted the sequencer, 1.06 mW routed, 2.96 mW in all.
     - power fails
     - Gated sequencer clocks, no clock tree, two-unit pump replica.
     - power at tt
     - Met, 1.920 mW in the CI run of e34d0fc.
   * - P2
     - Neither the bias levels nor the dll_en hold at power-up was documented. vacc at 1.0 V fails
       transfer gain at ss_cold, and dll_en high through the ramp never locks.
     - a user's row fails
     - Ports and Operation give vacc, vrpd, ibias and the dll_en hold.
     - README, datasheet
     - Documented.
