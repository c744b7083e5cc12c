# Reading the device tables and looking up values inside their grid

namespace eval empis::table {
    variable count 0
    variable axes {vin_v vgs_v vsb_v}
    variable figures {ron_ohm_um cgg_f_um cgb_f_um ioff_0v25_a_um ioff_0v7_a_um ioff_1v3_a_um ioff_1v4_a_um}
    variable labels {corner temp_c l_um w_um}

    # Ron and the leakage move exponentially with VGS in weak inversion, so
    # they are interpolated in their logarithm
    variable logarithmic {ron_ohm_um ioff_0v25_a_um ioff_0v7_a_um ioff_1v3_a_um ioff_1v4_a_um}

    # Relative distance of a tabulated MIM unit from the area-and-edge fit
    variable mim_tolerance 1e-3
}

proc empis::table::fail {path message} {
    return -code error -errorcode {EMPIS TABLE} "$path: $message"
}

# Tcl reads an overflowing figure such as 1e400 as Inf, so the magnitude is
# checked as well
proc empis::table::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]
        && abs(double($value)) <= 1.7976931348623157e308}
}

# Load a table and return its handle
proc empis::table::load {path} {
    variable count
    variable axes
    variable figures
    variable labels
    variable logarithmic

    if {![file isfile $path]} {
        fail $path "no such table"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            foreach column [concat $labels $axes $figures] {
                if {$column ni $header} {
                    fail $path "no column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail $path "line $line_number has [llength $fields] fields, the header has [llength $header]"
        }
        lappend rows $line_number $fields
    }
    if {$header eq ""} {
        fail $path "empty table"
    }
    if {[llength $rows] == 0} {
        fail $path "no rows under the header"
    }

    foreach column [concat $labels $axes $figures] {
        set index($column) [lsearch -exact $header $column]
    }

    set handle [namespace current]::table[incr count]
    upvar #0 $handle table
    set table(path) $path
    foreach {line_number fields} $rows {
        foreach column $labels {
            set value [lindex $fields $index($column)]
            if {![info exists table($column)]} {
                set table($column) $value
            } elseif {$table($column) ne $value} {
                set earlier $table($column)
                unset table
                fail $path "line $line_number: $column is $value, earlier rows have $earlier"
            }
        }
        set point {}
        foreach column [concat $axes $figures] {
            set value [lindex $fields $index($column)]
            if {![finite $value]} {
                unset table
                fail $path "line $line_number: $column is '$value', not a number"
            }
            if {$column in $logarithmic && $value <= 0} {
                unset table
                fail $path "line $line_number: $column is $value, which has no logarithm"
            }
            # adding zero turns -0.0 into 0.0, so both spellings are one point
            lappend point [expr {double($value) + 0.0}]
        }
        set coordinates [lrange $point 0 2]
        if {[info exists seen($coordinates)]} {
            unset table
            fail $path "line $line_number repeats the point vin [lindex $coordinates 0], vgs [lindex $coordinates 1], vsb [lindex $coordinates 2]"
        }
        set seen($coordinates) [lrange $point 3 end]
        foreach axis $axes value $coordinates {
            set values($axis,$value) 1
        }
    }

    # full grid
    foreach axis $axes {
        set grid {}
        foreach key [array names values $axis,*] {
            lappend grid [lindex [split $key ,] 1]
        }
        set table(axis,$axis) [lsort -real $grid]
    }
    set expected [expr {[llength $table(axis,vin_v)] * [llength $table(axis,vgs_v)] * [llength $table(axis,vsb_v)]}]
    foreach vin $table(axis,vin_v) {
        foreach vgs $table(axis,vgs_v) {
            foreach vsb $table(axis,vsb_v) {
                if {![info exists seen([list $vin $vgs $vsb])]} {
                    unset table
                    fail $path "the grid has no row at vin $vin, vgs $vgs, vsb $vsb"
                }
            }
        }
    }
    foreach axis $axes {
        if {[llength $table(axis,$axis)] < 2} {
            unset table
            fail $path "$axis has a single value, so nothing can be interpolated"
        }
    }

    set i 0
    foreach vin $table(axis,vin_v) {
        set j 0
        foreach vgs $table(axis,vgs_v) {
            set k 0
            foreach vsb $table(axis,vsb_v) {
                foreach column $figures value $seen([list $vin $vgs $vsb]) {
                    if {$column in $logarithmic} {
                        set value [expr {log($value)}]
                    }
                    set table($column,$i,$j,$k) $value
                }
                incr k
            }
            incr j
        }
        incr i
    }
    return $handle
}

proc empis::table::free {handle} {
    upvar #0 $handle table
    unset -nocomplain table
}

# corner, temp_c, l_um, path or axis,NAME of a loaded table
proc empis::table::property {handle key} {
    upvar #0 $handle table
    if {![array exists table]} {
        error "no table $handle"
    }
    if {![info exists table($key)]} {
        error "$table(path): no entry $key"
    }
    return $table($key)
}

# Index of the grid cell that holds value, and the fraction across it
proc empis::table::bracket {path axis grid value} {
    set first [lindex $grid 0]
    set last [lindex $grid end]
    set slack [expr {1e-9 * max(1.0, abs($last - $first))}]
    if {$value < $first - $slack || $value > $last + $slack} {
        fail $path "$axis of $value is outside the grid ($first to $last)"
    }
    set count [llength $grid]
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $grid [expr {$index + 1}]]} {
            break
        }
    }
    set low [lindex $grid $index]
    set high [lindex $grid [expr {$index + 1}]]
    set fraction [expr {($value - $low) / ($high - $low)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    list $index $fraction
}

# Value of a column at (vin, vgs, vsb), in the device's own sense
proc empis::table::lookup {handle column vin vgs vsb} {
    variable figures
    variable logarithmic
    upvar #0 $handle table
    if {![array exists table]} {
        error "no table $handle"
    }
    if {$column ni $figures} {
        fail $table(path) "no figure $column (known: [join $figures {, }])"
    }
    foreach axis {vin_v vgs_v vsb_v} value [list $vin $vgs $vsb] {
        if {![finite $value]} {
            fail $table(path) "$axis of '$value' is not a number"
        }
        lassign [bracket $table(path) $axis $table(axis,$axis) $value] index($axis) fraction($axis)
    }

    set result 0.0
    foreach di {0 1} {
        set wi [expr {$di ? $fraction(vin_v) : 1.0 - $fraction(vin_v)}]
        foreach dj {0 1} {
            set wj [expr {$dj ? $fraction(vgs_v) : 1.0 - $fraction(vgs_v)}]
            foreach dk {0 1} {
                set wk [expr {$dk ? $fraction(vsb_v) : 1.0 - $fraction(vsb_v)}]
                set weight [expr {$wi * $wj * $wk}]
                if {$weight == 0} {
                    continue
                }
                set key $column,[expr {$index(vin_v) + $di}],[expr {$index(vgs_v) + $dj}],[expr {$index(vsb_v) + $dk}]
                set result [expr {$result + $weight * $table($key)}]
            }
        }
    }
    if {$column in $logarithmic} {
        return [expr {exp($result)}]
    }
    return $result
}

proc empis::table::path {out device length corner temp {width ""}} {
    empis::sweep::table_path $out $device $length $corner $temp $width
}

# Load the table of every corner and temperature of one device and length
proc empis::table::load_set {out device length {corners {}} {temperatures {}} {width ""}} {
    if {$corners eq ""} {
        set corners $empis::kit::corners
    }
    if {$temperatures eq ""} {
        set temperatures $empis::kit::temperatures
    }
    set handles {}
    foreach corner $corners {
        foreach temp $temperatures {
            set handle [load [path $out $device $length $corner $temp $width]]
            lappend handles $handle
            upvar #0 $handle table
            set expected_width [expr {$width eq "" ? $empis::sweep::width_um : $width}]
            if {$table(corner) ne $corner || $table(temp_c) != $temp || $table(l_um) != $length
                    || $table(w_um) != $expected_width} {
                set message "holds corner $table(corner), temperature $table(temp_c) C, L $table(l_um) um and W $table(w_um) um, not $corner, $temp C, $length um and $expected_width um"
                set path $table(path)
                foreach handle $handles {
                    free $handle
                }
                fail $path $message
            }
        }
    }
    return $handles
}

# The pair of a flat list of label value pairs with the largest (or smallest)
# value, as {label value}. An earlier pair wins a tie.
proc empis::table::pick {sense pairs} {
    if {$sense ni {largest smallest}} {
        error "sense must be largest or smallest, not '$sense'"
    }
    if {[llength $pairs] == 0} {
        error "nothing to choose from"
    }
    if {[llength $pairs] % 2} {
        error "'$pairs' is not a list of label value pairs"
    }
    set best ""
    foreach {label value} $pairs {
        if {![finite $value]} {
            error "$label: '$value' is not a number"
        }
        if {$best eq ""
                || ($sense eq "largest" && $value > $best_value)
                || ($sense eq "smallest" && $value < $best_value)} {
            set best $label
            set best_value $value
        }
    }
    list $best $best_value
}

# The table with the largest (or smallest) value of a column at one point,
# as {handle value}. The slowest NMOS is the largest ron_ohm_um, the
# leakiest device the largest ioff. An earlier table wins a tie.
proc empis::table::worst {handles column sense vin vgs vsb} {
    if {$sense ni {largest smallest}} {
        error "sense must be largest or smallest, not '$sense'"
    }
    if {[llength $handles] == 0} {
        error "no tables to choose from"
    }
    set pairs {}
    foreach handle $handles {
        lappend pairs $handle [lookup $handle $column $vin $vgs $vsb]
    }
    pick $sense $pairs
}

# Capacitance in F of a square MIM unit of side_um at one capacitor corner.
# A square unit follows C = ca (s + dw)^2, so sqrt(C) is a straight line in
# the side. The line is fitted by least squares through the sides of the
# table, and a table whose points stray from it is refused rather than
# interpolated.
proc empis::table::mim_unit {path corner side_um} {
    variable mim_tolerance
    if {![file isfile $path]} {
        fail $path "no such table"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set line_number 0
    set sides {}
    set seen_corners {}
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            foreach column {cap_corner side_um c_f} {
                set index($column) [lsearch -exact $header $column]
                if {$index($column) < 0} {
                    fail $path "no column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail $path "line $line_number has [llength $fields] fields, the header has [llength $header]"
        }
        set row_corner [lindex $fields $index(cap_corner)]
        foreach column {side_um c_f} {
            set value [lindex $fields $index($column)]
            if {![finite $value] || $value <= 0} {
                fail $path "line $line_number: $column is '$value', not a positive number"
            }
        }
        if {$row_corner ni $seen_corners} {
            lappend seen_corners $row_corner
        }
        if {$row_corner ne $corner} {
            continue
        }
        set side [expr {double([lindex $fields $index(side_um)])}]
        if {[dict exists $sides $side]} {
            fail $path [format "line %d repeats the side of %g um at corner %s" $line_number $side $corner]
        }
        dict set sides $side [expr {double([lindex $fields $index(c_f)])}]
    }
    if {$header eq ""} {
        fail $path "empty table"
    }
    if {$corner ni $seen_corners} {
        fail $path "no corner '$corner' (the table has: [join $seen_corners {, }])"
    }
    if {[dict size $sides] < 2} {
        fail $path "corner $corner has [dict size $sides] side, so no line can be fitted"
    }
    if {![finite $side_um]} {
        fail $path "side of '$side_um' um is not a number"
    }
    set ordered [lsort -real [dict keys $sides]]
    set first [lindex $ordered 0]
    set last [lindex $ordered end]
    if {!($side_um >= $first - 1e-9 && $side_um <= $last + 1e-9)} {
        fail $path [format "side of %s um is outside the tabulated sides at corner %s (%g um to %g um)" $side_um $corner $first $last]
    }

    # least squares of sqrt(C) against the side
    set count [dict size $sides]
    set sum_s 0.0
    set sum_r 0.0
    dict for {side capacitance} $sides {
        set sum_s [expr {$sum_s + $side}]
        set sum_r [expr {$sum_r + sqrt($capacitance)}]
    }
    set mean_s [expr {$sum_s / $count}]
    set mean_r [expr {$sum_r / $count}]
    set sxx 0.0
    set sxr 0.0
    dict for {side capacitance} $sides {
        set sxx [expr {$sxx + ($side - $mean_s) ** 2}]
        set sxr [expr {$sxr + ($side - $mean_s) * (sqrt($capacitance) - $mean_r)}]
    }
    set slope [expr {$sxr / $sxx}]
    set offset [expr {$mean_r - $slope * $mean_s}]

    # the unit farthest from the fit is named, the smaller side on a tie
    set worst_side ""
    foreach side $ordered {
        set fit [expr {($slope * $side + $offset) ** 2}]
        set deviation [expr {[dict get $sides $side] / $fit - 1.0}]
        if {$worst_side eq "" || abs($deviation) > abs($worst)} {
            set worst_side $side
            set worst $deviation
        }
    }
    if {abs($worst) > $mim_tolerance} {
        fail $path [format "the table does not follow the area-and-edge model: at corner %s the %g um unit is %+.3f %% off the fit" \
            $corner $worst_side [expr {100.0 * $worst}]]
    }
    expr {($slope * $side_um + $offset) ** 2}
}
