dll lock from minimum delay
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/dll.sp
.param tref_ns=4
.param tref={tref_ns*1n}
* long enough for the slowest lock and its 32-cycle tail, so a later lock leaves no lock figure and fails its row
.param cycles={tref_ns < 8 ? 150 : 100}

* supply and stimuli
Vdd vdd 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} {tref} 100p 100p {tref/2-100p} {tref})
Rref ref_source ref_clk 200
Ven enable_source 0 pwl(0 0 {4.3*tref} 0 {4.3*tref+200p} {vdd})
Ren enable_source dll_en 1k

* device under test
XDLL ref_clk dll_en vctrl vdd 0 dll

* mirror load on vctrl
* the 206 starvers of the mirror line and its 16 window selects are lumped in one gate, as they sit idle
XMIRROR 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=618 l=0.7 ad=179.22 as=179.22 pd=1236.58 ps=1236.58 ; 206 starvers of 3 by 0.7

* a 25 ps step ceiling resolves the pump switch edges, which take about 20 ps at ff_hot
* at 50 ps the ff_hot loop settled 40 ps short at 4 ns, against 7 ps long at 25 ps and 8 ps short at 12.5 ps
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
