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
| synthesis | slang frontend, mapped with the slow library, no half adders, 1x registers allowed |
| clock gates | flow/clock_gate.v in place of rtl/clock_gate.sv, a sky130_fd_sc_hd__dlclkp_1; the count and frame gates upsized to dlclkp_2 |
| clock tree | none (flow/cts.tcl): ref_clk drives four registers and three clock gates, each gate its own registers |
| ports | not buffered; the registered outputs drive the 20 fF load themselves |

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

## Clock gating

Only arm, window, acc and shot_end are clocked on every edge. The cycle counter, the shot counter
and the frame registers (phase, settings, rn_rst, sel, busy, ready, missed) sit behind one clock
gate each, which opens only for the edges that change them. At the shortest period the counter and
frame gates stay closed through the shots, and the shot gate opens once per shot.

Before clock tree synthesis the clocks are ideal, so synthesis, placement and their repairs take
the gated registers as launching on the clock edge. The 0.35 to 0.6 ns of the gates appears only
afterwards, and the repair after global routing does not make it up at the enable of a gate. The
enables and the next-state decode are therefore kept short in the RTL: the start check reads the
low bits of the counter, ready is decoded from the counter rather than from its next value, and no
data of the frame registers comes from fired or acc.

The worst setup slack at the slow corner is 0.149 ns, from the shot counter through the last-shot
compare to arm. The enables have 0.31 ns (frame gate), 0.46 ns (shot gate) and 0.60 ns (counter
gate). With no clock tree the clock port loads ref_clk with seven clock pins, about 30 fF with its wire.
