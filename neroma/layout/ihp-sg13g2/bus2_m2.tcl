set net bus2_m2
set pieces {
    {agg metal2 0 0 1000 0 0.2}
    {vic metal2 0 0.41 1000 0.41 0.2}
}
set cells {
    {bus agg vic}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] wire.tcl]
