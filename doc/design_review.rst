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
     - Built. Pump current of four replica starver currents. Loop gain 0.076 (ss_hot, 4 ns) to 0.336 (ff_cold, 12 ns), so ss_hot at 4 ns sits below the 0.1 of the budget and locks in 68 cycles. ff_hot at 4 ns settles 40.4 ps short and has no lock figure (listed).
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
     - Mostly met. A stage at vctrl = vdd takes 168.9 ps rising and 170.9 ps falling at ss_cold (a stage run), and ss_cold at 4 ns locks with vctrl at 0.917 V (vdd less 0.70 V) and 18.0 ps of phase error. The phase detector's reset pulse is 200 to 450 ps against 150 ps (listed).
   * - R5
     - Nothing between trig and the pixel switches tracked the lock. Six to nine plain gates add
       0.6 ns at ss_cold and the peak error reaches 1.7 taps.
     - capture peak fails at ss_cold
     - Tap buffers and Start and Stop drivers are starved stages on vctrl, loaded as in the master
       line.
     - row bench at every corner (peak_error_taps); taps bench times the pixel switch gates
     - Fixed. Peak error 0.34 tap at tt and 0.65 tap at worst (ss_cold).
   * - R6
     - Pixels whose window closes early keep collecting after Stop. At ff_hot the photodiode goes
       below ground and the off Stop switch drains IN, adding 7 to 20% of full signal.
     - capture rows fail at ff_hot
     - The photodiode reset returns at the pixel's own closing tap.
     - row bench at ff_hot; transfer bench prints overexposure_mv
     - Fixed. Capture rows met at ff_hot (FWHM 2.20 ns, peak error 0.63 tap), and overexposure_mv is printed.
   * - R7
     - With fixed vacc and vrpd the dark overdrive rises by about 220 mV from ss_cold to ff_hot, and
       the RN swing leaves the Acc device only 0.02 to 0.2 V on the last shot.
     - linearity fails at hot corners
     - Dark overdrive of about 50 mV at ss_cold, C_RN/C_IN of 8 or more, swing budgeted at ss_hot
       and ff_hot, and a replica-derived Acc level if the corners do not close.
     - row bench at ss_hot and ff_hot (linearity_pct, signal_mv); prints acc_vds_mv
     - Met on the schematic. Acc keeps 351 mV of drain-source voltage at ss_hot, and the 16-shot line error is 0.29% at worst. The replica-derived Acc level was not needed.
   * - R8
     - In the subthreshold tail the dark step depends on the Acc width, so a barrier taken at 3 or
       30 ns misses the frame's 4 ns pulse by 25 to 340 mV on RN after 16 shots.
     - model agreement fails
     - The model fits the barrier and its tail at two widths and evaluates them at the frame's own
       gated width.
     - model bench at every corner
     - Open. The model is not built.
   * - R9
     - With arm high for three cycles a late trigger leaves a short Acc pulse and a silent partial
       transfer, and a missing trigger drops a dark pedestal with no flag.
     - wrong data without a flag
     - A separate window in shot cycle 0, Acc gated by tap 20, fired read back and missed raised.
     - sequencer testbench in Icarus; sequencer bench around the model
     - Built in the circuit and the sequencer. The Icarus testbench covers a missed shot; the bench around the model with late and double triggers is not built.
   * - R10
     - The limits expand to about 75 runs, and a whole-circuit run may take 17 min, which puts CI
       past its 30 minute aim.
     - CI too slow
     - DLL rows at 4 and 12 ns only, 12 mismatch samples at two corners, faults on short benches,
       the whole-circuit run timed at ss_cold.
     - CI wall time printed by the CI script; row bench CPU time in the README
     - Open. The whole-row bench takes 1385 to 2337 s of analysis time a corner inside CI (ff_cold the slowest), so CI stays well over its 30 minute aim (listed). The taps bench waits 100 lock cycles instead of 200, and window_select was cut to 22 devices.

Second review
-------------

A second review of the plan and the specification worked four more cases by hand, without
simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 16 12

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
     - Met at every corner and period. In the CI run of a8d5312, with wire estimates on the pump, the phase error is 0.1 to 10.6 ps at the 25 ps step ceiling, the lock takes 18 to 64 cycles, and the pump offset is 3.2 to 14.4 ps. At 50 ps ff_hot and 4 ns had settled 40.35 ps short, an integration error on the pump switch edges (design notes).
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
     - Met. Worst mismatch sample 0.347 tap INL and 20.6% DNL at ff_cold, 0.267 tap and 21.2% at tt, over the 24 samples of the CI run of a8d5312.
   * - D4
     - The whole-row run took 30 CPU minutes alone and 44 to 69 inside CI, which took 83 minutes
       of wall time.
     - CI refused
     - xtrtol of 7 once a run at one corner matches the strict run, and the dark frame 20 cycles
       after the slowest measured lock.
     - analysis_s of the row bench at every corner; CI wall time
     - Partly met. xtrtol 7 matched the strict run at tt (design notes). In the clean-clone CI run of a8d5312 the row took 1293 to 1545 s at four corners and 2283 s at ff_cold against the 1800 s budget inside CI, and CI took 4962 s against 45 minutes (both listed). ff_cold needs half as many Newton iterations again as tt at every time point, in the dll. Three attempts are recorded in the design notes: xtrtol and the dark-frame start, the simulator's tolerances and method, and wire estimates on the pump (about a tenth fewer iterations at ff_cold).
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
     - Run. The half-step dll run at tt moved the lock point by 6.6 ps, and xtrtol 7 moved the row's tap spacing by 0.3 ps. At ff_hot and 4 ns the lock point moved from 40 ps short at 50 ps to 7 ps long at 25 ps and 8 ps short at 12.5 ps, so the dll and dll_step benches run at 25 ps (design notes).
   * - D7
     - The captured profile peaks about 0.17 ns after the window centres taken from the gate edges.
     - peak error margin at ss_cold
     - Find the cause and give t0 at every corner.
     - capture_peak at every corner; the taps bench prints t0_ns
     - Cause found. The aperture bench at the five corners shows the switches cutting off well above vdd/2 on slow starved gate falls, so the aperture centres 116 to 181 ps before the gate-edge centre (46 to 150 ps in a bright pixel), and the profile fit adds nothing (design notes). The taps bench prints t0_ns (0.79 to 1.10 ns) and capture_peak is 0.12 to 0.26 tap. The estimate from the aperture is too large at ff_cold and the gate edges move 11 to 75 ps from shot to shot, neither explained yet (listed).
   * - D8
     - Half of the dark step on RN is the feedthrough of the falling Acc gate, which a model built
       from IN and the barrier alone would miss.
     - model agreement fails
     - The model carries the feedthrough as its own term.
     - model bench at every corner
     - Open. The model is not built (listed).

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
     - Met. guard_trips is 0 at every corner at 4 and 12 ns, and after a 12 to 4 ns step the line is back on one period at every corner, within 89 (ff_hot) to 139 cycles (ss_hot) at the 25 ps ceiling.
   * - V2
     - A model with windows at the gate edges misses the captured profile by 0.17 ns, 11% of full
       signal on the steepest pixel.
     - model agreement fails
     - Window edges from an aperture run.
     - model bench
     - Open. The model is not built (listed).
   * - V3
     - A model bench with its own full frame, and a model fault that reruns it, bring CI to 65 to
       92 minutes.
     - CI past its budget
     - The model bench reads RN after the 16th shot, and every long bench prints its time.
     - analysis_s of every long bench; CI wall time
     - Open. The model bench is not built. The row bench prints analysis_s.
   * - V4
     - Acc gated by tap 20 opens 0.1 to 0.6 ns before the last Stop has fallen when the trigger is
       late in shot cycle 0.
     - wrong data without a flag
     - Acc waits for a copy of the last Stop gate in the row driver, driven from tap 20 by one
       starved Stop leg and read at the Stop sense threshold.
     - trigger bench, trigger 3.5 ns into shot cycle 0 (late_trigger_overlap, late_trigger_transfer)
     - Fixed. No overlap at any corner, and the late shot moves 6.5% (tt) to 10.7% (ss_cold) less than a normal one because its Acc pulse is shorter (listed).
   * - V5
     - The drawn row has a dummy pixel at each end that the schematic lacks.
     - LVS fails
     - Both dummies are in spice/pixel_row.sp with their switches tied off.
     - lvs of pixel_row
     - Fixed. LVS matches and DRC is clean in Magic and KLayout.
