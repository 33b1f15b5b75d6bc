# adaptive-streak-row datasheet

The streak row holds 16 time-gated pixels that accumulate the charge of repeated light pulses on their readout nodes, behind a DLL of 16 current-starved stages that sets 250 ps a tap at a 4 ns reference. This page is written by `make datasheet` from the last signoff run, signoff run of e34d0fc, 2026-12-22 23:16 UTC. Each figure gives its view in parentheses:

| View | Circuit simulated |
|---|---|
| extracted | pixel row extracted from its layout (capacitance only), other blocks from their schematics |
| schematic | every block from its schematic |
| model | the real-number model |
| layout | the drawn pixel row |
| routed | the sequencer's routed netlist, its parasitics and Liberty |
| extracted and routed | the extracted view of the analog blocks with the routed view of the sequencer |

## Main curves

![Captured profile against the light pulse at tt (row bench, extracted).](datasheet_profile.png)

Captured profile against the light pulse at tt (row bench, extracted).

![V_RN of the peak pixel after each shot of the light frame at tt (row bench, extracted).](datasheet_vrn.png)

V_RN of the peak pixel after each shot of the light frame at tt (row bench, extracted).

![Tap times after the trigger and their INL at tt (taps bench, schematic).](datasheet_taps.png)

Tap times after the trigger and their INL at tt (taps bench, schematic).

![RN step of one shot against IN at two Acc widths at tt (transfer bench, extracted).](datasheet_transfer.png)

RN step of one shot against IN at two Acc widths at tt (transfer bench, extracted).

![Drawn pixel row](pixel_row.png)

The drawn pixel row (layout, from `make layout-picture`).

## Timing

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| t0, trigger to tap 0 (ns) | 0.93 (schematic) | 1.099 (schematic) | 1.117 (schematic) | 0.8168 (schematic) | 0.8451 (schematic) |
| first window opens, tap 1 (ns) | 1.191 (schematic) | 1.344 (schematic) | 1.382 (schematic) | 1.085 (schematic) | 1.118 (schematic) |
| last window closes, tap 20 (ns) | 5.919 (schematic) | 6.102 (schematic) | 6.106 (schematic) | 5.794 (schematic) | 5.821 (schematic) |
| lock from enable at 4 ns, vctrl starting at vdd (cycles) | 38 (schematic) | 39 (schematic) | 69 (schematic) | 25 (schematic) | 37 (schematic) |
| wait after enable before the first frame, vctrl starting at vdd (locked corners' settle_cycles) | 68 cycles, 0.272 us | 69 cycles, 0.276 us | 94 cycles, 0.376 us | 56 cycles, 0.224 us | 67 cycles, 0.268 us |

Both lock figures start from vctrl at vdd, which it reaches once dll_en has been held low while vdd ramps up and for 2 us after.

The capture range after the trigger runs from the first window's opening to the last one's closing, taken at the pixel switch gates. The aperture of each pixel opens and closes before its gate edges (design notes, "Aperture of a pixel"), by the offsets that the model bench prints.

| Aperture (model bench fit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| open offset (ps) | -239 (extracted) | -231 (extracted) | -278 (extracted) | -187 (extracted) | -200 (extracted) |
| close offset, dim pixel (ps) | -145 (extracted) | -152 (extracted) | -177 (extracted) | -94.9 (extracted) | -75.8 (extracted) |
| close offset, bright pixel (ps) | -59.5 (extracted) | -107 (extracted) | -120 (extracted) | 18.4 (extracted) | 59.3 (extracted) |

## Budgets

### Static phase error

| Term (ps) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pump net charge on coincident edges, over I_cp | 3.11 (schematic) | 19.6 (schematic) | 17.9 (schematic) | 18.3 (schematic) | 8.67 (schematic) |
| line error at 4 ns, nominal | 2.55 (schematic) | 14.6 (schematic) | 17.3 (schematic) | 2.74 (schematic) | 3.34 (schematic) |
| line error at 12 ns, nominal | 3.22 (schematic) | 10.5 (schematic) | 18.7 (schematic) | 7.27 (schematic) | 1.36 (schematic) |
| phase detector reset pulse | 234 (schematic) | 310 (schematic) | 342 (schematic) | 160 (schematic) | 199 (schematic) |

Under fixed-seed mismatch at ss_hot and 4 ns the worst line error is 25.3 (schematic) (ss_hot tref_ns=4 sample 9), with a spread of 5.89 (schematic) ps (one sigma over the samples). The paths of the phase detector are not measured apart from the loop, so their share is missing.

### Tap mismatch

- INL under mismatch (taps): worst 0.347 (schematic) at ff_cold sample 10, spread 0.0658 (schematic).
- DNL under mismatch (%): worst 22.3 (schematic) at ff_cold sample 11, spread 3.85 (schematic).
- INL, nominal (taps): worst 0.0974 (schematic) at ff_hot, spread 0.0317 (schematic).
- DNL, nominal (%): worst 5.02 (schematic) at ff_cold, spread 1.88 (schematic).

### Transfer nonlinearity

- peak pixel V_RN over 16 shots, line error (% of full signal): worst 0.224 (extracted) at ff_hot.
- transfer slope at a 3 ns Acc pulse against 30 ns (%): worst 1.76 (extracted) at ss_cold.
- V_RN over 32 half shots, line error (% of full signal): worst 1.27 (extracted) at ff_hot.

### Noise

| Term (mV rms at the column) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| kTC of RN | 0.178 (schematic) | 0.166 (schematic) | 0.166 (schematic) | 0.192 (schematic) | 0.192 (schematic) |
| kTC of IN | 0.0611 (schematic) | 0.0581 (schematic) | 0.0581 (schematic) | 0.0643 (schematic) | 0.0643 (schematic) |
| follower and sink | 0.222 (schematic) | 0.222 (schematic) | 0.222 (schematic) | 0.221 (schematic) | 0.221 (schematic) |
| read noise, total | 0.291 (schematic) | 0.283 (schematic) | 0.283 (schematic) | 0.3 (schematic) | 0.3 (schematic) |

### Jitter

| Term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stage jitter (fs rms) | 1.7e+03 (schematic) | 283 (schematic) | 1.07e+03 (schematic) | 2.54e+03 (schematic) | 4.49e+03 (schematic) |
| master line, 16 stages (ps rms) | 6.79 (schematic) | 1.13 (schematic) | 4.27 (schematic) | 10.2 (schematic) | 18 (schematic) |

The jitter is an estimate from .noise of one stage at its switching point, the noise current integrated over one stage delay and turned into time by the edge slope.

## Power at tt, 4 ns reference and 50 MHz shots

| Block | Power (mW) |
|---|---|
| DLL with its master line, phase detector and pump | 1.53 (schematic) |
| mirror line, launch, window selects, row drivers and pixel row on vdd | 0.25 (extracted) |
| Acc gate rail (vacc) | 0.0082 (extracted) |
| photodiode reset rail (vrpd) | 0.00326 (extracted) |
| analog blocks | 1.8 (extracted) |
| sequencer registers | 0.0736 (routed) |
| sequencer logic | 0.0246 (routed) |
| sequencer clock gates and clock nets | 0.0263 (routed) |
| sequencer | 0.124 (routed) |
| whole IP | 1.92 (extracted and routed) |

The DLL figure comes from the dll bench at 4 ns, its supply current at the corner's 1.8 V, and the second line is the row bench's vdd power less it. The sequencer's figures are OpenSTA's power of the flow's routed netlist with its extracted parasitics and the typical Liberty (sky130_fd_sc_hd__tt_025C_1v80), over the same 16 shots, with the activity of that netlist co-simulated beside the sequencer that drives the row.

## Model

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| V_RN after 16 shots, model against transistors (% of full signal) | 1.39 (model against extracted) | 0.797 (model against extracted) | 1.1 (model against extracted) | 1.74 (model against extracted) | 1.72 (model against extracted) |
| V_RN drop of the peak pixel, transistors (mV) | 727.5 (extracted) | 540.2 (extracted) | 709.3 (extracted) | 736 (extracted) | 899.9 (extracted) |
| V_RN drop of the peak pixel, model (mV) | 727.6 (model) | 541.2 (model) | 708.6 (model) | 733.1 (model) | 899.9 (model) |

The model bench fits the model's parameters from block runs at each corner and compares its V_RN after the 16th shot of a light frame with one whole-row run on the transistors.
