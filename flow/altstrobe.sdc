current_design altstrobe_top

# CLOCKS
# The platform reads ABC's period from the first clk_period in this file, so clk comes first as a plain number.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# ck200_tx rises with clk, from the same divider chain
create_clock -name ck200_tx -period 5.0 [get_ports ck200_tx]

# ck100_rx is ck200_rx divided by two outside the block, so their edges are timed together
create_clock -name ck200_rx -period 5.0 [get_ports ck200_rx]
create_clock -name ck100_rx -period 10.0 [get_ports ck100_rx]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RECEIVE CROSSING
# The receive clocks follow the PI, so their phase to clk is unknown. Every path from them into clk (the FIFO's
# write count, a Johnson code that changes one bit a write, and the entries behind it) must take less than one clk
# period. The count's bits then move together, and an entry has settled before the reader, two flops behind the
# count, takes it.
set rx_clocks [get_clocks {ck200_rx ck100_rx}]
set_max_delay $clk_period -ignore_clock_latency -from $rx_clocks -to [get_clocks clk]
set_min_delay 0.0 -ignore_clock_latency -from $rx_clocks -to [get_clocks clk]

# The sequencer's receive reset clears the receive synchroniser at any time and is released through it, so it is
# held to one ck200_rx period.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk] -to $rx_clocks
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks clk] -to $rx_clocks

# INPUTS AND OUTPUTS
# The controller, the demux and the serialisers sit beside the block and take a fifth of each period.
set clk_inputs [get_ports {rst_n train_en user_read user_stream user_write tx_word[*] reg_addr[*] reg_write
    reg_wdata[*]}]
set clk_outputs [get_ports {pi_gray[*] pi_code[*] dq_deskew[*] edge_deskew[*] vref_a[*] vref_b[*]
    dram_cmd_toggle dram_cmd_kind[*] dram_off odt_on dq_oe rd_data[*] rd_valid rd_window[*] reg_rdata[*]
    train_busy train_done train_step[*] flags[*] rx_reset}]

set_input_delay [expr 0.2 * $clk_period] -clock clk $clk_inputs
set_output_delay [expr 0.2 * $clk_period] -clock clk $clk_outputs
set_input_delay 1.0 -clock ck200_rx [get_ports {rx_dq[*] rx_dqs[*]}]
set_output_delay 1.0 -clock ck200_tx [get_ports {tx_dq[*]}]

# rst_n is asserted at any time and released through a synchroniser in each domain
set_false_path -from [get_ports rst_n]
