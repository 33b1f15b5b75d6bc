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
| `follower_gain`, `follower_offset_v` | a_f and b_f of the column follower |

The light is the bench's, not a fitted parameter: a gaussian of peak `light_peak_a`, FWHM
`light_fwhm_s` and delay `light_delay_s` after each trigger of a lit shot, the same on every
photodiode.
