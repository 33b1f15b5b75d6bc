model bench, locked line: lock from enable, then four shots of a frame with probes across the window edges

.include @HEADER@
.include @NETLIST@
.include @SPICE@/master_line.sp
.include @SPICE@/mirror_line.sp
.include @SPICE@/dll.sp
.include @SPICE@/streak_row.sp
.include @COSIM@

.param tref=4n
.param vacc_level=1.2 vrpd_level=0.4 ibias_level=7.5u
* the frame is requested as in the frame run, so that shot k of both runs sees the line in the same
* state and the sequencer opens its window on reference edge frame + 2 + 5k
.param frame={5 + settle_cycles}
.param first_edge={frame + 2}
.param shot={5*tref}
.param trig0={(first_edge + 0.5)*tref + 1n}

* supplies and bias
vsupply vdd 0 {vdd}
vacc_rail vacc_src 0 {vacc_level}
racc_rail vacc_src vacc 10
vrpd_rail vrpd_src 0 {vrpd_level}
rrpd_rail vrpd_src vrpd 10
ibias vdd ibias {ibias_level}

* reference, enable and trigger as in the row bench, the first trigger one shot before the first window
vref ref_src 0 pulse(0 {vdd} {0.5*tref - 50p} 100p 100p {0.5*tref - 100p} {tref})
rref ref_src ref_clk 50
ven en_src 0 pwl(0 0 {5*tref} 0 {5*tref + 100p} {vdd})
ren en_src dll_en 1k
vtrig trig_src 0 pulse(0 {vdd} {trig0 - shot - 50p} 100p 100p 2n {shot})
rtrig trig_src trig 50
vwin win_src 0 {vdd}
rwin0 win_src win0 1k
rwin1 win_src win1 1k

* sequencer, 16 shots of five cycles; the run ends after the fourth
* ideal sources in its place left the gate edges 10 to 25 ps later than in the frame run at tt
vrst rst_src 0 pwl(0 0 {2*tref} 0 {2*tref + 100p} {vdd})
rrst rst_src rst_n 1k
vframe frame_src 0 pwl(0 0 {frame*tref} 0 {frame*tref + 100p} {vdd})
rframe frame_src frame 1k
vhigh high 0 {vdd}
vlow low 0 0
xsequencer ref_clk rst_n frame fired low low low low high low high low high low low low low low
+ arm window acc rn_rst sel busy ready missed vdd 0 sequencer_cosim

* photodiodes and column loads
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

* probes and pedestals
@PROBES@

xcontrol ref_clk dll_en trig win0 win1 ibias vacc arm window acc rn_rst sel fired
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn vdd 0 streak_control
xrow pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vrpd vdd 0 pixel_row

.save v(vdd) v(trig) v(acc) v(acc_g) v(fired) v(xcontrol.vctrl) v(xcontrol.xdll.line_in) v(xcontrol.xdll.xline.t16)
@SAVES@

.option klu

* the run ends once the acc gate of the last shot has fallen
.csparam tstop={(first_edge + 18.5)*tref + 700p}

.control
set num_threads=1
* the co-simulated sequencer makes ngspice cut trtol to 1, and the row bench runs at 7
set xtrtol=7
tran 50p $&tstop
@LETS@
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vdd) v(trig) v(acc) v(acc_g) v(fired) v(xcontrol.vctrl) v(xcontrol.xdll.line_in) v(xcontrol.xdll.xline.t16) @WRITES@
rusage time
.endc
.end
