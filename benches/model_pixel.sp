model bench, pixel row on ideal gates: 16 shots at each of two acc widths, column reads, acc gate delay

.include @HEADER@
.include @NETLIST@

.param vacc_level=1.2 vrpd_level=0.4 ibias_level=7.5u
* starver level of the locked line at this corner, from the line run
.param vctrl_level=@VCTRL@

* supplies and bias
vsupply vdd 0 {vdd}
vacc_rail vacc_src 0 {vacc_level}
racc_rail vacc_src vacc 10
vrpd_rail vrpd_src 0 {vrpd_level}
rrpd_rail vrpd_src vrpd 10
ibias vdd ibias {ibias_level}
xbias ibias vbn vdd 0 bias
vctrl vctrl 0 {vctrl_level}

* row and its driver
xrow pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vrpd vdd 0 pixel_row
xdriver acc rn_rst sel tap20 acc_g rst_b sel_g fired vctrl vacc vdd 0 row_driver
cfired fired 0 2f

* photodiodes and column loads
xphoto0 0 pd0 sky130_fd_pr__photodiode area=25 perim=20
xphoto1 0 pd1 sky130_fd_pr__photodiode area=25 perim=20
xphoto2 0 pd2 sky130_fd_pr__photodiode area=25 perim=20
xphoto3 0 pd3 sky130_fd_pr__photodiode area=25 perim=20
xphoto4 0 pd4 sky130_fd_pr__photodiode area=25 perim=20
xphoto5 0 pd5 sky130_fd_pr__photodiode area=25 perim=20
xphoto6 0 pd6 sky130_fd_pr__photodiode area=25 perim=20
xphoto7 0 pd7 sky130_fd_pr__photodiode area=25 perim=20
xphoto8 0 pd8 sky130_fd_pr__photodiode area=25 perim=20
xphoto9 0 pd9 sky130_fd_pr__photodiode area=25 perim=20
xphoto10 0 pd10 sky130_fd_pr__photodiode area=25 perim=20
xphoto11 0 pd11 sky130_fd_pr__photodiode area=25 perim=20
xphoto12 0 pd12 sky130_fd_pr__photodiode area=25 perim=20
xphoto13 0 pd13 sky130_fd_pr__photodiode area=25 perim=20
xphoto14 0 pd14 sky130_fd_pr__photodiode area=25 perim=20
xphoto15 0 pd15 sky130_fd_pr__photodiode area=25 perim=20
cload0 col0 0 0.5p
cload1 col1 0 0.5p
cload2 col2 0 0.5p
cload3 col3 0 0.5p
cload4 col4 0 0.5p
cload5 col5 0 0.5p
cload6 col6 0 0.5p
cload7 col7 0 0.5p
cload8 col8 0 0.5p
cload9 col9 0 0.5p
cload10 col10 0 0.5p
cload11 col11 0 0.5p
cload12 col12 0 0.5p
cload13 col13 0 0.5p
cload14 col14 0 0.5p
cload15 col15 0 0.5p

* switch gates, one source for the row through a resistor each
rstart0 start_src start0 500
rstart1 start_src start1 500
rstart2 start_src start2 500
rstart3 start_src start3 500
rstart4 start_src start4 500
rstart5 start_src start5 500
rstart6 start_src start6 500
rstart7 start_src start7 500
rstart8 start_src start8 500
rstart9 start_src start9 500
rstart10 start_src start10 500
rstart11 start_src start11 500
rstart12 start_src start12 500
rstart13 start_src start13 500
rstart14 start_src start14 500
rstart15 start_src start15 500
rstop0 stop_src stop0 500
rstop1 stop_src stop1 500
rstop2 stop_src stop2 500
rstop3 stop_src stop3 500
rstop4 stop_src stop4 500
rstop5 stop_src stop5 500
rstop6 stop_src stop6 500
rstop7 stop_src stop7 500
rstop8 stop_src stop8 500
rstop9 stop_src stop9 500
rstop10 stop_src stop10 500
rstop11 stop_src stop11 500
rstop12 stop_src stop12 500
rstop13 stop_src stop13 500
rstop14 stop_src stop14 500
rstop15 stop_src stop15 500
@GATE_SOURCES@

* shot controls
@CONTROLS@

* in-window photocurrent of each pixel
@LIGHT@

.save v(vdd) v(acc) v(tap20) v(acc_g) v(rst_b) v(sel) v(start_src) v(stop_src)
@SAVES@

.option klu

.control
set num_threads=1
tran 50p @TSTOP@
@LETS@
set wr_singlescale
set wr_vecnames
wrdata pixel.dat v(vdd) v(acc) v(tap20) v(acc_g) v(rst_b) v(sel) v(start_src) v(stop_src) @WRITES@
rusage time
.endc
.end
