taps of the mirror line at the pixel switch gates
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/mirror_line.sp
.include $ROOT/spice/dll.sp
.param tref_ns=4
.param tref={tref_ns*1n}
* the launch comes 20 cycles after the slowest lock of the dll bench (68 cycles from enable at
* ss_hot and 4 ns with a 50 ps ceiling, 64 at 25 ps), as the row bench's dark frame does; the
* enable rises 4.3 cycles in
.param lock_cycles=92
.param shot={(lock_cycles+1)*tref+200p}

* supply and stimuli
Vdd vdd 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} {tref} 100p 100p {tref/2-100p} {tref})
Rref ref_source ref_clk 200
Ven enable_source 0 pwl(0 0 {4.3*tref} 0 {4.3*tref+200p} {vdd})
Ren enable_source dll_en 1k
Varm arm_source 0 pwl(0 0 {shot} 0 {shot+100p} {vdd} {shot+3*tref} {vdd} {shot+3*tref+100p} 0)
Rarm arm_source arm 1k
Vwindow window_source 0 pwl(0 0 {shot} 0 {shot+100p} {vdd} {shot+tref} {vdd} {shot+tref+100p} 0)
Rwindow window_source window 1k
Vtrig trig_source 0 pwl(0 0 {shot+1n} 0 {shot+1n+100p} {vdd})
Rtrig trig_source trig 200

* window length of four taps
Rwin0 vdd win0 1k
Rwin1 vdd win1 1k
Vreset vrpd 0 0.3

* timing path
XDECODE win0 win1 select1 select2 select3 select4 vdd 0 window_decode
XDLL ref_clk dll_en vctrl vdd 0 dll
XLAUNCH trig window arm go vdd 0 launch
XMIRROR go tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 vctrl vdd 0 mirror_line
XWINDOW0 tap1 tap2 tap3 tap4 tap5 select1 select2 select3 select4 start0 stop0 vctrl vdd 0 window_select
XWINDOW1 tap2 tap3 tap4 tap5 tap6 select1 select2 select3 select4 start1 stop1 vctrl vdd 0 window_select
XWINDOW2 tap3 tap4 tap5 tap6 tap7 select1 select2 select3 select4 start2 stop2 vctrl vdd 0 window_select
XWINDOW3 tap4 tap5 tap6 tap7 tap8 select1 select2 select3 select4 start3 stop3 vctrl vdd 0 window_select
XWINDOW4 tap5 tap6 tap7 tap8 tap9 select1 select2 select3 select4 start4 stop4 vctrl vdd 0 window_select
XWINDOW5 tap6 tap7 tap8 tap9 tap10 select1 select2 select3 select4 start5 stop5 vctrl vdd 0 window_select
XWINDOW6 tap7 tap8 tap9 tap10 tap11 select1 select2 select3 select4 start6 stop6 vctrl vdd 0 window_select
XWINDOW7 tap8 tap9 tap10 tap11 tap12 select1 select2 select3 select4 start7 stop7 vctrl vdd 0 window_select
XWINDOW8 tap9 tap10 tap11 tap12 tap13 select1 select2 select3 select4 start8 stop8 vctrl vdd 0 window_select
XWINDOW9 tap10 tap11 tap12 tap13 tap14 select1 select2 select3 select4 start9 stop9 vctrl vdd 0 window_select
XWINDOW10 tap11 tap12 tap13 tap14 tap15 select1 select2 select3 select4 start10 stop10 vctrl vdd 0 window_select
XWINDOW11 tap12 tap13 tap14 tap15 tap16 select1 select2 select3 select4 start11 stop11 vctrl vdd 0 window_select
XWINDOW12 tap13 tap14 tap15 tap16 tap17 select1 select2 select3 select4 start12 stop12 vctrl vdd 0 window_select
XWINDOW13 tap14 tap15 tap16 tap17 tap18 select1 select2 select3 select4 start13 stop13 vctrl vdd 0 window_select
XWINDOW14 tap15 tap16 tap17 tap18 tap19 select1 select2 select3 select4 start14 stop14 vctrl vdd 0 window_select
XWINDOW15 tap16 tap17 tap18 tap19 tap20 select1 select2 select3 select4 start15 stop15 vctrl vdd 0 window_select

* pixel switch gates
XSTART0 vrpd start0 pd0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP0 pd0 stop0 in0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd0 pd0 0 15f
Cin0 in0 0 20f
XSTART1 vrpd start1 pd1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP1 pd1 stop1 in1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd1 pd1 0 15f
Cin1 in1 0 20f
XSTART2 vrpd start2 pd2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP2 pd2 stop2 in2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd2 pd2 0 15f
Cin2 in2 0 20f
XSTART3 vrpd start3 pd3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP3 pd3 stop3 in3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd3 pd3 0 15f
Cin3 in3 0 20f
XSTART4 vrpd start4 pd4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP4 pd4 stop4 in4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd4 pd4 0 15f
Cin4 in4 0 20f
XSTART5 vrpd start5 pd5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP5 pd5 stop5 in5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd5 pd5 0 15f
Cin5 in5 0 20f
XSTART6 vrpd start6 pd6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP6 pd6 stop6 in6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd6 pd6 0 15f
Cin6 in6 0 20f
XSTART7 vrpd start7 pd7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP7 pd7 stop7 in7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd7 pd7 0 15f
Cin7 in7 0 20f
XSTART8 vrpd start8 pd8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP8 pd8 stop8 in8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd8 pd8 0 15f
Cin8 in8 0 20f
XSTART9 vrpd start9 pd9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP9 pd9 stop9 in9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd9 pd9 0 15f
Cin9 in9 0 20f
XSTART10 vrpd start10 pd10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP10 pd10 stop10 in10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd10 pd10 0 15f
Cin10 in10 0 20f
XSTART11 vrpd start11 pd11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP11 pd11 stop11 in11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd11 pd11 0 15f
Cin11 in11 0 20f
XSTART12 vrpd start12 pd12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP12 pd12 stop12 in12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd12 pd12 0 15f
Cin12 in12 0 20f
XSTART13 vrpd start13 pd13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP13 pd13 stop13 in13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd13 pd13 0 15f
Cin13 in13 0 20f
XSTART14 vrpd start14 pd14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP14 pd14 stop14 in14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd14 pd14 0 15f
Cin14 in14 0 20f
XSTART15 vrpd start15 pd15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP15 pd15 stop15 in15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
Cpd15 pd15 0 15f
Cin15 in15 0 20f

* the 50 ps step ceiling keeps the interpolated edge times within a few ps
.tran 50p {shot+5*tref} {shot-2*tref}
.options klu
.save v(vdd) v(ref_clk) v(trig) v(go) v(start0) v(start1) v(start2) v(start3) v(start4) v(start5) v(start6) v(start7) v(start8) v(start9) v(start10) v(start11) v(start12) v(start13) v(start14) v(start15) v(stop0) v(stop1) v(stop2) v(stop3) v(stop4) v(stop5) v(stop6) v(stop7) v(stop8) v(stop9) v(stop10) v(stop11) v(stop12) v(stop13) v(stop14) v(stop15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata taps.dat v(vdd) v(ref_clk) v(trig) v(go) v(start0) v(start1) v(start2) v(start3) v(start4) v(start5) v(start6) v(start7) v(start8) v(start9) v(start10) v(start11) v(start12) v(start13) v(start14) v(start15) v(stop0) v(stop1) v(stop2) v(stop3) v(stop4) v(stop5) v(stop6) v(stop7) v(stop8) v(stop9) v(stop10) v(stop11) v(stop12) v(stop13) v(stop14) v(stop15)
.endc
.end
