# mahtix_ctrl constraints, in ps and fF

# Clocks
set period 4000
create_clock -name ref_clk -period $period [get_ports ref_clk]

# The divider's clock runs at the reference rate with its phase free, so it is a clock of its own
create_clock -name div_clk -period $period [get_ports div_clk]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set code_outputs [get_ports {band[*] fine[*] fine_unary[*] fine_binary[*] trim[*] fallback ndiv[*] dco_en lock cal_fail}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 3 [all_outputs]

# Detector decision
# The detector's SR latch is read through an RC delay that moves early about 1 ns after the
# reference edge, so the window spans that delay's spread over the corners.
set_input_delay -clock ref_clk -max 1500 [get_ports early]
set_input_delay -clock ref_clk -min 400 [get_ports early]

# Register port
set_input_delay -clock ref_clk -max 1200 [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -min 0 [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set_output_delay -clock ref_clk -max 1200 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0 [get_ports {reg_rdata[*]}]

# Codes to the circuits
set_output_delay -clock ref_clk -max 2000 $code_outputs
set_output_delay -clock ref_clk -min 0 $code_outputs

# Asynchronous inputs
# cmp and rst_n take ref_clk at zero delay only so that every input has a clock. Their bounds below
# replace the checks that clock would give.
set_input_delay -clock ref_clk 0 [get_ports {cmp rst_n}]

# cmp is read only by the two-register synchroniser cmp_sync, so it gets no hold check and a bound
# of one period in place of a setup check.
set_max_delay -ignore_clock_latency -from [get_ports cmp] $period
set_false_path -hold -from [get_ports cmp]

# rst_n is asserted at any time and its release is retimed by reset_sync (and div_reset_sync for
# the divider count), while every other register is held in reset by the synchronised copy or
# takes its reset value from its input, so its clear pins get a bound of one period and no removal check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $period
set_false_path -hold -from [get_ports rst_n]

# Divider count crossing
# The Gray count on div_clk changes one bit at a time and is sampled on the falling edge of ref_clk
# and again on the rising edge, so the crossing has no hold check. Its bound of a quarter period keeps the
# change a quarter period clear of the falling-edge sample when the divider edge sits on the rising edge.
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] [expr {$period / 4}]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
