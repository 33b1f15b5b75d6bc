transfer of the pixel row with 3 ns and 30 ns acc, overexposure, 32 half shots and two column reads

.param vacc_level=1.2 vrpd_level=0.4 ibias_level=7.5u
* full_photo is the in-window current that moves rn by 25 mV a shot at typical
.param full_photo=11.5u strong_photo={10*full_photo}
.include $ROOT/spice/pixel_row.sp

* supplies and bias
vsupply vdd 0 {vdd}
vacc_rail vacc_src 0 {vacc_level}
racc_rail vacc_src vacc 10
vrpd_rail vrpd_src 0 {vrpd_level}
rrpd_rail vrpd_src vrpd 10
ibias vdd ibias {ibias_level}
xbias ibias vbn vdd 0 bias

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

* switch gates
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

* row driver inputs
racc acc_src acc 1k
rtap20 tap20_src tap20 1k
* starver level of the line locked at 4 ns and tt, so acc follows tap 20 through its copy of the last stop gate
vctrl vctrl 0 0.83
rrn_rst rn_rst_src rn_rst 1k
rsel sel_src sel 1k

* reads after the 32 shots and with rn held at vdd, the lowest and highest column levels
vsel sel_src 0 pwl(
+ 0n 0 750n 0 750.1n {vdd} 850n {vdd} 850.1n 0 870n 0 870.1n {vdd} 970n {vdd}
+ 970.1n 0)

* rn reset, then shots at 10, 30 and 80 ns, 32 shots every 20 ns from 105 ns, reset from 860 ns
vrn_rst rn_rst_src 0 pwl(
+ 0n {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 70n 0
+ 70.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 100n {vdd} 100.1n 0
+ 860n 0 860.1n {vdd})

* photodiode reset and sample
vstart start_src 0 pwl(
+ 0n {vdd} 10n {vdd} 10.1n 0 11.1n 0 11.2n {vdd} 30n {vdd} 30.1n 0 31.1n 0
+ 31.2n {vdd} 80n {vdd} 80.1n 0 81.1n 0 81.2n {vdd} 105n {vdd} 105.1n 0 106.1n 0
+ 106.2n {vdd} 125n {vdd} 125.1n 0 126.1n 0 126.2n {vdd} 145n {vdd} 145.1n 0 146.1n 0
+ 146.2n {vdd} 165n {vdd} 165.1n 0 166.1n 0 166.2n {vdd} 185n {vdd} 185.1n 0 186.1n 0
+ 186.2n {vdd} 205n {vdd} 205.1n 0 206.1n 0 206.2n {vdd} 225n {vdd} 225.1n 0 226.1n 0
+ 226.2n {vdd} 245n {vdd} 245.1n 0 246.1n 0 246.2n {vdd} 265n {vdd} 265.1n 0 266.1n 0
+ 266.2n {vdd} 285n {vdd} 285.1n 0 286.1n 0 286.2n {vdd} 305n {vdd} 305.1n 0 306.1n 0
+ 306.2n {vdd} 325n {vdd} 325.1n 0 326.1n 0 326.2n {vdd} 345n {vdd} 345.1n 0 346.1n 0
+ 346.2n {vdd} 365n {vdd} 365.1n 0 366.1n 0 366.2n {vdd} 385n {vdd} 385.1n 0 386.1n 0
+ 386.2n {vdd} 405n {vdd} 405.1n 0 406.1n 0 406.2n {vdd} 425n {vdd} 425.1n 0 426.1n 0
+ 426.2n {vdd} 445n {vdd} 445.1n 0 446.1n 0 446.2n {vdd} 465n {vdd} 465.1n 0 466.1n 0
+ 466.2n {vdd} 485n {vdd} 485.1n 0 486.1n 0 486.2n {vdd} 505n {vdd} 505.1n 0 506.1n 0
+ 506.2n {vdd} 525n {vdd} 525.1n 0 526.1n 0 526.2n {vdd} 545n {vdd} 545.1n 0 546.1n 0
+ 546.2n {vdd} 565n {vdd} 565.1n 0 566.1n 0 566.2n {vdd} 585n {vdd} 585.1n 0 586.1n 0
+ 586.2n {vdd} 605n {vdd} 605.1n 0 606.1n 0 606.2n {vdd} 625n {vdd} 625.1n 0 626.1n 0
+ 626.2n {vdd} 645n {vdd} 645.1n 0 646.1n 0 646.2n {vdd} 665n {vdd} 665.1n 0 666.1n 0
+ 666.2n {vdd} 685n {vdd} 685.1n 0 686.1n 0 686.2n {vdd} 705n {vdd} 705.1n 0 706.1n 0
+ 706.2n {vdd} 725n {vdd} 725.1n 0 726.1n 0 726.2n {vdd})
vstop stop_src 0 pwl(
+ 0n {vdd} 11n {vdd} 11.1n 0 17n 0 17.1n {vdd} 31n {vdd} 31.1n 0 64n 0
+ 64.1n {vdd} 81n {vdd} 81.1n 0 88n 0 88.1n {vdd} 106n {vdd} 106.1n 0 113n 0
+ 113.1n {vdd} 126n {vdd} 126.1n 0 133n 0 133.1n {vdd} 146n {vdd} 146.1n 0 153n 0
+ 153.1n {vdd} 166n {vdd} 166.1n 0 173n 0 173.1n {vdd} 186n {vdd} 186.1n 0 193n 0
+ 193.1n {vdd} 206n {vdd} 206.1n 0 213n 0 213.1n {vdd} 226n {vdd} 226.1n 0 233n 0
+ 233.1n {vdd} 246n {vdd} 246.1n 0 253n 0 253.1n {vdd} 266n {vdd} 266.1n 0 273n 0
+ 273.1n {vdd} 286n {vdd} 286.1n 0 293n 0 293.1n {vdd} 306n {vdd} 306.1n 0 313n 0
+ 313.1n {vdd} 326n {vdd} 326.1n 0 333n 0 333.1n {vdd} 346n {vdd} 346.1n 0 353n 0
+ 353.1n {vdd} 366n {vdd} 366.1n 0 373n 0 373.1n {vdd} 386n {vdd} 386.1n 0 393n 0
+ 393.1n {vdd} 406n {vdd} 406.1n 0 413n 0 413.1n {vdd} 426n {vdd} 426.1n 0 433n 0
+ 433.1n {vdd} 446n {vdd} 446.1n 0 453n 0 453.1n {vdd} 466n {vdd} 466.1n 0 473n 0
+ 473.1n {vdd} 486n {vdd} 486.1n 0 493n 0 493.1n {vdd} 506n {vdd} 506.1n 0 513n 0
+ 513.1n {vdd} 526n {vdd} 526.1n 0 533n 0 533.1n {vdd} 546n {vdd} 546.1n 0 553n 0
+ 553.1n {vdd} 566n {vdd} 566.1n 0 573n 0 573.1n {vdd} 586n {vdd} 586.1n 0 593n 0
+ 593.1n {vdd} 606n {vdd} 606.1n 0 613n 0 613.1n {vdd} 626n {vdd} 626.1n 0 633n 0
+ 633.1n {vdd} 646n {vdd} 646.1n 0 653n 0 653.1n {vdd} 666n {vdd} 666.1n 0 673n 0
+ 673.1n {vdd} 686n {vdd} 686.1n 0 693n 0 693.1n {vdd} 706n {vdd} 706.1n 0 713n 0
+ 713.1n {vdd} 726n {vdd} 726.1n 0 733n 0 733.1n {vdd})

* acc pulses of 3, 30 and 4 ns, each inside a tap 20 pulse
vacc acc_src 0 pwl(
+ 0n 0 13n 0 13.1n {vdd} 16n {vdd} 16.1n 0 33n 0 33.1n {vdd} 63n {vdd}
+ 63.1n 0 83n 0 83.1n {vdd} 87n {vdd} 87.1n 0 108n 0 108.1n {vdd} 112n {vdd}
+ 112.1n 0 128n 0 128.1n {vdd} 132n {vdd} 132.1n 0 148n 0 148.1n {vdd} 152n {vdd}
+ 152.1n 0 168n 0 168.1n {vdd} 172n {vdd} 172.1n 0 188n 0 188.1n {vdd} 192n {vdd}
+ 192.1n 0 208n 0 208.1n {vdd} 212n {vdd} 212.1n 0 228n 0 228.1n {vdd} 232n {vdd}
+ 232.1n 0 248n 0 248.1n {vdd} 252n {vdd} 252.1n 0 268n 0 268.1n {vdd} 272n {vdd}
+ 272.1n 0 288n 0 288.1n {vdd} 292n {vdd} 292.1n 0 308n 0 308.1n {vdd} 312n {vdd}
+ 312.1n 0 328n 0 328.1n {vdd} 332n {vdd} 332.1n 0 348n 0 348.1n {vdd} 352n {vdd}
+ 352.1n 0 368n 0 368.1n {vdd} 372n {vdd} 372.1n 0 388n 0 388.1n {vdd} 392n {vdd}
+ 392.1n 0 408n 0 408.1n {vdd} 412n {vdd} 412.1n 0 428n 0 428.1n {vdd} 432n {vdd}
+ 432.1n 0 448n 0 448.1n {vdd} 452n {vdd} 452.1n 0 468n 0 468.1n {vdd} 472n {vdd}
+ 472.1n 0 488n 0 488.1n {vdd} 492n {vdd} 492.1n 0 508n 0 508.1n {vdd} 512n {vdd}
+ 512.1n 0 528n 0 528.1n {vdd} 532n {vdd} 532.1n 0 548n 0 548.1n {vdd} 552n {vdd}
+ 552.1n 0 568n 0 568.1n {vdd} 572n {vdd} 572.1n 0 588n 0 588.1n {vdd} 592n {vdd}
+ 592.1n 0 608n 0 608.1n {vdd} 612n {vdd} 612.1n 0 628n 0 628.1n {vdd} 632n {vdd}
+ 632.1n 0 648n 0 648.1n {vdd} 652n {vdd} 652.1n 0 668n 0 668.1n {vdd} 672n {vdd}
+ 672.1n 0 688n 0 688.1n {vdd} 692n {vdd} 692.1n 0 708n 0 708.1n {vdd} 712n {vdd}
+ 712.1n 0 728n 0 728.1n {vdd} 732n {vdd} 732.1n 0)
vtap tap20_src 0 pwl(
+ 0n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 32n 0 32.1n {vdd} 64n {vdd}
+ 64.1n 0 82n 0 82.1n {vdd} 88n {vdd} 88.1n 0 107n 0 107.1n {vdd} 113n {vdd}
+ 113.1n 0 127n 0 127.1n {vdd} 133n {vdd} 133.1n 0 147n 0 147.1n {vdd} 153n {vdd}
+ 153.1n 0 167n 0 167.1n {vdd} 173n {vdd} 173.1n 0 187n 0 187.1n {vdd} 193n {vdd}
+ 193.1n 0 207n 0 207.1n {vdd} 213n {vdd} 213.1n 0 227n 0 227.1n {vdd} 233n {vdd}
+ 233.1n 0 247n 0 247.1n {vdd} 253n {vdd} 253.1n 0 267n 0 267.1n {vdd} 273n {vdd}
+ 273.1n 0 287n 0 287.1n {vdd} 293n {vdd} 293.1n 0 307n 0 307.1n {vdd} 313n {vdd}
+ 313.1n 0 327n 0 327.1n {vdd} 333n {vdd} 333.1n 0 347n 0 347.1n {vdd} 353n {vdd}
+ 353.1n 0 367n 0 367.1n {vdd} 373n {vdd} 373.1n 0 387n 0 387.1n {vdd} 393n {vdd}
+ 393.1n 0 407n 0 407.1n {vdd} 413n {vdd} 413.1n 0 427n 0 427.1n {vdd} 433n {vdd}
+ 433.1n 0 447n 0 447.1n {vdd} 453n {vdd} 453.1n 0 467n 0 467.1n {vdd} 473n {vdd}
+ 473.1n 0 487n 0 487.1n {vdd} 493n {vdd} 493.1n 0 507n 0 507.1n {vdd} 513n {vdd}
+ 513.1n 0 527n 0 527.1n {vdd} 533n {vdd} 533.1n 0 547n 0 547.1n {vdd} 553n {vdd}
+ 553.1n 0 567n 0 567.1n {vdd} 573n {vdd} 573.1n 0 587n 0 587.1n {vdd} 593n {vdd}
+ 593.1n 0 607n 0 607.1n {vdd} 613n {vdd} 613.1n 0 627n 0 627.1n {vdd} 633n {vdd}
+ 633.1n 0 647n 0 647.1n {vdd} 653n {vdd} 653.1n 0 667n 0 667.1n {vdd} 673n {vdd}
+ 673.1n 0 687n 0 687.1n {vdd} 693n {vdd} 693.1n 0 707n 0 707.1n {vdd} 713n {vdd}
+ 713.1n 0 727n 0 727.1n {vdd} 733n {vdd} 733.1n 0)

* photocurrent, 16 levels up to 1.1 times full signal in the first two shots
ilevel0 pd0 0 pwl(0n 0 10.2n 0 10.3n {0.0000*full_photo} 10.8n {0.0000*full_photo} 10.9n 0 30.2n 0 30.3n {0.0000*full_photo} 30.8n {0.0000*full_photo} 30.9n 0)
ilevel1 pd1 0 pwl(0n 0 10.2n 0 10.3n {0.0733*full_photo} 10.8n {0.0733*full_photo} 10.9n 0 30.2n 0 30.3n {0.0733*full_photo} 30.8n {0.0733*full_photo} 30.9n 0)
ilevel2 pd2 0 pwl(0n 0 10.2n 0 10.3n {0.1467*full_photo} 10.8n {0.1467*full_photo} 10.9n 0 30.2n 0 30.3n {0.1467*full_photo} 30.8n {0.1467*full_photo} 30.9n 0)
ilevel3 pd3 0 pwl(0n 0 10.2n 0 10.3n {0.2200*full_photo} 10.8n {0.2200*full_photo} 10.9n 0 30.2n 0 30.3n {0.2200*full_photo} 30.8n {0.2200*full_photo} 30.9n 0)
ilevel4 pd4 0 pwl(0n 0 10.2n 0 10.3n {0.2933*full_photo} 10.8n {0.2933*full_photo} 10.9n 0 30.2n 0 30.3n {0.2933*full_photo} 30.8n {0.2933*full_photo} 30.9n 0)
ilevel5 pd5 0 pwl(0n 0 10.2n 0 10.3n {0.3667*full_photo} 10.8n {0.3667*full_photo} 10.9n 0 30.2n 0 30.3n {0.3667*full_photo} 30.8n {0.3667*full_photo} 30.9n 0)
ilevel6 pd6 0 pwl(0n 0 10.2n 0 10.3n {0.4400*full_photo} 10.8n {0.4400*full_photo} 10.9n 0 30.2n 0 30.3n {0.4400*full_photo} 30.8n {0.4400*full_photo} 30.9n 0)
ilevel7 pd7 0 pwl(0n 0 10.2n 0 10.3n {0.5133*full_photo} 10.8n {0.5133*full_photo} 10.9n 0 30.2n 0 30.3n {0.5133*full_photo} 30.8n {0.5133*full_photo} 30.9n 0)
ilevel8 pd8 0 pwl(0n 0 10.2n 0 10.3n {0.5867*full_photo} 10.8n {0.5867*full_photo} 10.9n 0 30.2n 0 30.3n {0.5867*full_photo} 30.8n {0.5867*full_photo} 30.9n 0)
ilevel9 pd9 0 pwl(0n 0 10.2n 0 10.3n {0.6600*full_photo} 10.8n {0.6600*full_photo} 10.9n 0 30.2n 0 30.3n {0.6600*full_photo} 30.8n {0.6600*full_photo} 30.9n 0)
ilevel10 pd10 0 pwl(0n 0 10.2n 0 10.3n {0.7333*full_photo} 10.8n {0.7333*full_photo} 10.9n 0 30.2n 0 30.3n {0.7333*full_photo} 30.8n {0.7333*full_photo} 30.9n 0)
ilevel11 pd11 0 pwl(0n 0 10.2n 0 10.3n {0.8067*full_photo} 10.8n {0.8067*full_photo} 10.9n 0 30.2n 0 30.3n {0.8067*full_photo} 30.8n {0.8067*full_photo} 30.9n 0)
ilevel12 pd12 0 pwl(0n 0 10.2n 0 10.3n {0.8800*full_photo} 10.8n {0.8800*full_photo} 10.9n 0 30.2n 0 30.3n {0.8800*full_photo} 30.8n {0.8800*full_photo} 30.9n 0)
ilevel13 pd13 0 pwl(0n 0 10.2n 0 10.3n {0.9533*full_photo} 10.8n {0.9533*full_photo} 10.9n 0 30.2n 0 30.3n {0.9533*full_photo} 30.8n {0.9533*full_photo} 30.9n 0)
ilevel14 pd14 0 pwl(0n 0 10.2n 0 10.3n {1.0267*full_photo} 10.8n {1.0267*full_photo} 10.9n 0 30.2n 0 30.3n {1.0267*full_photo} 30.8n {1.0267*full_photo} 30.9n 0)
ilevel15 pd15 0 pwl(0n 0 10.2n 0 10.3n {1.1000*full_photo} 10.8n {1.1000*full_photo} 10.9n 0 30.2n 0 30.3n {1.1000*full_photo} 30.8n {1.1000*full_photo} 30.9n 0)

* strong light on pixel 0 after its stop
istrong pd0 0 pulse(0 {strong_photo} 81.5n 0.1n 0.1n 1.5n 1)

* half the full signal in every shot from 105 ns
ihalf0 pd0 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf1 pd1 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf2 pd2 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf3 pd3 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf4 pd4 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf5 pd5 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf6 pd6 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf7 pd7 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf8 pd8 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf9 pd9 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf10 pd10 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf11 pd11 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf12 pd12 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf13 pd13 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf14 pd14 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)
ihalf15 pd15 0 pulse(0 {full_photo/2} 105.2n 0.1n 0.1n 0.5n 20n)

.control
set num_threads=1
save v(xrow.xpixel0.rn) v(xrow.xpixel1.rn) v(xrow.xpixel2.rn) v(xrow.xpixel3.rn) v(xrow.xpixel4.rn) v(xrow.xpixel5.rn) v(xrow.xpixel6.rn) v(xrow.xpixel7.rn) v(xrow.xpixel8.rn) v(xrow.xpixel9.rn) v(xrow.xpixel10.rn) v(xrow.xpixel11.rn) v(xrow.xpixel12.rn) v(xrow.xpixel13.rn) v(xrow.xpixel14.rn) v(xrow.xpixel15.rn)
+ v(xrow.xpixel0.in) v(xrow.xpixel1.in) v(xrow.xpixel2.in) v(xrow.xpixel3.in) v(xrow.xpixel4.in) v(xrow.xpixel5.in) v(xrow.xpixel6.in) v(xrow.xpixel7.in) v(xrow.xpixel8.in) v(xrow.xpixel9.in) v(xrow.xpixel10.in) v(xrow.xpixel11.in) v(xrow.xpixel12.in) v(xrow.xpixel13.in) v(xrow.xpixel14.in) v(xrow.xpixel15.in) v(acc_g) v(rst_b) v(sel)
+ v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
tran 20p 980n 0 100p
set wr_singlescale
set wr_vecnames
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
let acc_gate = v(acc_g)
let rn_reset_b = v(rst_b)
let select = v(sel)
wrdata transfer.txt acc_gate rn_reset_b select rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
.endc

.end
