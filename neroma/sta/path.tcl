# the caller sets NEROMA_LIBERTY, NEROMA_CALCULATOR, NEROMA_VERILOG, NEROMA_SPEF, NEROMA_MODULE, NEROMA_TRANSITION
# (ps), NEROMA_INPUT and NEROMA_THROUGH; each input edge's path is printed between its "neroma begin" and
# "neroma end" lines

read_liberty $::env(NEROMA_LIBERTY)
set_cmd_units -time ps -capacitance fF
# set before the SPEF is read, because a calculator set after a timing gives wrong figures
set_delay_calculator $::env(NEROMA_CALCULATOR)
read_verilog $::env(NEROMA_VERILOG)
link_design $::env(NEROMA_MODULE)
read_spef $::env(NEROMA_SPEF)
set_input_transition $::env(NEROMA_TRANSITION) [all_inputs]
report_parasitic_annotation -report_unannotated

# the design has no clock, so the path is unconstrained and ends at the last cell's output, and the pin to read is
# named with -through because a cell input pin is no endpoint
foreach edge {rise fall} {
    puts "neroma begin $edge"
    report_checks -unconstrained -${edge}_from [get_ports $::env(NEROMA_INPUT)] \
        -through [get_pins $::env(NEROMA_THROUGH)] -fields {slew cap input_pins} -digits 4
    puts "neroma end $edge"
}
