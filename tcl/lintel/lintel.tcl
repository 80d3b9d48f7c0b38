package require Tcl 8.6
package provide lintel 0.1

namespace eval lintel {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable kit ihp-sg13g2
}

# Cells with both a schematic and a layout script, sorted
proc lintel::cells {} {
    variable root
    set names {}
    foreach folder [glob -nocomplain -types d -directory [file join $root cells] *] {
        set name [file tail $folder]
        if {[file isfile [file join $folder $name.sch]] && [file isfile [file join $folder $name.tcl]]} {
            lappend names $name
        }
    }
    return [lsort $names]
}

# Cells that signoff/pending still plans, one plan:cell-NAME row each
proc lintel::planned_cells {} {
    variable root
    set path [file join $root signoff pending]
    if {![file isfile $path]} {
        error "signoff/pending is missing, so the planned cells are not known"
    }
    set names {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {![string match plan:cell-* $line]} {
            continue
        }
        if {![regexp {^plan:cell-([A-Za-z0-9_]+)\s+\S} $line -> name]} {
            error "signoff/pending line $number is a plan:cell- row without a cell name and a reason: $line"
        }
        lappend names $name
    }
    return [lsort -unique $names]
}

# Drawn cells among the names, "all" giving every drawn cell. A planned cell gets a
# line and is left out; any other name stops the command before anything runs.
proc lintel::cell_list {names} {
    set drawn [cells]
    set planned [planned_cells]
    set listing "drawn: [expr {[llength $drawn] ? [join $drawn {, }] : {none}}];\
        planned: [expr {[llength $planned] ? [join $planned {, }] : {none}}]"
    if {[llength $names] == 0} {
        error "no cell given ($listing)"
    }
    set result {}
    set later {}
    set unknown {}
    foreach name $names {
        if {$name eq "all"} {
            if {[llength $drawn] == 0} {
                error "no cells under cells/ (each needs NAME/NAME.sch and NAME/NAME.tcl)"
            }
            lappend result {*}$drawn
        } elseif {$name in $drawn} {
            lappend result $name
        } elseif {$name in $planned} {
            if {$name ni $later} {
                lappend later $name
            }
        } elseif {$name ni $unknown} {
            lappend unknown $name
        }
    }
    if {[llength $unknown] > 0} {
        set text [expr {[llength $unknown] == 1 ? "unknown cell" : "unknown cells"}]
        error "$text [join $unknown {, }] ($listing)"
    }
    foreach name $later {
        puts "$name is planned but not drawn yet (no cells/$name/$name.sch and $name.tcl), so it is left out"
    }
    return [lsort -unique $result]
}

# MC levels of a cell: 0 and 1 for a 2/3 cell (an MC pin on its symbol), none otherwise
proc lintel::mc_levels {cell} {
    variable root
    set symbol [file join $root cells $cell $cell.sym]
    if {[file isfile $symbol] && [regexp {\{name=MC dir=in\}} [read_file $symbol]]} {
        return {0 1}
    }
    return {}
}

# Study entries of cells: a cell, or CELL_mc0 and CELL_mc1 for a 2/3 cell, because each
# MC level has rows and searches of its own
proc lintel::entries {names} {
    set result {}
    foreach name $names {
        set levels [mc_levels $name]
        if {[llength $levels] == 0} {
            lappend result $name
        }
        foreach level $levels {
            lappend result ${name}_mc$level
        }
    }
    return $result
}

# Cell of a study entry, and the deck parameters that the entry sets
proc lintel::entry_cell {entry} {
    if {[regexp {^(.+)_mc[01]$} $entry -> cell] && [llength [mc_levels $cell]] > 0} {
        return $cell
    }
    return $entry
}

proc lintel::entry_params {entry} {
    if {[regexp {^(.+)_mc([01])$} $entry -> cell level] && [llength [mc_levels $cell]] > 0} {
        return [list mc $level]
    }
    return {}
}

# Entries of the array table [[header]] in a sign-off configuration and the files it
# includes, merged by their name key. Values may be strings, numbers, booleans, arrays of
# strings and inline tables of strings and numbers; any other line inside such an entry is an error.
proc lintel::config_tables {path header} {
    variable root
    set entries {}
    set found {}
    set files [list $path]
    while {[llength $files] > 0} {
        set files [lassign $files file]
        set full [file join $root $file]
        if {![file isfile $full]} {
            error "$file is missing"
        }
        set inside 0
        set number 0
        foreach line [split [read_file $full] \n] {
            incr number
            set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
            if {$line eq ""} {
                continue
            }
            if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
                if {$inside} {
                    lappend found $entry
                }
                set inside [expr {[string match {\[\[*} $line] && $name eq $header}]
                set entry {}
                continue
            }
            if {!$inside} {
                if {[regexp {^include\s*=\s*"([^"]*)"$} $line -> included]} {
                    lappend files $included
                }
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                error "$file line $number does not parse: $line"
            }
            dict set entry $key [config_value $value "$file line $number"]
        }
        if {$inside} {
            lappend found $entry
        }
    }
    foreach entry $found {
        if {![dict exists $entry name]} {
            error "an entry of \[\[$header\]\] in $path or its includes has no name"
        }
        set name [dict get $entry name]
        if {[dict exists $entries $name]} {
            set entry [dict merge [dict get $entries $name] $entry]
        }
        dict set entries $name $entry
    }
    return $entries
}

proc lintel::config_value {text where} {
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set result {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([^"]*)"$} $item -> string]} {
                error "$where: $item is not a string"
            }
            lappend result $string
        }
        return $result
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set result {}
        foreach pair [split $inner ,] {
            if {[string trim $pair] eq ""} {
                continue
            }
            if {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"\s*$} $pair -> key string]} {
                lappend result $key $string
            } elseif {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key number]
                    && [string is double -strict $number]} {
                lappend result $key $number
            } else {
                error "$where: $pair is not a key and a string or number"
            }
        }
        return $result
    }
    error "$where: $text is not a string, number, array or inline table"
}

# Options given as -key value pairs over their defaults; an unknown key is an error
proc lintel::options {given defaults} {
    if {[llength $given] % 2} {
        error "options come in pairs: $given"
    }
    set options [dict create {*}$defaults]
    foreach {key value} $given {
        if {![dict exists $options $key]} {
            error "unknown option $key (options: [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    return $options
}

proc lintel::require_tools {tools} {
    set missing {}
    foreach tool $tools {
        # auto_execok caches its answers, so a changed PATH would go unnoticed
        unset -nocomplain ::auto_execs($tool)
        if {[auto_execok $tool] eq ""} {
            lappend missing $tool
        }
    }
    switch [llength $missing] {
        0 {return}
        1 {error "$missing not found on PATH"}
        default {
            error "[join [lrange $missing 0 end-1] {, }] and [lindex $missing end] not found on PATH"
        }
    }
}

# Folder of the kit in use
proc lintel::kit_folder {} {
    global env
    variable kit
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set (it must hold the kit $kit)"
    }
    set folder [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        error "kit $kit is not installed under PDK_ROOT ($env(PDK_ROOT))"
    }
    return $folder
}

proc lintel::require_files {files} {
    variable root
    foreach file $files {
        if {![file isfile [file join $root $file]]} {
            error "$file is missing"
        }
    }
}

# Runs a command with its output in log and returns 0, the exit status or the signal
proc lintel::run {log args} {
    try {
        exec {*}$args </dev/null >& $log
    } trap CHILDSTATUS {- options} {
        return [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {- options} {
        return [lindex [dict get $options -errorcode] 2]
    } trap {POSIX ENOENT} {message} {
        error "[lindex $args 0] could not be started: $message"
    }
    return 0
}

# Evaluates script in the caller with folder as the working directory
proc lintel::inside {folder script} {
    set previous [pwd]
    cd $folder
    try {
        uplevel 1 $script
    } finally {
        cd $previous
    }
}

# Files that are missing or older than start (clock seconds)
proc lintel::stale {files start} {
    set result {}
    foreach file $files {
        if {![file isfile $file] || [file mtime $file] < $start} {
            lappend result $file
        }
    }
    return $result
}

proc lintel::progress {cell step} {
    puts [format "%-16s %s" $cell $step]
    flush stdout
}

proc lintel::read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc lintel::write_file {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}
