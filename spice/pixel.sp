.subckt pixel pd start stop acc_g rst_b sel_g col vrpd vdd vss

* photodiode reset and sample
xstart pd start vrpd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; fixed size, the load of the window_select drivers
xstop in stop pd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; fixed size, the load of the window_select drivers
xcin in vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 ; 11 fF, small against the photodiode for conversion gain

* charge transfer
xacc rn acc_g in vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; 0.35 um holds the barrier against the falling drain and still settles within 3 ns
xcrn rn vss sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 ; 111 fF, over eight times the total at in, also at the high cap corner

* readout node reset
xreset rn rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 0.35 um because 0.15 um leaked 2 nA into rn at ff_hot, 0.84 um keeps the reset within 5 ns

* follower and row select
xfollow vdd rn source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel for 1/f noise, low vt for column headroom
xselect source sel_g col vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide so it stays in triode with rn at vdd, at 2 um it compressed the top 100 mV of the column at 1.62 V

.ends pixel
