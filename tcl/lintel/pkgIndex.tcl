package ifneeded lintel 0.1 [list apply {{dir} {
    source [file join $dir lintel.tcl]
    source [file join $dir build.tcl]
    source [file join $dir spice.tcl]
    source [file join $dir char.tcl]
    source [file join $dir fmax.tcl]
    source [file join $dir views.tcl]
    source [file join $dir report.tcl]
}} $dir]
