dll loop released near its lock point
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/dll.sp
.param tref_ns=4
.param tref={tref_ns*1n}
.param vctrl_4ns=0.85
.param vctrl_12ns=0.7
.param vctrl_start={tref_ns < 8 ? vctrl_4ns : vctrl_12ns}
.param cycles={tref_ns < 8 ? 80 : 60}

* supply and stimuli, as in the dll bench
Vdd vdd 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} {tref} 100p 100p {tref/2-100p} {tref})
Rref ref_source ref_clk 200
Ven enable_source 0 pwl(0 0 {1.3*tref} 0 {1.3*tref+200p} {vdd})
Ren enable_source dll_en 1k

* device under test
XDLL ref_clk dll_en vctrl vdd 0 dll

* mirror load on vctrl, as in the dll bench
XMIRROR 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=618 l=0.7 ad=179.22 as=179.22 pd=1236.58 ps=1236.58 ; 206 starvers of 3 by 0.7

* the operating point holds vctrl at the corner's lock level, and the precharge lifts it little before the enable
.ic v(vctrl)={vctrl_start}

* step ceiling and method as in the dll bench
.tran 25p {cycles*tref}
.options klu
.save v(vdd) v(dll_en) v(vctrl) v(xdll.line_in) v(xdll.xline.t16) v(xdll.fb) v(xdll.guard) i(vdd) v(xdll.upb) v(xdll.dn) v(xdll.xpump.up_gate) v(xdll.xpump.down_gate)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata dll.dat v(vdd) v(dll_en) v(vctrl) v(xdll.line_in) v(xdll.xline.t16) v(xdll.fb) v(xdll.guard) i(vdd) v(xdll.upb) v(xdll.dn) v(xdll.xpump.up_gate) v(xdll.xpump.down_gate)
rusage time
.endc
.end
