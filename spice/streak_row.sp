.subckt streak_control ref_clk dll_en trig win0 win1 ibias vacc arm window acc rn_rst sel fired
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn vdd vss

* delay lock and launch
xdll ref_clk dll_en vctrl vdd vss dll
xlaunch trig window arm go vdd vss launch
xmirror go
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ vctrl vdd vss mirror_line

* window per pixel
xdecode win0 win1 select1 select2 select3 select4 vdd vss window_decode
xwindow0 tap1 tap2 tap3 tap4 tap5 select1 select2 select3 select4 start0 stop0 vctrl vdd vss window_select
xwindow1 tap2 tap3 tap4 tap5 tap6 select1 select2 select3 select4 start1 stop1 vctrl vdd vss window_select
xwindow2 tap3 tap4 tap5 tap6 tap7 select1 select2 select3 select4 start2 stop2 vctrl vdd vss window_select
xwindow3 tap4 tap5 tap6 tap7 tap8 select1 select2 select3 select4 start3 stop3 vctrl vdd vss window_select
xwindow4 tap5 tap6 tap7 tap8 tap9 select1 select2 select3 select4 start4 stop4 vctrl vdd vss window_select
xwindow5 tap6 tap7 tap8 tap9 tap10 select1 select2 select3 select4 start5 stop5 vctrl vdd vss window_select
xwindow6 tap7 tap8 tap9 tap10 tap11 select1 select2 select3 select4 start6 stop6 vctrl vdd vss window_select
xwindow7 tap8 tap9 tap10 tap11 tap12 select1 select2 select3 select4 start7 stop7 vctrl vdd vss window_select
xwindow8 tap9 tap10 tap11 tap12 tap13 select1 select2 select3 select4 start8 stop8 vctrl vdd vss window_select
xwindow9 tap10 tap11 tap12 tap13 tap14 select1 select2 select3 select4 start9 stop9 vctrl vdd vss window_select
xwindow10 tap11 tap12 tap13 tap14 tap15 select1 select2 select3 select4 start10 stop10 vctrl vdd vss window_select
xwindow11 tap12 tap13 tap14 tap15 tap16 select1 select2 select3 select4 start11 stop11 vctrl vdd vss window_select
xwindow12 tap13 tap14 tap15 tap16 tap17 select1 select2 select3 select4 start12 stop12 vctrl vdd vss window_select
xwindow13 tap14 tap15 tap16 tap17 tap18 select1 select2 select3 select4 start13 stop13 vctrl vdd vss window_select
xwindow14 tap15 tap16 tap17 tap18 tap19 select1 select2 select3 select4 start14 stop14 vctrl vdd vss window_select
xwindow15 tap16 tap17 tap18 tap19 tap20 select1 select2 select3 select4 start15 stop15 vctrl vdd vss window_select

* row
xdriver acc rn_rst sel tap20 acc_g rst_b sel_g fired vctrl vacc vdd vss row_driver
xbias ibias vbn vdd vss bias
.ends streak_control

.subckt streak_row ref_clk dll_en trig win0 win1 ibias vacc vrpd
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ arm window acc rn_rst sel fired vdd vss

* timing, window and row drivers
xcontrol ref_clk dll_en trig win0 win1 ibias vacc arm window acc rn_rst sel fired
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn vdd vss streak_control

* drawn core
xrow pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vrpd vdd vss pixel_row
.ends streak_row
