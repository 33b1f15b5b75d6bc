taps of the mirror line at the pixel switch gates
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/mirror_line.sp
.include $ROOT/spice/dll.sp
.include $ROOT/spice/streak_row.sp
.param tref_ns=4
.param tref={tref_ns*1n}
.param ibias_level=7.5u vacc_level=1.2
* every locked corner sets its own settle_cycles after the deck, this is the wait for a run by hand
.param settle_cycles=92
* the enable crosses vdd/2 at enable_at, where the dll bench starts its lock count, and the trigger
* crosses vdd/2 exactly settle_cycles periods later, so the mirror line is launched 30 cycles after
* the corner's slowest lock at 4 ns, one launch delay after the trigger
.param enable_at={4.3*tref+100p}
.param launch_time={enable_at+settle_cycles*tref}
.param shot={launch_time-1n}

* supply and stimuli
Vdd vdd 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} {tref} 100p 100p {tref/2-100p} {tref})
Rref ref_source ref_clk 200
Ven enable_source 0 pwl(0 0 {enable_at-100p} 0 {enable_at+100p} {vdd})
Ren enable_source dll_en 1k
Varm arm_source 0 pwl(0 0 {shot} 0 {shot+100p} {vdd} {shot+3*tref} {vdd} {shot+3*tref+100p} 0)
Rarm arm_source arm 1k
Vwindow window_source 0 pwl(0 0 {shot} 0 {shot+100p} {vdd} {shot+tref} {vdd} {shot+tref+100p} 0)
Rwindow window_source window 1k
Vtrig trig_source 0 pwl(0 0 {launch_time-50p} 0 {launch_time+50p} {vdd})
Rtrig trig_source trig 200

* window length of four taps
Rwin0 vdd win0 1k
Rwin1 vdd win1 1k
Vreset vrpd 0 0.3

* row driver inputs idle, bias and acc rail
Racc 0 acc 1k
Rrn_rst 0 rn_rst 1k
Rsel 0 sel 1k
Ibias vdd ibias {ibias_level}
Vacc_rail vacc_source 0 {vacc_level}
Racc_rail vacc_source vacc 10

* timing, window and row drivers
xcontrol ref_clk dll_en trig win0 win1 ibias vacc arm window acc rn_rst sel fired
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn vdd 0 streak_control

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

* row lines, the gates of 18 pixels (16 and two dummies) and 16 column sinks, wires as estimated
* for the pixel_row schematic
XACCLOAD 0 acc_g 0 0 sky130_fd_pr__nfet_01v8 w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 18 acc gates of W 2.5 in one device
XRSTLOAD vdd rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=15.12 l=0.35 ad=4.38 as=4.38 pd=30.82 ps=30.82 ; 18 reset gates of W 0.84 in one device
XSELLOAD 0 sel_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=288 l=0.15 ad=83.52 as=83.52 pd=576.58 ps=576.58 ; 18 select gates of W 16 in one device
XSINKSWITCH 0 sel_g 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 16 sink switch gates of W 4 in one device
XCLAMP_P vdd sel_g vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.74 ps=27.74 ; 16 clamp inverter gates of W 0.84 in one device
XCLAMP_N 0 sel_g 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.3 ps=14.3 ; 16 clamp inverter gates of W 0.42 in one device
XSINKLOAD 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 16 sink gates of W 4 in one device
XFIRED_P vdd fired vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; sequencer input, a minimum inverter
XFIRED_N 0 fired 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sequencer input, a minimum inverter
Cwire_acc_g acc_g 0 40f
Cwire_rst_b rst_b 0 40f
Cwire_sel_g sel_g 0 40f
Cwire_vbn vbn 0 40f

* a 25 ps step ceiling as in the dll bench, because at 50 ps the loop settled about 24 ps off its
* lock point at tt, which took one mismatch sample past the line check
* output starts 11 cycles before the launch, so that 8 whole master line cycles precede it
.tran 25p {launch_time+4*tref} {launch_time-11*tref}
.options klu
.save v(vdd) v(ref_clk) v(trig) v(xcontrol.go) v(xcontrol.xdll.line_in) v(xcontrol.xdll.xline.t16) v(start0) v(start1) v(start2) v(start3) v(start4) v(start5) v(start6) v(start7) v(start8) v(start9) v(start10) v(start11) v(start12) v(start13) v(start14) v(start15) v(stop0) v(stop1) v(stop2) v(stop3) v(stop4) v(stop5) v(stop6) v(stop7) v(stop8) v(stop9) v(stop10) v(stop11) v(stop12) v(stop13) v(stop14) v(stop15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata taps.dat v(vdd) v(ref_clk) v(trig) v(xcontrol.go) v(xcontrol.xdll.line_in) v(xcontrol.xdll.xline.t16) v(start0) v(start1) v(start2) v(start3) v(start4) v(start5) v(start6) v(start7) v(start8) v(start9) v(start10) v(start11) v(start12) v(start13) v(start14) v(start15) v(stop0) v(stop1) v(stop2) v(stop3) v(stop4) v(stop5) v(stop6) v(stop7) v(stop8) v(stop9) v(stop10) v(stop11) v(stop12) v(stop13) v(stop14) v(stop15)
rusage time
.endc
.end
