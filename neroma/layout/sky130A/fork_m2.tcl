set net fork_m2
set pieces {
    {p1 metal2 0 0 500 0 0.14}
    {p2 metal2 500 0 500 300 0.14}
    {p3 metal2 500 0 500 -600 0.14}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] wire.tcl]
