jitter of one delay stage from .noise at its switching point, at the 4 ns lock level of vctrl

.param tref_ns=4
.param stage_target={tref_ns*1n/16}
.param vin_level=0.9

* supply and control
vsupply vdd 0 {vdd}
vcontrol vctrl 0 0.8

* a stage between two stages, as in the master line
vin in 0 dc {vin_level} ac 1 pulse(0 {vdd} 200p 100p 100p 2n 4n)
xfront in a vctrl vdd 0 vcdl_stage
xstage a b vctrl vdd 0 vcdl_stage
xback b c vctrl vdd 0 vcdl_stage
xtap b d vctrl vdd 0 vcdl_stage

* a copy of the stage with its inner node and output held, for the output inverter's own noise
* current into its output; the sense source is noiseless, so hsense reads it at 1 kV/A
vcopy in_copy 0 dc {vin_level} ac 0
xcopy in_copy b_copy vctrl vdd 0 vcdl_stage
vmid xcopy.mid 0 dc {vdd/2} ac 0
xcopy_tap b_copy d_copy vctrl vdd 0 vcdl_stage
vsense b_copy b_held 0
vhold b_held 0 dc {vdd/2} ac 0
hsense sense_out 0 vsense 1k

.csparam supply={vdd}
.csparam stage_target={stage_target}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let half = supply/2

* vctrl that gives the stage a sixteenth of the period, by bisection
* a level too low for an edge within the run counts as too slow
let low = 0.4
let high = supply
let step_count = 0
while step_count < 16
  let level = (low + high)/2
  alter vcontrol dc = $&level
  tran 5p 2.4n
  let search_in = -1
  let search_out = -1
  meas tran search_in when v(a)=$&half rise=1
  meas tran search_out when v(b)=$&half rise=1
  let delay = search_out - search_in
  if (search_in < 0) | (search_out < 0)
    let delay = 1
  end
  set delay_text = "$&delay"
  set simulation = $curplot
  setplot const
  let delay = $delay_text
  if delay > stage_target
    let low = level
  else
    let high = level
  end
  destroy $simulation
  let step_count = step_count + 1
end
let level = (low + high)/2
alter vcontrol dc = $&level
echo "vctrl $&level" > jitter.txt

* slope of both edges at vdd/2
tran 5p 6n
let rise_in = -1
let rise_out = -1
let fall_in = -1
let fall_out = -1
meas tran rise_in when v(a)=$&half rise=1
meas tran rise_out when v(b)=$&half rise=1
meas tran fall_in when v(a)=$&half fall=1
meas tran fall_out when v(b)=$&half fall=1
let slope = deriv(v(b))
let rise_slope = -1
let fall_slope = -1
meas tran rise_slope find slope at=$&rise_out
meas tran fall_slope find slope at=$&fall_out
echo "delay $&rise_in $&rise_out $&fall_in $&fall_out" >> jitter.txt
echo "slope $&rise_slope $&fall_slope" >> jitter.txt

* input level that holds the stage output at vdd/2
dc vin 0 $&supply 1m
let trip = -1
meas dc trip when v(b)=$&half cross=1
let from = trip - 2m
let to = trip + 2m
dc vin $&from $&to 1u
let fine = -1
meas dc fine when v(b)=$&half cross=1
echo "trip $&fine" >> jitter.txt
let trip = fine

* input of the stage at the switching point, onto the copy
alter vin dc = $&trip
op
let a_level = v(a)
let mid_level = v(xstage.mid)
let out_level = v(b)
echo "op $&a_level $&out_level" >> jitter.txt
alter vcopy dc = $&a_level
alter vmid dc = $&mid_level

* capacitance at the held output, from the imaginary part of its current at 10 GHz
alter vhold acmag = 1
ac lin 1 10g 10g
let current_a = imag(i(vsense))
echo "capacitance $&current_a" >> jitter.txt
alter vhold acmag = 0

* noise current into the held output
alter vmid acmag = 1
noise v(sense_out) vmid dec 10 10meg 100g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata jitter_noise.txt onoise_spectrum
rusage time
.endc

.end
