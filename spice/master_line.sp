.subckt master_line in out tap5 vctrl vdd vss

* sixteen stages
X1 in t1 vctrl vdd vss vcdl_stage
X2 t1 t2 vctrl vdd vss vcdl_stage
X3 t2 t3 vctrl vdd vss vcdl_stage
X4 t3 t4 vctrl vdd vss vcdl_stage
X5 t4 t5 vctrl vdd vss vcdl_stage
X6 t5 t6 vctrl vdd vss vcdl_stage
X7 t6 t7 vctrl vdd vss vcdl_stage
X8 t7 t8 vctrl vdd vss vcdl_stage
X9 t8 t9 vctrl vdd vss vcdl_stage
X10 t9 t10 vctrl vdd vss vcdl_stage
X11 t10 t11 vctrl vdd vss vcdl_stage
X12 t11 t12 vctrl vdd vss vcdl_stage
X13 t12 t13 vctrl vdd vss vcdl_stage
X14 t13 t14 vctrl vdd vss vcdl_stage
X15 t14 t15 vctrl vdd vss vcdl_stage
X16 t15 t16 vctrl vdd vss vcdl_stage

* tap buffers, each loaded as a mirror tap
XB1 t1 b1 vctrl vdd vss vcdl_stage
XB2 t2 b2 vctrl vdd vss vcdl_stage
XB3 t3 b3 vctrl vdd vss vcdl_stage
XB4 t4 b4 vctrl vdd vss vcdl_stage
XB5 t5 tap5 vctrl vdd vss vcdl_stage
XB6 t6 b6 vctrl vdd vss vcdl_stage
XB7 t7 b7 vctrl vdd vss vcdl_stage
XB8 t8 b8 vctrl vdd vss vcdl_stage
XB9 t9 b9 vctrl vdd vss vcdl_stage
XB10 t10 b10 vctrl vdd vss vcdl_stage
XB11 t11 b11 vctrl vdd vss vcdl_stage
XB12 t12 b12 vctrl vdd vss vcdl_stage
XB13 t13 b13 vctrl vdd vss vcdl_stage
XB14 t14 b14 vctrl vdd vss vcdl_stage
XB15 t15 b15 vctrl vdd vss vcdl_stage
XNLOAD1 vss b1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD1 vdd b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD1 vdd b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load1 b1 vss 5f
XNLOAD2 vss b2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD2 vdd b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD2 vdd b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load2 b2 vss 5f
XNLOAD3 vss b3 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD3 vdd b3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD3 vdd b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load3 b3 vss 5f
XNLOAD4 vss b4 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD4 vdd b4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD4 vdd b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load4 b4 vss 5f
XNLOAD5 vss tap5 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD5 vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD5 vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load5 tap5 vss 5f
XNLOAD6 vss b6 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD6 vdd b6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD6 vdd b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load6 b6 vss 5f
XNLOAD7 vss b7 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD7 vdd b7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD7 vdd b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load7 b7 vss 5f
XNLOAD8 vss b8 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD8 vdd b8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD8 vdd b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load8 b8 vss 5f
XNLOAD9 vss b9 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD9 vdd b9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD9 vdd b9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load9 b9 vss 5f
XNLOAD10 vss b10 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD10 vdd b10 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD10 vdd b10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load10 b10 vss 5f
XNLOAD11 vss b11 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD11 vdd b11 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD11 vdd b11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load11 b11 vss 5f
XNLOAD12 vss b12 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD12 vdd b12 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD12 vdd b12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load12 b12 vss 5f
XNLOAD13 vss b13 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD13 vdd b13 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD13 vdd b13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load13 b13 vss 5f
XNLOAD14 vss b14 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD14 vdd b14 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD14 vdd b14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load14 b14 vss 5f
XNLOAD15 vss b15 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; five mux leg inputs in one device
XPLOAD15 vdd b15 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; four stop pull-up inputs in one device
XQLOAD15 vdd b15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
Cwire_load15 b15 vss 5f

* last tap, its buffer drives the phase detector
XB16 t16 out vctrl vdd vss vcdl_stage

* end dummy, the seventeenth stage that tap 16 would see
XEND t16 end vctrl vdd vss vcdl_stage
.ends
