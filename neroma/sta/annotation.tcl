# the caller sets NEROMA_LIBERTY, NEROMA_VERILOG, NEROMA_SPEF and NEROMA_MODULE

read_liberty $::env(NEROMA_LIBERTY)
read_verilog $::env(NEROMA_VERILOG)
link_design $::env(NEROMA_MODULE)
read_spef $::env(NEROMA_SPEF)
report_parasitic_annotation -report_unannotated
