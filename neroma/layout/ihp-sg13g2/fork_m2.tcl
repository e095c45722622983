set net fork_m2
set pieces {
    {p1 metal2 0 0 500 0 0.2}
    {p2 metal2 500 0 500 300 0.2}
    {p3 metal2 500 0 500 -600 0.2}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] wire.tcl]
