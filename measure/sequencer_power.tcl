read_liberty $::env(SEQUENCER_LIBERTY)
read_db $::env(SEQUENCER_ODB)
read_spef $::env(SEQUENCER_SPEF)

# the reference clock of the run, propagated through the routed tree
create_clock -name ref_clk -period $::env(SEQUENCER_PERIOD_NS) [get_ports clk]
set_propagated_clock [all_clocks]

read_vcd -scope $::env(SEQUENCER_SCOPE) $::env(SEQUENCER_VCD)
report_power -digits 6
