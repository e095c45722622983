# runs Magic's DRC on a 10 um wire per {layer width} pair in NEROMA_WIDTH_CASES
drc on
set index 0
foreach {layer width} $::env(NEROMA_WIDTH_CASES) {
    incr index
    load wire$index -silent
    box 0um 0um 10um ${width}um
    paint $layer
    # a box no larger than the wire gave no width error at all
    box -1um -1um 11um [expr {$width + 1}]um
    drc check
    drc catchup
    puts "width $layer $width [list [lmap {why boxes} [drc listall why] {set why}]]"
}
quit -noprompt
