# the calling recipe sets net, and pieces as {name layer x0 y0 x1 y1 width} in um

# extraction style
# Magic keeps its current style after an unknown name and raises no Tcl
# error, so the extractor checks the style record of every .ext file.
set style ngspice()
if {[info exists ::env(NEROMA_EXTRACT_STYLE)]} {
    set style $::env(NEROMA_EXTRACT_STYLE)
}
extract style $style

proc piece_box {x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        return [list [expr {min($x0, $x1)}] [expr {$y0 - $half}] [expr {max($x0, $x1)}] [expr {$y0 + $half}]]
    }
    if {$x0 == $x1} {
        return [list [expr {$x0 - $half}] [expr {min($y0, $y1)}] [expr {$x0 + $half}] [expr {max($y0, $y1)}]]
    }
    error "piece from ($x0 $y0) to ($x1 $y1) is not straight"
}

proc um {values} {
    return [lmap value $values {format %.3fum $value}]
}

# draw and extract
# A single plain label names the node. Two ports on the same conductor are
# avoided because Magic then warns of a short and extresist crashes on it.
foreach piece $pieces {
    lassign $piece name layer x0 y0 x1 y1 width
    load ${net}_$name -silent
    box {*}[um [piece_box $x0 $y0 $x1 $y1 $width]]
    paint $layer
    box {*}[um [list $x0 $y0 $x0 $y0]]
    label $name c $layer
    save ${net}_$name
    extract all
}

# manifest
# Written last, so a recipe that stops early leaves none behind.
set manifest [open $net.pieces w]
puts $manifest "tech [tech filename]"
puts $manifest "techversion [lindex [tech version] 0]"
puts $manifest "style $style"
foreach piece $pieces {
    puts $manifest "piece ${net}_[lindex $piece 0].ext $piece"
}
close $manifest

quit -noprompt
