.subckt column_sink col sel_g vbn vdd vss

xswitch col sel_g tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, keeps the sink saturated at low column levels
xsink tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the bias diode, wide for a low saturation voltage, long for output resistance

* column discharge while deselected
* The column is held at vss between reads, so every read starts low and the follower, not the sink,
* slews the 0.5 pF load. A 7.5 uA sink alone needs about 80 ns to pull a column down by 1.2 V.
xinvert_p sel_b sel_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum, one clamp gate
xinvert_n sel_b sel_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, one clamp gate
xclamp col sel_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties 0.5 pF from 1.5 V within a few ns after select falls

.ends column_sink
