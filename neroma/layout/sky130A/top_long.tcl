set net top_long
set pieces {
    {p1 metal4 0 0 2000 0 0.3}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] wire.tcl]
