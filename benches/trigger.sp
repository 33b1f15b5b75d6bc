normal, early and late triggers in one frame, on the locked line with the last four pixels lit
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/mirror_line.sp
.include $ROOT/spice/dll.sp
.include $ROOT/spice/streak_row.sp
.include $ROOT/spice/sequencer_cosim.sp
* pixels and sinks from their schematic, wired as in pixel_row, because the drawn row is judged whole
* in the row and transfer benches
.include $ROOT/spice/pixel.sp
.include $ROOT/spice/column_sink.sp
.param tref_ns=4
.param tref={tref_ns*1n}
.param vacc_level=1.2 vrpd_level=0.4 ibias_level=7.5u photo_peak=6.70u sigma={2n/2.3548}
* every locked corner sets its own settle_cycles after the deck, this is the wait for a run by hand
.param settle_cycles=92
* the enable and the frame request both cross vdd/2 50 ps after a whole number of periods, so the
* frame is requested exactly settle_cycles periods after the enable, the origin from which the dll
* bench counts its lock, which is 30 cycles after the corner's slowest lock at 4 ns
.param frame_cycle={settle_cycles + 5}
* shot k opens its window on reference edge frame_cycle + 2 + 5k, at (n + 0.5) tref
.param shot0={(frame_cycle + 2.5)*tref} shot1={shot0 + 5*tref} shot2={shot1 + 5*tref}
* normal trigger 1 ns into shot cycle 0, early trigger 1 ns before the window and held into it,
* late trigger 0.5 ns before the window closes
.param trig0={shot0 + 1n} trig1={shot1 - 1n} trig2={shot2 + tref - 0.5n}
* light peaks on the windows of the last four pixels, the same time after each trigger
.param light_delay={0.35n + 18.6*tref/16}

* supplies, rails and bias
vsupply vdd 0 {vdd}
vacc_rail vacc_src 0 {vacc_level}
racc_rail vacc_src vacc 10
vrpd_rail vrpd_src 0 {vrpd_level}
rrpd_rail vrpd_src vrpd 10
ibias vdd ibias {ibias_level}

* reference, enable and triggers
vref ref_src 0 pulse(0 {vdd} {0.5*tref - 50p} 100p 100p {0.5*tref - 100p} {tref})
rref ref_src ref_clk 50
ven en_src 0 pwl(0 0 {5*tref} 0 {5*tref + 100p} {vdd})
ren en_src dll_en 1k
vtrig trig_src 0 pwl(0 0 {trig0} 0 {trig0 + 100p} {vdd} {trig0 + 2n} {vdd} {trig0 + 2.1n} 0
+ {trig1} 0 {trig1 + 100p} {vdd} {trig1 + 3n} {vdd} {trig1 + 3.1n} 0
+ {trig2} 0 {trig2 + 100p} {vdd} {trig2 + 2n} {vdd} {trig2 + 2.1n} 0)
rtrig trig_src trig 50
vwin win_src 0 {vdd}
rwin0 win_src win0 1k
rwin1 win_src win1 1k

* sequencer, three shots of five cycles
vrst rst_src 0 pwl(0 0 {2*tref} 0 {2*tref + 100p} {vdd})
rrst rst_src rst_n 1k
vframe frame_src 0 pwl(0 0 {frame_cycle*tref} 0 {frame_cycle*tref + 100p} {vdd})
rframe frame_src frame 1k
vhigh high 0 {vdd}
vlow low 0 0
xsequencer ref_clk rst_n frame fired high high low low low low high low high low low low low low
+ arm window acc rn_rst sel busy ready missed vdd 0 sequencer_cosim

* timing, window and row drivers
xcontrol ref_clk dll_en trig win0 win1 ibias vacc arm window acc rn_rst sel fired
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn vdd 0 streak_control

* row as pixel_row holds it, two dummies with their switches off and columns open
xdummy_left 0 0 0 acc_g rst_b sel_g dummy_col_left vrpd vdd 0 pixel
xdummy_right 0 0 0 acc_g rst_b sel_g dummy_col_right vrpd vdd 0 pixel
xpixel0 pd0 start0 stop0 acc_g rst_b sel_g col0 vrpd vdd 0 pixel
xpixel1 pd1 start1 stop1 acc_g rst_b sel_g col1 vrpd vdd 0 pixel
xpixel2 pd2 start2 stop2 acc_g rst_b sel_g col2 vrpd vdd 0 pixel
xpixel3 pd3 start3 stop3 acc_g rst_b sel_g col3 vrpd vdd 0 pixel
xpixel4 pd4 start4 stop4 acc_g rst_b sel_g col4 vrpd vdd 0 pixel
xpixel5 pd5 start5 stop5 acc_g rst_b sel_g col5 vrpd vdd 0 pixel
xpixel6 pd6 start6 stop6 acc_g rst_b sel_g col6 vrpd vdd 0 pixel
xpixel7 pd7 start7 stop7 acc_g rst_b sel_g col7 vrpd vdd 0 pixel
xpixel8 pd8 start8 stop8 acc_g rst_b sel_g col8 vrpd vdd 0 pixel
xpixel9 pd9 start9 stop9 acc_g rst_b sel_g col9 vrpd vdd 0 pixel
xpixel10 pd10 start10 stop10 acc_g rst_b sel_g col10 vrpd vdd 0 pixel
xpixel11 pd11 start11 stop11 acc_g rst_b sel_g col11 vrpd vdd 0 pixel
xpixel12 pd12 start12 stop12 acc_g rst_b sel_g col12 vrpd vdd 0 pixel
xpixel13 pd13 start13 stop13 acc_g rst_b sel_g col13 vrpd vdd 0 pixel
xpixel14 pd14 start14 stop14 acc_g rst_b sel_g col14 vrpd vdd 0 pixel
xpixel15 pd15 start15 stop15 acc_g rst_b sel_g col15 vrpd vdd 0 pixel
xsink0 col0 sel_g vbn vdd 0 column_sink
xsink1 col1 sel_g vbn vdd 0 column_sink
xsink2 col2 sel_g vbn vdd 0 column_sink
xsink3 col3 sel_g vbn vdd 0 column_sink
xsink4 col4 sel_g vbn vdd 0 column_sink
xsink5 col5 sel_g vbn vdd 0 column_sink
xsink6 col6 sel_g vbn vdd 0 column_sink
xsink7 col7 sel_g vbn vdd 0 column_sink
xsink8 col8 sel_g vbn vdd 0 column_sink
xsink9 col9 sel_g vbn vdd 0 column_sink
xsink10 col10 sel_g vbn vdd 0 column_sink
xsink11 col11 sel_g vbn vdd 0 column_sink
xsink12 col12 sel_g vbn vdd 0 column_sink
xsink13 col13 sel_g vbn vdd 0 column_sink
xsink14 col14 sel_g vbn vdd 0 column_sink
xsink15 col15 sel_g vbn vdd 0 column_sink

* photodiodes, light on the last four
xphoto0 0 pd0 sky130_fd_pr__photodiode area=25 perim=20
xphoto1 0 pd1 sky130_fd_pr__photodiode area=25 perim=20
xphoto2 0 pd2 sky130_fd_pr__photodiode area=25 perim=20
xphoto3 0 pd3 sky130_fd_pr__photodiode area=25 perim=20
xphoto4 0 pd4 sky130_fd_pr__photodiode area=25 perim=20
xphoto5 0 pd5 sky130_fd_pr__photodiode area=25 perim=20
xphoto6 0 pd6 sky130_fd_pr__photodiode area=25 perim=20
xphoto7 0 pd7 sky130_fd_pr__photodiode area=25 perim=20
xphoto8 0 pd8 sky130_fd_pr__photodiode area=25 perim=20
xphoto9 0 pd9 sky130_fd_pr__photodiode area=25 perim=20
xphoto10 0 pd10 sky130_fd_pr__photodiode area=25 perim=20
xphoto11 0 pd11 sky130_fd_pr__photodiode area=25 perim=20
xphoto12 0 pd12 sky130_fd_pr__photodiode area=25 perim=20
xphoto13 0 pd13 sky130_fd_pr__photodiode area=25 perim=20
xphoto14 0 pd14 sky130_fd_pr__photodiode area=25 perim=20
xphoto15 0 pd15 sky130_fd_pr__photodiode area=25 perim=20
bphoto12 pd12 0 i={photo_peak*(exp(-0.5*pow((time - trig0 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig1 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig2 - light_delay)/sigma, 2)))}
bphoto13 pd13 0 i={photo_peak*(exp(-0.5*pow((time - trig0 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig1 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig2 - light_delay)/sigma, 2)))}
bphoto14 pd14 0 i={photo_peak*(exp(-0.5*pow((time - trig0 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig1 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig2 - light_delay)/sigma, 2)))}
bphoto15 pd15 0 i={photo_peak*(exp(-0.5*pow((time - trig0 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig1 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig2 - light_delay)/sigma, 2)))}

* column loads
cload0 col0 0 0.5p
cload1 col1 0 0.5p
cload2 col2 0 0.5p
cload3 col3 0 0.5p
cload4 col4 0 0.5p
cload5 col5 0 0.5p
cload6 col6 0 0.5p
cload7 col7 0 0.5p
cload8 col8 0 0.5p
cload9 col9 0 0.5p
cload10 col10 0 0.5p
cload11 col11 0 0.5p
cload12 col12 0 0.5p
cload13 col13 0 0.5p
cload14 col14 0 0.5p
cload15 col15 0 0.5p

* wire estimates of the pixel_row schematic
cwire_acc_g acc_g 0 40f
cwire_rst_b rst_b 0 40f
cwire_sel_g sel_g 0 40f
cwire_vbn vbn 0 40f
cwire_vrpd vrpd 0 40f
cwire_start0 start0 0 2f
cwire_stop0 stop0 0 2f
cwire_col0 col0 0 5f
cwire_start1 start1 0 2f
cwire_stop1 stop1 0 2f
cwire_col1 col1 0 5f
cwire_start2 start2 0 2f
cwire_stop2 stop2 0 2f
cwire_col2 col2 0 5f
cwire_start3 start3 0 2f
cwire_stop3 stop3 0 2f
cwire_col3 col3 0 5f
cwire_start4 start4 0 2f
cwire_stop4 stop4 0 2f
cwire_col4 col4 0 5f
cwire_start5 start5 0 2f
cwire_stop5 stop5 0 2f
cwire_col5 col5 0 5f
cwire_start6 start6 0 2f
cwire_stop6 stop6 0 2f
cwire_col6 col6 0 5f
cwire_start7 start7 0 2f
cwire_stop7 stop7 0 2f
cwire_col7 col7 0 5f
cwire_start8 start8 0 2f
cwire_stop8 stop8 0 2f
cwire_col8 col8 0 5f
cwire_start9 start9 0 2f
cwire_stop9 stop9 0 2f
cwire_col9 col9 0 5f
cwire_start10 start10 0 2f
cwire_stop10 stop10 0 2f
cwire_col10 col10 0 5f
cwire_start11 start11 0 2f
cwire_stop11 stop11 0 2f
cwire_col11 col11 0 5f
cwire_start12 start12 0 2f
cwire_stop12 stop12 0 2f
cwire_col12 col12 0 5f
cwire_start13 start13 0 2f
cwire_stop13 stop13 0 2f
cwire_col13 col13 0 5f
cwire_start14 start14 0 2f
cwire_stop14 stop14 0 2f
cwire_col14 col14 0 5f
cwire_start15 start15 0 2f
cwire_stop15 stop15 0 2f
cwire_col15 col15 0 5f

* output from 11 cycles before the frame request, so that 8 whole master line cycles precede it
.csparam tstart={(frame_cycle - 11)*tref}
.csparam tstop={shot2 + 4.8*tref}

.options klu
.save v(vdd) v(ref_clk) v(trig) v(frame) v(arm) v(window) v(xcontrol.go) v(acc) v(acc_g) v(fired) v(missed)
+ v(xcontrol.vctrl) v(xcontrol.xdll.line_in) v(xcontrol.xdll.xline.t16)
+ v(xcontrol.tap17) v(xcontrol.tap18) v(xcontrol.tap19) v(xcontrol.tap20)
+ v(start12) v(start13) v(start14) v(start15) v(stop12) v(stop13) v(stop14) v(stop15)
+ v(xpixel12.in) v(xpixel13.in) v(xpixel14.in) v(xpixel15.in)
+ v(xpixel12.rn) v(xpixel13.rn) v(xpixel14.rn) v(xpixel15.rn)

.control
set num_threads=1
* the co-simulated sequencer would cut trtol to 1, so the timing-path benches' tolerance is restored
set xtrtol=7
tran 50p $&tstop $&tstart
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach p 12 13 14 15
  let in{$p} = v(xpixel{$p}.in)
  let rn{$p} = v(xpixel{$p}.rn)
end
wrdata trigger.dat v(vdd) v(ref_clk) v(trig) v(frame) v(arm) v(window) v(xcontrol.go) v(acc) v(acc_g)
+ v(fired) v(missed) v(xcontrol.vctrl) v(xcontrol.xdll.line_in) v(xcontrol.xdll.xline.t16)
+ v(xcontrol.tap17) v(xcontrol.tap18) v(xcontrol.tap19) v(xcontrol.tap20)
+ v(start12) v(start13) v(start14) v(start15) v(stop12) v(stop13) v(stop14) v(stop15)
+ in12 in13 in14 in15 rn12 rn13 rn14 rn15
rusage time
.endc
.end
