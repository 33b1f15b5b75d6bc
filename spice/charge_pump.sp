.subckt charge_pump upb dn en vctrl vdd vss

* replica starver and up mirror
XNREP replica vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two thirds of a stage starver sets the pump current
XPREP replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide diode, the up source keeps 0.3 V of headroom
XPUP up_source replica vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as PREP
XSUP vctrl upb up_source vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; switch

* down source on vctrl itself
XSDN vctrl dn down_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
XNDN down_source vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as NREP, its gate on vctrl like every starver

* precharge to vdd while disabled
XPPRE vctrl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulls vctrl to vdd within a few cycles
.ends
