charge pump offset at held vctrl levels
.param period=12n
.param reset=150p

* supply and pulses
Vdd vdd 0 {vdd}
Vpulse pulse_source 0 pulse(0 {vdd} 2n 50p 50p {reset-50p} {period})
Vchain chain_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})

* level 0, 0.6 V
Rpulse0 pulse_source pulse0 200
XNU0 upb0 pulse0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU0 upb0 pulse0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND0 down0 pulse0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD0 down0 pulse0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE0 dn0 down0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE0 dn0 down0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold0 hold0 0 0.6
Rhold0 hold0 vctrl0 100
Chold0 vctrl0 0 10p
XPUMP0 upb0 dn0 vdd vctrl0 vdd 0 charge_pump
Vup0 up0 0 0.6
XUP0 0 0 vdd up0 vdd 0 charge_pump
Vdown0 down_held0 0 0.6
XDOWN0 vdd vdd vdd down_held0 vdd 0 charge_pump
XC0A chain_source c0a vctrl0 vdd 0 vcdl_stage
XC0B c0a c0b vctrl0 vdd 0 vcdl_stage
XC0C c0b c0c vctrl0 vdd 0 vcdl_stage
XC0D c0c c0d vctrl0 vdd 0 vcdl_stage
XT0A c0a c0a_load vctrl0 vdd 0 vcdl_stage
XT0B c0b c0b_load vctrl0 vdd 0 vcdl_stage
XT0C c0c c0c_load vctrl0 vdd 0 vcdl_stage
XT0D c0d c0d_load vctrl0 vdd 0 vcdl_stage

* level 1, 0.625 V
Rpulse1 pulse_source pulse1 200
XNU1 upb1 pulse1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU1 upb1 pulse1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND1 down1 pulse1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD1 down1 pulse1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE1 dn1 down1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE1 dn1 down1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold1 hold1 0 0.625
Rhold1 hold1 vctrl1 100
Chold1 vctrl1 0 10p
XPUMP1 upb1 dn1 vdd vctrl1 vdd 0 charge_pump
Vup1 up1 0 0.625
XUP1 0 0 vdd up1 vdd 0 charge_pump
Vdown1 down_held1 0 0.625
XDOWN1 vdd vdd vdd down_held1 vdd 0 charge_pump
XC1A chain_source c1a vctrl1 vdd 0 vcdl_stage
XC1B c1a c1b vctrl1 vdd 0 vcdl_stage
XC1C c1b c1c vctrl1 vdd 0 vcdl_stage
XC1D c1c c1d vctrl1 vdd 0 vcdl_stage
XT1A c1a c1a_load vctrl1 vdd 0 vcdl_stage
XT1B c1b c1b_load vctrl1 vdd 0 vcdl_stage
XT1C c1c c1c_load vctrl1 vdd 0 vcdl_stage
XT1D c1d c1d_load vctrl1 vdd 0 vcdl_stage

* level 2, 0.65 V
Rpulse2 pulse_source pulse2 200
XNU2 upb2 pulse2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU2 upb2 pulse2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND2 down2 pulse2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD2 down2 pulse2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE2 dn2 down2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE2 dn2 down2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold2 hold2 0 0.65
Rhold2 hold2 vctrl2 100
Chold2 vctrl2 0 10p
XPUMP2 upb2 dn2 vdd vctrl2 vdd 0 charge_pump
Vup2 up2 0 0.65
XUP2 0 0 vdd up2 vdd 0 charge_pump
Vdown2 down_held2 0 0.65
XDOWN2 vdd vdd vdd down_held2 vdd 0 charge_pump
XC2A chain_source c2a vctrl2 vdd 0 vcdl_stage
XC2B c2a c2b vctrl2 vdd 0 vcdl_stage
XC2C c2b c2c vctrl2 vdd 0 vcdl_stage
XC2D c2c c2d vctrl2 vdd 0 vcdl_stage
XT2A c2a c2a_load vctrl2 vdd 0 vcdl_stage
XT2B c2b c2b_load vctrl2 vdd 0 vcdl_stage
XT2C c2c c2c_load vctrl2 vdd 0 vcdl_stage
XT2D c2d c2d_load vctrl2 vdd 0 vcdl_stage

* level 3, 0.675 V
Rpulse3 pulse_source pulse3 200
XNU3 upb3 pulse3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU3 upb3 pulse3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND3 down3 pulse3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD3 down3 pulse3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE3 dn3 down3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE3 dn3 down3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold3 hold3 0 0.675
Rhold3 hold3 vctrl3 100
Chold3 vctrl3 0 10p
XPUMP3 upb3 dn3 vdd vctrl3 vdd 0 charge_pump
Vup3 up3 0 0.675
XUP3 0 0 vdd up3 vdd 0 charge_pump
Vdown3 down_held3 0 0.675
XDOWN3 vdd vdd vdd down_held3 vdd 0 charge_pump
XC3A chain_source c3a vctrl3 vdd 0 vcdl_stage
XC3B c3a c3b vctrl3 vdd 0 vcdl_stage
XC3C c3b c3c vctrl3 vdd 0 vcdl_stage
XC3D c3c c3d vctrl3 vdd 0 vcdl_stage
XT3A c3a c3a_load vctrl3 vdd 0 vcdl_stage
XT3B c3b c3b_load vctrl3 vdd 0 vcdl_stage
XT3C c3c c3c_load vctrl3 vdd 0 vcdl_stage
XT3D c3d c3d_load vctrl3 vdd 0 vcdl_stage

* level 4, 0.7 V
Rpulse4 pulse_source pulse4 200
XNU4 upb4 pulse4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU4 upb4 pulse4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND4 down4 pulse4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD4 down4 pulse4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE4 dn4 down4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE4 dn4 down4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold4 hold4 0 0.7
Rhold4 hold4 vctrl4 100
Chold4 vctrl4 0 10p
XPUMP4 upb4 dn4 vdd vctrl4 vdd 0 charge_pump
Vup4 up4 0 0.7
XUP4 0 0 vdd up4 vdd 0 charge_pump
Vdown4 down_held4 0 0.7
XDOWN4 vdd vdd vdd down_held4 vdd 0 charge_pump
XC4A chain_source c4a vctrl4 vdd 0 vcdl_stage
XC4B c4a c4b vctrl4 vdd 0 vcdl_stage
XC4C c4b c4c vctrl4 vdd 0 vcdl_stage
XC4D c4c c4d vctrl4 vdd 0 vcdl_stage
XT4A c4a c4a_load vctrl4 vdd 0 vcdl_stage
XT4B c4b c4b_load vctrl4 vdd 0 vcdl_stage
XT4C c4c c4c_load vctrl4 vdd 0 vcdl_stage
XT4D c4d c4d_load vctrl4 vdd 0 vcdl_stage

* level 5, 0.725 V
Rpulse5 pulse_source pulse5 200
XNU5 upb5 pulse5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU5 upb5 pulse5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND5 down5 pulse5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD5 down5 pulse5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE5 dn5 down5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE5 dn5 down5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold5 hold5 0 0.725
Rhold5 hold5 vctrl5 100
Chold5 vctrl5 0 10p
XPUMP5 upb5 dn5 vdd vctrl5 vdd 0 charge_pump
Vup5 up5 0 0.725
XUP5 0 0 vdd up5 vdd 0 charge_pump
Vdown5 down_held5 0 0.725
XDOWN5 vdd vdd vdd down_held5 vdd 0 charge_pump
XC5A chain_source c5a vctrl5 vdd 0 vcdl_stage
XC5B c5a c5b vctrl5 vdd 0 vcdl_stage
XC5C c5b c5c vctrl5 vdd 0 vcdl_stage
XC5D c5c c5d vctrl5 vdd 0 vcdl_stage
XT5A c5a c5a_load vctrl5 vdd 0 vcdl_stage
XT5B c5b c5b_load vctrl5 vdd 0 vcdl_stage
XT5C c5c c5c_load vctrl5 vdd 0 vcdl_stage
XT5D c5d c5d_load vctrl5 vdd 0 vcdl_stage

* level 6, 0.75 V
Rpulse6 pulse_source pulse6 200
XNU6 upb6 pulse6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU6 upb6 pulse6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND6 down6 pulse6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD6 down6 pulse6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE6 dn6 down6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE6 dn6 down6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold6 hold6 0 0.75
Rhold6 hold6 vctrl6 100
Chold6 vctrl6 0 10p
XPUMP6 upb6 dn6 vdd vctrl6 vdd 0 charge_pump
Vup6 up6 0 0.75
XUP6 0 0 vdd up6 vdd 0 charge_pump
Vdown6 down_held6 0 0.75
XDOWN6 vdd vdd vdd down_held6 vdd 0 charge_pump
XC6A chain_source c6a vctrl6 vdd 0 vcdl_stage
XC6B c6a c6b vctrl6 vdd 0 vcdl_stage
XC6C c6b c6c vctrl6 vdd 0 vcdl_stage
XC6D c6c c6d vctrl6 vdd 0 vcdl_stage
XT6A c6a c6a_load vctrl6 vdd 0 vcdl_stage
XT6B c6b c6b_load vctrl6 vdd 0 vcdl_stage
XT6C c6c c6c_load vctrl6 vdd 0 vcdl_stage
XT6D c6d c6d_load vctrl6 vdd 0 vcdl_stage

* level 7, 0.775 V
Rpulse7 pulse_source pulse7 200
XNU7 upb7 pulse7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU7 upb7 pulse7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND7 down7 pulse7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD7 down7 pulse7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE7 dn7 down7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE7 dn7 down7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold7 hold7 0 0.775
Rhold7 hold7 vctrl7 100
Chold7 vctrl7 0 10p
XPUMP7 upb7 dn7 vdd vctrl7 vdd 0 charge_pump
Vup7 up7 0 0.775
XUP7 0 0 vdd up7 vdd 0 charge_pump
Vdown7 down_held7 0 0.775
XDOWN7 vdd vdd vdd down_held7 vdd 0 charge_pump
XC7A chain_source c7a vctrl7 vdd 0 vcdl_stage
XC7B c7a c7b vctrl7 vdd 0 vcdl_stage
XC7C c7b c7c vctrl7 vdd 0 vcdl_stage
XC7D c7c c7d vctrl7 vdd 0 vcdl_stage
XT7A c7a c7a_load vctrl7 vdd 0 vcdl_stage
XT7B c7b c7b_load vctrl7 vdd 0 vcdl_stage
XT7C c7c c7c_load vctrl7 vdd 0 vcdl_stage
XT7D c7d c7d_load vctrl7 vdd 0 vcdl_stage

* level 8, 0.8 V
Rpulse8 pulse_source pulse8 200
XNU8 upb8 pulse8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU8 upb8 pulse8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND8 down8 pulse8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD8 down8 pulse8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE8 dn8 down8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE8 dn8 down8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold8 hold8 0 0.8
Rhold8 hold8 vctrl8 100
Chold8 vctrl8 0 10p
XPUMP8 upb8 dn8 vdd vctrl8 vdd 0 charge_pump
Vup8 up8 0 0.8
XUP8 0 0 vdd up8 vdd 0 charge_pump
Vdown8 down_held8 0 0.8
XDOWN8 vdd vdd vdd down_held8 vdd 0 charge_pump
XC8A chain_source c8a vctrl8 vdd 0 vcdl_stage
XC8B c8a c8b vctrl8 vdd 0 vcdl_stage
XC8C c8b c8c vctrl8 vdd 0 vcdl_stage
XC8D c8c c8d vctrl8 vdd 0 vcdl_stage
XT8A c8a c8a_load vctrl8 vdd 0 vcdl_stage
XT8B c8b c8b_load vctrl8 vdd 0 vcdl_stage
XT8C c8c c8c_load vctrl8 vdd 0 vcdl_stage
XT8D c8d c8d_load vctrl8 vdd 0 vcdl_stage

* level 9, 0.825 V
Rpulse9 pulse_source pulse9 200
XNU9 upb9 pulse9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU9 upb9 pulse9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND9 down9 pulse9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD9 down9 pulse9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE9 dn9 down9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE9 dn9 down9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold9 hold9 0 0.825
Rhold9 hold9 vctrl9 100
Chold9 vctrl9 0 10p
XPUMP9 upb9 dn9 vdd vctrl9 vdd 0 charge_pump
Vup9 up9 0 0.825
XUP9 0 0 vdd up9 vdd 0 charge_pump
Vdown9 down_held9 0 0.825
XDOWN9 vdd vdd vdd down_held9 vdd 0 charge_pump
XC9A chain_source c9a vctrl9 vdd 0 vcdl_stage
XC9B c9a c9b vctrl9 vdd 0 vcdl_stage
XC9C c9b c9c vctrl9 vdd 0 vcdl_stage
XC9D c9c c9d vctrl9 vdd 0 vcdl_stage
XT9A c9a c9a_load vctrl9 vdd 0 vcdl_stage
XT9B c9b c9b_load vctrl9 vdd 0 vcdl_stage
XT9C c9c c9c_load vctrl9 vdd 0 vcdl_stage
XT9D c9d c9d_load vctrl9 vdd 0 vcdl_stage

* level 10, 0.85 V
Rpulse10 pulse_source pulse10 200
XNU10 upb10 pulse10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU10 upb10 pulse10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND10 down10 pulse10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD10 down10 pulse10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE10 dn10 down10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE10 dn10 down10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold10 hold10 0 0.85
Rhold10 hold10 vctrl10 100
Chold10 vctrl10 0 10p
XPUMP10 upb10 dn10 vdd vctrl10 vdd 0 charge_pump
Vup10 up10 0 0.85
XUP10 0 0 vdd up10 vdd 0 charge_pump
Vdown10 down_held10 0 0.85
XDOWN10 vdd vdd vdd down_held10 vdd 0 charge_pump
XC10A chain_source c10a vctrl10 vdd 0 vcdl_stage
XC10B c10a c10b vctrl10 vdd 0 vcdl_stage
XC10C c10b c10c vctrl10 vdd 0 vcdl_stage
XC10D c10c c10d vctrl10 vdd 0 vcdl_stage
XT10A c10a c10a_load vctrl10 vdd 0 vcdl_stage
XT10B c10b c10b_load vctrl10 vdd 0 vcdl_stage
XT10C c10c c10c_load vctrl10 vdd 0 vcdl_stage
XT10D c10d c10d_load vctrl10 vdd 0 vcdl_stage

* level 11, 0.875 V
Rpulse11 pulse_source pulse11 200
XNU11 upb11 pulse11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU11 upb11 pulse11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND11 down11 pulse11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD11 down11 pulse11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE11 dn11 down11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE11 dn11 down11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold11 hold11 0 0.875
Rhold11 hold11 vctrl11 100
Chold11 vctrl11 0 10p
XPUMP11 upb11 dn11 vdd vctrl11 vdd 0 charge_pump
Vup11 up11 0 0.875
XUP11 0 0 vdd up11 vdd 0 charge_pump
Vdown11 down_held11 0 0.875
XDOWN11 vdd vdd vdd down_held11 vdd 0 charge_pump
XC11A chain_source c11a vctrl11 vdd 0 vcdl_stage
XC11B c11a c11b vctrl11 vdd 0 vcdl_stage
XC11C c11b c11c vctrl11 vdd 0 vcdl_stage
XC11D c11c c11d vctrl11 vdd 0 vcdl_stage
XT11A c11a c11a_load vctrl11 vdd 0 vcdl_stage
XT11B c11b c11b_load vctrl11 vdd 0 vcdl_stage
XT11C c11c c11c_load vctrl11 vdd 0 vcdl_stage
XT11D c11d c11d_load vctrl11 vdd 0 vcdl_stage

* level 12, 0.9 V
Rpulse12 pulse_source pulse12 200
XNU12 upb12 pulse12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU12 upb12 pulse12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND12 down12 pulse12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD12 down12 pulse12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE12 dn12 down12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE12 dn12 down12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold12 hold12 0 0.9
Rhold12 hold12 vctrl12 100
Chold12 vctrl12 0 10p
XPUMP12 upb12 dn12 vdd vctrl12 vdd 0 charge_pump
Vup12 up12 0 0.9
XUP12 0 0 vdd up12 vdd 0 charge_pump
Vdown12 down_held12 0 0.9
XDOWN12 vdd vdd vdd down_held12 vdd 0 charge_pump
XC12A chain_source c12a vctrl12 vdd 0 vcdl_stage
XC12B c12a c12b vctrl12 vdd 0 vcdl_stage
XC12C c12b c12c vctrl12 vdd 0 vcdl_stage
XC12D c12c c12d vctrl12 vdd 0 vcdl_stage
XT12A c12a c12a_load vctrl12 vdd 0 vcdl_stage
XT12B c12b c12b_load vctrl12 vdd 0 vcdl_stage
XT12C c12c c12c_load vctrl12 vdd 0 vcdl_stage
XT12D c12d c12d_load vctrl12 vdd 0 vcdl_stage

* level 13, 0.925 V
Rpulse13 pulse_source pulse13 200
XNU13 upb13 pulse13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU13 upb13 pulse13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND13 down13 pulse13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD13 down13 pulse13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE13 dn13 down13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE13 dn13 down13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold13 hold13 0 0.925
Rhold13 hold13 vctrl13 100
Chold13 vctrl13 0 10p
XPUMP13 upb13 dn13 vdd vctrl13 vdd 0 charge_pump
Vup13 up13 0 0.925
XUP13 0 0 vdd up13 vdd 0 charge_pump
Vdown13 down_held13 0 0.925
XDOWN13 vdd vdd vdd down_held13 vdd 0 charge_pump
XC13A chain_source c13a vctrl13 vdd 0 vcdl_stage
XC13B c13a c13b vctrl13 vdd 0 vcdl_stage
XC13C c13b c13c vctrl13 vdd 0 vcdl_stage
XC13D c13c c13d vctrl13 vdd 0 vcdl_stage
XT13A c13a c13a_load vctrl13 vdd 0 vcdl_stage
XT13B c13b c13b_load vctrl13 vdd 0 vcdl_stage
XT13C c13c c13c_load vctrl13 vdd 0 vcdl_stage
XT13D c13d c13d_load vctrl13 vdd 0 vcdl_stage

* level 14, 0.95 V
Rpulse14 pulse_source pulse14 200
XNU14 upb14 pulse14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU14 upb14 pulse14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND14 down14 pulse14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD14 down14 pulse14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE14 dn14 down14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE14 dn14 down14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold14 hold14 0 0.95
Rhold14 hold14 vctrl14 100
Chold14 vctrl14 0 10p
XPUMP14 upb14 dn14 vdd vctrl14 vdd 0 charge_pump
Vup14 up14 0 0.95
XUP14 0 0 vdd up14 vdd 0 charge_pump
Vdown14 down_held14 0 0.95
XDOWN14 vdd vdd vdd down_held14 vdd 0 charge_pump
XC14A chain_source c14a vctrl14 vdd 0 vcdl_stage
XC14B c14a c14b vctrl14 vdd 0 vcdl_stage
XC14C c14b c14c vctrl14 vdd 0 vcdl_stage
XC14D c14c c14d vctrl14 vdd 0 vcdl_stage
XT14A c14a c14a_load vctrl14 vdd 0 vcdl_stage
XT14B c14b c14b_load vctrl14 vdd 0 vcdl_stage
XT14C c14c c14c_load vctrl14 vdd 0 vcdl_stage
XT14D c14d c14d_load vctrl14 vdd 0 vcdl_stage

* level 15, 0.975 V
Rpulse15 pulse_source pulse15 200
XNU15 upb15 pulse15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU15 upb15 pulse15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND15 down15 pulse15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD15 down15 pulse15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE15 dn15 down15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE15 dn15 down15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold15 hold15 0 0.975
Rhold15 hold15 vctrl15 100
Chold15 vctrl15 0 10p
XPUMP15 upb15 dn15 vdd vctrl15 vdd 0 charge_pump
Vup15 up15 0 0.975
XUP15 0 0 vdd up15 vdd 0 charge_pump
Vdown15 down_held15 0 0.975
XDOWN15 vdd vdd vdd down_held15 vdd 0 charge_pump
XC15A chain_source c15a vctrl15 vdd 0 vcdl_stage
XC15B c15a c15b vctrl15 vdd 0 vcdl_stage
XC15C c15b c15c vctrl15 vdd 0 vcdl_stage
XC15D c15c c15d vctrl15 vdd 0 vcdl_stage
XT15A c15a c15a_load vctrl15 vdd 0 vcdl_stage
XT15B c15b c15b_load vctrl15 vdd 0 vcdl_stage
XT15C c15c c15c_load vctrl15 vdd 0 vcdl_stage
XT15D c15d c15d_load vctrl15 vdd 0 vcdl_stage

* level 16, 1.0 V
Rpulse16 pulse_source pulse16 200
XNU16 upb16 pulse16 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPU16 upb16 pulse16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XND16 down16 pulse16 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPD16 down16 pulse16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
XNE16 dn16 down16 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the PFD output inverter
XPE16 dn16 down16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the PFD output inverter
Vhold16 hold16 0 1.0
Rhold16 hold16 vctrl16 100
Chold16 vctrl16 0 10p
XPUMP16 upb16 dn16 vdd vctrl16 vdd 0 charge_pump
Vup16 up16 0 1.0
XUP16 0 0 vdd up16 vdd 0 charge_pump
Vdown16 down_held16 0 1.0
XDOWN16 vdd vdd vdd down_held16 vdd 0 charge_pump
XC16A chain_source c16a vctrl16 vdd 0 vcdl_stage
XC16B c16a c16b vctrl16 vdd 0 vcdl_stage
XC16C c16b c16c vctrl16 vdd 0 vcdl_stage
XC16D c16c c16d vctrl16 vdd 0 vcdl_stage
XT16A c16a c16a_load vctrl16 vdd 0 vcdl_stage
XT16B c16b c16b_load vctrl16 vdd 0 vcdl_stage
XT16C c16c c16c_load vctrl16 vdd 0 vcdl_stage
XT16D c16d c16d_load vctrl16 vdd 0 vcdl_stage

* three periods, the last one measured
.tran 10p {3*period}
.options klu
.save v(vdd) v(chain_source) i(vhold0) i(vup0) i(vdown0) v(c0a) v(c0c) i(vhold1) i(vup1) i(vdown1) v(c1a) v(c1c) i(vhold2) i(vup2) i(vdown2) v(c2a) v(c2c) i(vhold3) i(vup3) i(vdown3) v(c3a) v(c3c) i(vhold4) i(vup4) i(vdown4) v(c4a) v(c4c) i(vhold5) i(vup5) i(vdown5) v(c5a) v(c5c) i(vhold6) i(vup6) i(vdown6) v(c6a) v(c6c) i(vhold7) i(vup7) i(vdown7) v(c7a) v(c7c) i(vhold8) i(vup8) i(vdown8) v(c8a) v(c8c) i(vhold9) i(vup9) i(vdown9) v(c9a) v(c9c) i(vhold10) i(vup10) i(vdown10) v(c10a) v(c10c) i(vhold11) i(vup11) i(vdown11) v(c11a) v(c11c) i(vhold12) i(vup12) i(vdown12) v(c12a) v(c12c) i(vhold13) i(vup13) i(vdown13) v(c13a) v(c13c) i(vhold14) i(vup14) i(vdown14) v(c14a) v(c14c) i(vhold15) i(vup15) i(vdown15) v(c15a) v(c15c) i(vhold16) i(vup16) i(vdown16) v(c16a) v(c16c)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pump.dat v(vdd) v(chain_source) i(vhold0) i(vup0) i(vdown0) v(c0a) v(c0c) i(vhold1) i(vup1) i(vdown1) v(c1a) v(c1c) i(vhold2) i(vup2) i(vdown2) v(c2a) v(c2c) i(vhold3) i(vup3) i(vdown3) v(c3a) v(c3c) i(vhold4) i(vup4) i(vdown4) v(c4a) v(c4c) i(vhold5) i(vup5) i(vdown5) v(c5a) v(c5c) i(vhold6) i(vup6) i(vdown6) v(c6a) v(c6c) i(vhold7) i(vup7) i(vdown7) v(c7a) v(c7c) i(vhold8) i(vup8) i(vdown8) v(c8a) v(c8c) i(vhold9) i(vup9) i(vdown9) v(c9a) v(c9c) i(vhold10) i(vup10) i(vdown10) v(c10a) v(c10c) i(vhold11) i(vup11) i(vdown11) v(c11a) v(c11c) i(vhold12) i(vup12) i(vdown12) v(c12a) v(c12c) i(vhold13) i(vup13) i(vdown13) v(c13a) v(c13c) i(vhold14) i(vup14) i(vdown14) v(c14a) v(c14c) i(vhold15) i(vup15) i(vdown15) v(c15a) v(c15c) i(vhold16) i(vup16) i(vdown16) v(c16a) v(c16c)
.endc
.end
