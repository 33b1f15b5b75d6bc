aperture of a pixel: short light pulses stepped over the window edges on the locked line
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/mirror_line.sp
.include $ROOT/spice/dll.sp
* pixels from their schematic, because the drawn row is judged whole in the row and transfer benches
.include $ROOT/spice/pixel.sp
.param tref_ns=4
.param tref={tref_ns*1n}
.param vacc_level=1.2 vrpd_level=0.4
* the first shot opens on reference edge 92, over 20 cycles after the slowest lock from enable
.param first_edge=92
* a shot is four cycles: window on its first, arm for two and a half, the line back low before the next
.param shot={4*tref}
.param trig0={(first_edge + 0.5)*tref + 1n}
.param shots=27
* probes of 1.5 fC in a 30 ps FWHM triangle; the pedestal of pixel 9 (100 ps FWHM, 3.8 ns after
* each trigger) pulls its IN down to the level of the row's brightest pixel before Stop falls
.param probe_fc=1.5 pedestal_fc=7
.param probe={probe_fc*1e-15/30p/1m}
.param pedestal={pedestal_fc*1e-15/100p/1m}

* supplies and rails
vsupply vdd 0 {vdd}
vacc_rail vacc_src 0 {vacc_level}
racc_rail vacc_src vacc 10
vrpd_rail vrpd_src 0 {vrpd_level}
rrpd_rail vrpd_src vrpd 10

* reference, enable, shot controls and triggers
vref ref_src 0 pulse(0 {vdd} {0.5*tref - 50p} 100p 100p {0.5*tref - 100p} {tref})
rref ref_src ref_clk 50
ven en_src 0 pwl(0 0 {5*tref} 0 {5*tref + 100p} {vdd})
ren en_src dll_en 1k
varm arm_src 0 pulse(0 {vdd} {(first_edge + 0.5)*tref - 50p} 100p 100p {2.5*tref - 100p} {shot})
rarm arm_src arm 1k
vwindow window_src 0 pulse(0 {vdd} {(first_edge + 0.5)*tref - 50p} 100p 100p {tref - 100p} {shot})
rwindow window_src window 1k
vtrig trig_src 0 pulse(0 {vdd} {trig0 - 50p} 100p 100p 2n {shot})
rtrig trig_src trig 50
vwin win_src 0 {vdd}
rwin0 win_src win0 1k
rwin1 win_src win1 1k
* acc held low and RN held in reset, so each shot leaves its charge on IN until Stop returns
vacc acc 0 0
vrn_rst rn_rst 0 {vdd}
vsel sel 0 0

* timing path
xdecode win0 win1 select1 select2 select3 select4 vdd 0 window_decode
xdll ref_clk dll_en vctrl vdd 0 dll
xlaunch trig window arm go vdd 0 launch
xmirror go tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 vctrl vdd 0 mirror_line
xwindow0 tap1 tap2 tap3 tap4 tap5 select1 select2 select3 select4 start0 stop0 vctrl vdd 0 window_select
xwindow1 tap2 tap3 tap4 tap5 tap6 select1 select2 select3 select4 start1 stop1 vctrl vdd 0 window_select
xwindow2 tap3 tap4 tap5 tap6 tap7 select1 select2 select3 select4 start2 stop2 vctrl vdd 0 window_select
xwindow3 tap4 tap5 tap6 tap7 tap8 select1 select2 select3 select4 start3 stop3 vctrl vdd 0 window_select
xwindow4 tap5 tap6 tap7 tap8 tap9 select1 select2 select3 select4 start4 stop4 vctrl vdd 0 window_select
xwindow5 tap6 tap7 tap8 tap9 tap10 select1 select2 select3 select4 start5 stop5 vctrl vdd 0 window_select
xwindow6 tap7 tap8 tap9 tap10 tap11 select1 select2 select3 select4 start6 stop6 vctrl vdd 0 window_select
xwindow7 tap8 tap9 tap10 tap11 tap12 select1 select2 select3 select4 start7 stop7 vctrl vdd 0 window_select
xwindow8 tap9 tap10 tap11 tap12 tap13 select1 select2 select3 select4 start8 stop8 vctrl vdd 0 window_select
xwindow9 tap10 tap11 tap12 tap13 tap14 select1 select2 select3 select4 start9 stop9 vctrl vdd 0 window_select
xwindow10 tap11 tap12 tap13 tap14 tap15 select1 select2 select3 select4 start10 stop10 vctrl vdd 0 window_select
xwindow11 tap12 tap13 tap14 tap15 tap16 select1 select2 select3 select4 start11 stop11 vctrl vdd 0 window_select
xwindow12 tap13 tap14 tap15 tap16 tap17 select1 select2 select3 select4 start12 stop12 vctrl vdd 0 window_select
xwindow13 tap14 tap15 tap16 tap17 tap18 select1 select2 select3 select4 start13 stop13 vctrl vdd 0 window_select
xwindow14 tap15 tap16 tap17 tap18 tap19 select1 select2 select3 select4 start14 stop14 vctrl vdd 0 window_select
xwindow15 tap16 tap17 tap18 tap19 tap20 select1 select2 select3 select4 start15 stop15 vctrl vdd 0 window_select
xdriver acc rn_rst sel tap20 acc_g rst_b sel_g fired vctrl vacc vdd 0 row_driver

* three pixels with their photodiodes
xpixel7 pd7 start7 stop7 acc_g rst_b sel_g col7 vrpd vdd 0 pixel
xpixel8 pd8 start8 stop8 acc_g rst_b sel_g col8 vrpd vdd 0 pixel
xpixel9 pd9 start9 stop9 acc_g rst_b sel_g col9 vrpd vdd 0 pixel
xphoto7 0 pd7 sky130_fd_pr__photodiode area=25 perim=20
xphoto8 0 pd8 sky130_fd_pr__photodiode area=25 perim=20
xphoto9 0 pd9 sky130_fd_pr__photodiode area=25 perim=20
cload7 col7 0 0.5p
cload8 col8 0 0.5p
cload9 col9 0 0.5p

* light, one probe a shot on each pixel, at these delays after the trigger (ns)
* pixel 7 over its Start edge: 2.40 2.43 2.46 2.49 2.52 2.55 2.58 2.61 2.64 2.67 2.70 2.73 2.76 2.79
* 2.82 2.85 2.88 2.91 2.94 2.97 3.00 3.03 3.06 3.09 3.12 3.15 3.18
* pixel 8 over its Stop edge: 3.79 3.82 3.85 3.88 3.91 3.94 3.97 4.00 4.03 4.06 4.09 4.12 4.15 4.18
* 4.21 4.24 4.27 4.30 4.33 4.36 4.39 4.42 4.45 4.48 4.51 4.54 4.57
* pixel 9 over its Stop edge, after its pedestal: 4.10 4.13 4.16 4.19 4.22 4.25 4.28 4.31 4.34 4.37 4.40 4.43 4.46 4.49
* 4.52 4.55 4.58 4.61 4.64 4.67 4.70 4.73 4.76 4.79 4.82 4.85 4.88
* each scan reaches 330 ps or more to either side of its half-level point at tt, so its ends stay flat
* at the launch offsets of every corner (-146 to +171 ps against tt)
vlight7 light7 0 pwl(0 0
+ {trig0 + 0*shot + 2.40n - 30p} 0 {trig0 + 0*shot + 2.40n} {probe} {trig0 + 0*shot + 2.40n + 30p} 0
+ {trig0 + 1*shot + 2.43n - 30p} 0 {trig0 + 1*shot + 2.43n} {probe} {trig0 + 1*shot + 2.43n + 30p} 0
+ {trig0 + 2*shot + 2.46n - 30p} 0 {trig0 + 2*shot + 2.46n} {probe} {trig0 + 2*shot + 2.46n + 30p} 0
+ {trig0 + 3*shot + 2.49n - 30p} 0 {trig0 + 3*shot + 2.49n} {probe} {trig0 + 3*shot + 2.49n + 30p} 0
+ {trig0 + 4*shot + 2.52n - 30p} 0 {trig0 + 4*shot + 2.52n} {probe} {trig0 + 4*shot + 2.52n + 30p} 0
+ {trig0 + 5*shot + 2.55n - 30p} 0 {trig0 + 5*shot + 2.55n} {probe} {trig0 + 5*shot + 2.55n + 30p} 0
+ {trig0 + 6*shot + 2.58n - 30p} 0 {trig0 + 6*shot + 2.58n} {probe} {trig0 + 6*shot + 2.58n + 30p} 0
+ {trig0 + 7*shot + 2.61n - 30p} 0 {trig0 + 7*shot + 2.61n} {probe} {trig0 + 7*shot + 2.61n + 30p} 0
+ {trig0 + 8*shot + 2.64n - 30p} 0 {trig0 + 8*shot + 2.64n} {probe} {trig0 + 8*shot + 2.64n + 30p} 0
+ {trig0 + 9*shot + 2.67n - 30p} 0 {trig0 + 9*shot + 2.67n} {probe} {trig0 + 9*shot + 2.67n + 30p} 0
+ {trig0 + 10*shot + 2.70n - 30p} 0 {trig0 + 10*shot + 2.70n} {probe} {trig0 + 10*shot + 2.70n + 30p} 0
+ {trig0 + 11*shot + 2.73n - 30p} 0 {trig0 + 11*shot + 2.73n} {probe} {trig0 + 11*shot + 2.73n + 30p} 0
+ {trig0 + 12*shot + 2.76n - 30p} 0 {trig0 + 12*shot + 2.76n} {probe} {trig0 + 12*shot + 2.76n + 30p} 0
+ {trig0 + 13*shot + 2.79n - 30p} 0 {trig0 + 13*shot + 2.79n} {probe} {trig0 + 13*shot + 2.79n + 30p} 0
+ {trig0 + 14*shot + 2.82n - 30p} 0 {trig0 + 14*shot + 2.82n} {probe} {trig0 + 14*shot + 2.82n + 30p} 0
+ {trig0 + 15*shot + 2.85n - 30p} 0 {trig0 + 15*shot + 2.85n} {probe} {trig0 + 15*shot + 2.85n + 30p} 0
+ {trig0 + 16*shot + 2.88n - 30p} 0 {trig0 + 16*shot + 2.88n} {probe} {trig0 + 16*shot + 2.88n + 30p} 0
+ {trig0 + 17*shot + 2.91n - 30p} 0 {trig0 + 17*shot + 2.91n} {probe} {trig0 + 17*shot + 2.91n + 30p} 0
+ {trig0 + 18*shot + 2.94n - 30p} 0 {trig0 + 18*shot + 2.94n} {probe} {trig0 + 18*shot + 2.94n + 30p} 0
+ {trig0 + 19*shot + 2.97n - 30p} 0 {trig0 + 19*shot + 2.97n} {probe} {trig0 + 19*shot + 2.97n + 30p} 0
+ {trig0 + 20*shot + 3.00n - 30p} 0 {trig0 + 20*shot + 3.00n} {probe} {trig0 + 20*shot + 3.00n + 30p} 0
+ {trig0 + 21*shot + 3.03n - 30p} 0 {trig0 + 21*shot + 3.03n} {probe} {trig0 + 21*shot + 3.03n + 30p} 0
+ {trig0 + 22*shot + 3.06n - 30p} 0 {trig0 + 22*shot + 3.06n} {probe} {trig0 + 22*shot + 3.06n + 30p} 0
+ {trig0 + 23*shot + 3.09n - 30p} 0 {trig0 + 23*shot + 3.09n} {probe} {trig0 + 23*shot + 3.09n + 30p} 0
+ {trig0 + 24*shot + 3.12n - 30p} 0 {trig0 + 24*shot + 3.12n} {probe} {trig0 + 24*shot + 3.12n + 30p} 0
+ {trig0 + 25*shot + 3.15n - 30p} 0 {trig0 + 25*shot + 3.15n} {probe} {trig0 + 25*shot + 3.15n + 30p} 0
+ {trig0 + 26*shot + 3.18n - 30p} 0 {trig0 + 26*shot + 3.18n} {probe} {trig0 + 26*shot + 3.18n + 30p} 0
+ )
vlight8 light8 0 pwl(0 0
+ {trig0 + 0*shot + 3.79n - 30p} 0 {trig0 + 0*shot + 3.79n} {probe} {trig0 + 0*shot + 3.79n + 30p} 0
+ {trig0 + 1*shot + 3.82n - 30p} 0 {trig0 + 1*shot + 3.82n} {probe} {trig0 + 1*shot + 3.82n + 30p} 0
+ {trig0 + 2*shot + 3.85n - 30p} 0 {trig0 + 2*shot + 3.85n} {probe} {trig0 + 2*shot + 3.85n + 30p} 0
+ {trig0 + 3*shot + 3.88n - 30p} 0 {trig0 + 3*shot + 3.88n} {probe} {trig0 + 3*shot + 3.88n + 30p} 0
+ {trig0 + 4*shot + 3.91n - 30p} 0 {trig0 + 4*shot + 3.91n} {probe} {trig0 + 4*shot + 3.91n + 30p} 0
+ {trig0 + 5*shot + 3.94n - 30p} 0 {trig0 + 5*shot + 3.94n} {probe} {trig0 + 5*shot + 3.94n + 30p} 0
+ {trig0 + 6*shot + 3.97n - 30p} 0 {trig0 + 6*shot + 3.97n} {probe} {trig0 + 6*shot + 3.97n + 30p} 0
+ {trig0 + 7*shot + 4.00n - 30p} 0 {trig0 + 7*shot + 4.00n} {probe} {trig0 + 7*shot + 4.00n + 30p} 0
+ {trig0 + 8*shot + 4.03n - 30p} 0 {trig0 + 8*shot + 4.03n} {probe} {trig0 + 8*shot + 4.03n + 30p} 0
+ {trig0 + 9*shot + 4.06n - 30p} 0 {trig0 + 9*shot + 4.06n} {probe} {trig0 + 9*shot + 4.06n + 30p} 0
+ {trig0 + 10*shot + 4.09n - 30p} 0 {trig0 + 10*shot + 4.09n} {probe} {trig0 + 10*shot + 4.09n + 30p} 0
+ {trig0 + 11*shot + 4.12n - 30p} 0 {trig0 + 11*shot + 4.12n} {probe} {trig0 + 11*shot + 4.12n + 30p} 0
+ {trig0 + 12*shot + 4.15n - 30p} 0 {trig0 + 12*shot + 4.15n} {probe} {trig0 + 12*shot + 4.15n + 30p} 0
+ {trig0 + 13*shot + 4.18n - 30p} 0 {trig0 + 13*shot + 4.18n} {probe} {trig0 + 13*shot + 4.18n + 30p} 0
+ {trig0 + 14*shot + 4.21n - 30p} 0 {trig0 + 14*shot + 4.21n} {probe} {trig0 + 14*shot + 4.21n + 30p} 0
+ {trig0 + 15*shot + 4.24n - 30p} 0 {trig0 + 15*shot + 4.24n} {probe} {trig0 + 15*shot + 4.24n + 30p} 0
+ {trig0 + 16*shot + 4.27n - 30p} 0 {trig0 + 16*shot + 4.27n} {probe} {trig0 + 16*shot + 4.27n + 30p} 0
+ {trig0 + 17*shot + 4.30n - 30p} 0 {trig0 + 17*shot + 4.30n} {probe} {trig0 + 17*shot + 4.30n + 30p} 0
+ {trig0 + 18*shot + 4.33n - 30p} 0 {trig0 + 18*shot + 4.33n} {probe} {trig0 + 18*shot + 4.33n + 30p} 0
+ {trig0 + 19*shot + 4.36n - 30p} 0 {trig0 + 19*shot + 4.36n} {probe} {trig0 + 19*shot + 4.36n + 30p} 0
+ {trig0 + 20*shot + 4.39n - 30p} 0 {trig0 + 20*shot + 4.39n} {probe} {trig0 + 20*shot + 4.39n + 30p} 0
+ {trig0 + 21*shot + 4.42n - 30p} 0 {trig0 + 21*shot + 4.42n} {probe} {trig0 + 21*shot + 4.42n + 30p} 0
+ {trig0 + 22*shot + 4.45n - 30p} 0 {trig0 + 22*shot + 4.45n} {probe} {trig0 + 22*shot + 4.45n + 30p} 0
+ {trig0 + 23*shot + 4.48n - 30p} 0 {trig0 + 23*shot + 4.48n} {probe} {trig0 + 23*shot + 4.48n + 30p} 0
+ {trig0 + 24*shot + 4.51n - 30p} 0 {trig0 + 24*shot + 4.51n} {probe} {trig0 + 24*shot + 4.51n + 30p} 0
+ {trig0 + 25*shot + 4.54n - 30p} 0 {trig0 + 25*shot + 4.54n} {probe} {trig0 + 25*shot + 4.54n + 30p} 0
+ {trig0 + 26*shot + 4.57n - 30p} 0 {trig0 + 26*shot + 4.57n} {probe} {trig0 + 26*shot + 4.57n + 30p} 0
+ )
vlight9 light9 0 pwl(0 0
+ {trig0 + 0*shot + 4.10n - 30p} 0 {trig0 + 0*shot + 4.10n} {probe} {trig0 + 0*shot + 4.10n + 30p} 0
+ {trig0 + 1*shot + 4.13n - 30p} 0 {trig0 + 1*shot + 4.13n} {probe} {trig0 + 1*shot + 4.13n + 30p} 0
+ {trig0 + 2*shot + 4.16n - 30p} 0 {trig0 + 2*shot + 4.16n} {probe} {trig0 + 2*shot + 4.16n + 30p} 0
+ {trig0 + 3*shot + 4.19n - 30p} 0 {trig0 + 3*shot + 4.19n} {probe} {trig0 + 3*shot + 4.19n + 30p} 0
+ {trig0 + 4*shot + 4.22n - 30p} 0 {trig0 + 4*shot + 4.22n} {probe} {trig0 + 4*shot + 4.22n + 30p} 0
+ {trig0 + 5*shot + 4.25n - 30p} 0 {trig0 + 5*shot + 4.25n} {probe} {trig0 + 5*shot + 4.25n + 30p} 0
+ {trig0 + 6*shot + 4.28n - 30p} 0 {trig0 + 6*shot + 4.28n} {probe} {trig0 + 6*shot + 4.28n + 30p} 0
+ {trig0 + 7*shot + 4.31n - 30p} 0 {trig0 + 7*shot + 4.31n} {probe} {trig0 + 7*shot + 4.31n + 30p} 0
+ {trig0 + 8*shot + 4.34n - 30p} 0 {trig0 + 8*shot + 4.34n} {probe} {trig0 + 8*shot + 4.34n + 30p} 0
+ {trig0 + 9*shot + 4.37n - 30p} 0 {trig0 + 9*shot + 4.37n} {probe} {trig0 + 9*shot + 4.37n + 30p} 0
+ {trig0 + 10*shot + 4.40n - 30p} 0 {trig0 + 10*shot + 4.40n} {probe} {trig0 + 10*shot + 4.40n + 30p} 0
+ {trig0 + 11*shot + 4.43n - 30p} 0 {trig0 + 11*shot + 4.43n} {probe} {trig0 + 11*shot + 4.43n + 30p} 0
+ {trig0 + 12*shot + 4.46n - 30p} 0 {trig0 + 12*shot + 4.46n} {probe} {trig0 + 12*shot + 4.46n + 30p} 0
+ {trig0 + 13*shot + 4.49n - 30p} 0 {trig0 + 13*shot + 4.49n} {probe} {trig0 + 13*shot + 4.49n + 30p} 0
+ {trig0 + 14*shot + 4.52n - 30p} 0 {trig0 + 14*shot + 4.52n} {probe} {trig0 + 14*shot + 4.52n + 30p} 0
+ {trig0 + 15*shot + 4.55n - 30p} 0 {trig0 + 15*shot + 4.55n} {probe} {trig0 + 15*shot + 4.55n + 30p} 0
+ {trig0 + 16*shot + 4.58n - 30p} 0 {trig0 + 16*shot + 4.58n} {probe} {trig0 + 16*shot + 4.58n + 30p} 0
+ {trig0 + 17*shot + 4.61n - 30p} 0 {trig0 + 17*shot + 4.61n} {probe} {trig0 + 17*shot + 4.61n + 30p} 0
+ {trig0 + 18*shot + 4.64n - 30p} 0 {trig0 + 18*shot + 4.64n} {probe} {trig0 + 18*shot + 4.64n + 30p} 0
+ {trig0 + 19*shot + 4.67n - 30p} 0 {trig0 + 19*shot + 4.67n} {probe} {trig0 + 19*shot + 4.67n + 30p} 0
+ {trig0 + 20*shot + 4.70n - 30p} 0 {trig0 + 20*shot + 4.70n} {probe} {trig0 + 20*shot + 4.70n + 30p} 0
+ {trig0 + 21*shot + 4.73n - 30p} 0 {trig0 + 21*shot + 4.73n} {probe} {trig0 + 21*shot + 4.73n + 30p} 0
+ {trig0 + 22*shot + 4.76n - 30p} 0 {trig0 + 22*shot + 4.76n} {probe} {trig0 + 22*shot + 4.76n + 30p} 0
+ {trig0 + 23*shot + 4.79n - 30p} 0 {trig0 + 23*shot + 4.79n} {probe} {trig0 + 23*shot + 4.79n + 30p} 0
+ {trig0 + 24*shot + 4.82n - 30p} 0 {trig0 + 24*shot + 4.82n} {probe} {trig0 + 24*shot + 4.82n + 30p} 0
+ {trig0 + 25*shot + 4.85n - 30p} 0 {trig0 + 25*shot + 4.85n} {probe} {trig0 + 25*shot + 4.85n + 30p} 0
+ {trig0 + 26*shot + 4.88n - 30p} 0 {trig0 + 26*shot + 4.88n} {probe} {trig0 + 26*shot + 4.88n + 30p} 0
+ )
gphoto7 pd7 0 light7 0 1m
gphoto8 pd8 0 light8 0 1m
gphoto9 pd9 0 light9 0 1m
vpedestal pedestal_src 0 pulse(0 {pedestal} {trig0 + 3.8n - 100p} 100p 100p 1p {shot})
gpedestal pd9 0 pedestal_src 0 1m

* switch gates of the other thirteen pixels
XSTART0 vrpd start0 pd0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP0 pd0 stop0 in0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART1 vrpd start1 pd1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP1 pd1 stop1 in1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART2 vrpd start2 pd2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP2 pd2 stop2 in2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART3 vrpd start3 pd3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP3 pd3 stop3 in3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART4 vrpd start4 pd4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP4 pd4 stop4 in4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART5 vrpd start5 pd5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP5 pd5 stop5 in5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART6 vrpd start6 pd6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP6 pd6 stop6 in6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART10 vrpd start10 pd10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP10 pd10 stop10 in10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART11 vrpd start11 pd11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP11 pd11 stop11 in11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART12 vrpd start12 pd12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP12 pd12 stop12 in12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART13 vrpd start13 pd13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP13 pd13 stop13 in13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART14 vrpd start14 pd14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP14 pd14 stop14 in14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
XSTART15 vrpd start15 pd15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel start switch
XSTOP15 pd15 stop15 in15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pixel stop switch
cpd0 pd0 0 15f
cin0 in0 0 20f
cpd1 pd1 0 15f
cin1 in1 0 20f
cpd2 pd2 0 15f
cin2 in2 0 20f
cpd3 pd3 0 15f
cin3 in3 0 20f
cpd4 pd4 0 15f
cin4 in4 0 20f
cpd5 pd5 0 15f
cin5 in5 0 20f
cpd6 pd6 0 15f
cin6 in6 0 20f
cpd10 pd10 0 15f
cin10 in10 0 20f
cpd11 pd11 0 15f
cin11 in11 0 20f
cpd12 pd12 0 15f
cin12 in12 0 20f
cpd13 pd13 0 15f
cin13 in13 0 20f
cpd14 pd14 0 15f
cin14 in14 0 20f
cpd15 pd15 0 15f
cin15 in15 0 20f

* row lines, the gates of the thirteen pixels left out and the wire estimates of pixel_row
XACCLOAD 0 acc_g 0 0 sky130_fd_pr__nfet_01v8 w=32.5 l=0.35 ad=9.425 as=9.425 pd=65.58 ps=65.58 ; thirteen acc gates of W 2.5 in one device
XRSTLOAD vdd rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=10.92 l=0.35 ad=3.167 as=3.167 pd=22.42 ps=22.42 ; thirteen reset gates of W 0.84 in one device
cwire_acc_g acc_g 0 40f
cwire_rst_b rst_b 0 40f
csel_g sel_g 0 0.3p
cwire_start0 start0 0 2f
cwire_stop0 stop0 0 2f
cwire_start1 start1 0 2f
cwire_stop1 stop1 0 2f
cwire_start2 start2 0 2f
cwire_stop2 stop2 0 2f
cwire_start3 start3 0 2f
cwire_stop3 stop3 0 2f
cwire_start4 start4 0 2f
cwire_stop4 stop4 0 2f
cwire_start5 start5 0 2f
cwire_stop5 stop5 0 2f
cwire_start6 start6 0 2f
cwire_stop6 stop6 0 2f
cwire_start7 start7 0 2f
cwire_stop7 stop7 0 2f
cwire_start8 start8 0 2f
cwire_stop8 stop8 0 2f
cwire_start9 start9 0 2f
cwire_stop9 stop9 0 2f
cwire_start10 start10 0 2f
cwire_stop10 stop10 0 2f
cwire_start11 start11 0 2f
cwire_stop11 stop11 0 2f
cwire_start12 start12 0 2f
cwire_stop12 stop12 0 2f
cwire_start13 start13 0 2f
cwire_stop13 stop13 0 2f
cwire_start14 start14 0 2f
cwire_stop14 stop14 0 2f
cwire_start15 start15 0 2f
cwire_stop15 stop15 0 2f

.csparam tstart={trig0 - tref}
.csparam tstop={trig0 + (shots - 0.5)*shot}
.csparam probe_fc={probe_fc}
.csparam pedestal_fc={pedestal_fc}

.options klu
.save v(vdd) v(trig) v(light7) v(light8) v(light9) v(start7) v(stop7) v(start8) v(stop8) v(start9) v(stop9)
+ v(xpixel7.in) v(xpixel8.in) v(xpixel9.in)

.control
set num_threads=1
tran 50p $&tstop $&tstart
set wr_singlescale
set wr_vecnames
option numdgt=7
let in7 = v(xpixel7.in)
let in8 = v(xpixel8.in)
let in9 = v(xpixel9.in)
wrdata aperture.dat v(vdd) v(trig) v(light7) v(light8) v(light9) v(start7) v(stop7) v(start8) v(stop8)
+ v(start9) v(stop9) in7 in8 in9
echo "probe_fc = $&probe_fc"
echo "pedestal_fc = $&pedestal_fc"
rusage time
.endc
.end
