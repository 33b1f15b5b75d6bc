.subckt charge_pump upb dn en vctrl vdd vss

* replica starver and up mirror, built from the same units as the up and down sources
* static error budget, sigma(t_err) = sigma(dI/I) x t_r: a source unit carries 0.98% sigma(I), a mirror
* unit 1.42% (30 draws each at ss, 85 C), so four of each on either side give 1.22%, or 1.8 ps at a
* 150 ps reset pulse, within the 8 ps at ss_hot and ff_hot, 4 and 12 ns
* a copy of the up switch sits under each diode unit, so PREP and PUP see the same drain voltage
XNREP1 pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; source unit, 6.3 um2 and L 1.4 for 0.98% sigma(I)
XNREP2 pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1
XNREP3 pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1
XNREP4 pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1
XSREP1 pbias vss replica_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; one unit of the up switch, always on
XSREP2 pbias vss replica_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1
XSREP3 pbias vss replica_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1
XSREP4 pbias vss replica_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1
XPREP1 replica_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror unit, 11.2 um2 and L 0.7 for 1.42% sigma(I)
XPREP2 replica_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1
XPREP3 replica_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1
XPREP4 replica_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1

* up source steered between vctrl and the idle node
* both switches stay on the same node voltage, so the source node holds its level when the current moves
XPUP1 up_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1, one of four
XPUP2 up_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1, one of four
XPUP3 up_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1, one of four
XPUP4 up_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1, one of four
XSUP1 vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1, one of four
XSUP2 vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1, one of four
XSUP3 vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1, one of four
XSUP4 vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1, one of four
XSUI1 idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1, one of four
XSUI2 idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1, one of four
XSUI3 idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1, one of four
XSUI4 idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP1, one of four

* down source, four units as NREP, steered the same way
XNDN1 down_node vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1, one of four
XNDN2 down_node vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1, one of four
XNDN3 down_node vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1, one of four
XNDN4 down_node vctrl vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1, one of four
XSDN vctrl down_gate down_node vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; short switch, little channel charge
XSDI idle down_idle_gate down_node vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as SDN

* idle node held at vctrl
* a diode of four source units carries four replica currents, so it settles where the sources sit
XPID1 idle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1, one of four
XPID2 idle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1, one of four
XPID3 idle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1, one of four
XPID4 idle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as PREP1, one of four
XNID1 idle idle vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1, one of four
XNID2 idle idle vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1, one of four
XNID3 idle idle vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1, one of four
XNID4 idle idle vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.4 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as NREP1, one of four

* switch drivers, alike for up and down
* each output gate and its idle gate are a cross-coupled pair: an output switch closes before its idle
* switch opens and opens only after its idle switch has closed, so the source node is never left floating
XNUA up_1 upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the detector output
XPUA up_1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load on the detector output
XNUC up_2 up_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feeds the idle gate
XPUC up_2 up_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; feeds the idle gate
XNUB0 up_gate up_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; closes the up switches fast
XNUB1 up_gate up_idle_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as NUB0
XPUB0 up_b0 up_1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; series pair, opens the up switches
XPUB1 up_gate up_idle_gate up_b0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as PUB0
XNUD0 up_idle_gate up_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; closes the idle switches fast
XNUD1 up_idle_gate up_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as NUD0
XPUD0 up_d0 up_2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; series pair, opens the idle switches
XPUD1 up_idle_gate up_gate up_d0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as PUD0
XNDA down_1 dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the detector output
XPDA down_1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load on the detector output
XNDC down_2 down_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; feeds the idle gate
XPDC down_2 down_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; feeds the idle gate
XPDB0 down_gate down_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; closes the down switch
XPDB1 down_gate down_idle_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as PDB0
XNDB0 down_b0 down_1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; series pair, opens the down switch with the up switch, W 3 left 110 ps of down charge at ff_cold
XNDB1 down_gate down_idle_gate down_b0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as NDB0
XPDD0 down_idle_gate down_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; closes the idle switch
XPDD1 down_idle_gate down_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as PDD0
XNDD0 down_d0 down_2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; series pair, opens the idle switch
XNDD1 down_idle_gate down_gate down_d0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as NDD0

* wire estimates
* each driver output and switch gate line runs over its switch units, about 20 um of metal 1
Cwire_up_1 up_1 vss 2f
Cwire_up_2 up_2 vss 2f
Cwire_up_gate up_gate vss 2f
Cwire_up_idle_gate up_idle_gate vss 2f
Cwire_down_1 down_1 vss 2f
Cwire_down_2 down_2 vss 2f
Cwire_down_gate down_gate vss 2f
Cwire_down_idle_gate down_idle_gate vss 2f

* precharge to vdd while disabled
XPPRE1 precharge en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked and long, leaks little into vctrl in lock
XPPRE2 vctrl en precharge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as PPRE1
.ends
