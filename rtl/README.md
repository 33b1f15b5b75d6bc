# Sequencer benches

The sequencer has three Icarus benches. tb_sequencer checks its pins against a stand-in for the row
(`make sequencer-bench`). tb_sequencer_model runs it around the row model at the model's nominal
values, and tb_sequencer_reset checks its outputs after reset. `make seq-bench` runs the last two and
prints their figures, and fails only when a simulation cannot finish.

## Bench around the model

The reference period is 4 ns and the model's line is locked before the first frame. The sequencer's
outputs reach the model 160 ps after the reference edge, as in the co-simulation. Every cycle the
bench compares arm, window, acc, rn_rst, sel, busy and ready with the frame timing: two start
cycles, N shots of the given period with arm in shot cycles 0 to 2, window in shot cycle 0 and acc
in shot cycle 2, then sel, and ready 16 cycles later. missed must stay low until the fired check at
the end of shot cycle 2 of the first shot without a launch, and must be high through the readout of
that frame. Every shot is checked at the model for its launches, its launch time, its transfers
and the step of RN on every pixel, and RN must be at its reset level before the first shot and
after the frame.

| Frame | Shots | Period | Triggers |
|---|---|---|---|
| full frame | 16 | 5 | 1 ns after the edge of shot cycle 0 |
| single shot | 1 | 5 | normal, request and release driven on a clock edge |
| longest frame | 32 | 5 | normal, release on a clock edge |
| 10 MHz shots | 16 | 25 | normal, request on a clock edge |
| missed trigger | 16 | 5 | none in shot 6, then a clean frame |
| single shot without a trigger | 1 | 25 | none |
| late triggers | 16 | 5 | 3.5 ns into shot cycle 0 in shots 2 and 11 |
| late trigger at 10 MHz | 4 | 25 | late in shot 3 |
| double trigger in shot cycle 0 | 16 | 5 | two pulses of 1 ns in shot 5, 2 ns apart |
| second trigger in shot cycle 1 | 16 | 5 | a second pulse 1 ns into shot cycle 1 of shot 9 |
| second trigger in shot cycle 2 | 16 | 5 | a second pulse 1 ns into shot cycle 2 of shot 13 |
| early trigger | 8 | 5 | rises 1 ns before the window of shot 3 and stays high into it |
| trigger after the window | 4 | 25 | 1 ns into shot cycle 1 of shot 1 only |

A request driven on a clock edge is written as a register would write it, so that edge still sees
the old level and the frame starts one edge later.

The bench prints every failure, then `checks` and `failures`.

### Second trigger

A trigger outside shot cycle 0 is ignored. The launch flop takes window or its own output as data,
so once a shot has launched, a second trigger in shot cycle 1 or 2 holds the flop set, and the frame
with a second trigger 1 ns into shot cycle 1 must launch once and raise no missed flag.

## Reset test

The test starts with every input and register unknown and no clock, asserts rst_n, and counts the
output bits that are x or z at each sample: before the first clock edge, while reset is held with
unknown inputs, in idle after the release, and through a frame. It then sets every register and the
latch of every clock gate, but the phase, to x in the middle of a shot and repeats this with a
release on a clock edge while frame is high. Icarus cannot force an enumerated variable to x, so the
phase keeps its value there. The test prints `reset_samples` and `reset_unknowns`.
