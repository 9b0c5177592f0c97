# apus_ctl: timing constraints for the stock flow (the architecture, Logic).
current_design apus_ctl

# FC: the carrier clock from the phase generator's divider, 400 MHz at the top of the band
set clk_period 2.5
create_clock -name fc -period $clk_period [get_ports fc]

# FC and RSTB come from kit-cell-sized drivers; RUN drives four NAND3 inputs of the window decode
# in the phase generator and about 50 um of wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {fc rstb}]
set_load 0.015 [get_ports run]

# RUN reaches the even window latches of the phase generator through one NAND3; those latches
# close on the master clock's rising edge a quarter FC period (625 ps at 400 MHz) after the edge
# that moves FC. Less the divider's clock-to-FC delay and the NAND3 and latch setup (about 0.1 ns
# each), RUN must settle within 0.45 ns of FC rising: an output delay of 2.05 ns. It changes only
# after FC rises, so the hold side needs nothing beyond a non-negative arrival.
set_output_delay -max 2.05 -clock fc [get_ports run]
set_output_delay -min 0.0 -clock fc [get_ports run]

# RSTB is asynchronous to FC: its release is synchronised by the two flops, so it has no clock.
# Its wire to the reset pins keeps a bound of one FC period, and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rstb]
set_false_path -hold -from [get_ports rstb]

# 5% on-chip-variation derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
