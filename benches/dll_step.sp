dll reference step from 12 to 4 ns while enabled
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/dll.sp
.param slow_cycles=60
.param fast_cycles=220
.param step={(slow_cycles+1)*12n}

* supply and stimuli
* the reference switches between two sources while both are low, so no edge is cut
Vdd vdd 0 {vdd}
Vslow slow 0 pulse(0 {vdd} 12n 100p 100p {6n-100p} 12n)
Vfast fast 0 pulse(0 {vdd} {step} 100p 100p {2n-100p} 4n)
Bref ref_source 0 v = time < {step-500p} ? v(slow) : v(fast)
Rref ref_source ref_clk 200
Ven enable_source 0 pwl(0 0 {4.3*12n} 0 {4.3*12n+200p} {vdd})
Ren enable_source dll_en 1k

* device under test
XDLL ref_clk dll_en vctrl vdd 0 dll

* mirror load on vctrl, as in the dll bench
XMIRROR 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=618 l=0.7 ad=179.22 as=179.22 pd=1236.58 ps=1236.58 ; 206 starvers of 3 by 0.7

* step ceiling as in the dll bench
.tran 25p {step+fast_cycles*4n}
.options klu
.save v(vdd) v(dll_en) v(vctrl) v(xdll.guard) v(xdll.line_in) v(xdll.xline.t4) v(xdll.xline.t8) v(xdll.xline.t12) v(xdll.xline.t16)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata dll_step.dat v(vdd) v(dll_en) v(vctrl) v(xdll.guard) v(xdll.line_in) v(xdll.xline.t4) v(xdll.xline.t8) v(xdll.xline.t12) v(xdll.xline.t16)
rusage time
.endc
.end
