.subckt bias ibias vbn vdd vss

xentry ibias vdd vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; held on, keeps the pin apart from the filtered gate line at a few mV of drop
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same size as each column sink, ratio 1

* gate line filter
xfilter vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, keeps diode noise off the sinks
cwire vbn vss 30f ; wire estimate, vbn along the row

.ends bias
