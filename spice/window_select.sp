.subckt window_select tapa tapb1 tapb2 tapb3 tapb4 select1 select2 select3 select4 start stop vctrl vdd vss

* stop driver, a starved and-or-invert mux
* the select device sits next to the output, so taps of unselected legs cannot share charge with stop
* every leg has its own starver, so the selected leg and the start leg share charge with equal nodes
XNSTOP1a stop select1 stop_leg1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stack of two, sized with the starver
XNSTOP1b stop_leg1 tapb1 stop_starved1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stack of two, sized with the starver
XSSTOP1 stop_starved1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver
XNSTOP2a stop select2 stop_leg2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stack of two, sized with the starver
XNSTOP2b stop_leg2 tapb2 stop_starved2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stack of two, sized with the starver
XSSTOP2 stop_starved2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver
XNSTOP3a stop select3 stop_leg3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stack of two, sized with the starver
XNSTOP3b stop_leg3 tapb3 stop_starved3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stack of two, sized with the starver
XSSTOP3 stop_starved3 vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver
XNSTOP4a stop select4 stop_leg4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stack of two, sized with the starver
XNSTOP4b stop_leg4 tapb4 stop_starved4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; stack of two, sized with the starver
XSSTOP4 stop_starved4 vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver
* stop returns only once all four taps are low, and floats high for at most three taps before its own rises
* tapb1 is next to the output, so the stack nodes are cut off before any selected tap can rise
XPSTOP4 stop_up3 tapb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge only
XPSTOP3 stop_up2 tapb3 stop_up3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge only
XPSTOP2 stop_up1 tapb2 stop_up2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge only
XPSTOP1 stop tapb1 stop_up1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge only

* stop hold while it waits for its selected tap
* an off pmos, so its pull-up follows the leakage of the off legs that it must beat (over ten times
* their leakage at ff_hot) and takes nothing measurable from the starved fall
XPHOLD stop vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; leakage pull-up, 0.5 nA at ff_hot

* stop closed, read with a low threshold (0.67 to 0.76 V over the corners)
* the sense gates have the gate area of the start gates that stop drove before
XNSHUT shut stop vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 ; strong, lowers the threshold
XPSHUT shut stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, lowers the threshold
XNOPEN shut_b shut vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic inverter
XPOPEN shut_b shut vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic inverter

* stop finisher, pulls the rest of the starved fall down once stop is below the threshold
* at a 12 ns reference and ff_hot the starved tail took 1.8 ns from vdd/2 to 50 mV, and the reset returned with stop near 1 V
* enabled by tapa, which falls four taps before the stop pull-up stack can turn on, so it never fights the return
XNFINa stop shut stop_finish vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unstarved
XNFINb stop_finish tapa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate on tapa

* start driver, a starved nand of tapa and the closed stop, built as one stop leg
* start returns only once stop is below the sense threshold and finishing, so IN is isolated before the photodiode reset
XNSTARTa start shut_b start_leg vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as the stop legs
XNSTARTb start_leg tapa start_starved vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as the stop legs
XSSTART start_starved vctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the stage starver
XPSTARTa start shut_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge
XPSTARTb start tapa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak idle pull-up, gate area as a stop pull-up input

* start load trim, for the three stop legs, the sense gates and the finisher drain on stop
* sized for equal start and stop fall delays from one tap at 4 and 12 ns references
XPHOLDSTART start vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XPHOLD, keeps the start and stop loads equal
XNTRIM vss start vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; gate capacitance only, 38 ps of start delay per um at 4 ns and tt

* wire estimates
Cwire_start start vss 2f
Cwire_stop stop vss 2f
.ends
