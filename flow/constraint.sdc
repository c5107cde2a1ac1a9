# Times in ps and loads in fF, as the ASAP7 libraries give them.
current_design komring_ctrl

# CLOCKS
# fb runs at fout / N. The fastest ring the band search can reach is band 15 at the top of the
# control window at the fast hot crossing (8.75 GHz), so fb stays under 8.75 GHz / 12 = 729 MHz.
# 800 MHz is constrained.
set ref_period 4000
set fb_period 1250
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb]
set_clock_uncertainty 20 [all_clocks]

# CROSSING
# The fb count crosses to ref as Gray code, captured on the falling edge of ref. Only the skew
# across the bus matters, so each bit is bounded to one fb period, without clock latency, in place
# of a setup check between the two clocks. Nothing but the reset goes from ref to fb, and fb is
# stopped whenever the reset is released because the dividers are then held in reset.
set_max_delay $fb_period -from [get_clocks fb_clk] -to [get_clocks ref_clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# PORTS
# The register port and the analog controls sit on ref; the analog blocks take the controls
# as levels.
set io_delay [expr $ref_period * 0.2]
set_input_delay $io_delay -clock ref_clk [get_ports {reg_addr* reg_wdata* reg_we rst_n}]
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {reg_addr* reg_wdata* reg_we rst_n}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
