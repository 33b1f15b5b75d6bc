normal, early and late triggers in one frame, on the locked line with the last four pixels
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/mirror_line.sp
.include $ROOT/spice/dll.sp
.include $ROOT/spice/sequencer_cosim.sp
* pixels from their schematic, because the drawn row is judged whole in the row and transfer benches
.include $ROOT/spice/pixel.sp
.param tref_ns=4
.param tref={tref_ns*1n}
.param vacc_level=1.2 vrpd_level=0.4 photo_peak=7.3u sigma={2n/2.3548}
* the frame is requested 20 cycles after the slowest lock of the dll bench (68 cycles from enable
* at ss_hot and 4 ns with a 50 ps ceiling, 64 at 25 ps), as in the row bench; the enable rises 5
* cycles in
.param frame_cycle=93
* shot k opens its window on reference edge frame_cycle + 2 + 5k, at (n + 0.5) tref
.param shot0={(frame_cycle + 2.5)*tref} shot1={shot0 + 5*tref} shot2={shot1 + 5*tref}
* normal trigger 1 ns into shot cycle 0, early trigger 1 ns before the window and held into it,
* late trigger 0.5 ns before the window closes
.param trig0={shot0 + 1n} trig1={shot1 - 1n} trig2={shot2 + tref - 0.5n}
* light peaks on the windows of the last four pixels, the same time after each trigger
.param light_delay={0.35n + 18.6*tref/16}

* supplies and rails
vsupply vdd 0 {vdd}
vacc_rail vacc_src 0 {vacc_level}
racc_rail vacc_src vacc 10
vrpd_rail vrpd_src 0 {vrpd_level}
rrpd_rail vrpd_src vrpd 10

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

* timing path
xdecode win0 win1 select1 select2 select3 select4 vdd 0 window_decode
xdll ref_clk dll_en vctrl vdd 0 dll
xlaunch trig window arm go vdd 0 launch
xmirror go tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 vctrl vdd 0 mirror_line
xwindow0 tap1 tap2 tap3 tap4 tap5 select1 select2 select3 select4 start0 stop0 vctrl vdd 0 window_select
xwindow1 tap2 tap3 tap4 tap5 tap6 select1 select2 select3 select4 start1 stop1 vctrl vdd 0 window_select
xwindow2 tap3 tap4 tap5 tap6 tap7 select1 select2 select3 select4 start2 stop2 vctrl vdd 0 window_select
xwindow3 tap4 tap5 tap6 tap7 tap8 select1 select2 select3 select4 start3 stop3 vctrl vdd 0 window_select
xwindow4 tap5 tap6 tap7 tap8 tap9 select1 select2 select3 select4 start4 stop4 vctrl vdd 0 window_select
xwindow5 tap6 tap7 tap8 tap9 tap10 select1 select2 select3 select4 start5 stop5 vctrl vdd 0 window_select
xwindow6 tap7 tap8 tap9 tap10 tap11 select1 select2 select3 select4 start6 stop6 vctrl vdd 0 window_select
xwindow7 tap8 tap9 tap10 tap11 tap12 select1 select2 select3 select4 start7 stop7 vctrl vdd 0 window_select
xwindow8 tap9 tap10 tap11 tap12 tap13 select1 select2 select3 select4 start8 stop8 vctrl vdd 0 window_select
xwindow9 tap10 tap11 tap12 tap13 tap14 select1 select2 select3 select4 start9 stop9 vctrl vdd 0 window_select
xwindow10 tap11 tap12 tap13 tap14 tap15 select1 select2 select3 select4 start10 stop10 vctrl vdd 0 window_select
xwindow11 tap12 tap13 tap14 tap15 tap16 select1 select2 select3 select4 start11 stop11 vctrl vdd 0 window_select
xwindow12 tap13 tap14 tap15 tap16 tap17 select1 select2 select3 select4 start12 stop12 vctrl vdd 0 window_select
xwindow13 tap14 tap15 tap16 tap17 tap18 select1 select2 select3 select4 start13 stop13 vctrl vdd 0 window_select
xwindow14 tap15 tap16 tap17 tap18 tap19 select1 select2 select3 select4 start14 stop14 vctrl vdd 0 window_select
xwindow15 tap16 tap17 tap18 tap19 tap20 select1 select2 select3 select4 start15 stop15 vctrl vdd 0 window_select
xdriver acc rn_rst sel tap20 acc_g rst_b sel_g fired vctrl vacc vdd 0 row_driver

* the last four pixels with their photodiodes
xpixel12 pd12 start12 stop12 acc_g rst_b sel_g col12 vrpd vdd 0 pixel
xpixel13 pd13 start13 stop13 acc_g rst_b sel_g col13 vrpd vdd 0 pixel
xpixel14 pd14 start14 stop14 acc_g rst_b sel_g col14 vrpd vdd 0 pixel
xpixel15 pd15 start15 stop15 acc_g rst_b sel_g col15 vrpd vdd 0 pixel
xphoto12 0 pd12 sky130_fd_pr__photodiode area=25 perim=20
xphoto13 0 pd13 sky130_fd_pr__photodiode area=25 perim=20
xphoto14 0 pd14 sky130_fd_pr__photodiode area=25 perim=20
xphoto15 0 pd15 sky130_fd_pr__photodiode area=25 perim=20
cload12 col12 0 0.5p
cload13 col13 0 0.5p
cload14 col14 0 0.5p
cload15 col15 0 0.5p
bphoto12 pd12 0 i={photo_peak*(exp(-0.5*pow((time - trig0 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig1 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig2 - light_delay)/sigma, 2)))}
bphoto13 pd13 0 i={photo_peak*(exp(-0.5*pow((time - trig0 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig1 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig2 - light_delay)/sigma, 2)))}
bphoto14 pd14 0 i={photo_peak*(exp(-0.5*pow((time - trig0 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig1 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig2 - light_delay)/sigma, 2)))}
bphoto15 pd15 0 i={photo_peak*(exp(-0.5*pow((time - trig0 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig1 - light_delay)/sigma, 2)) + exp(-0.5*pow((time - trig2 - light_delay)/sigma, 2)))}

* switch gates of the first twelve pixels
XSTART0 vrpd start0 pd0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP0 pd0 stop0 in0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART1 vrpd start1 pd1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP1 pd1 stop1 in1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART2 vrpd start2 pd2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP2 pd2 stop2 in2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART3 vrpd start3 pd3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP3 pd3 stop3 in3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART4 vrpd start4 pd4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP4 pd4 stop4 in4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART5 vrpd start5 pd5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP5 pd5 stop5 in5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART6 vrpd start6 pd6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP6 pd6 stop6 in6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART7 vrpd start7 pd7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP7 pd7 stop7 in7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART8 vrpd start8 pd8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP8 pd8 stop8 in8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART9 vrpd start9 pd9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP9 pd9 stop9 in9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART10 vrpd start10 pd10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP10 pd10 stop10 in10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART11 vrpd start11 pd11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP11 pd11 stop11 in11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
cpd0 pd0 0 15f
cin0 in0 0 20f
cpd1 pd1 0 15f
cin1 in1 0 20f
cpd2 pd2 0 15f
cin2 in2 0 20f
cpd3 pd3 0 15f
cin3 in3 0 20f
cpd4 pd4 0 15f
cin4 in4 0 20f
cpd5 pd5 0 15f
cin5 in5 0 20f
cpd6 pd6 0 15f
cin6 in6 0 20f
cpd7 pd7 0 15f
cin7 in7 0 20f
cpd8 pd8 0 15f
cin8 in8 0 20f
cpd9 pd9 0 15f
cin9 in9 0 20f
cpd10 pd10 0 15f
cin10 in10 0 20f
cpd11 pd11 0 15f
cin11 in11 0 20f

* row lines, the gates of the twelve pixels left out and the wire estimates of pixel_row
XACCLOAD 0 acc_g 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; twelve acc gates of W 2.5 in one device
XRSTLOAD vdd rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.35 ad=2.92 as=2.92 pd=20.74 ps=20.74 ; twelve reset gates of W 0.84 in one device
cwire_acc_g acc_g 0 40f
cwire_rst_b rst_b 0 40f
csel_g sel_g 0 0.3p
cwire_start12 start12 0 2f
cwire_stop12 stop12 0 2f
cwire_start13 start13 0 2f
cwire_stop13 stop13 0 2f
cwire_start14 start14 0 2f
cwire_stop14 stop14 0 2f
cwire_start15 start15 0 2f
cwire_stop15 stop15 0 2f

.csparam tstart={shot0 - tref}
.csparam tstop={shot2 + 4.8*tref}

.options klu
.save v(vdd) v(ref_clk) v(trig) v(arm) v(window) v(go) v(acc) v(acc_g) v(fired) v(missed) v(vctrl)
+ v(tap17) v(tap18) v(tap19) v(tap20) v(start12) v(start13) v(start14) v(start15)
+ v(stop12) v(stop13) v(stop14) v(stop15)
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
wrdata trigger.dat v(vdd) v(ref_clk) v(trig) v(arm) v(window) v(go) v(acc) v(acc_g) v(fired) v(missed) v(vctrl)
+ v(tap17) v(tap18) v(tap19) v(tap20) v(start12) v(start13) v(start14) v(start15)
+ v(stop12) v(stop13) v(stop14) v(stop15) in12 in13 in14 in15 rn12 rn13 rn14 rn15
rusage time
.endc
.end
