package require Tcl 8.6
package provide lintel 0.1

namespace eval lintel {
    # A difference that lies exactly on a band edge can come out a few ulps past it in
    # binary. This share of the band is allowed on top to keep such a value inside.
    variable band_slack 1e-9

    # Two pulse widths one bisection step apart lie on the search's own grid, and each is
    # printed to 6 significant digits, so their ratio can read up to 1e-5 past the step.
    variable pulse_slack 1e-5
}

# A finite decimal number, as our writers print them
proc lintel::decimal {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Numbers of one quoted table row
proc lintel::liberty_row {text where} {
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![decimal $item]} {
            error "$where: \"$item\" is not a number"
        }
        lappend numbers $item
    }
    return $numbers
}

# Groups of a Liberty file as lintel::liberty writes it: one statement a line, and tables
# either on one line or in a "values ( \" block. A group is a dict of name, args, line and
# items, and an item is {attribute NAME TEXT LINE}, {table NAME ROWS LINE} or {group GROUP}.
proc lintel::liberty_groups {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set stack {}
    set groups {}
    set block {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        set where "$path line $number"
        set item {}

        # rows of a values block
        if {[llength $block] > 0} {
            if {[regexp {^"([^"]*)"\s*(,?)\s*\\$} $line -> row comma]} {
                if {[dict get $block closed]} {
                    error "$where: a row after the last row of $name (no comma before it)"
                }
                dict lappend block rows [liberty_row $row $where]
                dict set block closed [expr {$comma eq ""}]
                continue
            }
            if {$line eq ");"} {
                if {![dict get $block closed]} {
                    error "$where: $name ends after a comma, or with no rows"
                }
                set item [list table $name [dict get $block rows] [dict get $block line]]
                set block {}
            } else {
                error "$where does not parse inside the $name block: $line"
            }
        } elseif {$line eq "" || [regexp {^/\*.*\*/$} $line]} {
            continue
        } elseif {[regexp {^(\w+)\s*\(([^()]*)\)\s*\{$} $line -> name args]} {
            lappend stack [dict create name $name args [string trim $args] line $number items {}]
            continue
        } elseif {$line eq "\}"} {
            if {[llength $stack] == 0} {
                error "$where: a closing brace outside every group"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {[llength $stack] == 0} {
                lappend groups $group
                continue
            }
            set item [list group $group]
        } elseif {[regexp {^(\w+)\s*:\s*(.*);$} $line -> name text]} {
            set text [string trim $text]
            if {[string first \" $text] >= 0 && ![regexp {^"([^"]*)"$} $text -> text]} {
                error "$where: the value of $name has unbalanced quotes: $line"
            }
            if {$text eq ""} {
                error "$where: $name has no value"
            }
            set item [list attribute $name $text $number]
        } elseif {[regexp {^(index_[0-9]+|values)\s*\(\s*\\$} $line -> name]} {
            set block [dict create rows {} closed 0 line $number]
        } elseif {[regexp {^(\w+)\s*\((.*)\)\s*;$} $line -> name text]} {
            set text [string trim $text]
            if {[regexp {^(index_[0-9]+|values)$} $name]} {
                if {![regexp {^"[^"]*"(\s*,\s*"[^"]*")*$} $text]} {
                    error "$where: $name is not a list of quoted rows: $line"
                }
                set rows {}
                foreach row [regexp -all -inline {"[^"]*"} $text] {
                    lappend rows [liberty_row [string trim $row \"] $where]
                }
                set item [list table $name $rows $number]
            } else {
                set item [list attribute $name $text $number]
            }
        } else {
            error "$where does not parse: $line"
        }

        if {[llength $item] == 0} {
            continue
        }
        if {[llength $stack] == 0} {
            error "$where: a statement outside every group"
        }
        set group [lindex $stack end]
        dict lappend group items $item
        lset stack end $group
    }
    if {[llength $block] > 0} {
        error "$path ends inside the $name block of line [dict get $block line]"
    }
    if {[llength $stack] > 0} {
        set group [lindex $stack end]
        error "$path ends inside [dict get $group name] ([dict get $group args]) of line [dict get $group line]"
    }
    if {[llength $groups] == 0} {
        error "$path holds no library group"
    }
    return $groups
}

# Name of a group in a key. A library, cell or pin is named by its argument, a table by
# its own name, and a timing, internal_power or leakage_power group by the attributes
# that tell two of them apart.
proc lintel::liberty_label {group} {
    set name [dict get $group name]
    set args [regsub -all {\s*,\s*} [dict get $group args] ,]
    set attributes {}
    set table 0
    foreach item [dict get $group items] {
        lassign $item type item_name text
        if {$type eq "attribute"} {
            dict set attributes $item_name $text
        } elseif {$type eq "table" && $item_name eq "values"} {
            set table 1
        }
    }
    if {$name in {library cell pin} && $args ne ""} {
        return $args
    }
    if {$table} {
        return $name
    }
    set telling {
        timing {related_pin timing_type}
        internal_power {related_pin}
        leakage_power {when}
    }
    if {[dict exists $telling $name]} {
        set parts [expr {$args eq "" ? {} : [list $args]}]
        foreach key [dict get $telling $name] {
            if {[dict exists $attributes $key]} {
                lappend parts [dict get $attributes $key]
            }
        }
        return ${name}([join $parts ,])
    }
    return ${name}($args)
}

# Kind of a value, which chooses its band: delay, transition, energy, capacitance, pulse,
# or exact for everything that must not change at all
proc lintel::liberty_kind {context name} {
    if {$name eq "values"} {
        switch [dict get $context table] {
            cell_rise - cell_fall {
                return delay
            }
            rise_transition - fall_transition {
                return transition
            }
            rise_power - fall_power {
                return energy
            }
            rise_constraint - fall_constraint {
                if {[dict get $context timing_type] eq "min_pulse_width"} {
                    return pulse
                }
            }
        }
        return exact
    }
    if {$name in {capacitance rise_capacitance fall_capacitance}} {
        return capacitance
    }
    return exact
}

proc lintel::liberty_flatten {group prefix context recordsName} {
    upvar 1 $recordsName records
    set label [liberty_label $group]
    set path [expr {$prefix eq "" ? $label : "$prefix/$label"}]
    set name [dict get $group name]
    set table 0
    foreach item [dict get $group items] {
        if {[lindex $item 0] eq "table" && [lindex $item 1] eq "values"} {
            set table 1
        }
    }

    # where the values below lie
    switch $name {
        cell {
            dict set context cell [dict get $group args]
        }
        timing {
            dict set context timing_type ""
            foreach item [dict get $group items] {
                if {[lrange $item 0 1] eq {attribute timing_type}} {
                    dict set context timing_type [lindex $item 2]
                }
            }
        }
    }
    if {$table} {
        dict set context table $name
        if {[dict get $group args] ne ""} {
            lappend records [list $path/template [dict get $context cell] exact \
                [dict get $group args] [dict get $group line]]
        }
    }

    foreach item [dict get $group items] {
        switch [lindex $item 0] {
            group {
                liberty_flatten [lindex $item 1] $path $context records
            }
            attribute {
                lassign $item - key text line
                lappend records [list $path/$key [dict get $context cell] \
                    [liberty_kind $context $key] $text $line]
            }
            table {
                lassign $item - key rows line
                set kind [liberty_kind $context $key]
                if {$key eq "values"} {
                    set width [llength [lindex $rows 0]]
                    set row 0
                    foreach numbers $rows {
                        if {[llength $numbers] != $width} {
                            error "line $line: the rows of $path hold [llength [lindex $rows 0]] and [llength $numbers] values"
                        }
                        set column 0
                        foreach value $numbers {
                            lappend records [list $path\[$row,$column\] [dict get $context cell] $kind $value $line]
                            incr column
                        }
                        incr row
                    }
                } else {
                    if {[llength $rows] != 1} {
                        error "line $line: $path/$key holds [llength $rows] rows, not one"
                    }
                    set column 0
                    foreach value [lindex $rows 0] {
                        lappend records [list $path/$key\[$column\] [dict get $context cell] $kind $value $line]
                        incr column
                    }
                }
            }
        }
    }
}

# Records {key cell kind value line} of every value in a Liberty file, in file order
proc lintel::liberty_records {path} {
    set records {}
    foreach group [liberty_groups $path] {
        if {[catch {liberty_flatten $group "" {cell "" timing_type "" table ""} records} message]} {
            error "$path $message"
        }
    }
    set lines {}
    foreach record $records {
        lassign $record key - - - line
        if {[dict exists $lines $key]} {
            error "$path: $key is written twice, at line [dict get $lines $key] and line $line"
        }
        dict set lines $key $line
    }
    return $records
}

# Key and value of every number and attribute of a Liberty file, in file order
proc lintel::liberty_values {path} {
    set result {}
    foreach record [liberty_records $path] {
        lappend result [lindex $record 0] [lindex $record 3]
    }
    return $result
}

# Default pulse band: the ratio that the pulse search's last bisection leaves between
# its pass and its fail
proc lintel::pulse_step {} {
    set factor [setting pulse_factor]
    set bisections [setting pulse_bisections]
    return [expr {double($factor) ** (1.0 / 2 ** $bisections)}]
}

proc lintel::band_text {kind pulse_step} {
    switch $kind {
        delay - transition {
            return "1 % or 0.5 ps"
        }
        energy - capacitance {
            return "2 %"
        }
        pulse {
            return [format "ratio %.5g" $pulse_step]
        }
    }
    return identical
}

proc lintel::relative {old difference} {
    if {$difference == 0} {
        return 0.0
    }
    if {$old == 0} {
        return Inf
    }
    return [expr {$difference / abs(double($old))}]
}

# Relative and absolute deviation of new from old, and whether it lies outside the band
# of its kind. The relative deviation of a pulse width is its ratio less 1.
proc lintel::deviation {kind old new pulse_step} {
    variable band_slack
    variable pulse_slack
    set slack [expr {1 + $band_slack}]
    if {$kind eq "exact"} {
        if {$old eq $new} {
            return {0.0 0.0 0}
        }
        if {[decimal $old] && [decimal $new]} {
            set difference [expr {abs(double($new) - $old)}]
            return [list [relative $old $difference] $difference 1]
        }
        return {Inf Inf 1}
    }
    set difference [expr {abs(double($new) - $old)}]
    set relative [relative $old $difference]
    switch $kind {
        delay - transition {
            set band [expr {max(0.01 * abs($old), 0.0005)}]
            set outside [expr {$difference > $band * $slack}]
        }
        energy - capacitance {
            set outside [expr {$difference > 0.02 * abs($old) * $slack}]
        }
        pulse {
            set least [expr {min(double($old), $new)}]
            if {$difference == 0} {
                set ratio 1.0
            } elseif {$least <= 0} {
                set ratio Inf
            } else {
                set ratio [expr {max(double($old), $new) / $least}]
            }
            set relative [expr {$ratio - 1}]
            set outside [expr {$ratio > $pulse_step * (1 + $pulse_slack)}]
        }
        default {
            error "unknown kind $kind"
        }
    }
    return [list $relative $difference $outside]
}

# Keeps entry as the worst under field of a summary where its deviation is larger. A tie
# keeps the first.
proc lintel::keep_worst {summaryName field entry} {
    upvar 1 $summaryName summary
    if {![dict exists $summary $field] || [dict get $entry deviation] > [dict get $summary $field deviation]} {
        dict set summary $field $entry
    }
}

# Compares two Liberty files value by value. Returns a dict of pulse_step, cells (cell,
# or "library" for values outside every cell, then kind, to count, outside, band and the
# worst relative and, for delay, transition and pulse, absolute deviation, each a dict of
# deviation, key, old and new) and outside (each value outside its band).
proc lintel::compare_liberty {old new {pulse_step ""}} {
    if {$pulse_step eq ""} {
        set pulse_step [pulse_step]
    }
    if {![decimal $pulse_step] || $pulse_step < 1} {
        error "pulse_step $pulse_step is not a ratio of 1 or more"
    }
    set before [liberty_records $old]
    set after [liberty_records $new]

    # same keys in both
    set values {}
    foreach record $after {
        dict set values [lindex $record 0] [lindex $record 3]
    }
    set keys {}
    foreach record $before {
        set key [lindex $record 0]
        if {![dict exists $values $key]} {
            error "$new lacks $key, which $old holds"
        }
        dict set keys $key 1
    }
    foreach record $after {
        set key [lindex $record 0]
        if {![dict exists $keys $key]} {
            error "$new holds $key, which $old lacks"
        }
    }

    set cells {}
    set outside {}
    foreach record $before {
        lassign $record key cell kind old_value
        set new_value [dict get $values $key]
        if {$kind ne "exact"} {
            foreach {file value} [list $old $old_value $new $new_value] {
                if {![decimal $value]} {
                    error "$file: $key is \"$value\", not a number"
                }
            }
        }
        lassign [deviation $kind $old_value $new_value $pulse_step] relative absolute out
        if {$cell eq ""} {
            set cell library
        }
        if {[dict exists $cells $cell $kind]} {
            set summary [dict get $cells $cell $kind]
        } else {
            set summary [dict create count 0 outside 0 band [band_text $kind $pulse_step]]
        }
        dict incr summary count
        keep_worst summary relative [dict create deviation $relative key $key old $old_value new $new_value]
        if {$kind in {delay transition pulse}} {
            keep_worst summary absolute [dict create deviation $absolute key $key old $old_value new $new_value]
        }
        if {$out} {
            dict incr summary outside
            lappend outside [dict create key $key kind $kind old $old_value new $new_value \
                relative $relative absolute $absolute band [dict get $summary band]]
        }
        dict set cells $cell $kind $summary
    }
    return [dict create pulse_step $pulse_step cells $cells outside $outside]
}

# fmax searches of a folder as lintel::fmax_study writes them, by file name: cell,
# corner, fmax and fail (GHz). A search that found no fmax is an error.
proc lintel::fmax_searches {folder} {
    if {![file isdirectory $folder]} {
        error "$folder is missing"
    }
    set result {}
    foreach path [lsort [glob -nocomplain -directory $folder *-fmax.dict]] {
        set name [file tail $path]
        if {![regexp {^(.+)-([^-]+)-fmax\.dict$} $name -> cell corner]} {
            error "$path is not named CELL-CORNER-fmax.dict"
        }
        set data [string trim [read_file $path]]
        if {[catch {dict size $data}] || ![dict exists $data search]
                || [catch {dict size [dict get $data search]}] || ![dict exists $data search status]} {
            error "$path does not hold a rate search"
        }
        foreach key {cell corner} {
            if {[dict exists $data $key] && [dict get $data $key] ne [set $key]} {
                error "$path holds the search of $key [dict get $data $key]"
            }
        }
        set search [dict get $data search]
        set status [dict get $search status]
        if {$status ne "found"} {
            set reason [expr {[dict exists $search reason] ? " ([dict get $search reason])" : ""}]
            error "$path: the search ended with status $status$reason, so its fmax is undecided"
        }
        foreach key {fmax fail} {
            if {![dict exists $search $key] || ![decimal [dict get $search $key]]} {
                error "$path: the search has no $key number"
            }
        }
        if {[dict get $search fail] <= [dict get $search fmax]} {
            error "$path: the search's fail [dict get $search fail] GHz is not above its fmax [dict get $search fmax] GHz"
        }
        dict set result $name [dict create cell $cell corner $corner \
            fmax [dict get $search fmax] fail [dict get $search fail]]
    }
    if {[dict size $result] == 0} {
        error "$folder holds no CELL-CORNER-fmax.dict"
    }
    return $result
}

# Compares the fmax searches of two folders. The band is one bisection step, the larger
# of the two searches' steps. Returns cell, then corner, to old, new, band and verdict
# (inside or outside).
proc lintel::compare_fmax {old_folder new_folder} {
    variable band_slack
    set before [fmax_searches $old_folder]
    set after [fmax_searches $new_folder]
    foreach {folder other searches} [list $new_folder $old_folder $before $old_folder $new_folder $after] {
        foreach name [dict keys $searches] {
            if {![dict exists $before $name] || ![dict exists $after $name]} {
                error "$folder lacks $name, which $other holds"
            }
        }
    }

    set result {}
    dict for {name old} $before {
        set new [dict get $after $name]
        set old_fmax [dict get $old fmax]
        set new_fmax [dict get $new fmax]
        set band [expr {max([dict get $old fail] - $old_fmax, [dict get $new fail] - $new_fmax)}]
        set inside [expr {abs($new_fmax - $old_fmax) <= $band * (1 + $band_slack)}]
        dict set result [dict get $old cell] [dict get $old corner] [dict create old $old_fmax new $new_fmax \
            band $band verdict [expr {$inside ? "inside" : "outside"}]]
    }
    return $result
}

proc lintel::percent_text {share} {
    if {$share == Inf} {
        return infinite
    }
    return [format "%.4g %%" [expr {$share * 100}]]
}

proc lintel::worst_text {worst unit} {
    if {$unit eq "ps"} {
        set size [format "%.3g ps" [expr {[dict get $worst deviation] * 1000}]]
    } else {
        set size [percent_text [dict get $worst deviation]]
    }
    return "$size at [dict get $worst key] ([dict get $worst old] to [dict get $worst new])"
}

# Prints the comparison of Liberty pairs (old new ...) and of two fmax folders, and the
# count of values outside their band
proc lintel::compare {args} {
    set options [options $args {-liberty {} -fmax {} -pulse_step {}}]
    set pairs [dict get $options -liberty]
    set folders [dict get $options -fmax]
    if {[llength $pairs] % 2} {
        error "-liberty takes pairs of an old and a new file: $pairs"
    }
    if {[llength $folders] ni {0 2}} {
        error "-fmax takes an old and a new folder: $folders"
    }
    if {[llength $pairs] == 0 && [llength $folders] == 0} {
        error "nothing to compare: give -liberty {OLD NEW ...}, -fmax {OLD NEW} or both"
    }

    # every comparison first, so an error prints nothing
    set libraries {}
    foreach {old new} $pairs {
        lappend libraries $old $new [compare_liberty $old $new [dict get $options -pulse_step]]
    }
    set rates {}
    if {[llength $folders] == 2} {
        set rates [compare_fmax {*}$folders]
    }

    set count 0
    set format "  %-16s %-12s %7s %8s  %-14s %s"
    foreach {old new result} $libraries {
        puts "$old against $new"
        puts [format $format cell kind values outside band worst]
        dict for {cell kinds} [dict get $result cells] {
            foreach kind {delay transition energy capacitance pulse exact} {
                if {![dict exists $kinds $kind]} {
                    continue
                }
                set summary [dict get $kinds $kind]
                puts [format $format $cell $kind [dict get $summary count] [dict get $summary outside] \
                    [dict get $summary band] [worst_text [dict get $summary relative] share]]
                if {[dict exists $summary absolute]} {
                    puts [format $format "" "" "" "" "" [worst_text [dict get $summary absolute] ps]]
                }
            }
        }
        set outside [dict get $result outside]
        if {[llength $outside] > 0} {
            puts "  outside their band:"
            foreach entry $outside {
                puts "    [dict get $entry key] ([dict get $entry kind], [dict get $entry band]):\
                    [dict get $entry old] to [dict get $entry new], [percent_text [dict get $entry relative]]"
            }
        }
        incr count [llength $outside]
    }

    if {[llength $folders] == 2} {
        puts "fmax [lindex $folders 0] against [lindex $folders 1]"
        set format "  %-16s %-6s %10s %10s %10s  %s"
        puts [format $format cell corner old_GHz new_GHz band_GHz verdict]
        dict for {cell corners} $rates {
            dict for {corner pair} $corners {
                puts [format $format $cell $corner [format %.4g [dict get $pair old]] \
                    [format %.4g [dict get $pair new]] [format %.3g [dict get $pair band]] [dict get $pair verdict]]
                if {[dict get $pair verdict] eq "outside"} {
                    incr count
                }
            }
        }
    }

    puts "$count values outside their band"
    return [dict create liberty $libraries fmax $rates outside $count]
}
