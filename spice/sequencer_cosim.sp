.subckt sequencer_cosim clk rst_n frame fired
+ shots0 shots1 shots2 shots3 shots4 shots5
+ period0 period1 period2 period3 period4 period5 period6 period7
+ arm window acc rn_rst sel busy ready missed vdd vss

* logic levels follow the deck's vdd parameter, with thresholds at half of it
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* delay stands in for the clock to output time of the flops
.model sequencer_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

ainputs [%vd(clk vss) %vd(rst_n vss) %vd(frame vss) %vd(fired vss)
+ %vd(shots0 vss) %vd(shots1 vss) %vd(shots2 vss) %vd(shots3 vss) %vd(shots4 vss) %vd(shots5 vss)
+ %vd(period0 vss) %vd(period1 vss) %vd(period2 vss) %vd(period3 vss)
+ %vd(period4 vss) %vd(period5 vss) %vd(period6 vss) %vd(period7 vss)]
+ [clk_d rst_n_d frame_d fired_d shots0_d shots1_d shots2_d shots3_d shots4_d shots5_d
+ period0_d period1_d period2_d period3_d period4_d period5_d period6_d period7_d] sequencer_input

acore [clk_d rst_n_d frame_d fired_d shots0_d shots1_d shots2_d shots3_d shots4_d shots5_d
+ period0_d period1_d period2_d period3_d period4_d period5_d period6_d period7_d]
+ [arm_d window_d acc_d rn_rst_d sel_d busy_d ready_d missed_d] sequencer_core

aoutputs [arm_d window_d acc_d rn_rst_d sel_d busy_d ready_d missed_d]
+ [%vd(arm vss) %vd(window vss) %vd(acc vss) %vd(rn_rst vss)
+ %vd(sel vss) %vd(busy vss) %vd(ready vss) %vd(missed vss)] sequencer_output
.ends
