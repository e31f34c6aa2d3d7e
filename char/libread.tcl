namespace eval aglet::char::libread {}

proc aglet::char::libread::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        set char [string index $text $at]
        if {[string is space $char]} {
            incr at
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$at + 1}]]
            if {$end < 0} {
                error "Liberty: a string is never closed"
            }
            lappend tokens [list string [string range $text [expr {$at + 1}] [expr {$end - 1}]]]
            set at [expr {$end + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list $char $char]
            incr at
        } elseif {[regexp -start $at {\A[^\s(){}:;,"]+} $text word]} {
            lappend tokens [list word $word]
            incr at [string length $word]
        } else {
            error "Liberty: cannot read at '[string range $text $at [expr {$at + 20}]]'"
        }
    }
    return $tokens
}

# A group is a dict of type, args, attributes (name -> value, the last kept)
# and groups (a list); a complex attribute keeps its list of arguments.
proc aglet::char::libread::parse {text} {
    variable tokens [tokens $text]
    variable position 0
    set groups [statements 0]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        error "Liberty: the file must hold one library group"
    }
    lindex $groups 0
}

proc aglet::char::libread::next {{expect ""}} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        error "Liberty: the file ends early"
    }
    set token [lindex $tokens $position]
    incr position
    if {$expect ne "" && [lindex $token 0] ne $expect} {
        error "Liberty: expected '$expect', found '[lindex $token 1]'"
    }
    return $token
}

proc aglet::char::libread::peek {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        return {end end}
    }
    lindex $tokens $position
}

# statements up to a closing brace (inside) or the end of the file
proc aglet::char::libread::statements {inside} {
    set attributes [dict create]
    set groups {}
    while {1} {
        set token [peek]
        if {[lindex $token 0] eq "end"} {
            if {$inside} {
                error "Liberty: a group is never closed"
            }
            break
        }
        if {[lindex $token 0] eq "\}"} {
            if {!$inside} {
                error "Liberty: a brace closes no group"
            }
            break
        }
        set name [lindex [next word] 1]
        set token [next]
        switch -- [lindex $token 0] {
            : {
                set value [lindex [next] 1]
                next \;
                dict set attributes $name $value
            }
            ( {
                set args {}
                while {[lindex [peek] 0] ne ")"} {
                    set token [next]
                    if {[lindex $token 0] eq ","} {
                        continue
                    }
                    if {[lindex $token 0] ni {word string}} {
                        error "Liberty: unexpected '[lindex $token 1]' in $name()"
                    }
                    lappend args [lindex $token 1]
                }
                next )
                if {[lindex [peek] 0] eq "\{"} {
                    next \{
                    set body [statements 1]
                    next \}
                    lappend groups [dict create type $name args $args \
                        attributes [lindex $body 0] groups [lindex $body 1]]
                } else {
                    if {[lindex [peek] 0] eq ";"} {
                        next \;
                    }
                    dict set attributes $name $args
                }
            }
            default {
                error "Liberty: unexpected '[lindex $token 1]' after $name"
            }
        }
    }
    if {$inside} {
        list $attributes $groups
    } else {
        return $groups
    }
}

proc aglet::char::libread::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc aglet::char::libread::child {group type name} {
    foreach child [children $group $type] {
        if {[lindex [dict get $child args] 0] eq $name} {
            return $child
        }
    }
    error "Liberty: no $type $name"
}

proc aglet::char::libread::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "Liberty: [dict get $group type] [dict get $group args] has no $name"
    }
    dict get $group attributes $name
}

# a table as {index1 index2 rows}, checked for shape
proc aglet::char::libread::table {group type} {
    set found [children $group $type]
    if {[llength $found] != 1} {
        error "Liberty: expected one $type table, found [llength $found]"
    }
    set table [lindex $found 0]
    set lists {}
    foreach name {index_1 index_2} {
        set values {}
        foreach value [split [lindex [attribute $table $name] 0] ,] {
            lappend values [aglet::char::require_number "Liberty $type $name" [string trim $value]]
        }
        lappend lists $values
    }
    lassign $lists index1 index2
    set rows {}
    foreach text [attribute $table values] {
        set row {}
        foreach value [split $text ,] {
            lappend row [aglet::char::require_number "Liberty $type value" [string trim $value]]
        }
        if {[llength $row] != [llength $index2]} {
            error "Liberty: a $type row has [llength $row] values for [llength $index2] loads"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $index1]} {
        error "Liberty: $type has [llength $rows] rows for [llength $index1] slews"
    }
    list $index1 $index2 $rows
}

# the first group of a kind under a pin whose attribute has a value
proc aglet::char::libread::pin_group {cell pin kind attribute value what} {
    foreach group [children [child $cell pin $pin] $kind] {
        if {[attribute $group $attribute] eq $value} {
            return $group
        }
    }
    error "Liberty: [lindex [dict get $cell args] 0] has no $what"
}

# the timing group of an output pin for one related pin
proc aglet::char::libread::timing {cell pin from} {
    pin_group $cell $pin timing related_pin $from "timing from $from to $pin"
}

proc aglet::char::libread::power {cell pin from} {
    pin_group $cell $pin internal_power related_pin $from "internal power from $from to $pin"
}

proc aglet::char::libread::at {group type slew load} {
    lassign [table $group $type] index1 index2 rows
    aglet::char::lookup $index1 $index2 $rows $slew $load
}

# the timing group of a pin by its timing type
proc aglet::char::libread::timing_of {cell pin type} {
    pin_group $cell $pin timing timing_type $type "$type timing on $pin"
}

# a one-dimensional table's value at a point of its index
proc aglet::char::libread::row_at {group type x} {
    set found [children $group $type]
    if {[llength $found] != 1} {
        error "Liberty: expected one $type table, found [llength $found]"
    }
    set table [lindex $found 0]
    set index [lmap value [split [lindex [attribute $table index_1] 0] ,] {
        aglet::char::require_number "Liberty $type index_1" [string trim $value]
    }]
    set values [lmap value [split [lindex [attribute $table values] 0] ,] {
        aglet::char::require_number "Liberty $type value" [string trim $value]
    }]
    if {[llength $values] != [llength $index]} {
        error "Liberty: $type has [llength $values] values for [llength $index] slews"
    }
    aglet::char::interpolate $index $values $x
}
