noise of one pixel read through its column sink, .noise plus kTC

.param vrpd_level=0.4 ibias_level=7.5u rn_level=1.3 in_level=0.33
.include $ROOT/spice/pixel.sp
.include $ROOT/spice/column_sink.sp

* supplies and bias
vsupply vdd 0 {vdd}
vrpd_rail vrpd_src 0 {vrpd_level}
rrpd_rail vrpd_src vrpd 10
ibias vdd ibias {ibias_level}
xbias ibias vbn vdd 0 bias

* pixel holding its sample, selected
xpixel pd start stop acc_g rst_b sel_g col vrpd vdd 0 pixel
xsink col sel_g vbn vdd 0 column_sink
xphoto 0 pd sky130_fd_pr__photodiode area=25 perim=20
cload col 0 0.5p

* static controls through their source resistance
vhigh high 0 {vdd}
rstart high start 500
rstop stop 0 500
racc acc_g 0 1k
rrst high rst_b 1k
rsel high sel_g 1k

* readout node and internal node held at their levels, so only the follower and the sink
* contribute to .noise, while the two sampled kTC terms are added from the measured capacitances
vrn xpixel.rn 0 dc {rn_level} ac 1
vin xpixel.in 0 dc {in_level} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* capacitance at rn, then at in
ac lin 1 100k 100k
let current_a = mag(i(vrn))
wrdata noise_crn.txt current_a
alter vrn acmag=0
alter vin acmag=1
ac lin 1 100k 100k
let current_a = mag(i(vin))
wrdata noise_cin.txt current_a

* follower and sink
noise v(col) vrn dec 20 1k 10g
setplot previous
wrdata noise_density.txt onoise_spectrum inoise_spectrum
.endc

.end
