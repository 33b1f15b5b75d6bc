.subckt pixel_row pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vrpd vdd vss

* pixels
xpixel0 pd0 start0 stop0 acc_g rst_b sel_g col0 vrpd vdd vss pixel
xpixel1 pd1 start1 stop1 acc_g rst_b sel_g col1 vrpd vdd vss pixel
xpixel2 pd2 start2 stop2 acc_g rst_b sel_g col2 vrpd vdd vss pixel
xpixel3 pd3 start3 stop3 acc_g rst_b sel_g col3 vrpd vdd vss pixel
xpixel4 pd4 start4 stop4 acc_g rst_b sel_g col4 vrpd vdd vss pixel
xpixel5 pd5 start5 stop5 acc_g rst_b sel_g col5 vrpd vdd vss pixel
xpixel6 pd6 start6 stop6 acc_g rst_b sel_g col6 vrpd vdd vss pixel
xpixel7 pd7 start7 stop7 acc_g rst_b sel_g col7 vrpd vdd vss pixel
xpixel8 pd8 start8 stop8 acc_g rst_b sel_g col8 vrpd vdd vss pixel
xpixel9 pd9 start9 stop9 acc_g rst_b sel_g col9 vrpd vdd vss pixel
xpixel10 pd10 start10 stop10 acc_g rst_b sel_g col10 vrpd vdd vss pixel
xpixel11 pd11 start11 stop11 acc_g rst_b sel_g col11 vrpd vdd vss pixel
xpixel12 pd12 start12 stop12 acc_g rst_b sel_g col12 vrpd vdd vss pixel
xpixel13 pd13 start13 stop13 acc_g rst_b sel_g col13 vrpd vdd vss pixel
xpixel14 pd14 start14 stop14 acc_g rst_b sel_g col14 vrpd vdd vss pixel
xpixel15 pd15 start15 stop15 acc_g rst_b sel_g col15 vrpd vdd vss pixel

* column sinks
xsink0 col0 sel_g vbn vdd vss column_sink
xsink1 col1 sel_g vbn vdd vss column_sink
xsink2 col2 sel_g vbn vdd vss column_sink
xsink3 col3 sel_g vbn vdd vss column_sink
xsink4 col4 sel_g vbn vdd vss column_sink
xsink5 col5 sel_g vbn vdd vss column_sink
xsink6 col6 sel_g vbn vdd vss column_sink
xsink7 col7 sel_g vbn vdd vss column_sink
xsink8 col8 sel_g vbn vdd vss column_sink
xsink9 col9 sel_g vbn vdd vss column_sink
xsink10 col10 sel_g vbn vdd vss column_sink
xsink11 col11 sel_g vbn vdd vss column_sink
xsink12 col12 sel_g vbn vdd vss column_sink
xsink13 col13 sel_g vbn vdd vss column_sink
xsink14 col14 sel_g vbn vdd vss column_sink
xsink15 col15 sel_g vbn vdd vss column_sink

* wire estimates, row lines at a 12 um pitch
cwire_acc_g acc_g vss 40f
cwire_rst_b rst_b vss 40f
cwire_sel_g sel_g vss 40f
cwire_vbn vbn vss 40f
cwire_vrpd vrpd vss 40f

* wire estimates, switch gates and columns inside the core
cwire_start0 start0 vss 2f
cwire_stop0 stop0 vss 2f
cwire_col0 col0 vss 5f
cwire_start1 start1 vss 2f
cwire_stop1 stop1 vss 2f
cwire_col1 col1 vss 5f
cwire_start2 start2 vss 2f
cwire_stop2 stop2 vss 2f
cwire_col2 col2 vss 5f
cwire_start3 start3 vss 2f
cwire_stop3 stop3 vss 2f
cwire_col3 col3 vss 5f
cwire_start4 start4 vss 2f
cwire_stop4 stop4 vss 2f
cwire_col4 col4 vss 5f
cwire_start5 start5 vss 2f
cwire_stop5 stop5 vss 2f
cwire_col5 col5 vss 5f
cwire_start6 start6 vss 2f
cwire_stop6 stop6 vss 2f
cwire_col6 col6 vss 5f
cwire_start7 start7 vss 2f
cwire_stop7 stop7 vss 2f
cwire_col7 col7 vss 5f
cwire_start8 start8 vss 2f
cwire_stop8 stop8 vss 2f
cwire_col8 col8 vss 5f
cwire_start9 start9 vss 2f
cwire_stop9 stop9 vss 2f
cwire_col9 col9 vss 5f
cwire_start10 start10 vss 2f
cwire_stop10 stop10 vss 2f
cwire_col10 col10 vss 5f
cwire_start11 start11 vss 2f
cwire_stop11 stop11 vss 2f
cwire_col11 col11 vss 5f
cwire_start12 start12 vss 2f
cwire_stop12 stop12 vss 2f
cwire_col12 col12 vss 5f
cwire_start13 start13 vss 2f
cwire_stop13 stop13 vss 2f
cwire_col13 col13 vss 5f
cwire_start14 start14 vss 2f
cwire_stop14 stop14 vss 2f
cwire_col14 col14 vss 5f
cwire_start15 start15 vss 2f
cwire_stop15 stop15 vss 2f
cwire_col15 col15 vss 5f

.ends pixel_row
