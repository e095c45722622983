# One OpenSTA process of one delay calculator at one kit corner: the Liberty is read once, then each stage is read,
# linked under its own module name, annotated and timed in turn.
#
# The caller sets NEROMA_LIBERTY, NEROMA_CALCULATOR and NEROMA_STAGES, a Tcl file that sets `stages` to a list of
# {module verilog spef transition_ps order pins}, with order empty where OpenSTA's default is kept. For each stage
# the script prints
#   neroma begin MODULE
#   the report of report_parasitic_annotation -report_unannotated
#   neroma pin PIN EDGE ARRIVAL_PS TRANSITION_PS      for each pin and edge
#   neroma end MODULE
# and the caller reads a stage as timed only once its end line is there.

read_liberty $::env(NEROMA_LIBERTY)
# times in ps, whatever the Liberty's own time unit
set_cmd_units -time ps -capacitance fF
set_delay_calculator $::env(NEROMA_CALCULATOR)
source $::env(NEROMA_STAGES)

foreach stage $stages {
    lassign $stage module verilog spef transition order pins
    puts "neroma begin $module"
    read_verilog $verilog
    link_design $module
    read_spef $spef
    if {$order ne ""} {
        sta::set_prima_reduce_order $order
    }
    # the transition in Liberty terms, as the Liberty's own tables take it
    set_input_transition $transition [all_inputs]
    report_parasitic_annotation -report_unannotated
    # a pin's arrival property is read only after the timing is found
    sta::find_timing
    foreach pin $pins {
        foreach edge {rise fall} {
            set arrival [get_property [get_pins $pin] arrival_max_$edge]
            set slew [get_property [get_pins $pin] slew_max_$edge]
            puts "neroma pin $pin $edge $arrival $slew"
        }
    }
    puts "neroma end $module"
}
