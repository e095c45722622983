# the caller sets NEROMA_LIBERTY, NEROMA_CALCULATOR and NEROMA_STAGES, a Tcl file that sets stages to a list of
# {module verilog spef transition_ps order pins}, order empty for OpenSTA's default; the caller takes a stage as
# timed once its "neroma end" line is printed

read_liberty $::env(NEROMA_LIBERTY)
# times in ps, whatever the Liberty's own time unit
set_cmd_units -time ps -capacitance fF
# set before any SPEF is read, because a calculator set after another has timed a stage gives wrong figures
# (dmp_ceff_two_pole then has no wire delay)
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
    # an arrival property read before the timing is found ends in a segmentation fault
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
