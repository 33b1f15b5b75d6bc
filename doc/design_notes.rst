Design notes
============

Failures met while the blocks were designed, each with its cause and the fix that went in. Figures
are from ngspice runs at the typical corner unless a corner is named.

Pixel
-----

Slow 3 ns transfer
   With an Acc device of W 0.84 L 0.5, vacc at 1.05 V and vrpd at 0.45 V the transfer ran mostly in
   subthreshold and IN had not settled after 3 ns. The Acc device was made stronger, vacc raised to
   1.2 V and vrpd lowered to 0.40 V.

Wide Acc device slower than a narrow one
   W 4 L 0.5 gave 4.3% of gain error against 2.1% for W 2 L 0.5, because its own gate capacitance
   dominated IN. The channel was shortened instead of widened.

Short Acc device bends the accumulation line
   L 0.25 brought the gain error to 0.4 to 0.9% but doubled the 32-shot line error through DIBL.
   W 2.5 L 0.35 is the compromise.

C_RN/C_IN below 8
   The first ratio was 7.25 (7.78 at ss with high capacitance) because IN carries about 3 fF of
   device and wire capacitance. The C_RN capacitor was enlarged to 7.4 by 7.4 um.

Column clipped near vdd
   A regular-threshold select device compressed the column above a V_RN of 1.5 V. The select device
   is now nfet_01v8_lvt and the sink wider, so the readout is linear from about 0.8 to 1.6 V at tt.

Slow falling column
   A column that falls from a high level is slew-limited by its sink into 0.5 pF and took 92 ns at tt
   and 183 ns at ff_hot to settle within 1 mV, against 64 ns from sel to ready at a 4 ns reference.
   Each column is now clamped to vss while deselected, so every read starts low and the follower
   slews the load, and ibias went from 5 to 7.5 uA. The worst settling is 27 to 37 ns over the
   corners.

Top of the readout compressed
   A select device of W 2 had almost no gate overdrive with RN near vdd at 1.62 V, and the column
   line error referred to RN reached 38 mV at ss_cold. The select device is W 16, and the error is
   2.6 to 4.1 mV over the corners.

RN creeping during a read at ff_hot
   The L 0.15 reset PMOS leaked 1.85 nA into RN at ff_hot, so the column followed a rising RN. The
   reset device is W 0.84 L 0.35, which leaks 2.6 pA and still resets RN within 2 mV in 5 ns at
   ss_hot.

RN shorted to rst_b in the drawn row
   The via from the reset drain to the RN line sat on the rst_b row line, so LVS saw one C_RN and
   one reset device for the whole row. The rst_b line now runs above the reset device.

Latch-up reach cut by an nwell stripe
   A continuous nwell along the row for the reset devices stopped Magic's 15 um reach from the
   substrate tap at the vss rail short of the Start, Stop and Acc devices above it (LU.2 at 77
   places). Each reset device has its own nwell now, and the reach passes between them.

Poly contact too close to the PMOS
   A poly contact 0.19 um from the diffusion is legal beside an NMOS, but Magic asks for 0.235 um
   beside p diffusion (licon.9 with psdm.5a). Every gate contact is now 0.245 um from its
   diffusion.

Wiring at IN and RN in the extraction
   In the first drawn pixel the Start, Stop and Acc devices sat 5 um above the C_IN island and a
   met4 sheet covered each capacitor, so the extraction added 3.8 fF at IN and 11.5 fF at RN and the
   per-shot transfer gain at tt rose from 0.117 on the schematic to 0.132. Magic counts met4 over a
   MIM capacitor as wiring capacitance to the bottom plate. The devices now sit beside the island,
   each top plate is reached by one via3 in the corner next to its island, and the vss rail keeps
   clear of the IN wiring. That leaves 1.5 fF at IN and 4.1 fF at RN and a gain of 0.123.

Start coupled into the photodiode
   The Start and pd lines ran side by side over the height of the pixel with 0.8 fF between them,
   so the falling Start pulled the photodiode and IN down while Stop was still on. IN of the dark
   pixel settled at 0.293 V against 0.333 V on the schematic (tt), and the dark step per shot grew
   from 17.5 to 23.3 mV. Start is now led up 1.3 um away from pd with a vss shield between the two
   lines, which gives 0.331 V and 18.7 mV.

Delay line and DLL
------------------

Stage too slow at vctrl = vdd
   A 0.42/0.8 starving device gave 206 ps a stage at tt. The starver is 1.5/0.5 and the switch 0.64
   wide, which gives 122 ps at tt and 179 ps at ss_cold (the budget is 170 ps at ss_cold).

Static error from unequal buffer inputs
   The line settled about 50 ps short because the reference-side tap buffer saw a sharp inverter
   edge while the last tap buffer saw a stage edge. The line input is now driven by a stage.

Static error at a 12 ns reference
   At about 3 uA of pump current the charge that the pump switch nodes share with vctrl dominates,
   and the line settles 285 to 348 ps short at 12 ns. Switches at the rail side gave +36 ps at 12
   ns but +122 ps at 4 ns. A PMOS current-steering pump settled 185 ps short at 4 ns, because its
   idle steering device sat near threshold and runt pulses let the steering node float. A
   transmission-gate pump was 180 ps short at 4 ns. The original pump is kept and the 12 ns rows
   stay open.

Tap mismatch of the first starver
   With starvers of W 1.5 L 0.5 the taps INL reached 0.519 tap in one of 12 mismatch samples at
   ff_cold. Every starver (stage, window select, the lumped mirror load and the pump replica) is now
   W 3 L 0.7, 2.8 times the area at about the same W/L, so the overdrive and the threshold mismatch
   both favour matching. A stage at vctrl = vdd takes 168.9 ps rising and 170.9 ps falling at
   ss_cold, and 750 ps at ff_hot is reached at vctrl = 0.646 V with 0.10 V of overdrive. W 2.1 L 0.7
   kept the W/L but gave 177 ps at ss_cold, and a wider stage switch only added load (182 ps with
   W 0.84). The taps run at ff_cold then gave 4.4% DNL and 0.157 tap INL, and its first mismatch
   sample 11.9% and 0.244 tap.

Up source out of headroom in a steered pump
   A PMOS steering pair holds its source node at about the PMOS threshold plus overdrive, 1.3 V at tt and 1.45 V
   at ss_cold, because its gate only goes down to vss. The up mirror then had 0.2 to 0.5 V across it,
   and at ss_cold and vctrl = 0.9 V the up current was 63% below the down current. The mirror
   reference now has a copy of the up switch under its diode, so the reference and the up source
   see the same drain voltage, and the PMOS units are W 8 L 0.35 with switches of four units of
   W 1.68. The up and down currents then agree within 0.5% at ss_cold and 0.9 V.

Current ratio from unequal device widths
   A W 8 up source against a W 2 reference gave 3.45 instead of 4 at tt, and a W 12 down source
   against a W 3 replica gave 4.4, because the kit's models are binned by width. Every ratio in the
   pump is now built from identical unit devices.

Slow switch gates in the pump
   Driven straight from the phase detector's minimum inverter, the large up switch turned on late
   and off early, and the pump left -47 ps of net charge at tt and 12 ns on 150 ps pulses. Each
   switch pair now has its own two-inverter driver, with the idle switch one gate later so that any
   overlap is taken by the idle node. The remaining -44 ps at ss_cold came from the up switch
   conducting only near the bottom of its gate swing while the down switch conducts above 65% of
   it. A weak pull-up in the down driver (W 0.84, later W 3 with the faster detector reset) sets the
   two windows equal.

Reference tap loaded by the retime flop
   The retime flop and the harmonic guard load the reference tap with five gate inputs that the
   feedback tap did not have. At tt and 12 ns the reference buffer was 80 ps slower than the last
   tap buffer and the line settled 55 ps long. Matching gate loads on the feedback tap brought the
   two buffers within 4 ps.

Up and down mismatch over a long reset pulse
   The phase detector's reset pulse was 343 ps at tt and 563 ps at ss_hot, because one minimum NAND
   drives the reset line into twelve gates, and a 5.4% up and down mismatch then gave 24 ps of
   offset at ss_hot and 4 ns. The down switch of W 1 held the down source at 0.30 V there, out of
   saturation. The detector inputs are buffered, the reset gate is four times minimum (446 ps at
   ss_hot), and the down switches are W 1.5. W 3 saturated the source but added about 0.6 fC a period
   of switch charge, which gave -42 ps at ff_cold and 12 ns.

Harmonic guard released too early
   A guard flop that samples again after a trip releases the loop at a line of 1.6 periods. The
   retime flop then pairs each reference edge with the line edge of the cycle before, the pump
   drives the line longer, and the loop settles on two periods. The guard's sampled input is gated
   by its own output, so a trip holds until a ratioed gate on vctrl presets the flop, at 1.1 V at
   ss_cold and 1.5 V at ff_hot, above every lock point, where the line is well below one period.

Acquisition from vdd at ss_hot
   From vctrl = vdd the line barely responds to vctrl, so at ss_hot and 4 ns the error closed by
   only about 10 ps a cycle for the first 60 cycles, and a 120-cycle run ended before the line had
   settled. With the buffered detector inputs the same point locks in 68 cycles. The dll bench runs
   200 cycles, so any lock inside the 200-cycle limit is seen with its 32-cycle tail.

Static error at 4 ns at the hot corners
   The detector and pump alone, on coincident edges, leave +4.6 ps at ss_hot and +6.2 ps at ff_hot
   and 4 ns, but the loop settles 32 ps (ss_hot) and 40 ps (ff_hot) short there, against 3.5 ps at
   tt and 18 ps long at ss_cold, all with a 50 ps step ceiling. ff_hot at 4 ns stayed 0.4 ps above
   the 40 ps limit. The cause was the step ceiling, not the circuit (next entry).

Pump switch edges against the step ceiling
   In lock at ff_hot and 4 ns the feedback edge reached the phase detector 43.5 ps ahead of the
   reference edge. DN rose 42.9 ps before UP (273 ps against 218 ps, with a 208 ps reset pulse), and
   the current through the pump switches summed to -0.02 fC a period. The reference and last tap
   buffers differed by 0.7 ps and the detector's input buffers by 2.5 ps, and the line delay agreed
   with the detector's input edges within 3 ps at 30, 50 and 70% of vdd, so neither the two paths
   nor the measure account for the error. Vctrl sat at 0.780 V with 0.8 mV of ripple. The same
   detector and pump on vctrl held at 0.78 V left +7.5 ps on coincident edges and -42 ps with DN 43
   ps ahead, and the pump bench gave the same offsets at a 4 ns period as at 12 ns, so the pump is
   linear and the loop should settle near +7 ps. The error follows the step ceiling instead. The
   pump switch gates swing in 14 to 21 ps at ff_hot (20 to 80%), so a 50 ps ceiling gives each edge
   one or two points, and the loop balanced on about 5 fC a period of integration error (50 ps at
   100 uA of pump current). The same loop settled 7.1 ps long with a 25 ps ceiling and 7.8 ps short
   with 12.5 ps. At tt the detector inputs were 2.1 ps apart at 50 ps. The dll and dll_step benches
   now run at 25 ps, which takes 1.3 times as long as 50 ps at 4 ns (12.5 ps takes 2.2 times), and
   the spread of about 15 ps between 25 and 12.5 ps still decides figures near a limit. No circuit
   changed. At 25 ps the loop locks at every corner at 4 and 12 ns in 17 to 63 cycles with 2.1 to
   10.2 ps of phase error, 7.1 ps at ff_hot and 5.3 ps at ss_hot and 4 ns, and the reference step
   settles in 89 cycles at ff_hot and 139 at ss_hot.

Lock point against the step ceiling
   The dll bench at tt and 4 ns was run once at half its step ceiling (25 ps against 50 ps). The lock
   came one cycle earlier (38 against 39), the loop gain moved from 0.142 to 0.155, and the line
   settled 10.2 ps short against 3.5 ps (0.99746 against 0.99912 periods), so the phase error over
   the last 32 cycles went from 9.2 to 10.2 ps. The lock point still moves by about 7 ps with the
   integrator, against 14 ps with the first pump, so figures within about 10 ps of a limit are
   decided partly by numerics. Every bench keeps the trapezoidal rule. The dll and dll_step benches
   later moved to a 25 ps ceiling (previous entry).

Pump without wire loads
   The specification simulates schematics with estimated wire loads, and the charge pump had none:
   its driver outputs and switch gate lines were loaded by gates alone, so the switch gates swung in
   14 to 21 ps at ff_hot. Each of the eight driver and switch gate nets now carries 2 fF (about 20
   um of metal 1 over its switch units), and each delay stage's dummy output 1 fF like its other two
   nodes. With the loads alone the pump bench (signoff sim, one run at each corner) moved from 2.4
   to 3.0 ps at tt, 15.6 to 17.9 ps at ss_cold, 8.7 to 15.8 ps at ff_cold, 6.3 to 6.7 ps at ss_hot
   and 7.6 to 7.1 ps at ff_hot. Both cold corners went more negative (down ahead of up), because the
   up switch conducts only near the bottom of its gate swing and a slower fall of its gate shortens
   its window more than the down switch's. The down driver's weak pull-up, whose slow rise starts
   the down window, went from W 3 to W 2.5 to shorten that window, and the pump then leaves 3.2 ps
   at tt, 14.4 ps at ss_cold, 12.9 ps at ff_cold, 9.5 ps at ss_hot and 7.7 ps at ff_hot, 14.4 ps at
   worst against 15.6 before. The cold corners grow more negative and the hot ones more positive
   with vctrl, so no single pull-up centres both ends.

Device bypass freezes the loop
   ngspice's device bypass option left the 4 ns loop 257 ps short after 66 cycles against 31 ps
   without it, because it skips the slow integration of vctrl. No bench uses bypass.

Coarse time steps
   A step ceiling of T/80 (150 ps at 12 ns) gave spurious jumps of 80 ps in the measured line
   delay and resolved the PFD reset pulse with one or two points. The dll and dll_step benches run
   at 25 ps, and the taps, trigger and row benches keep 50 ps. Their figures are tap spacings,
   window edges and charges on a line that is already locked, and 40 ps of line error at ff_hot
   would be 2.5 ps a tap (1% of a tap step), an estimate that no run at 25 ps has checked.

Start edge slower than Stop
   The pull-up stack of the first Start driver hung about 6 fF of inner nodes on its output. Start
   is now built like one leg of the Stop mux.

Stop falling early
   Unselected legs of the Stop mux shared charge with the Stop node, and a starver shared by Start
   and Stop pulled Stop 177 ps early at 12 ns. Each leg has its select device next to the output
   and its own starver, and a 1.38 um gate on Start balances the loads. Stop and Start now fall
   within 2 ps of each other at 4 ns and 4 ps at 12 ns, and the taps DNL at tt went from 32.7% to
   2.0%.

End taps of the mirror line
   The end taps drove fewer mux inputs, which made the first five steps about 15 ps long. Gate loads
   at both ends give every tap the same fanout.

Acc opening before the last Stop had fallen
   Acc was gated by tap 20, and the Stop gate of the last pixel falls one driver delay after
   tap 20. On the trigger bench at tt and 4 ns, a trigger 3.5 ns into shot cycle 0 brings tap 20
   9.03 ns into the shot and Stop 15 through vdd/2 at 9.32 ns, and with Acc gated by tap 20 alone
   (the fault patch acc_by_tap20) the Acc gate was above 0.4 V for 115 ps while a Stop gate was
   still above vdd/4. Acc now waits for a copy of the last Stop gate in the row driver (one starved
   Stop leg from tap 20 into a Stop line load), read with the Stop sense threshold. The copy takes
   the gate width of the former tap 20 inverter, so the load of tap 20 is unchanged. On the same
   run Acc now opens 0.53 ns after Stop 15 passes vdd/2, and the RN step of the late shot is within
   3.0 mV of the normal shot's 45.4 mV. The rest is the shorter Acc pulse of the late shot.

Reset returning over a falling Stop at 12 ns
   Start returned through a PMOS on Stop, which turns on once Stop is about a threshold below vdd.
   At a 12 ns reference the starved Stop fall is three times slower, and on the trigger bench at
   ff_hot (tref_ns=12) the photodiode reset returned with a Stop gate at 1.02 V, so IN of a bright
   pixel rose by up to 208 mV after the reset's return. At ss_cold and 12 ns Stop was at 0.35 V
   and IN did not rise. Stop is now sensed by a low-threshold inverter (0.67 to 0.76 V over the
   corners), whose output releases Start and finishes the Stop fall through an unstarved pull-down
   that the opening tap enables. At ff_hot and 12 ns Stop is now at 0.24 V when the reset returns
   (0.03 V at ss_cold), IN no longer rises, and the RN step of the last four pixels on the normal
   shot went from 46.9 to 86.5 mV (54.4 mV at 4 ns, where the window is a third as long).

Stop slower behind its sense inverter
   The Stop sense inverter has the gate area of the Start gates that Stop drove before, yet Stop
   fell 29 ps later, and the finisher's gate on the opening tap delayed Start by 9 ps. The taps
   DNL at tt rose from 1.95% to 8.9%. The Start trim went from W 1.38 to W 2.1 (38 ps per um at
   4 ns), which gave 1.93% and 0.052 tap at tt. Every tap now reaches its switch gate about 30 ps
   later than before, so the launch offset t0 grows by as much.

Strong pull-up on a waiting Stop
   A static pull-up sized as a weak PMOS (W 0.42, L 8, gate at vss) still conducts 1.4 uA at tt
   and 2.1 uA at ff_hot at vdd/2, against 4.2 and 7.9 uA in a starved leg at a vctrl of 0.72 V,
   so it would slow the Stop fall by a third at 12 ns. An off leg leaks 15 to 18 pA at ff_hot.
   Stop is held by an off PMOS to vdd (0.5 nA at ff_hot), and Start carries an equal device so
   that both loads stay equal. The larger droop came from coupling rather than leakage. While Stop
   drove the Start gates, the falling Start pulled the waiting Stop down by 93 mV at ff_hot and
   12 ns. The Stop sense output does not move while Stop waits, and Stop now stays at or above vdd.

Aperture of a pixel
   The captured profile of the row bench peaked about 0.17 ns after the window centres taken from
   the switch-gate edges. The aperture bench (corners/aperture.toml, make aperture) lights three
   pixels on the locked line at 4 ns with probes of 1.5 fC and 30 ps FWHM, one a shot and pixel,
   stepped by 30 ps over the Start edge of pixel 7 and the Stop edges of pixels 8 and 9. Each
   edge is taken at half of the charge that IN keeps, against that pixel's own gate edge at
   vdd/2, and the aperture is pixel 7's gate window with those two offsets. Pixel 9 also gets a
   7 fC pedestal before its Stop edge, which holds IN near 0.14 V there, as in the row's
   brightest pixel. In the run at tt the aperture opens 197 ps before Start crosses vdd/2 and
   closes 124 ps before Stop does, so it is 1.073 ns wide and its centre lies 161 ps before the
   centre of the gate edges. In the bright pixel the Stop edge closes only 32 ps early, and the
   centre lies 115 ps early.

   The switches stop conducting well above vdd/2, while the starved gates fall slowly. Half of a
   probe is kept with Start at 1.51 V, 1.11 V above vrpd, and with Stop at 1.25 V, 0.89 V above IN
   (0.99 V and 0.85 V in the bright pixel). At tt Start takes 419 ps and Stop 441 ps from 80 to 20%
   of vdd (170 and 180 ps from 0.9 to 0.5 V), so every 0.1 V between that level and vdd/2 moves an
   edge by about 35 ps. Start's level is the higher one, as expected, because its switch must drain
   the photodiode and IN together, about 32 fF (1.5 fC moves IN by 47.4 mV), while Stop only has to
   finish the sharing between the photodiode and IN, whose series capacitance is about a quarter of
   that. The Stop edge follows IN, so a brighter pixel closes later. Start and Stop fall alike, so
   the earlier estimate from a Stop fall of 133 ps against 25 ps for Start does not hold for these
   drivers. The bench, like the row bench, drives an ideal photocurrent into the kit's junction, so
   no diffusion in the photodiode is modelled.

   The offset is the aperture's own. With windows exactly at the gate edges, a parabola through
   three pixels of the 2 ns FWHM pulse peaks within 0.004 tap of the pulse (measure.capture on the
   computed profile), so the fit adds nothing measurable. The row's time axis adds a second term,
   because it takes t0 from the taps bench (0.93 ns) while pixel 7's gate edges centre here at
   3.495 ns, 65 ps after its axis point. The taps bench carries no wire estimate on the gate
   lines, and that difference has not been isolated. The bright aperture then centres 50 ps
   before the axis point, which puts the row's peak 0.20 tap late at tt on the schematic, against
   a peak error of 0.175 to 0.221 tap measured on the extracted row.

   The figures below come from ``signoff sim corners/aperture.toml aperture --corner CORNER
   --samples 0 -j 1 --schematic`` at 4 ns, the command that make aperture runs. Offsets are in ps
   from the gate edge at vdd/2 (negative is early), and the gate levels are those at half charge.

   =======  ==========  ==========  ======  ======  ======  ======  ======  ===========  ========
   Corner   Start (ns)  Stop (ns)   Open    Close   Centre  Bright  Bright  Start, Stop  Analysis
                                                            close   centre  (V)          (s)
   =======  ==========  ==========  ======  ======  ======  ======  ======  ===========  ========
   tt       2.995       3.995       -197    -124    -161    -32     -115    1.51, 1.25   803
   ss_cold  3.123       4.131       -178    -129    -154    -80     -129    1.58, 1.39   699
   ss_hot   3.161       4.164       -214    -149    -181    -86     -150    1.58, 1.33   736
   ff_cold  2.901       3.885       -159    -80     -120    43      -58     1.43, 1.20   1355
   ff_hot   2.926       3.912       -166    -65     -116    75      -46     1.40, 1.14   895
   =======  ==========  ==========  ======  ======  ======  ======  ======  ===========  ========

   Start and Stop are the gate edges after the trigger. With the row's axis fixed at tt, the same
   estimate puts the row's peak 0.27 tap early at ss_cold, 0.33 tap early at ss_hot, 0.38 tap late
   at ff_cold and 0.23 tap late at ff_hot, where the gate edges centre 197, 233, -37 and -11 ps
   from the axis point. The recorded capture_peak figures on the extracted row are 0.175 tap at tt
   and 0.265 tap at worst (ss_hot), so the estimate is close at tt and too large at ff_cold, which
   has not been explained. The gate edges of one pixel moved from shot to shot by 11 ps at tt, 14
   ps at ss_cold, 30 ps at ss_hot, 55 ps at ff_hot and 75 ps at ff_cold, every tap with them, so
   each probe is placed against the gate edges of its own shot. That movement has not been traced.
   The bench's DLL runs at the 50 ps step ceiling, at which the dll bench settled 40 ps short at
   ff_hot and 4 ns, and whether the movement is numerical has not been checked. No circuit was
   changed. The row's time axis and the model must take each window from these aperture
   edges rather than the gate edges, and steeper final gate falls would shrink the offset, which
   has not been tried.

Whole-row run time
   The row bench took 30 CPU minutes alone at tt and 44 to 69 inside CI. Its time step sits at the
   50 ps ceiling almost everywhere, so the cost is the device count times the simulated time, and
   the co-simulated sequencer makes ngspice cut trtol from 7 to 1. The dark frame now starts 20
   cycles after the slowest lock of the dll bench (68 cycles from enable, ss_hot at 4 ns) instead of
   120, which cuts the simulated time from 1.32 to 1.19 us. With the reworked pump a strict run and
   a run at xtrtol 7 were made at tt on the extracted row, side by side on a loaded machine. FWHM
   moved by 0.03% (2.141 ns), the signal by 0.17% (436.7 mV), the peak error by 0.046 tap (0.221 to
   0.175), the mean tap spacing by 0.32 ps (248.8 ps) and no tap by more than 7 ps, and the analysis
   time went from 3917 to 2467 s. The bench now sets xtrtol to 7 before its transient.

Row bench slower at ff_cold
   At ff_cold the row bench took 2538 s of analysis time against 1735 s at tt, with both corners
   running at once beside up to six other simulations on eight cores. The time step is not the
   cause. ff_cold accepts 31902 time points against 29538 and rejects 2588 against 2191, and its
   extra points lie 0.9 to 1.3 ns after each rising reference edge, where the phase detector resets.
   The Newton iterations make the difference. ff_cold needs 8.3 for each accepted point against 5.6
   at tt, and the ratio is the same in the lock, both frames and the readout. The dll alone in the
   row deck gave 8.4 at ff_cold and 5.6 at tt over the first 30 reference cycles, and 6.9 at
   ff_cold with the dll held disabled, when no point was rejected. Runs of those 30 cycles without
   the pixel row, the sequencer, the window selects, the mirror line, the launch, or the row driver
   and bias kept 8.4 to 8.6, but those blocks sit idle before the trigger at cycle 90, so these runs
   do not clear them. A damped trapezoidal rule (xmu 0.49) left the count unchanged. The bench is
   unchanged.

   Cut-down 30-cycle decks of the dll alone (the row bench's corner headers, 50 ps ceiling, one
   ngspice at a time) place most of the difference on the four switch gates of the charge pump.
   The deck needs 8.54 iterations a point at ff_cold and 5.61 at tt, with 248 and 171 rejected
   points. With the pump's requests held off and vctrl replayed from that run, ff_cold needs 6.45
   and rejects 2 points, as with the pump removed (6.46, and 5.19 at tt). Holding only the down
   request gives 7.25 and only the up request 7.86. Letting run follow dll_en past the guard,
   feeding the ratioed preset gate or the idle node from the replayed vctrl, and wire loads on the
   pump's source nodes (10 fF) or the phase detector (1 fF) move the count by less than 0.1. A
   load of 10 fF on up_gate, up_idle_gate, down_gate and down_idle_gate alone brings ff_cold to
   6.90 (21000 iterations against 26734) and leaves tt at 5.57. Counted cycle by cycle in lock
   (cycles 20 to 29) the deck needs 8.16 against 5.52, and 5.89 against 4.92 with the pump held,
   so the pump takes 1.7 of the 2.6 iterations and the delay stages the rest, which also show with
   the dll held disabled (6.96 against 5.41). The rejected points are truncation rejections at the
   pump's switch edges. An itl4 of 20 left every count unchanged, a 25 ps ceiling needs 30977
   iterations against 26734, and no option was found that removes the gap. Wire loads that a
   layout adds anyway, 2 fF on each pump driver and switch gate and 1 fF on each stage's dummy
   output, save 9.7% of the iterations at ff_cold and 3.5% at tt and move vctrl by at most
   3.6 mV, which would be about 250 s of the row bench's 2538 s at ff_cold. The 10 fF load would
   save about a fifth at ff_cold but slows the switch edges that set the pump's on-times, so it is
   a circuit change. Neither has been run on the row bench.

   A 25-cycle cut of the taps deck (the dll, the mirror line and the window selects, launched at
   cycle 26) needed 28267 iterations over 3550 points at ff_cold against 16724 over 3175 at tt.
   Tolerances that the benches leave at their defaults changed the ff_cold count by 7% at most:
   abstol 1e-10 gave 28071, vntol 1e-4 gave 27317, reltol 2e-3 gave 27943, chgtol 1e-13 gave 27761
   (3109 points, 72 rejected against 274), and the gear method 26225 (4540 points). None was
   adopted.

   The pump's wire estimates (entry "Pump without wire loads") brought the same 25-cycle deck to
   25370 iterations at ff_cold (10.2% fewer) and 16148 at tt (3.4% fewer). In the clean-clone CI
   run of a8d5312, with nothing else on the machine, the row bench took 2283 s at ff_cold, 1545 s
   at ff_hot, 1490 s at tt, 1358 s at ss_cold and 1293 s at ss_hot, against 2760, 1889, 1855, 1725
   and 1636 s in the run of 6735bef, which shared the machine with one more simulation for its
   first 75 minutes. How much of that fall the loads made and how much the quieter machine made
   was not separated; the iteration counts put the loads' share near a tenth at ff_cold. ff_cold
   stays over the 1800 s inside CI. A run of the same bench at ff_cold alone on the machine
   (signoff sim, after that CI run) took 2400 s against the 1200 s for a run alone, with the same
   figures to the last digit.

Simulation cost
   The first window_select had 56 devices, so the whole row held about 1940 transistors and the
   row bench did not finish within 40 CPU minutes. The window length is decoded once for the row
   (window_decode) and each window_select has 22 devices.

Where CI's time goes
   The clean-clone CI run of 6735bef spent about 45300 CPU seconds in its simulations, counted
   from the time each run's deck was written to the time its log was last written: taps 17590 s
   (29 runs, of which the 13 at ff_cold took 10315 s), row 9899 s, dll 6273 s, dll_step 3343 s,
   trigger 3210 s, the planted fault's five trigger reruns 3268 s, pump 1375 s and transfer 311 s.
   Eight cores need at least 94 minutes for that much, so 45 minutes of wall time would need the
   simulations cut to less than half. The fault reruns its bench after every other run has ended,
   so its slowest corner (920 s at ff_cold) adds to the wall time whole. ff_cold alone is about a
   third of the total, because every deck that holds the dll needs about 1.5 times the Newton
   iterations there (entry "Row bench slower at ff_cold").

   The cost of a time point is set by the device count. A 25-cycle cut of the taps deck holds 1550
   transistors (dll 581, mirror line 397, window selects 480) and 8683 circuit equations, because
   the kit's transistor models carry body resistors (rbodymod 1). At tt it accepted 3000 points and
   rejected 175, with 5.3 Newton iterations a point, and 78% of its 72 s went into loading the
   devices, about 15 us a device a point. The architecture's time budgets (taps 1.5 minutes, dll 3
   minutes at 12 ns, pump 1 minute) assume far fewer device points: the taps bench ran 106 reference
   cycles with 1550 devices, and took 430 to 790 s a run inside that CI run.

   The taps launch and the trigger bench's frame request waited about twice the typical lock time
   (96.7 and 95 cycles after enable). Both now follow the rule of the row bench, 20 cycles after
   the slowest lock that the dll bench measured (88 cycles after enable), which takes 8% off the
   taps bench's simulated time and 6% off the trigger bench's.

   The clean-clone CI run of a8d5312, which also carries the pump's wire estimates, took 4962 s of
   wall time on a machine with nothing else running, against 6611 s for 6735bef. Its simulations
   took about 35200 CPU seconds by the same count: taps 14178 s (7876 s in the 13 runs at ff_cold),
   row 7998 s, dll 4854 s, dll_step 2329 s, trigger 2451 s, the fault's reruns 1885 s (501 s at
   ff_cold), pump 1208 s and transfer 313 s. The dll and dll_step benches, whose decks did not
   change and whose circuits gained only the loads, fell by 23% and 30%, so most of the difference
   is the quieter machine; by the simulated time and the iteration counts the shorter waits and the
   loads account for about a tenth. At about 35000 CPU seconds eight cores need at least 73 minutes,
   so 45 minutes is out of reach of these benches as they stand.

   The clean-clone CI run of b8276c1 spent about 45600 CPU seconds by the same count: taps 15765 s
   (29 runs), row 10573 s, dll 8242 s (23 runs, the 12 mismatch samples among them), dll_step 3975
   s, trigger 3096 s, the fault's reruns 2076 s, pump 1623 s and transfer 261 s. The run of c66efa6,
   whose taps bench runs at a 25 ps ceiling and whose pump has the narrower first down driver, took
   4460 s of wall time and about 32600 CPU seconds: taps 13442 s, row 7968 s (2346 s at ff_cold),
   dll 5190 s, trigger 1905 s, dll_step 1541 s, the fault's reruns 1322 s, pump 991 s and transfer
   233 s. Every bench fell, by 11% (transfer, whose circuit did not change) to 61% (dll_step), and
   the pump bench, whose deck did not change and whose circuit changed by one device width, by 39%,
   so the cause is not the finer ceiling. A second clean-clone run, of ec548b1, whose sources
   differ from c66efa6 only in documents, printed the same figures in 3257 s of wall time and about
   22950 CPU seconds, the row at ff_cold in 1660 s, so the machine alone moves the run time by about
   a third, and the fall from b8276c1 cannot be laid on the circuit. The taps runs at 25 ps took
   397 to 603 s each in the run of c66efa6 against 430 to 690 s at 50 ps in the run of b8276c1.

Static error under mismatch
   Twelve fixed-seed samples of the loop at ss_hot and 4 ns settled 2 to 72 ps off (worst 71.3 ps),
   where the nominal loop settles 8.6 ps off. The line error splits into the skew that the phase
   detector's inputs need to balance the pump (fb_sharp against ref_sharp) and the mismatch of the
   reference and feedback paths into the detector. The skew spread by about 38 ps (sigma), the paths
   by about 13 ps. The up and down currents were not the main cause. The switch gates' on-times at
   vdd/2 differed by only 18 ps (sigma), and with the up side built from long, high-overdrive units
   (PMOS W 4 L 1 or W 3 L 1.5) that spread fell to 6 ps while the line error spread stayed at 44 ps
   (and the up source lost headroom, so the lock point moved 20 to 300 ps long). What remained was
   the phase detector itself. Its up and down paths at minimum width differ by about 40 ps (sigma)
   in pulse width at zero input skew. Every detector device is now four times minimum width, which
   brought the worst of the twelve samples to 33.4 ps (sigma of the line error about 16 ps). The
   replica is now four starver units into four mirror units, as the down side is four starvers, so
   the up current mismatch fell from about 3.4% to 2% and the worst sample to 30.6 ps. The loop was
   run for these from a held vctrl near its lock point (benches/dll_loop.sp, corners/dll_loop.toml,
   80 cycles), which settles within 0.2 ps of the dll bench at a third of its time.

Short reset pulse against the pump switches
   Upsizing the phase detector's reset loop (output gate pull-down W 2.5, release PMOS W 2.5, reset
   gate W 3.8) gave a reset pulse of 53 ps at tt and 62 ps at ss_hot, but at ss_hot the up switch
   gate fell only to 0.10 V before the pulse ended, and the pump bench gave -25 to -36 ps. The reset
   gate width then set the pulse (W 1.0, 1.5 and 2.2 gave 242, 169 and 120 ps at ss_hot), and no
   width gave a full-swing pulse under 150 ps at every corner with the pump offset under 20 ps. Make
   before break drivers (cross-coupled gates, each output released after its idle gate closes) took
   the pump's balance onto the down pair's turn-off strength (W 3 gave -113 ps, W 6 +9 ps at
   ff_cold), and under mismatch the switch overlap spread from 137 to 272 ps and the static error
   reached 101.5 ps, with ss_cold at 4 ns out of lock. Both were taken out. The reset pulse stays at
   the landed 320 to 450 ps.

A dead pump passes the pump bench
   With cross-coupled drivers fed straight from upb and dn, the detector outputs were loaded so
   heavily that on coincident edges the pulses were runts (upb fell only to 0.50 V at ss_cold). The
   pump never switched, yet the pump bench printed an offset of 0.1 to 1.4 ps, a pass. The bench
   cannot tell a pump that never switches from a balanced one. The dll bench, which must lock, can.

Excess down charge with the matched detector
   With every detector device at four times minimum width the pump bench left excess down charge at
   every corner: 13.5 ps at tt, 37.3 ps at ss_cold and 26.7 ps at ff_cold against 20 ps, 8.4 ps at
   ss_hot and 6.2 ps at ff_hot (CI run of b8276c1), about 17 ps more than with the minimum detector.
   The down path runs through one detector inverter more than the up path, and the down charge
   came out the larger. With the three detector output inverters back at minimum the pump bench gave 14.6
   and 16.5 ps at the cold corners, but the worst of 12 mismatch samples at ss_hot rose to 45.3 ps.
   The down driver's weak pull-up (XPDB) was then narrowed (pump bench, signoff sim, one run at each
   corner): W 1.5 gave 29.1 ps at ss_cold, W 1.0 23.7 ps, and W 0.7 15.6 ps at ss_cold but 26.3 ps
   at ss_hot, because a slower rise of the down switch gate costs more of the window the higher
   vctrl sits, so the offset at ss_hot climbed by 15 ps over its vctrl range. A stronger up switch
   gate pull-down (XNUB W 6 with XPDB W 1.0) made ss_cold worse, 25.1 ps. Delaying the down switch's
   turn-on instead, with a narrower pull-down in its first driver inverter (XNDA), shifts every held
   level alike: W 0.42 moved tt by +69 ps and ss_cold by +116 ps, W 0.75 left 23.8 ps at ss_hot, and
   W 0.8 left 19.8 ps at ss_cold, 17.7 ps at ff_cold, 2.6 ps at tt, 17.2 ps at ss_hot and 8.3 ps
   at ff_hot in these trial runs (source and drain areas at the simulator's defaults), and with the
   areas drawn as for the other devices 19.8, 18.1, 3.0, 17.7 and 8.8 ps (CI run of c66efa6). The
   slow corners take about twice the shift of the fast ones, so ss_cold and ss_hot set the two ends
   and no width leaves more than about 1 ps of margin at ss_cold. XPDB stays at W
   2.5 and XNDA is W 0.8. The fast loop at ss_hot and 4 ns (12 samples) then settled within 35.6 ps
   (sample 9, short) against 30.6 ps (sample 8, long) in the dll bench before, because the mean of
   the samples moved from 5.7 ps long to 11.6 ps short with the pump's balance. The dll bench in
   the CI run of c66efa6 gave 35.5 ps at worst (sample 2) and 35.0 ps for sample 9.

Static error under mismatch at 12 ns
   make dll-mc on the circuit of 6d281f6 left 4 of 12 samples outside 40 ps at ss_hot and 4 of 12
   at ff_hot at 12 ns, where 4 ns at ss_hot keeps all 12 within 35.5 ps (README, Results). Read from
   the runs' waveforms over the last 8 cycles, the line error spread by 47 ps (ss_hot) and 50 ps
   (ff_hot) sigma, the feedback path from tap 16 into the detector (about 950 ps at 12 ns) by 25
   and 31 ps, and the start of the detector's up pulse against its down pulse by 18 and 13 ps.
   The starved stages on both sides of the detector run at three times their 4 ns delay, and
   their delay mismatch grows with it, which the budget at 4 ns (8 ps for the reference against
   the feedback stage) does not cover. The reference stage was not probed and no fix has been
   tried; the record is on the pending list.

Lock point at the 50 ps ceiling
   With the four-times-minimum phase detector the loop settles 3.8 ps long at tt in the dll bench
   at its 25 ps ceiling, but the taps and trigger benches at 50 ps found the line 27.8 and 28.6 ps
   long at launch (CI run of b8276c1), 23.6 to 27.2 ps at the slow corners and 6.6 ps at ff_hot.
   Under mismatch that took tt sample 3 of the taps bench to 40.7 ps, so its run failed the line
   check. At 25 ps the same taps bench (signoff sim, tt, nominal and samples 1 to 3, schematic)
   found the line 3.81 ps off at tt, as the dll bench does, and 13.8, 10.1 and 31.6 ps off in
   samples 1 to 3 against 34.6, 24.5 and 40.7 ps at 50 ps. The taps bench now runs at 25 ps. With
   the pump of the entry "Excess down charge with the matched detector" the 24 taps
   mismatch runs at 25 ps gave line errors of 1.1 to 19.2 ps at tt and 1.5 to 24.8 ps at ff_cold,
   INL up to 0.279 and 0.310 tap and DNL up to 18.3 and 22.3% (signoff sim, commit 6d281f6). A
   run at 25 ps took 447 to 475 s of analysis time at tt with nine simulations on the eight cores,
   against 430 to 490 s at 50 ps with eight inside the CI run of b8276c1, so the finer ceiling
   costs little here; the trigger and row benches keep 50 ps.

Power of the matched detector
   The phase detector at four times minimum width and the replica of four units raised the row's
   power at tt from 1.48 to 1.89 mW (row bench, CI run of b8276c1), against 2 mW.

Replica and idle holder against power
   At tt and 4 ns the DLL drew 1.68 mW: the pump 0.74 mW, of which 0.65 mW in the static currents
   of its replica, up source and idle holder (four starver units each), the master line 0.52 mW and
   the phase detector 0.36 mW (a dll run from the lock level with each part on a supply of its
   own). An idle holder of one unit left 22.0 ps at ss_cold and 31.0 ps at ff_hot on the pump bench,
   because the up and down currents that the holder absorbs while both are idle move a single
   diode unit further from vctrl. A MIM capacitor of 200 or 800 fF on the idle node brought ff_hot
   to 18.0 and 16.6 ps, and two units with 200 fF left 20.25 ps at ff_cold. The replica, whose
   nominal bias does not depend on its unit count, is two units mirrored onto the four up units,
   which saves 0.11 mW at tt and moved the pump bench by less than 0.3 ps.

Tap 20 loaded twice
   The row driver's copy of the last Stop gate (0.62 um PMOS and one 0.64 um stop leg) hangs on tap
   20 beside the mirror line's end load, which already made tap 20 as heavy as a middle tap. The
   taps bench used to leave the row driver out, so it did not show. On the product's wiring the
   last step was 264.7 ps at tt and 271.7 ps at ss_cold against about 249 ps for the others, and
   DNL was 5.86% at tt. The end load on tap 20 is now one mux leg and 0.62 um of stop pull-up
   smaller, and the taps bench gives a last step of 250.6 ps and DNL 1.61% at tt.

Benches
-------

Taps bench at two step ceilings
   The taps bench at ff_cold, on the product's wiring and launched at the corner's settle time, gave
   INL 0.082 tap at a 25 ps step ceiling against 0.077 tap at 50 ps, DNL 4.79 against 3.02%, t0
   0.819 against 0.834 ns, a mean tap spacing of 248.68 against 248.65 ps and a line error at launch
   of 2.40 against 7.32 ps (signoff sim, one run each, schematic, before the phase detector and
   replica change). A pair of the earlier bench, launched 88 cycles after enable, had given 0.086
   against 0.144 tap and t0 0.822 against 0.799 ns. The bench keeps 50 ps.

Lock point at ff_hot against the step ceiling
   The taps and trigger benches at ff_hot, at a 50 ps ceiling and launched at the corner's 67
   cycles, found the master line 43.8 ps (taps) and 43.3 ps (trigger) short, so the line check
   failed both runs. At 25 ps the same line was 0.11 and 0.44 ps off and every row held. The line
   was still creeping toward the 40 ps short lock point that the landed pump settles to at 50 ps
   (entry "Pump switch edges against the step ceiling").

Parameter named like a subcircuit
   A deck parameter named launch was reported undefined (Formula() error) in a deck that also
   defines the subcircuit launch. The taps bench's parameter is launch_time.

Row lines loaded as in the row
   The trigger bench loaded the Acc, reset and select lines with its four pixels. With all 16 pixels
   and the two dummies from the pixel schematic, and the 16 column sinks, late_trigger_transfer
   moved from 6.5 to 6.30% at tt and from 10.7 to 10.18% at ss_cold, and with the acc_by_tap20 fault
   the Acc pulse overlaps a high Stop for 188 ps against 115 ps before.

Device bypass on the pixel benches
   Bypass was not tried on the transfer and noise benches. Together they take about 1% of the
   sign-off's simulation time.

Full-signal pulse
   The row bench's pulse of 7.3 uA peak gave 438.2 mV at tt on the extracted row, where full signal
   is a 400 mV drop after 16 shots, so main_corners sat 1.1% under its ceiling at ff_cold. Scaled
   to 6.66 uA it gave 397.2 mV, because the signal falls slightly faster than the amplitude (a line
   through the two points has an offset of about -29 mV). The pulse is 6.70 uA, which gives 399.8
   mV at tt (make typ PEX=1), with the same shape and timing. The trigger bench uses the same
   pulse. The transfer bench keeps its own square in-window current, calibrated to 25 mV a shot.

Writing a slice of a waveform
   wrdata with wr_singlescale refused sliced vectors ("have different lengths") and wrote nothing,
   because it writes every vector against the plot's whole scale. The row bench copies the 13
   cycles of the master line around the frame request into a plot of its own, sets its scale and
   writes from there.

Settle time from the corner
   signoff writes each corner's parameters before and after the deck, so a deck's own .param
   default sits between the two and the corner's settle_cycles wins, and the .param and .csparam
   values that depend on it follow (checked in a short deck with ngspice 45).

Window shortening
   Each pixel's Stop edge comes 15 to 45 ps early against its Start edge, so the window is short of
   the pin setting by 0.096 tap at tt, 0.084 at ss_cold and 0.176 at ff_cold (row bench, extracted
   row), against the 0.25 tap of the window row. A slipped Stop input leaves a whole tap.

Sequencer
---------

missed held into idle
   missed cleared only while the sequencer was idle, so it stayed high for one cycle after the frame.
   It now clears on the edge that enters idle.

Co-simulation hang on a wrong path
   A plain ngspice run did not substitute $ROOT, so the compiled sequencer was not found and ngspice
   hung instead of failing. The sequencer is always built before any bench runs, and decks name it
   through $ROOT, which signoff substitutes.

Frame edge on a clock edge
   A frame request that fell on a reference edge raced the sequencer's sampling flop. Bench requests
   are placed between edges.

Second trigger clearing the launch flop
   The launch flop took window as data on every rising trigger while arm was high, so a second
   trigger 1 ns into shot cycle 1 clocked a low window in and cleared it. In the sequencer bench
   around the model the line then emptied early, tap 20 fell before the fired check, and the frame
   was flagged missed although the shot had launched and part of its charge had reached RN. Between
   5.6 and 5.8 ns after the shot's edge the shot still counted as fired, with Acc up to 0.2 ns short
   and no flag. The flop now takes window or its own output as data (one inverter and one NAND gate
   ahead of its data input), so it holds once set until arm falls. The trigger bench at tt gave the
   same figures as before within 0.1% (late_trigger_transfer 6.66% against 6.59%).

Power of the sequencer
   The co-simulated sequencer draws no supply current, so the power row held the analog supplies
   alone (1.89 mW at tt). On its routed netlist with the activity of the row bench's frame it drew
   1.06 mW over the 16 shots: its 40 registers clocked every cycle 0.44 mW, five clkbuf_16 of its
   clock tree 0.39 mW, and logic, with 24 delay cells on the ports, 0.24 mW. The whole IP was 2.96
   mW against 2 mW. Only arm, window, acc and a shot_end flag now see every edge, the counters and
   frame registers sit behind three clock gates, and the flow builds no clock tree. The stock clock
   tree synthesis put 20 clkbuf_16 on the gated nets and failed setup by 1.17 ns. A shared parent
   gate over two of the gates failed setup by 0.33 to 0.79 ns. The row bench at tt gives 0.124 mW
   for the sequencer and 1.920 mW in all.

Model
-----

The entries below were met while the model bench was brought to its figures at tt, on signoff sim
runs of the bench; the last paragraph of each says what changed.

Shot controls from ideal sources
   With arm, window and acc driven by ideal sources, the gate edges of the locked-line run came 10
   to 25 ps later than those of the whole-row frame at tt. The cause was not traced. The line run
   now takes its shot controls from the co-simulated sequencer, and its dark shot then matches the
   frame's gate edges within 1 ps.

Probe corners refining the time step
   The corners of the probe waveforms refined the time step (440 points against 181 in 7 ns), and
   the taps moved by up to 12 ps from shot to shot. Each aperture offset is taken against the taps
   of its own shot.

Probe size
   Probes of 1.5 fC put both close offsets 11 ps later than probes of 0.5 fC at tt, because the
   probe itself moves IN. The bench uses 0.5 fC.

Open edge against the half-charge point
   The opening of the aperture has a long early tail, so the half-charge point is not the hard
   edge that gives the same charge. The fit takes the equal-area point, about 7 ps earlier.

Steps read across a moving RN
   RN keeps falling by 0.35 to 0.5 mV a shot outside the Acc window. Each step is read from one
   quiet instant of a shot to the same instant of the next.

Reset level under low Stop gates
   RN of a pixel couples to the Stop gate of the next pixel by about 3.7 mV at tt, so the reset
   level read with the Stop gates down was 3.7 mV low. It is read with every gate high. The row
   bench reads RN of pixels 12 to 14 before the mirror line has emptied, so its readings there sit
   1.5 to 4.4 mV low after the first shot. The peak pixel is not affected, and the row bench was not
   changed.

Column read between the two width sets
   A column read between the two Acc width sets left the follower's source recharging and lowered
   every later step by 0.3 mV. The pixel run reads the columns once, after both sets.

Gain of each pixel from two levels
   A line through each pixel's dark and one lit level put the brightest pixels 0.4 mV a shot low at
   ss_cold. The model carries one gain curve for the row, bent with charge (gain2 terms).

Steps that depend on RN
   The steps fall by 0.44 to 0.97 mV per volt that RN has fallen. The model carries that slope
   (rn_slope).

IN kicked by the last Start
   At ss_cold the last Start returns 0.3 ns before acc and kicks IN of pixel 15 by 4 mV. IN is read
   0.3 ns before the Acc gate rises.

Lock that is not geometric
   The master line does not settle geometrically from minimum delay. The loop gain is taken only
   from the cycles between 60 ps and a quarter period from lock.
