.subckt row_driver acc rn_rst sel tap20 acc_g rst_b sel_g fired vctrl vacc vdd vss

* input inverters
xacc_p acc_b acc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum input load for the bridges
xacc_n acc_b acc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum input load for the bridges
xrst_p rst_in_b rn_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum input load for the bridges
xrst_n rst_in_b rn_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum input load for the bridges
xsel_p sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum input load for the bridges
xsel_n sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum input load for the bridges

* copy of the last stop gate, from tap 20 through one starved stop leg into a stop line load
* acc waits for this copy, so a late trigger cannot open acc while the last photodiodes are still on in
* its tap 20 gates stand in for part of the mirror line's end load on tap 20
xcopy_up copy tap20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.82 ps=1.82 ; return edge, narrower than a stop pull-up to keep the tap 20 gate width
xcopy_sel copy vdd copy_leg vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as a selected stop leg
xcopy_tap copy_leg tap20 copy_starved vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as a stop leg
xcopy_starve copy_starved vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stop leg starver
xcopy_off1 copy vss copy_off1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drain of an unselected stop leg
xcopy_off2 copy vss copy_off2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drain of an unselected stop leg
xcopy_off3 copy vss copy_off3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drain of an unselected stop leg
xcopy_switch vss copy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; the pixel stop switch gate
xcopy_hold copy vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the stop hold pull-up
ccopy_wire copy vss 4f

* copy fallen, read by the stop sense inverter of window_select (0.67 to 0.76 V over the corners)
* the copy has no finisher, so it stays a little behind the real stop below the threshold
xfall_p fallen copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the stop sense
xfall_n fallen copy vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 ; as the stop sense
xfallen_p fallen_b fallen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic inverter
xfallen_n fallen_b fallen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic inverter

* acc and the fallen copy, nor of the inverted inputs
xboth_p1 both_mid acc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; two in series, twice the inverter width
xboth_p2 both fallen_b both_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; two in series, twice the inverter width
xboth_n1 both acc_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xboth_n2 both fallen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xboth_bp both_b both vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the wide acc output stage
xboth_bn both_b both vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the wide acc output stage

* acc driver on the vacc rail
xaccg_p acc_g both_b vacc vacc sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, for the low gate drive of the vacc rail into 16 acc gates and the row line, own well on vacc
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
xfired_p fired fallen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; one bridge input as load
xfired_n fired fallen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one bridge input as load

.ends row_driver
