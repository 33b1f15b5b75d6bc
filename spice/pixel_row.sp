.subckt pixel_row pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vrpd vdd vss

* dummy pixels at both ends of the row, switches held off and columns open
xdummy_left vss vss vss acc_g rst_b sel_g dummy_col_left vrpd vdd vss pixel
xdummy_right vss vss vss acc_g rst_b sel_g dummy_col_right vrpd vdd vss pixel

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

.ends pixel_row
