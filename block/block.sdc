# CLOCK AND BUDGETS
# A virtual clock, with 30 % of its period for the paths outside the block at every port. Units are those
# of the Liberty files (ns, pF).
set period 10.0
set budget [expr {0.3 * $period}]
create_clock -name vclk -period $period
set_input_delay $budget -clock vclk [all_inputs]
set_output_delay $budget -clock vclk [all_outputs]

# DRIVERS AND LOADS
# The 1.2 V inputs are driven by sg13g2_inv_1, from the kit's standard-cell Liberty of the same corner, read
# beside ours. ISO and PAD_IN (timed in the 3.3 V mode) are driven by INV_X1.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {TXD[*] SEL33}]
set_driving_cell -lib_cell INV_X1 -pin Y [get_ports {ISO PAD_IN[*]}]
set_load 0.010 [all_outputs]
