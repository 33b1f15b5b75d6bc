whole row at one corner: lock, a dark and a light frame of 16 shots, readout

.param tref=4n
* photo_peak gives full signal, a 400 mV drop of the peak pixel after 16 shots, at tt on the
* extracted row
.param vacc_level=1.2 vrpd_level=0.4 ibias_level=7.5u photo_peak=6.70u
* the corner's settle_cycles replaces this default, which is the slowest lock of the dll bench
* (68 cycles from enable at ss_hot and 4 ns with a 50 ps ceiling) plus 20
.param settle_cycles=88
* the dark frame request crosses vdd/2 at its source exactly settle_cycles periods after the
* enable does, and the dll bench counts lock from the enable's crossing. The sequencer takes the
* request on the next reference edge, and the first shot's trigger comes 2.5 periods and 1 ns
* after the request. The light frame follows once the dark frame has been read out.
.param frame_dark={5 + settle_cycles} frame_light={frame_dark + 105}
.param light0={(frame_light + 2.5)*tref} sigma={2n/2.3548}

.include $ROOT/spice/master_line.sp
.include $ROOT/spice/mirror_line.sp
.include $ROOT/spice/dll.sp
.include $ROOT/spice/pixel_row.sp
.include $ROOT/spice/streak_row.sp
.include $ROOT/spice/sequencer_cosim.sp

* supplies and bias
vsupply vdd 0 {vdd}
vacc_rail vacc_src 0 {vacc_level}
racc_rail vacc_src vacc 10
vrpd_rail vrpd_src 0 {vrpd_level}
rrpd_rail vrpd_src vrpd 10
ibias vdd ibias {ibias_level}

* reference, enable and trigger
* edge n of the reference crosses vdd/2 at (n + 0.5) tref
vref ref_src 0 pulse(0 {vdd} {0.5*tref - 50p} 100p 100p {0.5*tref - 100p} {tref})
rref ref_src ref_clk 50
ven en_src 0 pwl(0 0 {5*tref} 0 {5*tref + 100p} {vdd})
ren en_src dll_en 1k
* one trigger every shot period, 1 ns after the edge that raises arm; the first one falls outside a frame
vtrig trig_src 0 pulse(0 {vdd} {(frame_dark - 3 + 0.5)*tref + 1n - 50p} 100p 100p 2n {5*tref})
rtrig trig_src trig 50
vwin win_src 0 {vdd}
rwin0 win_src win0 1k
rwin1 win_src win1 1k

* sequencer
vrst rst_src 0 pwl(0 0 {2*tref} 0 {2*tref + 100p} {vdd})
rrst rst_src rst_n 1k
* a frame is requested between edges and dropped after ready
vframe frame_src 0 pwl(0 0 {frame_dark*tref} 0 {frame_dark*tref + 100p} {vdd}
+ {(frame_dark + 99)*tref} {vdd} {(frame_dark + 99)*tref + 100p} 0
+ {frame_light*tref} 0 {frame_light*tref + 100p} {vdd})
rframe frame_src frame 1k
vhigh high 0 {vdd}
vlow low 0 0
* 16 shots, five cycles a shot
xsequencer ref_clk rst_n frame fired low low low low high low high low high low low low low low
+ arm window acc rn_rst sel busy ready missed vdd 0 sequencer_cosim

* light: the same gaussian on every photodiode, 3 ns after each trigger of the light frame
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
bphoto0 pd0 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto1 pd1 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto2 pd2 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto3 pd3 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto4 pd4 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto5 pd5 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto6 pd6 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto7 pd7 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto8 pd8 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto9 pd9 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto10 pd10 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto11 pd11 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto12 pd12 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto13 pd13 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto14 pd14 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}
bphoto15 pd15 0 i={(time > light0) && (time < light0 + 80*tref) ? photo_peak*exp(-0.5*pow((time - light0 - 5*tref*floor((time - light0)/(5*tref)) - 4n)/sigma, 2)) : 0}

* column loads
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

* the analog top as spice/streak_row.sp wires it, with the pixel row at the top of the deck
* signoff maps probes into an extracted cell only where that cell is instanced at the top level
xcontrol ref_clk dll_en trig win0 win1 ibias vacc arm window acc rn_rst sel fired
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn vdd 0 streak_control
xrow pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ start0 start1 start2 start3 start4 start5 start6 start7 start8 start9 start10 start11 start12 start13 start14 start15
+ stop0 stop1 stop2 stop3 stop4 stop5 stop6 stop7 stop8 stop9 stop10 stop11 stop12 stop13 stop14 stop15
+ acc_g rst_b sel_g vbn
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vrpd vdd 0 pixel_row

.save v(trig) v(arm) v(missed) v(ready) v(xcontrol.vctrl) v(start0) v(start1) v(start2)
+ v(start3) v(start4) v(start5) v(start6) v(start7) v(start8)
+ v(start9) v(start10) v(start11) v(start12) v(start13) v(start14)
+ v(start15) v(stop0) v(stop1) v(stop2) v(stop3) v(stop4) v(stop5) v(stop6) v(stop7) v(stop8)
+ v(stop9) v(stop10) v(stop11) v(stop12) v(stop13) v(stop14) v(stop15) v(xrow.xpixel0.rn)
+ v(xrow.xpixel1.rn) v(xrow.xpixel2.rn) v(xrow.xpixel3.rn) v(xrow.xpixel4.rn)
+ v(xrow.xpixel5.rn) v(xrow.xpixel6.rn) v(xrow.xpixel7.rn) v(xrow.xpixel8.rn)
+ v(xrow.xpixel9.rn) v(xrow.xpixel10.rn) v(xrow.xpixel11.rn) v(xrow.xpixel12.rn)
+ v(xrow.xpixel13.rn) v(xrow.xpixel14.rn) v(xrow.xpixel15.rn) v(xrow.xpixel0.in)
+ v(xrow.xpixel1.in) v(xrow.xpixel2.in) v(xrow.xpixel3.in) v(xrow.xpixel4.in)
+ v(xrow.xpixel5.in) v(xrow.xpixel6.in) v(xrow.xpixel7.in) v(xrow.xpixel8.in)
+ v(xrow.xpixel9.in) v(xrow.xpixel10.in) v(xrow.xpixel11.in) v(xrow.xpixel12.in)
+ v(xrow.xpixel13.in) v(xrow.xpixel14.in) v(xrow.xpixel15.in) v(col0) v(col1) v(col2)
+ v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13)
+ v(col14) v(col15) i(vsupply) i(vacc_rail) i(vrpd_rail)
+ v(xcontrol.xdll.line_in) v(xcontrol.xdll.xline.t16)

.option klu

.csparam tref={tref}
.csparam supply={vdd}
.csparam vacc_level={vacc_level}
.csparam vrpd_level={vrpd_level}
.csparam frame_dark={frame_dark}
.csparam frame_light={frame_light}
.csparam tstop={(frame_light + 99.4)*tref}

.control
set num_threads=1
* the co-simulated sequencer makes ngspice cut trtol to 1; at tt, 7 moved FWHM and signal by under
* 0.2%, the peak by 0.046 tap and the mean tap spacing by 0.3 ps
set xtrtol=7
tran 50p $&tstop
let half = supply/2

* readout and internal nodes, written out by name
let rn0 = v(xrow.xpixel0.rn)
let rn1 = v(xrow.xpixel1.rn)
let rn2 = v(xrow.xpixel2.rn)
let rn3 = v(xrow.xpixel3.rn)
let rn4 = v(xrow.xpixel4.rn)
let rn5 = v(xrow.xpixel5.rn)
let rn6 = v(xrow.xpixel6.rn)
let rn7 = v(xrow.xpixel7.rn)
let rn8 = v(xrow.xpixel8.rn)
let rn9 = v(xrow.xpixel9.rn)
let rn10 = v(xrow.xpixel10.rn)
let rn11 = v(xrow.xpixel11.rn)
let rn12 = v(xrow.xpixel12.rn)
let rn13 = v(xrow.xpixel13.rn)
let rn14 = v(xrow.xpixel14.rn)
let rn15 = v(xrow.xpixel15.rn)
let in0 = v(xrow.xpixel0.in)
let in1 = v(xrow.xpixel1.in)
let in2 = v(xrow.xpixel2.in)
let in3 = v(xrow.xpixel3.in)
let in4 = v(xrow.xpixel4.in)
let in5 = v(xrow.xpixel5.in)
let in6 = v(xrow.xpixel6.in)
let in7 = v(xrow.xpixel7.in)
let in8 = v(xrow.xpixel8.in)
let in9 = v(xrow.xpixel9.in)
let in10 = v(xrow.xpixel10.in)
let in11 = v(xrow.xpixel11.in)
let in12 = v(xrow.xpixel12.in)
let in13 = v(xrow.xpixel13.in)
let in14 = v(xrow.xpixel14.in)
let in15 = v(xrow.xpixel15.in)
echo "tref $&tref" > row.txt
echo "vdd $&supply" >> row.txt

* taps of the light frame's first shot, at the pixel switch gates
let from = (frame_light + 2)*tref
let trigger = -1
meas tran trigger when v(trig)=$&half rise=1 from=$&from
echo "trigger $&trigger" >> row.txt
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let edge = -1
  meas tran edge when v(start{$p})=$&half fall=1 from=$&trigger
  echo "start {$p} $&edge" >> row.txt
end
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let edge = -1
  meas tran edge when v(stop{$p})=$&half fall=1 from=$&trigger
  echo "stop {$p} $&edge" >> row.txt
end

* readout node before the first shot and after each shot
let shot = 0
while shot < 17
  let at_dark = (frame_dark + 2 + 5*shot)*tref
  let at_light = (frame_light + 2 + 5*shot)*tref
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let dark = -1
    meas tran dark find rn{$p} at=$&at_dark
    let light = -1
    meas tran light find rn{$p} at=$&at_light
    echo "vrn {$p} $&shot $&dark $&light" >> row.txt
  end
  let shot = shot + 1
end

* acc drain-source voltage at the end of the last transfer
let at_acc = (frame_light + 80.4)*tref
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let drain = -1
  meas tran drain find rn{$p} at=$&at_acc
  let source = -1
  meas tran source find in{$p} at=$&at_acc
  echo "acc {$p} $&drain $&source" >> row.txt
end

* columns once ready
let at_dark = (frame_dark + 99.3)*tref
let at_light = (frame_light + 99.3)*tref
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dark = -1
  meas tran dark find v(col{$p}) at=$&at_dark
  let light = -1
  meas tran light find v(col{$p}) at=$&at_light
  echo "col {$p} $&dark $&light" >> row.txt
end
let ready_dark = -1
meas tran ready_dark find v(ready) at=$&at_dark
let ready_light = -1
meas tran ready_light find v(ready) at=$&at_light
let missed_dark = -1
meas tran missed_dark find v(missed) at=$&at_dark
let missed_light = -1
meas tran missed_light find v(missed) at=$&at_light
echo "status $&ready_dark $&ready_light $&missed_dark $&missed_light" >> row.txt

* supplies over the 16 shots of the light frame
let from = (frame_light + 2)*tref
let to = (frame_light + 82)*tref
echo "supply $&from $&to $&vacc_level $&vrpd_level" >> row.txt
set wr_singlescale
set wr_vecnames
wrdata supply.txt i(vsupply) i(vacc_rail) i(vrpd_rail)
let control = -1
meas tran control find v(xcontrol.vctrl) at=$&to
echo "vctrl $&control" >> row.txt

* master line around the dark frame request, the middle of its source ramp
let request = frame_dark*tref + 50p
echo "request $&request" >> row.txt
let from = request - 12*tref
let to = request + tref
let first = floor(length(time)*mean(time lt from))
let last = floor(length(time)*mean(time lt to))
let line_time = time[$&first,$&last]
let line_input = v(xcontrol.xdll.line_in)[$&first,$&last]
let line_output = v(xcontrol.xdll.xline.t16)[$&first,$&last]

* wrdata writes whole vectors against the plot's scale, so the slices go to a plot of their own
set simulation = $curplot
setplot new
let time = {$simulation}.line_time
let line_in = {$simulation}.line_input
let line_out = {$simulation}.line_output
setscale time
wrdata line.txt line_in line_out
setplot $simulation
rusage time
.endc
.end
