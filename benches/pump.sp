charge pump offset at held vctrl levels
.param period=12n

* supply and edges
Vdd vdd 0 {vdd}
Vedge edge_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})

* level 0, 0.6 V
Vhold0 hold0 0 0.6
Rhold0 hold0 vctrl0 100
Chold0 vctrl0 0 10p
XREF0 edge_source ref0 vctrl0 vdd 0 vcdl_stage
XFB0 edge_source fb0 vctrl0 vdd 0 vcdl_stage
XPFD0 ref0 fb0 vdd upb0 dn0 vdd 0 pfd
XPUMP0 upb0 dn0 vdd vctrl0 vdd 0 charge_pump
Vup0 up0 0 0.6
XUP0 0 0 vdd up0 vdd 0 charge_pump
Vdown0 down_held0 0 0.6
XDOWN0 vdd vdd vdd down_held0 vdd 0 charge_pump
XC0A edge_source c0a vctrl0 vdd 0 vcdl_stage
XC0B c0a c0b vctrl0 vdd 0 vcdl_stage
XC0C c0b c0c vctrl0 vdd 0 vcdl_stage
XC0D c0c c0d vctrl0 vdd 0 vcdl_stage
XT0A c0a c0a_load vctrl0 vdd 0 vcdl_stage
XT0B c0b c0b_load vctrl0 vdd 0 vcdl_stage
XT0C c0c c0c_load vctrl0 vdd 0 vcdl_stage
XT0D c0d c0d_load vctrl0 vdd 0 vcdl_stage

* level 1, 0.64 V
Vhold1 hold1 0 0.64
Rhold1 hold1 vctrl1 100
Chold1 vctrl1 0 10p
XREF1 edge_source ref1 vctrl1 vdd 0 vcdl_stage
XFB1 edge_source fb1 vctrl1 vdd 0 vcdl_stage
XPFD1 ref1 fb1 vdd upb1 dn1 vdd 0 pfd
XPUMP1 upb1 dn1 vdd vctrl1 vdd 0 charge_pump
Vup1 up1 0 0.64
XUP1 0 0 vdd up1 vdd 0 charge_pump
Vdown1 down_held1 0 0.64
XDOWN1 vdd vdd vdd down_held1 vdd 0 charge_pump
XC1A edge_source c1a vctrl1 vdd 0 vcdl_stage
XC1B c1a c1b vctrl1 vdd 0 vcdl_stage
XC1C c1b c1c vctrl1 vdd 0 vcdl_stage
XC1D c1c c1d vctrl1 vdd 0 vcdl_stage
XT1A c1a c1a_load vctrl1 vdd 0 vcdl_stage
XT1B c1b c1b_load vctrl1 vdd 0 vcdl_stage
XT1C c1c c1c_load vctrl1 vdd 0 vcdl_stage
XT1D c1d c1d_load vctrl1 vdd 0 vcdl_stage

* level 2, 0.68 V
Vhold2 hold2 0 0.68
Rhold2 hold2 vctrl2 100
Chold2 vctrl2 0 10p
XREF2 edge_source ref2 vctrl2 vdd 0 vcdl_stage
XFB2 edge_source fb2 vctrl2 vdd 0 vcdl_stage
XPFD2 ref2 fb2 vdd upb2 dn2 vdd 0 pfd
XPUMP2 upb2 dn2 vdd vctrl2 vdd 0 charge_pump
Vup2 up2 0 0.68
XUP2 0 0 vdd up2 vdd 0 charge_pump
Vdown2 down_held2 0 0.68
XDOWN2 vdd vdd vdd down_held2 vdd 0 charge_pump
XC2A edge_source c2a vctrl2 vdd 0 vcdl_stage
XC2B c2a c2b vctrl2 vdd 0 vcdl_stage
XC2C c2b c2c vctrl2 vdd 0 vcdl_stage
XC2D c2c c2d vctrl2 vdd 0 vcdl_stage
XT2A c2a c2a_load vctrl2 vdd 0 vcdl_stage
XT2B c2b c2b_load vctrl2 vdd 0 vcdl_stage
XT2C c2c c2c_load vctrl2 vdd 0 vcdl_stage
XT2D c2d c2d_load vctrl2 vdd 0 vcdl_stage

* level 3, 0.72 V
Vhold3 hold3 0 0.72
Rhold3 hold3 vctrl3 100
Chold3 vctrl3 0 10p
XREF3 edge_source ref3 vctrl3 vdd 0 vcdl_stage
XFB3 edge_source fb3 vctrl3 vdd 0 vcdl_stage
XPFD3 ref3 fb3 vdd upb3 dn3 vdd 0 pfd
XPUMP3 upb3 dn3 vdd vctrl3 vdd 0 charge_pump
Vup3 up3 0 0.72
XUP3 0 0 vdd up3 vdd 0 charge_pump
Vdown3 down_held3 0 0.72
XDOWN3 vdd vdd vdd down_held3 vdd 0 charge_pump
XC3A edge_source c3a vctrl3 vdd 0 vcdl_stage
XC3B c3a c3b vctrl3 vdd 0 vcdl_stage
XC3C c3b c3c vctrl3 vdd 0 vcdl_stage
XC3D c3c c3d vctrl3 vdd 0 vcdl_stage
XT3A c3a c3a_load vctrl3 vdd 0 vcdl_stage
XT3B c3b c3b_load vctrl3 vdd 0 vcdl_stage
XT3C c3c c3c_load vctrl3 vdd 0 vcdl_stage
XT3D c3d c3d_load vctrl3 vdd 0 vcdl_stage

* level 4, 0.76 V
Vhold4 hold4 0 0.76
Rhold4 hold4 vctrl4 100
Chold4 vctrl4 0 10p
XREF4 edge_source ref4 vctrl4 vdd 0 vcdl_stage
XFB4 edge_source fb4 vctrl4 vdd 0 vcdl_stage
XPFD4 ref4 fb4 vdd upb4 dn4 vdd 0 pfd
XPUMP4 upb4 dn4 vdd vctrl4 vdd 0 charge_pump
Vup4 up4 0 0.76
XUP4 0 0 vdd up4 vdd 0 charge_pump
Vdown4 down_held4 0 0.76
XDOWN4 vdd vdd vdd down_held4 vdd 0 charge_pump
XC4A edge_source c4a vctrl4 vdd 0 vcdl_stage
XC4B c4a c4b vctrl4 vdd 0 vcdl_stage
XC4C c4b c4c vctrl4 vdd 0 vcdl_stage
XC4D c4c c4d vctrl4 vdd 0 vcdl_stage
XT4A c4a c4a_load vctrl4 vdd 0 vcdl_stage
XT4B c4b c4b_load vctrl4 vdd 0 vcdl_stage
XT4C c4c c4c_load vctrl4 vdd 0 vcdl_stage
XT4D c4d c4d_load vctrl4 vdd 0 vcdl_stage

* level 5, 0.8 V
Vhold5 hold5 0 0.8
Rhold5 hold5 vctrl5 100
Chold5 vctrl5 0 10p
XREF5 edge_source ref5 vctrl5 vdd 0 vcdl_stage
XFB5 edge_source fb5 vctrl5 vdd 0 vcdl_stage
XPFD5 ref5 fb5 vdd upb5 dn5 vdd 0 pfd
XPUMP5 upb5 dn5 vdd vctrl5 vdd 0 charge_pump
Vup5 up5 0 0.8
XUP5 0 0 vdd up5 vdd 0 charge_pump
Vdown5 down_held5 0 0.8
XDOWN5 vdd vdd vdd down_held5 vdd 0 charge_pump
XC5A edge_source c5a vctrl5 vdd 0 vcdl_stage
XC5B c5a c5b vctrl5 vdd 0 vcdl_stage
XC5C c5b c5c vctrl5 vdd 0 vcdl_stage
XC5D c5c c5d vctrl5 vdd 0 vcdl_stage
XT5A c5a c5a_load vctrl5 vdd 0 vcdl_stage
XT5B c5b c5b_load vctrl5 vdd 0 vcdl_stage
XT5C c5c c5c_load vctrl5 vdd 0 vcdl_stage
XT5D c5d c5d_load vctrl5 vdd 0 vcdl_stage

* level 6, 0.84 V
Vhold6 hold6 0 0.84
Rhold6 hold6 vctrl6 100
Chold6 vctrl6 0 10p
XREF6 edge_source ref6 vctrl6 vdd 0 vcdl_stage
XFB6 edge_source fb6 vctrl6 vdd 0 vcdl_stage
XPFD6 ref6 fb6 vdd upb6 dn6 vdd 0 pfd
XPUMP6 upb6 dn6 vdd vctrl6 vdd 0 charge_pump
Vup6 up6 0 0.84
XUP6 0 0 vdd up6 vdd 0 charge_pump
Vdown6 down_held6 0 0.84
XDOWN6 vdd vdd vdd down_held6 vdd 0 charge_pump
XC6A edge_source c6a vctrl6 vdd 0 vcdl_stage
XC6B c6a c6b vctrl6 vdd 0 vcdl_stage
XC6C c6b c6c vctrl6 vdd 0 vcdl_stage
XC6D c6c c6d vctrl6 vdd 0 vcdl_stage
XT6A c6a c6a_load vctrl6 vdd 0 vcdl_stage
XT6B c6b c6b_load vctrl6 vdd 0 vcdl_stage
XT6C c6c c6c_load vctrl6 vdd 0 vcdl_stage
XT6D c6d c6d_load vctrl6 vdd 0 vcdl_stage

* level 7, 0.88 V
Vhold7 hold7 0 0.88
Rhold7 hold7 vctrl7 100
Chold7 vctrl7 0 10p
XREF7 edge_source ref7 vctrl7 vdd 0 vcdl_stage
XFB7 edge_source fb7 vctrl7 vdd 0 vcdl_stage
XPFD7 ref7 fb7 vdd upb7 dn7 vdd 0 pfd
XPUMP7 upb7 dn7 vdd vctrl7 vdd 0 charge_pump
Vup7 up7 0 0.88
XUP7 0 0 vdd up7 vdd 0 charge_pump
Vdown7 down_held7 0 0.88
XDOWN7 vdd vdd vdd down_held7 vdd 0 charge_pump
XC7A edge_source c7a vctrl7 vdd 0 vcdl_stage
XC7B c7a c7b vctrl7 vdd 0 vcdl_stage
XC7C c7b c7c vctrl7 vdd 0 vcdl_stage
XC7D c7c c7d vctrl7 vdd 0 vcdl_stage
XT7A c7a c7a_load vctrl7 vdd 0 vcdl_stage
XT7B c7b c7b_load vctrl7 vdd 0 vcdl_stage
XT7C c7c c7c_load vctrl7 vdd 0 vcdl_stage
XT7D c7d c7d_load vctrl7 vdd 0 vcdl_stage

* level 8, 0.92 V
Vhold8 hold8 0 0.92
Rhold8 hold8 vctrl8 100
Chold8 vctrl8 0 10p
XREF8 edge_source ref8 vctrl8 vdd 0 vcdl_stage
XFB8 edge_source fb8 vctrl8 vdd 0 vcdl_stage
XPFD8 ref8 fb8 vdd upb8 dn8 vdd 0 pfd
XPUMP8 upb8 dn8 vdd vctrl8 vdd 0 charge_pump
Vup8 up8 0 0.92
XUP8 0 0 vdd up8 vdd 0 charge_pump
Vdown8 down_held8 0 0.92
XDOWN8 vdd vdd vdd down_held8 vdd 0 charge_pump
XC8A edge_source c8a vctrl8 vdd 0 vcdl_stage
XC8B c8a c8b vctrl8 vdd 0 vcdl_stage
XC8C c8b c8c vctrl8 vdd 0 vcdl_stage
XC8D c8c c8d vctrl8 vdd 0 vcdl_stage
XT8A c8a c8a_load vctrl8 vdd 0 vcdl_stage
XT8B c8b c8b_load vctrl8 vdd 0 vcdl_stage
XT8C c8c c8c_load vctrl8 vdd 0 vcdl_stage
XT8D c8d c8d_load vctrl8 vdd 0 vcdl_stage

* level 9, 0.96 V
Vhold9 hold9 0 0.96
Rhold9 hold9 vctrl9 100
Chold9 vctrl9 0 10p
XREF9 edge_source ref9 vctrl9 vdd 0 vcdl_stage
XFB9 edge_source fb9 vctrl9 vdd 0 vcdl_stage
XPFD9 ref9 fb9 vdd upb9 dn9 vdd 0 pfd
XPUMP9 upb9 dn9 vdd vctrl9 vdd 0 charge_pump
Vup9 up9 0 0.96
XUP9 0 0 vdd up9 vdd 0 charge_pump
Vdown9 down_held9 0 0.96
XDOWN9 vdd vdd vdd down_held9 vdd 0 charge_pump
XC9A edge_source c9a vctrl9 vdd 0 vcdl_stage
XC9B c9a c9b vctrl9 vdd 0 vcdl_stage
XC9C c9b c9c vctrl9 vdd 0 vcdl_stage
XC9D c9c c9d vctrl9 vdd 0 vcdl_stage
XT9A c9a c9a_load vctrl9 vdd 0 vcdl_stage
XT9B c9b c9b_load vctrl9 vdd 0 vcdl_stage
XT9C c9c c9c_load vctrl9 vdd 0 vcdl_stage
XT9D c9d c9d_load vctrl9 vdd 0 vcdl_stage

* level 10, 1.0 V
Vhold10 hold10 0 1.0
Rhold10 hold10 vctrl10 100
Chold10 vctrl10 0 10p
XREF10 edge_source ref10 vctrl10 vdd 0 vcdl_stage
XFB10 edge_source fb10 vctrl10 vdd 0 vcdl_stage
XPFD10 ref10 fb10 vdd upb10 dn10 vdd 0 pfd
XPUMP10 upb10 dn10 vdd vctrl10 vdd 0 charge_pump
Vup10 up10 0 1.0
XUP10 0 0 vdd up10 vdd 0 charge_pump
Vdown10 down_held10 0 1.0
XDOWN10 vdd vdd vdd down_held10 vdd 0 charge_pump
XC10A edge_source c10a vctrl10 vdd 0 vcdl_stage
XC10B c10a c10b vctrl10 vdd 0 vcdl_stage
XC10C c10b c10c vctrl10 vdd 0 vcdl_stage
XC10D c10c c10d vctrl10 vdd 0 vcdl_stage
XT10A c10a c10a_load vctrl10 vdd 0 vcdl_stage
XT10B c10b c10b_load vctrl10 vdd 0 vcdl_stage
XT10C c10c c10c_load vctrl10 vdd 0 vcdl_stage
XT10D c10d c10d_load vctrl10 vdd 0 vcdl_stage

* three periods, the last one measured
.tran 10p {3*period}
.options klu
.save v(vdd) v(edge_source) i(vhold0) i(vup0) i(vdown0) v(c0a) v(c0c) i(vhold1) i(vup1) i(vdown1) v(c1a) v(c1c) i(vhold2) i(vup2) i(vdown2) v(c2a) v(c2c) i(vhold3) i(vup3) i(vdown3) v(c3a) v(c3c) i(vhold4) i(vup4) i(vdown4) v(c4a) v(c4c) i(vhold5) i(vup5) i(vdown5) v(c5a) v(c5c) i(vhold6) i(vup6) i(vdown6) v(c6a) v(c6c) i(vhold7) i(vup7) i(vdown7) v(c7a) v(c7c) i(vhold8) i(vup8) i(vdown8) v(c8a) v(c8c) i(vhold9) i(vup9) i(vdown9) v(c9a) v(c9c) i(vhold10) i(vup10) i(vdown10) v(c10a) v(c10c)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pump.dat v(vdd) v(edge_source) i(vhold0) i(vup0) i(vdown0) v(c0a) v(c0c) i(vhold1) i(vup1) i(vdown1) v(c1a) v(c1c) i(vhold2) i(vup2) i(vdown2) v(c2a) v(c2c) i(vhold3) i(vup3) i(vdown3) v(c3a) v(c3c) i(vhold4) i(vup4) i(vdown4) v(c4a) v(c4c) i(vhold5) i(vup5) i(vdown5) v(c5a) v(c5c) i(vhold6) i(vup6) i(vdown6) v(c6a) v(c6c) i(vhold7) i(vup7) i(vdown7) v(c7a) v(c7c) i(vhold8) i(vup8) i(vdown8) v(c8a) v(c8c) i(vhold9) i(vup9) i(vdown9) v(c9a) v(c9c) i(vhold10) i(vup10) i(vdown10) v(c10a) v(c10c)
.endc
.end
