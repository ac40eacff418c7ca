# safvane_ctrl timing, shared by the flow's slow and fast corners (ns, pF)

current_design safvane_ctrl

create_clock -name REFCLK -period 10.0 [get_ports refclk]
set_clock_uncertainty -setup 0.10 [get_clocks REFCLK]
set_clock_uncertainty -hold 0.05 [get_clocks REFCLK]

# On-chip variation on every cell and net delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port groups
set count_bits [get_ports {cnt[*]}]
set pfd_flags [get_ports {lead lag}]
set chip_inputs [get_ports {rst_n addr[*] wdata[*] wr}]
set count_controls [get_ports {cnt_en cnt_clr}]
set core_outputs [get_ports {pd band[*] icp[*] vpre[*] vpre_en inj_en pd_en n6 bypass}]
set chip_outputs [get_ports {rdata[*] lock cal_fail}]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [concat $count_bits $pfd_flags]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $chip_inputs
set_load 0.02 [concat $count_controls $core_outputs $chip_outputs]

# CNT may take one more FB edge after CNT_EN falls and then ripples, which ends about 9 ns after the edge that
# lowered CNT_EN at the slowest band at ss. It goes straight into a register one edge later.
# Its earliest move after that is the clear that the next edge starts through CNT_CLR, 0.6 ns at the fast corner.
set_input_delay -clock REFCLK -max 9.0 $count_bits
set_input_delay -clock REFCLK -min 0.6 $count_bits

# LEAD and LAG are set within the PFD's reset pulse, at most 1 ns after REF, and may move at the edge itself.
set_input_delay -clock REFCLK -max 1.5 $pfd_flags
set_input_delay -clock REFCLK -min 0.0 $pfd_flags

# The bus and the reset release come from REFCLK flops in the chip and arrive within 4 ns.
set_input_delay -clock REFCLK -max 4.0 $chip_inputs
set_input_delay -clock REFCLK -min 0.5 $chip_inputs

# CNT_EN and CNT_CLR reach the line counter within 2.5 ns of the edge, which leaves the count's gate and ripple
# 6.5 ns of the 9 ns above.
set_output_delay -clock REFCLK -max 7.5 $count_controls
set_output_delay -clock REFCLK -min 0.0 $count_controls

# select_counter keeps 3 ns before the next rising edge to take INJ_EN, launched on the falling edge, on FB.
set_output_delay -clock REFCLK -max 3.0 $core_outputs
set_output_delay -clock REFCLK -min 0.0 $core_outputs

# Status and read data go to REFCLK flops in the chip, which need them 4 ns before the edge.
set_output_delay -clock REFCLK -max 4.0 $chip_outputs
set_output_delay -clock REFCLK -min 0.0 $chip_outputs
