set net top_long
set pieces {
    {p1 metal6 0 0 2000 0 1.64}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] wire.tcl]
