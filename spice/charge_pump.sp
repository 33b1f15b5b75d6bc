.subckt charge_pump upb dn en vctrl vdd vss

* static error budget under mismatch at ss_hot and 4 ns, sigma: up against down current about 2.5%
* over the 370 ps that both switches are on, 9 ps; phase detector paths 10 ps; reference against
* feedback stage 8 ps; worst of 12 fixed-seed samples within 40 ps

* replica starvers and up mirror reference, two units each, mirrored onto the four up units
* two replica units draw 0.11 mW less at tt than four, for about a fifth more up current mismatch
* a copy of the up switch sits under each diode unit, so PREP and PUP see the same drain voltage
XNREP1 pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a copy of the stage starver, one of two
XNREP2 pbias vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XNREP1
XSREP1 pbias vss replica_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; one unit of the up switch, always on
XSREP2 pbias vss replica_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XSREP1
XPREP1 replica_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror reference, one of two
XPREP2 replica_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XPREP1

* up source steered between vctrl and the idle node
* both switches stay on the same node voltage, so the source node holds its level when the current moves
XPUP1 up_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as PREP, one of four
XPUP2 up_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as PREP, one of four
XPUP3 up_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as PREP, one of four
XPUP4 up_node pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as PREP, one of four
XSUP1 vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP, one of four
XSUP2 vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP, one of four
XSUP3 vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP, one of four
XSUP4 vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP, one of four
XSUI1 idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP, one of four
XSUI2 idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP, one of four
XSUI3 idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP, one of four
XSUI4 idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as SREP, one of four

* down source, four stage starvers, steered the same way
XNDN1 down_node vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver, one of four
XNDN2 down_node vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver, one of four
XNDN3 down_node vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver, one of four
XNDN4 down_node vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver, one of four
XSDN vctrl down_gate down_node vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; short switch, little channel charge
XSDI idle down_idle_gate down_node vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as SDN

* idle node held at vctrl
* a diode of four starvers carries four replica currents, so it settles where the starvers sit
XPID1 idle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as PREP, one of four
XPID2 idle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as PREP, one of four
XPID3 idle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as PREP, one of four
XPID4 idle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as PREP, one of four
XNID1 idle idle vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver, one of four
XNID2 idle idle vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver, one of four
XNID3 idle idle vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver, one of four
XNID4 idle idle vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver, one of four

* switch drivers, alike for up and down
* each output switch closes two gates after its input and each idle switch opens one gate later,
* so the idle branch takes any overlap and the switch-off gap falls on the idle node, never on vctrl
XNUA up_1 upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a large final inverter
XPUA up_1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a large final inverter
XNUB up_gate up_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sharp edges on the switch gates
XPUB up_gate up_1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; sharp edges on the switch gates
XNUC up_2 up_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a large final inverter
XPUC up_2 up_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a large final inverter
XNUD up_idle_gate up_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sharp edges on the switch gates
XPUD up_idle_gate up_2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; sharp edges on the switch gates
XNDA down_1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; narrower than XNUA, so the down switch turns on later; at W 1 the pump bench left 6 to 37 ps of excess down charge
XPDA down_1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a large final inverter
XNDB down_gate down_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sharp edges on the switch gates
XPDB down_gate down_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; slow rise, so the down window is as long as the up window with 2 fF on each gate line
XNDC down_2 down_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a large final inverter
XPDC down_2 down_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives a large final inverter
XNDD down_idle_gate down_2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sharp edges on the switch gates
XPDD down_idle_gate down_2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; sharp edges on the switch gates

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
