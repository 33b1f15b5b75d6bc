# adaptive-streak-row

adaptive-streak-row is transistor-level IP on SKY130 for a time-resolved fluorescence-lifetime
sensor. It is a row of 16 time-gated pixels with in-pixel analog charge accumulation. A master DLL
of 16 current-starved stages locks to the reference period (250 ps per tap at 4 ns). A mirror line
of 20 matched stages on the same control voltage is launched by the trigger and opens each pixel's
window, and each pixel adds the charge of every shot of a repetitive light pulse (up to 50 MHz)
onto its floating readout node before one readout. The technique follows the integrated streak
camera of Le Normand, Zint and Uhring ("High Repetition Rate Integrated Streak Camera in Standard
CMOS Technology", SENSORCOMM 2011, sections II and III).

```
 ref_clk -> refbuf -+-----------------> pfd -> charge_pump -> vctrl (MIM loop capacitor)
 dll_en --> retime -+                    ^        ^ steered pump, 4 replica starver currents
                    master_line: 16 x vcdl_stage, each tap loaded like a mirror tap
                    harmonic guard: master tap 5 samples the reference, a low sample restarts
                                                              |
 trig --> launch (edge flop, window of shot cycle 0) --> mirror_line: 20 x vcdl_stage
                                         | taps 1..20 (starved tap buffers)
                                         v
                    window_select: 16 x (4:1 tap mux, starved Start and Stop drivers)
                                         |
 vrpd, vacc --> row_driver (acc gated by the last Stop, rn_rst, sel) --> pixel_row --> col[15:0]
                     ^ arm, window, acc, rn_rst, sel    fired v     ^ pd[15:0]
 sequencer (SystemVerilog, clocked by ref_clk) <--------------------+
 ibias --> bias: mirror reference for the column sinks
```

## Results

Every figure below comes from one `.ci/run` in a clean clone of commit e34d0fc, which ran `signoff
run` on signoff/pixel_row.toml and signoff/streak_row.toml. Both ended SIGNOFF PASS, with every row
of the specification met and every planted fault caught. The row, transfer and model benches simulate the extracted pixel
row with every other block on its schematic, and every other bench is on the schematic (signoff's
one-line summaries say "on the schematic" for every row). The model row compares the real-number
model with the extracted row. The worst corner is the one nearest its limit. The dll, dll_step and
taps benches run at a 25 ps step ceiling and every other bench at 50 ps (design notes, "Lock point
at the 50 ps ceiling").

| Row | Limit | Typical (tt) | Worst corner | View | Status |
|---|---|---|---|---|---|
| main_typical: captured FWHM, whole circuit | 1.8 to 2.8 ns | 2.137 ns | (tt only) | extracted row | met |
| main_corners: dark-subtracted V_RN drop, peak pixel, 16 shots | 300 to 500 mV | 401.3 mV | 445.0 mV (ff_cold); 367.6 mV (ss_hot) at the low end | extracted row | met |
| capture_fwhm | 1.8 to 2.8 ns | 2.137 ns | 2.110 ns (ss_cold) | extracted row | met |
| capture_peak | 1 tap | 0.139 tap | 0.333 tap (ff_cold) | extracted row | met |
| accumulation_linearity, 16 shots at 50 MHz | 2% of full signal | 0.17% | 0.22% (ff_hot) | extracted row | met |
| power at 250 ps per tap and 50 MHz, the whole IP with the sequencer | 2 mW | 1.920 mW: 1.796 mW analog, 0.124 mW sequencer | (tt only) | extracted row and routed sequencer | met |
| dll_lock, 4 and 12 ns | 200 cycles | 38 (4 ns), 26 (12 ns) | 69 (ss_hot, 4 ns) | schematic | met |
| dll_one_period | 0.9 to 1.1 periods | 0.9994 (4 ns), 0.9997 (12 ns) | 0.9958 (ss_hot, 4 ns) | schematic | met |
| dll_phase_error | 40 ps | 2.5 ps (4 ns), 3.2 ps (12 ns) | 18.7 ps (ss_hot, 12 ns); 17.3 ps (ss_hot, 4 ns), 14.6 ps (ss_cold, 4 ns) | schematic | met |
| dll_phase_error_mismatch, 12 samples at ss_hot and 4 ns | 40 ps | (ss_hot only) | 25.3 ps (sample 9); samples 1 to 12: 11.3, 9.8, 15.2, 4.5, 17.5, 14.7, 22.0, 12.3, 25.3, 14.6, 8.5 and 8.9 ps, nominal 17.3 ps | schematic | met |
| taps_dnl | 30% | 1.28% | 5.02% (ff_cold) | schematic | met |
| taps_inl | 0.5 tap | 0.045 tap | 0.097 tap (ff_hot) | schematic | met |
| taps_dnl_mismatch, 12 samples at tt and at ff_cold | 30% | 18.7% (worst tt sample, 10) | 22.3% (ff_cold sample 11) | schematic | met |
| taps_inl_mismatch, 12 samples at tt and at ff_cold | 0.5 tap | 0.302 tap (worst tt sample, 10) | 0.347 tap (ff_cold sample 10) | schematic | met |
| transfer_gain, 3 ns against 30 ns Acc | 3% | 0.64% | 1.76% (ss_cold) | extracted row | met |
| read_noise at 85 C, .noise plus kTC estimate | 1.2 mV rms | 0.291 mV | 0.300 mV (ff_cold, ff_hot) | schematic | met |
| model_agreement: V_RN after 16 shots, model against transistors, worst pixel | 3% of full signal | 1.39% | 1.74% (ff_cold); 1.72% (ff_hot), 1.10% (ss_hot), 0.80% (ss_cold) | model against extracted row | met |
| sequencer_bench: the bench around the model | 0 failures | 0 of 4747 checks failed | (no corner) | RTL and model | met |
| sequencer_reset | 0 unknown bits | 0 over 136 samples | (no corner) | RTL | met |
| flow_violations | 0 | 0 (routing and antenna) | (no corner) | routed sky130_fd_sc_hd | met |
| flow_setup_slack, slow and fast corners with a 5% derate | 0 ns or more | 0.149 ns at the slow corner, 2.506 ns at the fast | 0.149 ns (slow) | routed sky130_fd_sc_hd | met |
| flow_hold_slack | 0 ns or more | 0.262 ns at the slow corner, 0.208 ns at the fast | 0.208 ns (fast) | routed sky130_fd_sc_hd | met |
| sequencer_rtl_bench (project row): the RTL's own testbench | 0 failures | 0 of 485 checks failed, 0 unknowns after reset | (no corner) | RTL | met |
| pump_offset (project row): net pump charge over I_cp, 4 to 12 ns range | 20 ps | 3.1 ps | 19.6 ps (ss_cold); 18.3 ps (ff_cold), 17.9 ps (ss_hot), 8.7 ps (ff_hot) | schematic | met, 2% margin at ss_cold |
| dll_guard_quiet (project row): guard trips during a lock from enable | 0 | 0 | 0 at every corner and period | schematic | met |
| dll_reference_step (project row): cycles from a 12 to 4 ns step to lock | 200 cycles | 96 cycles | 144 cycles (ss_hot); 99 (ss_cold), 90 (ff_hot), 61 (ff_cold) | schematic | met |
| taps_line_error (project row): master line error at the launch | 40 ps | 3.5 ps | 18.6 ps (ss_hot); 14.6 ps (ss_cold), 3.4 ps (ff_hot), 2.8 ps (ff_cold) | schematic | met |
| taps_line_error_mismatch (project row), the taps mismatch runs | 40 ps | 13.5 ps (worst tt sample, 8) | 26.4 ps (ff_cold sample 2) | schematic | met |
| window_error (project row): window against the 4-tap pin setting | 0.25 tap | 0.084 tap | 0.200 tap (ff_cold); 0.196 tap (ff_hot) | extracted row | met |
| early_trigger rows (project): launches, fired, missed on an early trigger | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 at every corner | schematic | met |
| late_trigger_overlap (project row): Acc open over a high Stop | 0 ps | 0 ps | 0 ps at every corner | schematic | met |
| late_trigger_transfer (project row): late shot's step against a normal one | 20% | 6.5% | 10.3% (ss_cold); 5.4% (ff_cold) | schematic | met |
| reset_interlock (project row): rise of IN after the reset returns | 2 mV | 0 mV | 0 mV at every corner | schematic | met |
| transfer_gain in signoff/pixel_row.toml, the drawn row alone | 3% | 0.64% | 1.76% (ss_cold) | extracted row | met |
| stretch: lock at 150 ps per tap | 200 cycles | 76 cycles | (tt only) | schematic | stretch, not gating |
| stretch: 32 half shots | 2% of full signal | 0.83% | 1.27% (ff_hot) | extracted row | stretch, not gating |
| line_jitter (project row, no limit): master line jitter estimated from .noise of one stage | none | 6.8 ps rms | 18.0 ps (ff_hot); 1.1 ps (ss_cold) | schematic | printed only |

The tap delays of the typical taps run, from the trigger to each pixel switch gate, step by 248.9
ps on average (tap 1 at 1.191 ns, tap 20 at 5.919 ns), with the master line 3.5 ps off one
period at the launch. The launch offset t0 is 0.930 ns at tt, 0.817 ns at ff_cold, 0.845 ns at
ff_hot, 1.100 ns at ss_cold and 1.118 ns at ss_hot, and the captured profile's time axis uses 0.93
ns. The DLL settles with vctrl between 0.645 V (ff_hot, 12 ns) and 0.916 V (ss_cold, 4 ns), and its
loop gain per cycle lies between 0.076 (ss_hot, 4 ns) and 0.330 (ff_cold, 12 ns). The phase
detector's reset pulse (both outputs asserted) is 234 ps at tt, 310 ps at ss_cold, 342 ps at
ss_hot, 160 ps at ff_cold and 199 ps at ff_hot at 4 ns, and 330 to 350 ps in the ss_hot mismatch
samples, against the architecture's 150 ps (listed). The mismatch samples at ss_hot
and 4 ns lock in 60 to 71 cycles. The whole IP's power is 2.30 mW at ff_cold, 2.58 mW at ff_hot,
1.75 mW at ss_cold and 1.70 mW at ss_hot, where the specification sets no limit, the sequencer's
part (0.095 to 0.153 mW) taken with the kit's Liberty nearest each corner (ss_n40C_1v60,
ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95).

`make dll-mc` ran the dll bench at 12 ns under 12 fixed-seed samples at ss_hot and at ff_hot on
the circuit of commit 6d281f6 (corners/dll_mc.toml, signoff sim, schematic, four runs at a time). In ps of phase error over the last 32
cycles, with the lock in cycles (no lock: the line never stayed within 40 ps), ss_hot gave nominal
18.7 (39) and samples 1 to 12 39.0 (35), 35.2 (34), 71.7 (no lock), 2.5 (36), 42.0 (no lock), 11.9
(39), 84.7 (no lock), 20.1 (35), 87.8 (no lock), 13.0 (37), 14.3 (38) and 11.3 (37), 4 of 12
outside 40 ps; ff_hot gave nominal 1.2 (25) and 5.4 (26), 66.4 (no lock), 75.1 (no lock), 37.9
(32), 17.6 (28), 12.9 (26), 86.9 (no lock), 3.2 (25), 81.5 (no lock), 7.6 (28), 35.3 (28) and 8.7
(24), 4 of 12 outside. Both rows of corners/dll_mc.toml fail, and the 12 ns record is on the
pending list. The same target on the phase detector and pump as landed before the matched detector
gave 7 of 12 outside at ss_hot and 5 of 12 at ff_hot: at ss_hot nominal 10.65 (37), samples 75.1
(no lock), 36.6 (34), 41.9 (no lock), 38.4 (32), 30.9 (44), 8.0 (37), 57.0 (no lock), 77.5 (no
lock), 81.6 (no lock), 52.3 (no lock), 23.6 (40) and 108.7 (no lock); at ff_hot nominal 9.83 (25),
samples 12.9 (23), 60.6 (no lock), 43.4 (no lock), 29.8 (29), 10.9 (26), 0.5 (26), 80.4 (no
lock), 16.1 (23), 79.6 (no lock), 11.2 (26), 31.5 (28) and 87.4 (no lock).

The whole-row bench took 959 s of analysis time at tt, 906 at ss_cold, 912 at ss_hot, 1519 at
ff_cold and 974 at ff_hot inside the CI run of e34d0fc, against 25 minutes (1500 s), so ff_cold
is over that budget (listed). The model bench took 290 to 486 s for its locked-line run, 34 to 43 s
for its pixel runs and 498 to 837 s for its whole-row frame, and its five runs took 2218 s of wall
time together. The `.ci/run` took 4323 s (72 minutes) of wall time on 8 cores, and signoff run on
streak_row 4142 s of it, against the 60 minutes of the architecture's budget (listed). The
simulations took about 26,600 CPU seconds, counted from the time each run's deck was written to the
time its last file was written: taps 8954 s, row 5306 s, model 5005 s, dll 3266 s, dll_step 1462
s, trigger 1450 s, pump 826 s, the four faults' reruns 2240 s (1296 s of them the trigger reruns
of acc_by_tap20). The flow run that makes the routed sequencer for the co-simulation adds about
100 s of wall time before the benches start. The earlier clean-clone runs of the same benches without
the model took 3257 to 4460 s, and the machine alone moves the run time by about a third (design
notes, "Where CI's time goes").

### Records on the model

The records below ran on the model with the parameters that `make model` fitted at tt (build/model/tt/params.txt, from the block runs of the sources of c3a4062), through `make model-records` (model/model.mk). Each gives the fall of V_RN from its reset level after the last shot, dark pedestal included, in mV, with the 2 ns FWHM pulse 3 ns after each trigger at the row bench's full-signal peak.

| Record | Target | Shots | Pixel 0 | Peak pixel | Peak drop | Pixel 15 | missed | ready |
|---|---|---|---|---|---|---|---|---|
| 32 shots at 50 MHz | model-32-shots | 32 | 887.9 | 5 | 1447.4 | 669.4 | 0 | 1 |
| window of 1 tap | model-windows | 16 | 340.0 | 7 | 460.4 | 332.6 | 0 | 1 |
| window of 2 taps | model-windows | 16 | 361.5 | 7 | 554.8 | 335.3 | 0 | 1 |
| window of 3 taps | model-windows | 16 | 395.8 | 6 | 647.2 | 336.5 | 0 | 1 |
| window of 4 taps | model-windows | 16 | 447.0 | 5 | 728.7 | 337.0 | 0 | 1 |
| 4 ns reference | model-periods | 16 | 447.0 | 5 | 728.7 | 337.0 | 0 | 1 |
| 8 ns reference | model-periods | 16 | 943.6 | 1 | 1023.9 | 380.6 | 0 | 1 |
| 12 ns reference | model-periods | 16 | 1163.3 | 0 | 1163.3 | 413.5 | 0 | 1 |
| 10 MHz, 25-cycle shot period | model-10mhz | 16 | 447.0 | 5 | 728.7 | 337.0 | 0 | 1 |
| shot 8 of 16 without a trigger | model-missed | 16 | 419.3 | 5 | 683.5 | 316.1 | 1 | 1 |

The model is linear in charge and holds RN without leakage. The 32-shot record therefore takes the
peak pixel's RN down to about 0.36 V, where the follower and the Acc barrier of the transistors
would compress, and the 10 MHz frame equals the 50 MHz one. At 8 and 12 ns the taps follow the
longer line, while t0, the gate delays and the aperture offsets keep their 4 ns values, and the pulse
falls in the first pixels. The missed shot drops that shot's signal and its dark step, and raises
missed.

On a copy of the sources of c3a4062 with the planted fault weak_acc_pullup applied (pull-up at W
1.2), `make model` at tt stopped in its fit: IN moved before the Acc gate reached its reading level
in the locked-line run, so the model bench would leave model_agreement unmeasured, and printed no
figures. Read from that copy's pixel run with measure.model_pixel, the Acc gate rose 1396 ps after
acc against 330 ps, its delay behind the last Stop was 1973 ps against 914 ps, and the gated widths
of the two pixel runs were 2.43 and 3.23 ns against 3.53 and 4.33 ns, so the fault moves the
model's acc_rise_delay_s, acc_gate_delay_s, acc_short_s and acc_long_s.

## Crossed corners

`make crossed` runs each block's shortest bench (pump, dll, taps, trigger, transfer, noise) once
at the crossings of the specification's ranges that the locked corners do not name, outside CI.
The results below come from `signoff sim corners/crossed.toml BENCH --corner C --samples 0 -j 1`
runs of commits 5dd84c4 (taps, trigger, transfer and noise) and af9d43e (dll, at the 25 ps step
ceiling), and the pump column from runs of the pump with its wire estimates (design notes, "Pump
without wire loads"), made before the commit that added them. The dll, taps and trigger columns
were not rerun after that change, which moves the pump's edges and the stages' dummy loads.
Transfer is on the extracted row, the rest on the schematic. None of these runs was repeated after the phase detector, the pump's replica and the end
load of mirror tap 20 changed in b8276c1, or after the pump's first down driver and the taps
bench's step ceiling changed in 6d281f6, so the dll, pump, taps and trigger columns describe the
earlier circuit.

| Corner | Process, vdd, temperature, passives | DLL lock, 4 / 12 ns | Phase error, worst | Pump offset | Taps DNL, INL | Transfer, 32 half shots | Late trigger | Read noise |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -40 C, high | 32 / 21 cycles | 11.2 ps | 3.7 ps | 1.86%, 0.089 tap | 1.06%, 0.53% | 8.0% | 0.283 mV |
| ff_hot_lv | ff, 1.62 V, 85 C, low | 42 / 29 cycles | 9.5 ps | 5.2 ps | 2.30%, 0.059 tap | 0.70%, 10.3% | 6.2% | 0.300 mV |
| sf | sf, 1.8 V, 27 C, typical | 35 / 21 cycles | 7.9 ps | 4.7 ps | 3.38%, 0.030 tap | 0.39%, 0.94% | 6.6% | 0.292 mV |
| fs | fs, 1.8 V, 27 C, typical | 41 / 30 cycles | 7.8 ps | 2.5 ps | 3.99%, 0.036 tap | 0.98%, 0.74% | 7.5% | 0.290 mV |
| ss_cold_low_rc | ss, 1.62 V, -40 C, low | 33 / 16 cycles | 6.4 ps | 14.4 ps | 1.16%, 0.008 tap | 1.56%, 0.54% | 9.9% | 0.301 mV |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high | 43 / 29 cycles | 7.1 ps | 7.7 ps | 4.57%, 0.144 tap | 0.63%, 1.15% | 5.8% | 0.282 mV |

Every gating row holds at every crossing: the line stays on one period, the guard never trips,
an early trigger never launches and sets missed, no Acc pulse overlaps a high Stop, and the
photodiode reset leaves IN unchanged. Two stretch rows miss (listed). At ff_hot_lv the 32 half
shots swing RN by 1.15 V from its 1.62 V reset level and lose 10.3% of full signal. At
ss_cold_low_rc the line had not come down to one period at 2.4 ns after 200 cycles (1.164
periods, vctrl at 1.36 V), and the cause has not been looked for. That stretch row is judged at
tt alone in the locked corners. The first dll runs at the 50 ps
ceiling had left ff_hot_high_rc 40.5 ps short at 4 ns, as at ff_hot.

## Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models,
Icarus Verilog 13, Python 3 with NumPy, pytest and matplotlib, the OpenROAD flow scripts under
`$FLOW_HOME`, and the sign-off command `signoff`. On a fresh
machine of this project's kind, two commands do all the set-up and running:

| Command | What it does |
|---|---|
| `make typ` | installs the Python packages that the measurements import, builds the sequencer and, through the OpenROAD flow, its routed netlist for co-simulation, and runs the whole row at the typical corner on the schematic: DLL lock, a dark and a light frame of 16 shots at 50 MHz, readout; names its run folder, and ends with a table of the 20 tap delays, the captured profile, FWHM, peak error, signal and V_RN of the peak pixel per shot |
| `bash .ci/run` | installs what the tests use, builds from source, draws the pixel row, runs the measurement tests, the sequencer testbench and `signoff run` on every configuration in signoff/, and prints the row bench's analysis time at each corner, the pending list and the wall time |

`make test` is the test command that `.ci/run` calls. `make datasheet` writes doc/datasheet.md and
its plots from the tables of the last `make signoff`. `make seq` runs the sequencer's benches and
its flow, and `make model` fits the model at tt; the model's records are listed under Results. `make typ PEX=1` runs the same whole row on
the extracted pixel row. `make corners` runs the row at every corner and `make mc` under
fixed-seed mismatch at typical, both on the extracted row. `make layout` draws the pixel row
(build/layout/pixel_row.gds) and `make layout-picture` renders doc/pixel_row.png from it.
`make crossed` runs each block's shortest bench at the crossed corners of corners/crossed.toml,
outside CI (see above). `make dll-mc` runs the dll bench under 12 fixed-seed mismatch samples at
ss_hot and at ff_hot at a 12 ns reference, from corners/dll_mc.toml, outside CI (see above). `make aperture` runs the aperture bench of corners/aperture.toml at each
locked corner, outside CI (design notes, "Aperture of a pixel"). Every target writes its results
under build/.

The sign-off command needs Magic, netgen and KLayout for the drawn row, and `$PYTHON_EXE` must
name a Python with the klayout module.

## Sign-off

`signoff` is the project's sign-off tool, installed on the machine and required by the project. It
runs the benches named in signoff/streak_row.toml at the corners and with the mismatch samples of
the locked limits (signoff/streak_row.limits.toml, a copy of the locked file) and judges every
figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints on every run.

Each planted fault is a patch in tests/faults/ whose first lines say that it is a deliberate test
bug. signoff applies it to a copy of the project and must see a passing item fail.

| Fault | Configuration | Slip | Item it fails |
|---|---|---|---|
| pfet_contact_gap | pixel_row | poly contact of the PMOS devices at the NMOS spacing | drc |
| tied_pixels | pixel_row | dummy-pixel tie-off placed in every pixel | lvs |
| acc_by_tap20 | streak_row | Acc gated by tap 20 alone, before the copy of the last Stop | late_trigger_overlap |
| missing_down_starver | streak_row | one of the pump's four down starvers left out | pump_offset |
| weak_acc_pullup | streak_row | Acc driver pull-up at W 1.2 instead of W 16 | transfer_gain; it also moves the model's Acc gate delays and gated widths |
| fired_check_early | streak_row | the sequencer samples fired at the end of shot cycle 1 | sequencer_bench |

## Blocks

| Block | File | Function |
|---|---|---|
| vcdl_stage | spice/vcdl_stage.sp | two inverters in series, each pull-down starved by an NMOS on vctrl, both starved nodes equally loaded |
| master_line | spice/master_line.sp | 16 stages, each tap loaded as a mirror tap with its buffer, driver and dummy pixel gates |
| pfd | spice/pfd.sp | static CMOS three-state phase-frequency detector with buffered inputs, every device four times minimum width so that its up and down paths match under mismatch |
| charge_pump | spice/charge_pump.sp | UP current mirrored two to four from a replica of two starver units, DN current of four starvers, each steered between vctrl and an idle node held at vctrl by a diode of four starvers, stacked precharge to vdd while disabled |
| dll | spice/dll.sp | reference buffer, enable retiming, master line, PFD, charge pump, harmonic guard on master tap 5 and MIM loop capacitor |
| launch | spice/launch.sp | edge-triggered flop clocked by trig, with window or its own output as data, cleared while arm is low |
| mirror_line | spice/mirror_line.sp | 20 stages with starved tap buffers and an end dummy |
| window_decode | spice/window_decode.sp | win[1:0] decoded once for the row |
| window_select | spice/window_select.sp | one pixel's 4:1 tap mux on win[1:0], its starved Start and Stop drivers, the pull-up that holds Stop while it waits, and the Stop sense that returns Start and finishes the Stop fall |
| pixel | spice/pixel.sp | Start, Stop, C_IN, Acc, C_RN, RN reset, source follower, select |
| column_sink | spice/column_sink.sp | NMOS sink mirrored from the bias, on while sel is high |
| pixel_row | spice/pixel_row.sp, layout/pixel_row.py | 16 pixels, a dummy pixel at each end and 16 column sinks, the drawn core |
| row_driver | spice/row_driver.sp | Acc driver on the vacc rail, gated by a copy of the last pixel's Stop gate driven from tap 20, RN reset and select drivers, fired flag |
| bias | spice/bias.sp | ibias diode and the column sink reference |
| streak_control | spice/streak_row.sp | DLL, launch, mirror line, window decode and selects, row driver and bias |
| streak_row | spice/streak_row.sp | the analog top, streak_control and pixel_row |
| sequencer | rtl/sequencer.sv, rtl/clock_gate.sv | frame control on ref_clk with three clock-gated register groups, co-simulated in ngspice through d_cosim and Icarus beside its routed netlist |

Only nfet_01v8, nfet_01v8_lvt, pfet_01v8 and cap_mim_m3_1 are used. Every bias is mirrored from
ibias or taken from vctrl, so the IP has no self-biased block and no feedback amplifier. The pump's
idle node is held near vctrl by a diode of starvers, not by a buffer amplifier. The DLL loop is the
one feedback system, and the dll bench shows its start-up and lock at every corner.

## Layout

![pixel row](doc/pixel_row.png)

The pixel row is drawn by layout/pixel_row.py with klayout.db (`make layout`). One pixel cell of
8.4 by 13.0 um is placed 18 times at one pitch in one orientation, 16 pixels and a dummy pixel at
each end whose photodiode, Start and Stop are tied to vss. The 16 column sinks sit in a row of
8.4 by 6.6 um cells below, and the whole row is 151.2 by 19.6 um (2963.5 um2). The row lines (acc_g,
rst_b, sel_g, vbn, vrpd, vdd, vss) run the length of the row, pd, Start and Stop enter each pixel
from above and each column leaves it below on met2, and every port is labelled on metal in the top
cell. C_IN and C_RN are cap_mim_m3_1, drawn alike in every pixel, each top plate reached by one
via3. The 16 um select device is drawn as four fingers of 4 um. Magic and KLayout find no DRC
error, netgen matches the layout with spice/pixel_row.sp, and the extraction (capacitance only)
adds 1.5 fF at IN and 4.1 fF at RN at tt. signoff/pixel_row.toml judges the extracted row alone on
its transfer bench, and in signoff/streak_row.toml every bench that holds pixel_row simulates the
extracted row.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref_clk | input | reference clock, period 4 to 12 ns |
| dll_en | input | low pulls vctrl up to vdd (minimum delay) and holds the PFD in reset; held low while vdd ramps up and for 2 us after |
| trig | input | a rising edge inside the window of shot cycle 0 launches the mirror line |
| win[1:0] | input | window length minus one, in taps, static during a frame |
| ibias | input | bias current for the column sinks, 7.5 uA |
| vacc | input | rail of the Acc driver, the Acc gate high level, 1.2 V at every corner |
| vrpd | input | photodiode reset level, 0.4 V at every corner |
| pd[15:0] | analog | photodiode cathodes |
| col[15:0] | output | column outputs, valid while ready is high |
| rst_n, frame | input | sequencer reset and frame request |
| shots[5:0] | input | shots per frame, 1 to 32 (0 reads the reset level alone) |
| period[7:0] | input | shot period in reference cycles, 5 or more (smaller values act as 5) |
| arm | output | high during shot cycles 0 to 2, so that the light source can be timed from it |
| busy, ready, missed | output | frame in progress, columns valid, a shot of this frame did not fire |

The rows were measured at these levels. At a vacc of 1.0 V the Acc switch moves almost no charge in a 3 ns pulse at ss_cold, and the transfer gain row fails.

## Operation

While dll_en is low, vctrl is pulled up to vdd (minimum delay) and the PFD is in reset. From
power-up the precharge brings vctrl from 0 V to vdd slowly, so dll_en must be held low while vdd
ramps up and for 2 us after. With dll_en high during the ramp, vctrl can stay near 0 V, where the
starved stages pass no edge, and the DLL never locks. Enabled sooner, the DLL can miss the
200-cycle lock at the slow corners. The enable
is retimed to the reference, so the first edge that the PFD compares is the delayed copy of the
edge that released it. The line starts shorter than one period and only lengthens. A reference
that changes its period while the loop runs can still leave the line on two periods, so a harmonic
guard, a flop clocked by master tap 5, samples the retimed reference and restarts the loop through
the enable sequence on a low sample. Tap 5 sees the high phase of the reference during a normal
lock from minimum delay and the low phase for a line of 1.6 to 3.2 periods. A trip holds until
vctrl is back above every lock point. Frames start once the DLL has had 200 reference cycles to
lock after enable or after a change of period.

A frame at a 4 ns reference and a 5-cycle shot period runs as follows.

| Cycle | Action |
|---|---|
| frame start, 2 cycles | rn_rst releases RN, which is held at vdd while idle |
| shot cycle 0 | arm and window rise, and a trigger is accepted in this cycle only |
| shot cycles 0 to 1 | the taps fire, pixel i integrates from tap i+1 to tap i+1+w, and its photodiode reset returns at tap i+1+w once its Stop gate has fallen |
| shot cycle 2 | acc is high, gated by the fallen copy of the last Stop gate, and moves the charge of IN above the barrier onto RN; fired is sampled |
| shot cycles 3 to period-1 | arm falls, the line empties and Stop returns, so IN is reset to vrpd with the photodiode |
| after N shots | sel rises, and ready follows once the columns have settled |

The time stamp of pixel i is t0 + (i + 1 + w/2) T/16 after the trigger, where t0 is the fixed
launch offset given in the results. A shot whose tap 20 never rose moves no charge, is not counted
and sets missed for the frame. A frame without light is taken first and subtracted pixel by pixel.

A trigger that is already high when the window opens does not launch the line, and the shot sets
missed. A trigger late in shot cycle 0 brings tap 20 after acc has risen. The Acc gate then waits
for the row driver's copy of the last pixel's Stop gate, which is driven from tap 20 through one
starved Stop leg into a Stop line load, so Acc opens only after every Stop switch is off, and the
Acc pulse of that shot is shorter by the lateness of tap 20.

Each Stop gate is read by a low-threshold inverter (0.67 to 0.76 V over the corners). Its output
releases Start, so the photodiode reset returns only once Stop is below that level, and it
finishes the starved Stop fall through an unstarved pull-down that the pixel's opening tap
enables. At a 12 ns reference the starved fall alone would leave the Stop switch on when the reset
returns. While Stop waits for its selected tap (up to three taps, 2.25 ns at a 12 ns reference) it
is held by an off PMOS to vdd, whose leakage exceeds that of the off mux legs and which does not
slow the starved fall.

## Model

model/ holds a timed real-number SystemVerilog model of the row (model/README.md gives its
equations and parameters). It runs in Icarus with the RTL sequencer driving it. The model bench
(bench `model` in signoff/streak_row.toml) runs three transistor decks at each corner through the
netlists that signoff supplies: a locked-line run with 0.5 fC probes stepped over the Start and
Stop edges of a dim and a bright pixel, a pixel run of the extracted row at Acc gate widths of 3.6
and 4.4 ns, and one whole-row light frame of 16 shots from its own lock, read at RN right after the
16th shot. It fits the model's parameters from the first two, runs the model for the same frame,
and prints vrn_error_pct, the worst V_RN difference of the 16 pixels in percent of 400 mV, with
every fitted parameter beside it. `make model` runs the block runs and the fit at tt alone and
writes build/model/tt/params.txt, which the record targets read.

## Sequencer bench and flow

rtl/tb_sequencer_model.sv runs the sequencer around the model and checks every output cycle against
the frame timing of the specification, over missed, late, double and early triggers, shot periods
of 5 and 25 cycles, frames of 1, 16 and 32 shots and frame requests on clock edges.
rtl/tb_sequencer_reset.sv counts output bits left unknown after reset. Both make the command bench
`seq` (rtl/README.md). flow/run.sh takes the sequencer through the stock OpenROAD flow on
sky130_fd_sc_hd at a 4 ns clock, times the routed design at the slow and the fast corner with a 5%
derate, and prints violations and the worst setup and hold slack for the bench `flow`
(flow/README.md). `make seq` runs both benches and the flow. The power of the sequencer comes from a flow run of its own in build/sequencer
(`make sequencer-netlist`, made before the benches). The co-simulation runs that routed netlist
beside the RTL that drives the row and records its nets, and the row bench's post has OpenSTA
read the record of the 16 light shots onto the routed design with its parasitics and the kit's
Liberty nearest the corner (sky130_fd_sc_hd__tt_025C_1v80 at tt). The figure covers the IP's own
supplies. The charge that ref_clk delivers into the sequencer's seven clock pins (about 30 fF)
and into the DLL's reference buffer comes from the driver of ref_clk and is not in it.

## Documents

- doc/datasheet.md: the datasheet, written by `make datasheet` from the last signoff run, with its plots.

- doc/design_review.rst: the review of the plan, each finding with its fix and the run that covers it.
- doc/design_notes.rst: design failures met during the design, each with its cause and fix.
