# ROUTE REPORT
# Violations in the detailed router's report (detailed_route -output_drc). Each violation starts with a
# "violation type:" line and carries its sources, bounding box and sometimes a comment. A missing report or
# a line of another form is an error, never a count of zero.
proc route_violations {report} {
    if {![file exists $report]} {
        error "no detailed-route report $report"
    }
    set handle [open $report]
    set lines [split [read $handle] "\n"]
    close $handle
    set count 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq ""} {
            continue
        }
        if {[string match "violation type:*" $text]} {
            incr count
        } elseif {$count == 0 || ![regexp {^(srcs:|bbox =|comment:)} $text]} {
            error "line $number of $report is not a violation record: $text"
        }
    }
    return $count
}

# EMPTY SITES
# Sites of every row that no instance covers. Each gap is printed with its row and span.
proc empty_sites {block} {
    set empty 0
    foreach row [$block getRows] {
        set box [$row getBBox]
        set bottom [$box yMin]
        set left_edge [$box xMin]
        set right_edge [$box xMax]
        set spacing [$row getSpacing]
        set spans {}
        foreach inst [$block getInsts] {
            set inst_box [$inst getBBox]
            if {[$inst_box yMin] == $bottom && [$inst_box xMax] > $left_edge && [$inst_box xMin] < $right_edge} {
                lappend spans [list [$inst_box xMin] [$inst_box xMax]]
            }
        }
        set x $left_edge
        lappend spans [list $right_edge $right_edge]
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span left right
            if {$left > $x} {
                set gap [expr {($left - $x) / $spacing}]
                incr empty $gap
                puts "empty: $gap sites in [$row getName] from [ord::dbu_to_microns $x] to [ord::dbu_to_microns $left] um"
            }
            if {$right > $x} {
                set x $right
            }
        }
    }
    return $empty
}
