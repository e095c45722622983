# the calling recipe sets net, and pieces as {name layer x0 y0 x1 y1 width} in um,
# and may set cells as {cell name name ...} to draw pieces together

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

# shared cells
# Pieces in one cell are separate nets that Magic extracts together, so the
# .ext file holds their coupling. Every other piece keeps a cell of its own.
set shared [dict create]
if {[info exists cells]} {
    set names [lmap piece $pieces {lindex $piece 0}]
    foreach cell $cells {
        set members [lrange $cell 1 end]
        if {[llength $members] < 2} {
            error "cell [lindex $cell 0] needs at least two pieces"
        }
        foreach name $members {
            if {$name ni $names} {
                error "cell [lindex $cell 0] names no piece $name"
            }
            if {[dict exists $shared $name]} {
                error "piece $name is in cells [dict get $shared $name] and [lindex $cell 0]"
            }
            dict set shared $name [lindex $cell 0]
        }
    }
}

proc piece_cell {net name shared} {
    if {[dict exists $shared $name]} {
        return ${net}_[dict get $shared $name]
    }
    return ${net}_$name
}

# draw and extract
# A single plain label names the node. Two ports on the same conductor are
# avoided because Magic then warns of a short and extresist crashes on it.
set drawn {}
foreach piece $pieces {
    lassign $piece name layer x0 y0 x1 y1 width
    set cell [piece_cell $net $name $shared]
    load $cell -silent
    box {*}[um [piece_box $x0 $y0 $x1 $y1 $width]]
    paint $layer
    box {*}[um [list $x0 $y0 $x0 $y0]]
    label $name c $layer
    if {![dict exists $shared $name]} {
        save $cell
        extract all
    } elseif {$cell ni $drawn} {
        lappend drawn $cell
    }
}
foreach cell $drawn {
    load $cell -silent
    save $cell
    extract all
}

# manifest
# Written last, so a recipe that stops early leaves none behind.
set manifest [open $net.pieces w]
puts $manifest "tech [tech filename]"
puts $manifest "techversion [lindex [tech version] 0]"
puts $manifest "style $style"
foreach piece $pieces {
    puts $manifest "piece [piece_cell $net [lindex $piece 0] $shared].ext $piece"
}
if {[info exists cells]} {
    foreach cell $cells {
        puts $manifest "cell ${net}_[lindex $cell 0].ext [lrange $cell 1 end]"
    }
}
close $manifest

quit -noprompt
