# Pin edges

# Register interface, reset and flags on the left, toward the register block
set_io_pin_constraint -region left:* -pin_names {ref_clk rst_n reg_we reg_addr[*] reg_wdata[*] reg_rdata[*] lock lol cal_fail}

# Analog status and controls on the right, toward the loop
set_io_pin_constraint -region right:* -pin_names {phase_ok q[*] band[*] trim[*] en force_en force_sel[*] precharge cal gate s[*]}
