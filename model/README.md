# Row model

The model is a timed real-number SystemVerilog description of the streak row. It runs in Icarus
Verilog with the RTL sequencer driving it, and it is held to the transistors by the model bench,
which compares V_RN after the 16th shot of a light frame with a whole-row run at the same corner.

## Equations

The master line starts from its minimum delay at enable and settles by the loop gain once a
reference period:

    D(n+1) = D(n) + g (T_ref - D(n)),    D(0) = D_min

and at lock it keeps the static error of the block run, D = T_ref + e_line.

Tap k (1 to 20) of the mirror line crosses vdd/2 at

    t_k = t_trig + t0 + (k + INL_k) D / 16

Pixel p's Start gate falls at t_(p+1) + d_start,p and its Stop gate at t_(p+1+L) + d_stop,p, where L
is the window length in taps (1 to 4, from win0 and win1). The aperture opens at the Start edge plus
the open offset, and closes at the Stop edge plus a close offset that is interpolated linearly in
the level of IN at the Stop edge, between a dim and a bright aperture run. The photocharge of a
shot is the photocurrent integrated over the aperture,

    Q = integral of I_ph(t) dt from t_open to t_close

and IN at the Stop edge is V_open - Q / C_window.

The Acc gate opens when acc is high and the last Stop has fallen, and closes after acc falls:

    T_acc = (t_acc,fall + d_acc,fall) - max(t_acc,rise + d_acc,rise, t_stop,15 + d_acc,gate)

In the subthreshold tail the barrier level climbs with ln T_acc (R8 of the design review), so the
dark step and the gain, fitted at two widths, are evaluated at the frame's own width:

    x = ln(T_acc / T_short) / ln(T_long / T_short)
    s_dark = s_short + x (s_long - s_short),    G = G_short + x (G_long - G_short)

The gain bends with the charge, and every step shrinks as RN falls below its reset level V_reset,
because the Acc device then keeps less of its drain voltage:

    s_dark <- s_dark + k_RN (V_RN - V_reset),    G <- G + (G2_short + x (G2_long - G2_short)) Q

Each transfer then lowers RN by the dark step, the photocharge through the gain and the feedthrough
of the falling Acc gate (D8):

    V_RN <- V_RN - (s_dark + G Q + V_ft)

RN returns to its reset level while rn_rst is high, and the column reads
V_col = a_f V_RN + b_f while sel is high.

## Parameters

The parameter file holds one `name value` pair a line, in SI units (s, V, F, A, V/C), and `#`
starts a comment. `make model` writes it from block runs at one corner (build/model/CORNER/params.txt);
it is generated and never committed. A name that the file leaves out keeps the model's nominal
value, and an unknown name stops the model.

| Name | Meaning |
|---|---|
| `tref_s` | reference period of the block runs |
| `line_delay_min_s` | D_min, master line delay at enable |
| `loop_gain` | g, fraction of the line's delay error removed each reference period |
| `line_error_s` | e_line, line delay less the reference period at lock |
| `t0_s` | trigger at vdd/2 to tap 0 of the fitted tap line |
| `tap_inl_K` | INL_k of tap K (1 to 20), in taps |
| `start_delay_P` | d_start of pixel P (0 to 15), its tap to its Start gate at vdd/2 |
| `stop_delay_P` | d_stop of pixel P, its tap to its Stop gate at vdd/2 |
| `fired_delay_s` | tap 20 to the fired flag |
| `open_offset_s` | aperture opening less the Start gate edge (negative is early) |
| `close_offset_dim_s`, `close_offset_bright_s` | aperture closing less the Stop gate edge |
| `in_dim_v`, `in_bright_v` | level of IN at the Stop edge in the dim and the bright aperture runs |
| `in_open_v` | V_open, level of IN when the aperture opens |
| `c_window_f` | C_window, capacitance that the photocharge discharges in the window |
| `acc_rise_delay_s`, `acc_fall_delay_s` | acc edges to the Acc gate edges |
| `acc_gate_delay_s` | last Stop edge to the Acc gate rising, with acc already high |
| `acc_short_s`, `acc_long_s` | T_short and T_long, Acc gate widths of the two pixel runs |
| `dark_short_v_P`, `dark_long_v_P` | s_short and s_long of pixel P, RN step of a dark shot before the Acc gate falls |
| `gain_short_P`, `gain_long_P` | G_short and G_long of pixel P, in V/C |
| `feedthrough_v_P` | V_ft of pixel P, RN step as the Acc gate falls |
| `rn_reset_v_P` | RN of pixel P once its reset has released |
| `rn_slope` | k_RN, change of a step per volt of RN, common to the row (0 without it) |
| `gain2_short`, `gain2_long` | G2_short and G2_long, change of the gain per collected charge, in V/C², common to the row (0 without them) |
| `follower_gain`, `follower_offset_v` | a_f and b_f of the column follower |

The light is the bench's, not a fitted parameter: a gaussian of peak `light_peak_a`, FWHM
`light_fwhm_s` and delay `light_delay_s` after each trigger of a lit shot, the same on every
photodiode.

A later line for the same name wins. The simulation stops with a non-zero exit on a parameter file
that cannot be opened, on a line that is not one name and one number, on an unknown name and on an
index outside the row (taps 1 to 20, pixels 0 to 15, written without leading zeros). It also stops
on values that leave an equation undefined: `c_window_f` not positive, `acc_short_s` and
`acc_long_s` equal or not positive, `in_dim_v` equal to `in_bright_v`, and negative fired or acc
delays. Without a parameter file the model keeps nominal values, which are round design figures
at tt and not a fit.

## Behaviour at the pins

The launch flop samples window or its own output on a rising trigger while arm is high, and arm
low clears it, as in the launch circuit. A launch is the flop's output rising, so a trigger that is
already high when the window opens, or one that comes after the window, launches nothing, and a
second rising trigger after a launch leaves the flop set. Tap 20 returns one
launch offset and 20 taps after the clear, and fired follows tap 20 by `fired_delay_s` on both
edges. The window length is L = 1 + win0 + 2 win1.

The row driver copies the last Stop from tap 20 through one Stop leg at every window length, so
t_stop,15 in the T_acc equation is t_20 + d_stop,15, the Stop edge of pixel 15 at a 4-tap window.
The Acc gate also closes `acc_gate_delay_s` after tap 20 returns if that comes before acc falls,
because the return edge has no fitted delay of its own. A shot without a launch opens no gate and
moves nothing, and a transfer while rn_rst is high leaves RN at its reset level.

The close offset and IN at the Stop edge are solved together by iteration until the charge changes
by less than 1e-12 of itself. An aperture that does not settle within 50 iterations stops the model.

The model has no floor on RN, so 32 full-signal shots take RN below the follower's range, where
the transistors would compress. The launch offset, the gate delays and the
aperture offsets are those of the block runs at `tref_s` and are not scaled with the line delay, so
at other periods only the taps follow D.

## State for testbenches

| Variable | Meaning |
|---|---|
| `vrn[P]`, `col[P]` | V_RN and the column of pixel P (column 0 V while sel is low) |
| `signal_v[P]` | the part of RN's fall since its reset that came from photocharge |
| `charge[P]`, `in_stop_v[P]` | photocharge of the last shot and IN at its Stop edge |
| `open_s[P]`, `close_s[P]` | aperture of the last shot |
| `trigger_time_s`, `tap_time_s[K]` | trigger and tap times of the last launch |
| `acc_width_s` | T_acc of the last transfer |
| `line_delay_s`, `lock_cycles` | D, and the reference edges from enable to lock (-1 before lock) |
| `launches`, `transfers` | counts since the start |

Times are in seconds from the start of the simulation.

## Frame testbench

frame_tb runs the RTL sequencer, with SETTLE_CYCLES at the default that the co-simulation uses,
around the model. Its timing is that of the row bench's light frame, placed where the row bench
places its dark frame. Reference edge n crosses at (n + 0.5) T, rst_n rises at 2 T, dll_en at 5 T,
and the frame request at (5 + settle_cycles) T. The sequencer's outputs reach the model 160 ps after
the reference edge, as in the co-simulation. A trigger 2.1 ns wide comes once a shot period, 1 ns
after the edge of shot cycle 0, starting one period before the first shot. The testbench stops with
a non-zero exit if the model's line has not locked at the frame request or if ready never rises.

| Plusarg | Default | Meaning |
|---|---|---|
| `+params=FILE` | none | parameter file |
| `+out=FILE` | required | record of the frame |
| `+settle_cycles=N` | 88 | cycles from the enable to the frame request, less 5 |
| `+shots=N`, `+period=N` | 16, 5 | shots of the frame and cycles a shot |
| `+tref_ns=X` | 4 | reference period |
| `+window=L` | 4 | window length in taps (1 to 4) |
| `+missed=N` | 0 | shot N (from 1) gets no trigger, 0 for none |
| `+lit=0` or `+lit=1` | 1 | light on every shot of the frame or on none |
| `+trigger_ns=X` | 1 | trigger after the edge of shot cycle 0 |
| `+light_peak_a`, `+light_fwhm_s`, `+light_delay_s` | 6.70e-6, 2e-9, 3e-9 | the light of every lit shot |

The record holds one item a line:

| Line | Meaning |
|---|---|
| `vrn P SHOT VOLTS` | V_RN at (frame + 2 + period SHOT) T, before the first shot (SHOT 0) and after each shot |
| `charge P COULOMBS` | photocharge of the first shot that was transferred |
| `acc_width SECONDS` | T_acc of that shot |
| `tap K SECONDS` | tap K of that shot after its trigger |
| `col P VOLTS` | the column 0.8 T after the edge that raised ready |
| `status READY MISSED` | ready and missed at the same time |

The testbench also prints `model_lock_cycles`, `model_line_delay_ns`, `model_acc_width_ns`,
`model_transfers`, `model_peak_pixel`, `model_signal_peak_mv` (photocharge part of the peak pixel's
fall), `model_drop_peak_mv`, `model_ready` and `model_missed`.

## Make targets

| Target | Run |
|---|---|
| `make model-frame` | one frame, with `PARAMS=FILE` (nominal values without it), `OUT=FILE` and extra plusargs in `ARGS` |
| `make model-32-shots` | 32 shots at a 5-cycle period |
| `make model-windows` | windows of 1, 2, 3 and 4 taps |
| `make model-periods` | reference periods of 4, 8 and 12 ns |
| `make model-10mhz` | a 25-cycle shot period |
| `make model-missed` | shot 8 of 16 without a trigger |
| `make model-records` | every record above and one table of them (records/summary.txt) |

Each target compiles into `MODEL_BUILD` (build/model), which can be set apart for runs at once. The
records run on build/model/tt/params.txt, or on `PARAMS` when it is given, and fail if that file is
missing. Each record is written to records/NAME.txt with its log beside it, and the table gives the
V_RN drop of every pixel after the last shot, the peak pixel, missed and ready.
