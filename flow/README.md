# Sequencer flow

The sequencer (rtl/sequencer.sv) is synthesized, placed and routed by the stock OpenROAD flow
scripts in $FLOW_HOME on the sky130hd platform (sky130_fd_sc_hd) at a 4 ns clock. The routed design
is then timed again at the slow and at the fast corner, with one corner loaded at a time. `make flow`
runs both steps in build/flow, which is emptied first, and takes about two minutes on two threads
(`FLOW_THREADS`). `make seq` runs the sequencer's benches and the flow and fails if any of their
figures misses its limit.

## Settings

| Setting | Value |
|---|---|
| clock | ref_clk on port clk, 4 ns |
| input and output delay | 0.8 ns on every port but the clock, inputs driven by inv_2, outputs loaded with 20 fF |
| derate | 0.95 early, 1.05 late, in the constraints |
| slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| repair margins | 0.1 ns for setup and for hold |
| floorplan | 40% core utilization, square, placement density 0.55 |
| synthesis | slang frontend, mapped with the slow library, no half adders, no 1x registers |

The flow's own `make lvs` is not used, because it fails as installed.

## Figures

| Figure | Meaning |
|---|---|
| `violations` | `route_drc` plus `antenna_nets` |
| `route_drc` | violations left by the detailed router after its last pass, from its log and checked against its report |
| `antenna_nets` | nets that break the antenna rule in the check after detailed routing |
| `setup_slack_ns`, `hold_slack_ns` | worst slack of the two corners, with each corner's figure printed beside it |
| `flow_s` | wall time of the flow and the timing runs |

Timing reads the final database with the parasitics that the flow extracted and the project's own
constraints. A failed step, a missing report, a timing log with a warning or an error, the wrong
library for its corner, an unconstrained slack and any unparsed line stop the script with a
non-zero exit.

## Setup margin

The worst setup slack at the slow corner is 23 ps. The worst paths start at the cycle and
last_cycle registers, pass the end-of-shot compare and end at the output registers, which are
decoded from the next state. Trial runs with the core utilization between 25 and 50% and the setup
repair margin between 0.1 and 0.3 ns ended between -0.24 and +0.02 ns, so a small change to the RTL
or to these settings can make the slack negative. Decoding the end of a shot one cycle ahead in a
register of its own would take the compare off these paths.
