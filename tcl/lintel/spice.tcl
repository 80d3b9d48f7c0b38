package require Tcl 8.6
package provide lintel 0.1

# Each ngspice run gets a folder of its own under build/runs/, holding its deck, the
# kit's .spiceinit and ngspice.log. A characterisation bench is copied beside include
# files for the corner, the cell and its parameters; a plain deck is written out whole
# as run.sp. A run can be repeated with `ngspice -b DECK` inside its folder (PDK=ihp-sg13g2).
namespace eval lintel {
    variable slots 0
    variable queue {}
    variable busy 0
    variable serial 0
}

# Corners of the specification, from signoff/lintel.toml and the limits it includes:
# model section, supply, temperature and the name of the corner's Liberty
proc lintel::corners {} {
    set result {}
    dict for {name entry} [config_tables signoff/lintel.toml corner] {
        foreach key {process vdd temp} {
            if {![dict exists $entry $key]} {
                error "corner $name in signoff/lintel.toml or its includes has no $key"
            }
            if {$key ne "process" && ![string is double -strict [dict get $entry $key]]} {
                error "corner $name has $key [dict get $entry $key], not a number"
            }
        }
        set vdd [dict get $entry vdd]
        set temp [dict get $entry temp]
        set supply [string map {. p} [format %.2f $vdd]]
        set degrees [string map {- m} [format %g $temp]]
        dict set result $name [dict create section mos_[dict get $entry process] vdd [format %.2f $vdd] \
            temp $temp lib lintel_${name}_${supply}V_${degrees}C]
    }
    if {[dict size $result] == 0} {
        error "signoff/lintel.toml and its includes name no corner"
    }
    return $result
}

proc lintel::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        error "unknown corner $name (known corners: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc lintel::cores {} {
    variable slots
    if {$slots > 0} {
        return $slots
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        set count 1
    }
    return $count
}

# Ports of a subcircuit in a SPICE file, in order
proc lintel::subckt_ports {path name} {
    set text [string map {"\n+" " "} [read_file $path]]
    set pattern "^\\s*\\.subckt\\s+[string map {. \\.} $name]\\s+(\[^\n\]*)$"
    if {![regexp -nocase -line $pattern $text -> ports]} {
        error "$path has no .subckt $name"
    }
    set result {}
    foreach port $ports {
        if {[string first = $port] >= 0} {
            break
        }
        lappend result $port
    }
    return $result
}

# An empty run folder with the kit's .spiceinit, which finds models through PDK_ROOT
# and PDK; returns its path relative to the project root
proc lintel::new_run_folder {name} {
    variable root
    set init [file join [kit_folder] libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "$init is missing from the kit"
    }
    set folder build/runs/$name
    set path [file join $root $folder]
    file delete -force $path
    file mkdir $path
    file copy $init [file join $path .spiceinit]
    return $folder
}

# Model section, temperature and supply of a corner, as deck lines
proc lintel::corner_lines {corner} {
    set settings [corner $corner]
    return [list ".lib cornerMOSlv.lib [dict get $settings section]" ".temp [dict get $settings temp]" \
        ".param vdd = [dict get $settings vdd]"]
}

# Writes a run folder and returns its path, relative to the project root.
#   bench    a deck under bench/, copied as it is
#   cell     the cell, instantiated from its extracted netlist as Xdut on nets named as its ports
#   corner   tt or ss
#   params   .param names and values for this run; mc also holds a 2/3 cell's MC there
#   start    net and level (vdd or 0) pairs for the power-up state
#   kind     ic (held at the start of a transient) or nodeset (a guess for an operating point)
proc lintel::write_run {name bench cell corner params {start {}} {kind ic}} {
    variable root
    set vdd [dict get [corner $corner] vdd]
    set deck [file join $root bench $bench.sp]
    if {![file isfile $deck]} {
        error "bench/$bench.sp is missing"
    }
    set folder [new_run_folder $name]
    set path [file join $root $folder]
    file copy $deck [file join $path $bench.sp]
    write_file [file join $path corner.spice] [join [concat [list "* corner $corner"] [corner_lines $corner]] \n]\n

    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "build/extracted/$cell.spice is missing (lintel::build $cell writes it)"
    }
    if {$kind ni {ic nodeset}} {
        error "initial state kind must be ic or nodeset, not $kind"
    }
    set ports [subckt_ports $netlist $cell]
    set lines [list "* $cell from build/extracted" [list .include $netlist] "Xdut $ports $cell"]

    # A 2/3 cell's MC is held at the level mc, unless the bench drives MC itself.
    if {[dict exists $params mc]} {
        if {"MC" ni $ports} {
            error "run $name sets mc, but $cell has no MC pin"
        }
        lappend lines "Vmc MC 0 \{[dict get $params mc] * vdd\}"
    }

    # kit cells that the bench places, such as its Q load, extracted as signoff does
    foreach name [deck_cells [read_file $deck]] {
        set kit [file join $root build extracted $name.spice]
        if {![file isfile $kit]} {
            error "build/extracted/$name.spice is missing (lintel::extract_kit writes it)"
        }
        lappend lines [list .include $kit]
    }
    foreach {net level} $start {
        switch -- $level {
            vdd {set volts $vdd}
            0 {set volts 0}
            default {error "start level of $net must be vdd or 0, not $level"}
        }
        # A port of the cell is a net of the bench; any other net is inside Xdut.
        if {[lsearch -exact -nocase $ports $net] < 0} {
            set net xdut.$net
        }
        lappend lines ".$kind v([string tolower $net]) = $volts"
    }
    write_file [file join $path cell.spice] [join $lines \n]\n

    set lines [list "* run $name"]
    foreach {key value} $params {
        lappend lines ".param $key = $value"
    }
    write_file [file join $path params.spice] [join $lines \n]\n
    return $folder
}

# Text of a deck with its project includes in line: an include whose path starts with
# $ROOT or is relative (to the including file) is replaced by the file, as signoff does.
proc lintel::inline_deck {path {depth 0}} {
    variable root
    variable inlined
    if {$depth == 0} {
        set inlined {}
    }
    lappend inlined $path
    if {$depth > 8} {
        error "$path: includes nest deeper than 8 files"
    }
    if {![file isfile $path]} {
        error "[string map [list $root/ {}] $path] is missing"
    }
    set lines {}
    foreach line [split [string trimright [read_file $path] \n] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> target]} {
            if {[string match {$ROOT/*} $target]} {
                set target [file join $root [string range $target 6 end]]
            } elseif {[file pathtype $target] eq "relative"} {
                set target [file join [file dirname $path] $target]
            } else {
                lappend lines $line
                continue
            }
            lappend lines {*}[split [inline_deck $target [expr {$depth + 1}]] \n]
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Files that make up a plain deck: the deck and every project file it includes
proc lintel::deck_files {path} {
    variable inlined
    inline_deck $path
    return [lsort -unique $inlined]
}

# Subcircuits that a deck places (the last bare word of each X line) and does not define
proc lintel::deck_cells {text} {
    set text [string map {"\n+" " "} $text]
    set defined {}
    set placed {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend defined [string tolower $name]
        } elseif {[regexp -nocase {^\s*x\S*\s+(.*)$} $line -> rest]} {
            set name ""
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                set name $word
            }
            if {$name ne ""} {
                lappend placed $name
            }
        }
    }
    set result {}
    foreach name [lsort -unique $placed] {
        if {[string tolower $name] ni $defined} {
            lappend result $name
        }
    }
    return $result
}

# Writes a run folder for a plain deck (a path from the project root) and returns its
# path. The deck places its cells by name, and the run folder supplies what signoff
# supplies: the corner, the parameters, and the netlist of every placed cell from
# build/extracted/.
proc lintel::write_deck_run {name deck corner params} {
    variable root
    set text [inline_deck [file join $root $deck]]
    set body [join [lrange [split $text \n] 1 end] \n]
    foreach {key value} $params {
        if {[string first "{$key}" $text] < 0} {
            error "$deck never uses {$key}, which the run sets"
        }
        if {![string is double -strict $value]} {
            error "parameter $key of run $name is $value, not a number"
        }
    }

    set lines [concat [list "lintel run $name: $deck at $corner"] [corner_lines $corner]]
    foreach {key value} $params {
        lappend lines ".param $key = $value"
    }
    foreach cell [deck_cells $body] {
        set netlist [file join $root build extracted $cell.spice]
        if {![file isfile $netlist]} {
            error "build/extracted/$cell.spice is missing (lintel::build writes it)"
        }
        lappend lines [list .include $netlist]
    }
    lappend lines $body

    set folder [new_run_folder $name]
    write_file [file join $root $folder run.sp] [join $lines \n]\n
    return $folder
}

# Figures a run printed as "figure NAME = VALUE" lines, or as "NAME = VALUE" lines when
# prefix is empty (the plain decks, whose figures signoff reads too). The last figure
# must be done = 1, so a log cut short is told from one that ended.
proc lintel::read_figures {folder {expected {}} {prefix "figure "}} {
    variable root
    set log [file join $root $folder ngspice.log]
    if {![file isfile $log]} {
        error "$folder: ngspice wrote no log"
    }
    set figures {}
    set ended 0
    foreach line [split [read_file $log] \n] {
        if {[regexp {^\s*(?:Error|ERROR)\M\s*:?\s*(.*)$} $line -> message]} {
            error "$folder: ngspice reported an error: [string trimright $message] (see ngspice.log)"
        }
        if {$prefix ne ""} {
            if {![string match "$prefix*" $line]} {
                continue
            }
            set rest [string range $line [string length $prefix] end]
        } elseif {[regexp {^[A-Za-z]\w* = \S*$} $line]} {
            # ngspice pads the name of a measure it prints, so its own lines never match.
            set rest $line
        } else {
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $rest -> key value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$folder: garbled figure line \"$line\" in ngspice.log"
        }
        if {$key eq "done"} {
            set ended 1
            continue
        }
        if {$ended} {
            error "$folder: figure $key follows the end mark in ngspice.log"
        }
        dict set figures $key $value
    }
    if {!$ended} {
        error "$folder: ngspice.log stops before the end mark (run cut short)"
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            error "$folder: ngspice.log has no figure $key"
        }
    }
    return $figures
}

# Runs ngspice in a run folder and returns its figures
proc lintel::simulate {folder bench {expected {}} {prefix "figure "}} {
    variable root
    set path [file join $root $folder]
    run_tool $folder ngspice [list env PDK=ihp-sg13g2 sh -c {cd "$1" && exec ngspice -b "$2" > ngspice.log 2>&1} \
        sh $path $bench.sp]
    return [read_figures $folder $expected $prefix]
}

# Runs a command that writes folder/TOOL.log, at most [cores] of them at once, and
# raises its failure. Inside a coroutine the run waits for a free slot and the
# coroutine yields meanwhile, so searches written as plain loops share the cores;
# outside one it waits in the event loop.
proc lintel::run_tool {folder tool command} {
    variable queue
    set caller [info coroutine]
    if {$caller eq ""} {
        set token [namespace current]::done[incr [namespace current]::serial]
        set $token {}
        lappend queue [list $folder $tool $command [list set $token]]
        dispatch
        vwait $token
        set outcome [set $token]
        unset $token
    } else {
        lappend queue [list $folder $tool $command $caller]
        dispatch
        set outcome [yield]
    }
    lassign $outcome status message
    if {$status ne "ok"} {
        error $message
    }
}

proc lintel::dispatch {} {
    variable queue
    variable busy
    while {$busy < [cores] && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job folder tool command reply
        if {[catch {open |$command r} channel]} {
            after 0 [list {*}$reply [list failed "$folder: $tool could not be started: $channel"]]
            continue
        }
        incr busy
        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::finished $channel $folder $reply $tool]
    }
}

proc lintel::finished {channel folder reply {tool ngspice}} {
    variable busy
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set outcome [list ok {}]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set outcome [list failed "$folder: $tool exited with status [lindex $code 2] (see $tool.log)"]
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set outcome [list failed "$folder: $tool was killed by [lindex $code 2]"]
        } else {
            set outcome [list failed "$folder: $tool run failed: $message"]
        }
    }
    incr busy -1
    dispatch
    {*}$reply $outcome
}

# Runs each script in a coroutine of its own and waits for all of them. Errors are
# collected and raised together, one a line, once every script has ended.
proc lintel::parallel {scripts} {
    set group [namespace current]::group[incr [namespace current]::serial]
    set $group [dict create left [llength $scripts] errors {}]
    foreach script $scripts {
        set name [namespace current]::task[incr [namespace current]::serial]
        coroutine $name apply {{group script} {
            if {[catch {uplevel #0 $script} message]} {
                dict lappend $group errors $message
            }
            dict incr $group left -1
        }} $group $script
    }
    while {[dict get [set $group] left] > 0} {
        vwait $group
    }
    set errors [dict get [set $group] errors]
    unset $group
    if {[llength $errors] > 0} {
        error [join $errors \n]
    }
}
