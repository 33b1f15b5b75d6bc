.subckt mirror_line in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 vctrl vdd vss

* twenty stages
X1 in n1 vctrl vdd vss vcdl_stage
X2 n1 n2 vctrl vdd vss vcdl_stage
X3 n2 n3 vctrl vdd vss vcdl_stage
X4 n3 n4 vctrl vdd vss vcdl_stage
X5 n4 n5 vctrl vdd vss vcdl_stage
X6 n5 n6 vctrl vdd vss vcdl_stage
X7 n6 n7 vctrl vdd vss vcdl_stage
X8 n7 n8 vctrl vdd vss vcdl_stage
X9 n8 n9 vctrl vdd vss vcdl_stage
X10 n9 n10 vctrl vdd vss vcdl_stage
X11 n10 n11 vctrl vdd vss vcdl_stage
X12 n11 n12 vctrl vdd vss vcdl_stage
X13 n12 n13 vctrl vdd vss vcdl_stage
X14 n13 n14 vctrl vdd vss vcdl_stage
X15 n14 n15 vctrl vdd vss vcdl_stage
X16 n15 n16 vctrl vdd vss vcdl_stage
X17 n16 n17 vctrl vdd vss vcdl_stage
X18 n17 n18 vctrl vdd vss vcdl_stage
X19 n18 n19 vctrl vdd vss vcdl_stage
X20 n19 n20 vctrl vdd vss vcdl_stage

* tap buffers
XB1 n1 tap1 vctrl vdd vss vcdl_stage
XB2 n2 tap2 vctrl vdd vss vcdl_stage
XB3 n3 tap3 vctrl vdd vss vcdl_stage
XB4 n4 tap4 vctrl vdd vss vcdl_stage
XB5 n5 tap5 vctrl vdd vss vcdl_stage
XB6 n6 tap6 vctrl vdd vss vcdl_stage
XB7 n7 tap7 vctrl vdd vss vcdl_stage
XB8 n8 tap8 vctrl vdd vss vcdl_stage
XB9 n9 tap9 vctrl vdd vss vcdl_stage
XB10 n10 tap10 vctrl vdd vss vcdl_stage
XB11 n11 tap11 vctrl vdd vss vcdl_stage
XB12 n12 tap12 vctrl vdd vss vcdl_stage
XB13 n13 tap13 vctrl vdd vss vcdl_stage
XB14 n14 tap14 vctrl vdd vss vcdl_stage
XB15 n15 tap15 vctrl vdd vss vcdl_stage
XB16 n16 tap16 vctrl vdd vss vcdl_stage
XB17 n17 tap17 vctrl vdd vss vcdl_stage
XB18 n18 tap18 vctrl vdd vss vcdl_stage
XB19 n19 tap19 vctrl vdd vss vcdl_stage
XB20 n20 tap20 vctrl vdd vss vcdl_stage

* end loads, so every tap drives what a tap in the middle of the row drives
XNEND1 vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 ; 4 mux leg inputs in one device
XPEND1 vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 4 mux leg inputs in one device
XNEND2 vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 ; 3 mux leg inputs in one device
XPEND2 vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 3 mux leg inputs in one device
XNEND3 vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; 2 mux leg inputs in one device
XPEND3 vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2 mux leg inputs in one device
XNEND4 vss tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; 1 mux leg input in one device
XPEND4 vdd tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 1 mux leg input in one device
XNEND17 vss tap17 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; 1 mux leg input in one device
XQEND17 vdd tap17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
XNEND18 vss tap18 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; 2 mux leg inputs in one device
XPEND18 vdd tap18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 1 stop pull-up input in one device
XQEND18 vdd tap18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
XNEND19 vss tap19 vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 ; 3 mux leg inputs in one device
XPEND19 vdd tap19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2 stop pull-up inputs in one device
XQEND19 vdd tap19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input
XNEND20 vss tap20 vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 ; 3 mux leg inputs, the row driver's stop copy is the fourth
XPEND20 vdd tap20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 ; 3 stop pull-up inputs less the 0.62 um of the row driver's copy
XQEND20 vdd tap20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the start pull-up input

* input dummy, the reference-side buffer on the master input
XIN in in_dummy vctrl vdd vss vcdl_stage

* end dummy, the stage that tap 20 would see
XEND n20 end vctrl vdd vss vcdl_stage

* wire estimates
Cwire_tap1 tap1 vss 5f
Cwire_tap2 tap2 vss 5f
Cwire_tap3 tap3 vss 5f
Cwire_tap4 tap4 vss 5f
Cwire_tap5 tap5 vss 5f
Cwire_tap6 tap6 vss 5f
Cwire_tap7 tap7 vss 5f
Cwire_tap8 tap8 vss 5f
Cwire_tap9 tap9 vss 5f
Cwire_tap10 tap10 vss 5f
Cwire_tap11 tap11 vss 5f
Cwire_tap12 tap12 vss 5f
Cwire_tap13 tap13 vss 5f
Cwire_tap14 tap14 vss 5f
Cwire_tap15 tap15 vss 5f
Cwire_tap16 tap16 vss 5f
Cwire_tap17 tap17 vss 5f
Cwire_tap18 tap18 vss 5f
Cwire_tap19 tap19 vss 5f
Cwire_tap20 tap20 vss 5f
.ends
