.subckt row_driver acc rn_rst sel tap20 acc_g rst_b sel_g fired vacc vdd vss

* input inverters
xacc_p acc_b acc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum input load for the bridges
xacc_n acc_b acc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum input load for the bridges
xtap_p tap_b tap20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum, tap 20 is a starved buffer
xtap_n tap_b tap20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, tap 20 is a starved buffer
xrst_p rst_in_b rn_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum input load for the bridges
xrst_n rst_in_b rn_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum input load for the bridges
xsel_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum input load for the bridges
xsel_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum input load for the bridges

* acc and tap 20, nor of the inverted inputs
xboth_p1 both_mid acc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; two in series, twice the inverter width
xboth_p2 both tap_b both_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; two in series, twice the inverter width
xboth_n1 both acc_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xboth_n2 both tap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xboth_bp both_b both vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the wide acc output stage
xboth_bn both_b both vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the wide acc output stage

* acc driver on the vacc rail
xaccg_p acc_g both_b vacc vacc sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, about 1 V of gate drive into 16 acc gates and the row line, own well on vacc
xaccg_n acc_g both_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; falls fast to end the transfer on time

* readout node reset driver
xrst_bp rst_mid rst_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small, reset timing is not critical
xrst_bn rst_mid rst_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, reset timing is not critical
xrstb_p rst_b rst_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 reset gates and the row line
xrstb_n rst_b rst_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 16 reset gates and the row line

* select driver
xselg_p sel_g sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 select and 16 sink switch gates
xselg_n sel_g sel_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 select and 16 sink switch gates

* fired flag
xfired_p fired tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; one bridge input as load
xfired_n fired tap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one bridge input as load

.ends row_driver
