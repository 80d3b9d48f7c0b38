package require Tcl 8.6
package provide lintel 0.1

namespace eval lintel {}

proc lintel::build {args} {
    global env
    variable root

    # checks
    set names [cell_list $args]
    require_tools {xschem magic signoff}
    set kit [kit_folder]
    set xschemrc [file join $kit libs.tech xschem xschemrc]
    set magicrc [file join $kit libs.tech magic [file tail $kit].magicrc]
    foreach file [list $xschemrc $magicrc] {
        if {![file isfile $file]} {
            error "$file is missing from the kit"
        }
    }
    require_files {layout/make.tcl signoff/lintel.toml}

    # The kit's xschemrc and .spiceinit read PDK, which names another kit on this machine.
    set env(PDK) [file tail $kit]

    # Some xschem runs exit 1 with no netlist where HOME has no .xschem folder.
    if {[info exists env(HOME)] && ![file isdirectory [file join $env(HOME) .xschem]]} {
        file mkdir [file join $env(HOME) .xschem]
    }

    inside $root {
        foreach name $names {
            build_cell $name $xschemrc $magicrc
        }
    }
    return $names
}

# Runs from the project root, and every path written is relative to it.
proc lintel::build_cell {name xschemrc magicrc} {
    variable root
    set run build/runs/build-$name
    file delete -force $run
    file mkdir $run build/schematic build/mag build/gds build/lef build/extracted

    # schematic netlist
    progress $name schematic
    set netlist build/schematic/$name.spice
    set log $run/xschem.log
    file delete $netlist
    # xschem keeps only the last --tcl option, so every setting goes in one.
    set settings "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :cells/$name"
    set status [run $log xschem -n -s -q -x --rcfile $xschemrc --tcl $settings \
        -o build/schematic -N $name.spice cells/$name/$name.sch]
    if {![file isfile $netlist]} {
        error "schematic netlist of $name failed: xschem wrote no $netlist (exit $status), see $log"
    }
    set text [read_file $netlist]
    set symbols {}
    foreach {- symbol} [regexp -all -inline -line {^\*\s+\S+\s+-\s+(\S+)\s+IS MISSING} $text] {
        lappend symbols $symbol
    }
    if {[llength $symbols] > 0} {
        error "schematic netlist of $name failed: xschem found no symbol for [join [lsort -unique $symbols] {, }], see $netlist"
    }
    if {$status ne 0} {
        error "schematic netlist of $name failed (xschem exit $status), see $log"
    }
    set pattern "^\\.subckt\\s+[string map {. \\.} $name]\\M"
    if {![regexp -nocase -line $pattern $text]} {
        error "schematic netlist of $name failed: $netlist has no .subckt $name, see $log"
    }

    # layout
    progress $name layout
    set views [list build/mag/$name.mag build/gds/$name.gds build/lef/$name.lef]
    set log $run/magic.log
    file delete {*}$views
    write_file $run/magic.tcl [join [list \
        [list set lintel_root $root] \
        [list set lintel_cell $name] \
        [list source [file join $root layout make.tcl]]] \n]\n
    # Magic's exit status says nothing about the script, so the views are checked instead.
    set start [clock seconds]
    inside $run {
        set status [run magic.log magic -dnull -noconsole -rcfile $magicrc magic.tcl]
    }
    set missing [stale $views $start]
    if {[llength $missing] > 0} {
        error "layout of $name failed: Magic wrote no [join $missing {, }] (exit $status), see $log"
    }

    # extraction
    progress $name extraction
    set extracted build/extracted/$name.spice
    set log $run/extract.log
    file delete $extracted
    set start [clock seconds]
    set status [run $log signoff extract signoff/lintel.toml $name]
    if {$status ne 0} {
        error "extraction of $name failed (signoff exit $status), see $log"
    }
    if {[llength [stale [list $extracted] $start]] > 0} {
        error "extraction of $name failed: signoff wrote no $extracted, see $log"
    }
}

# Extracts kit cells that the benches place (drivers, loads, the reference flip-flop)
# with `signoff extract`, as signoff does for its own runs. A kit cell never changes,
# so one that is extracted already is kept.
proc lintel::extract_kit {names} {
    variable root
    set missing {}
    foreach name $names {
        if {![file isfile [file join $root build extracted $name.spice]]} {
            lappend missing $name
        }
    }
    if {[llength $missing] == 0} {
        return
    }
    require_tools signoff
    inside $root {
        file mkdir build/runs/build-kit build/extracted
        set log build/runs/build-kit/extract.log
        progress [join $missing { }] extraction
        set status [run $log signoff extract signoff/lintel.toml {*}$missing]
        if {$status ne 0} {
            error "extraction of [join $missing {, }] failed (signoff exit $status), see $log"
        }
        foreach name $missing {
            if {![file isfile build/extracted/$name.spice]} {
                error "extraction of $name failed: signoff wrote no build/extracted/$name.spice, see $log"
            }
        }
    }
}

# Builds or extracts every cell that a plain deck (a path from the project root) places
proc lintel::ensure_deck {deck} {
    variable root
    set text [inline_deck [file join $root $deck]]
    set ours {}
    set kit {}
    foreach name [deck_cells $text] {
        if {$name in [cells]} {
            lappend ours $name
        } else {
            lappend kit $name
        }
    }
    if {[llength $ours] > 0} {
        ensure_built $ours
    }
    extract_kit $kit
}
