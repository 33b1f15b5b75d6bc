.subckt vcdl_stage in out vctrl vdd vss

* first inverter
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast unstarved pull-up
XN1 mid in s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; small switch, the starver sets the current
XS1 s1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2.1 um2 for tap mismatch, 170 ps at ss_cold and vctrl = vdd, 0.1 V overdrive at 750 ps ff_hot

* second inverter
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast unstarved pull-up
XN2 out mid s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; small switch, the starver sets the current
XS2 s2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches XS1

* inner dummy, a copy of the tap buffer input
* the inner node then carries what the output drives, so both edges see one load
XPD dummy mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XP1
XND dummy mid sd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as XN1
XSD sd vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XS1

* wire estimates, one for each node so both stay equal, and one on the dummy as on the tap buffer input
Cwire_mid mid vss 1f
Cwire_out out vss 1f
Cwire_dummy dummy vss 1f
.ends
