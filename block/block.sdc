# Constraints of the central block (block/central.v), as the plan sets them (The block): a virtual clock
# of 10 ns, with 30 % of the period for the paths outside the block at every input and every output.
# Units are those of the Liberty files: ns and pF.

set period 10.0
set budget [expr {0.3 * $period}]
create_clock -name vclk -period $period

set_input_delay $budget -clock vclk [all_inputs]
set_output_delay $budget -clock vclk [all_outputs]

# The 1.2 V inputs come from the core, driven as the specification drives a level-up shifter's input,
# by sg13g2_inv_1 from the kit's standard-cell Liberty of the same corner, read beside ours. The 3.3 V
# inputs (ISO, and PAD_IN, which Liberty times in 3.3 V mode) are driven by our INV_X1.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {TXD[*] SEL33}]
set_driving_cell -lib_cell INV_X1 -pin Y [get_ports {ISO PAD_IN[*]}]

# Every output carries the 10 fF load of the specification's X1 rows.
set_load 0.010 [all_outputs]
