# The least of a list of numbers, "none" for an empty list: sta.tcl's worst
# slack of a set of paths. Plain Tcl, so that it is tested on its own.
proc least {numbers} {
    set w none
    foreach n $numbers {
        if {$w eq "none" || $n < $w} { set w $n }
    }
    return $w
}
