set net long_m2
set pieces {
    {p1 metal2 0 0 1000 0 0.14}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] wire.tcl]
