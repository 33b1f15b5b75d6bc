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
     - Built. Loop gain 0.091 at tt and 4 ns. The loop does not settle within 40 ps at 12 ns or at the 4 ns corners (dll_lock and dll_phase_error open).
   * - R2
     - Below the zero-temperature point the starving current rises with temperature, so ff_hot is
       the fastest corner at low vctrl, and 750 ps per stage there needs vctrl near 0.28 V.
     - lock fails at 12 ns, ff_hot
     - Stage sized so that 750 ps is reached at ff_hot with vctrl of 0.5 V or more.
     - dll bench at 12 ns, ff_hot; prints vctrl_v
     - Built. vctrl 0.72 V at ff_hot and 12 ns. The line is 0.957 periods there, held short by the pump's static error.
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
     - Open. Stage 179 ps at vctrl = vdd at ss_cold (budget 170 ps), and 116 ps of static error at ss_cold and 4 ns.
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
     - Open. The whole-row bench takes 44 to 69 CPU minutes a corner (48 at ss_cold), so CI takes well over its 30 minute aim. The taps bench waits 100 lock cycles instead of 200, and window_select was cut to 22 devices.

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
     - Fixed in window_select. Start rises about 220 ps after Stop has fallen at 12 ns in a block run. No pixel run at 12 ns yet (listed).
   * - S3
     - A reference that steps from 12 to 4 ns while the DLL is enabled loses an edge in the PFD and
       can settle on two periods (500 ps taps). Start at minimum delay only protects a fresh enable.
     - false lock, wrong time axis
     - Detect a line delay above about 1.5 periods from the master taps and restart through the
       enable sequence.
     - dll bench with a 12 to 4 ns reference step
     - Open (listed). No over-delay detector yet.
   * - S4
     - A latch set by trig while window is high fires on the window's own edge when trig is already
       high, so a trigger that rose 0.5 ns early launches the line two taps late and counts as fired.
     - silent peak error
     - launch is an edge-triggered flop clocked by trig, with window as data, cleared while arm is
       low.
     - a transistor bench with an early trigger that stays high into the window
     - Fixed in launch. No transistor bench applies an early trigger yet (listed).
