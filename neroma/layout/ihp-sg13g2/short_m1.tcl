set net short_m1
set pieces {
    {p1 metal1 0 0 100 0 0.16}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] wire.tcl]
