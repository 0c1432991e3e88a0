set spevra_here [file dirname [file normalize [info script]]]

# magic exits 0 after an error in a sourced script, so the recipe runs
# inside catch and a failed recipe leaves no GDS behind
proc spevra_run {} {
    global env
    foreach key {SPEVRA_RECIPE SPEVRA_GDS} {
        if {![info exists env($key)] || $env($key) eq ""} {
            error "$key is not set"
        }
    }
    set recipe $env(SPEVRA_RECIPE)
    set gds $env(SPEVRA_GDS)
    set cell [file rootname [file tail $gds]]
    file delete -force $gds
    uplevel #0 [list source [file join $::spevra_here spevra.tcl]]

    # a wrong PDK_ROOT shows only as the tech magic loaded
    set loaded [tech name]
    if {$loaded ne $spevra::kit} {
        set root [expr {[info exists env(PDK_ROOT)] ? "is '$env(PDK_ROOT)'" : "is not set"}]
        error "magic has technology '$loaded' loaded, not $spevra::kit (PDK_ROOT $root)"
    }
    if {![file readable $recipe]} {
        error "recipe '$recipe' is missing"
    }

    # exit in a recipe would end magic with status 0 and no layout
    rename ::exit ::spevra_exit
    proc ::exit {args} [list error "recipe $recipe called exit"]
    set status [catch {uplevel #0 [list source $recipe]} top options]
    rename ::exit {}
    rename ::spevra_exit ::exit
    if {$status == 1} {
        return -options $options $top
    }
    if {$top ne $cell} {
        set returned [expr {$top eq "" ? "no cell" : "the cell $top"}]
        error "recipe $recipe returned $returned, not $cell that the GDS is named after"
    }
    if {$top ni [cellname list allcells]} {
        error "recipe $recipe returned $top, which magic does not hold"
    }

    load $top
    select top cell
    file mkdir [file dirname $gds]
    gds write $gds
    if {![file exists $gds]} {
        error "magic wrote no $gds"
    }
    if {[info exists env(SPEVRA_LEF)] && $env(SPEVRA_LEF) ne ""} {
        spevra_lef $env(SPEVRA_LEF) $recipe
    }
    if {[info exists env(SPEVRA_MAG)] && $env(SPEVRA_MAG) ne ""} {
        file mkdir $env(SPEVRA_MAG)
        foreach cell [cellname list allcells] {
            if {$cell eq "(UNNAMED)"} continue
            load $cell
            save [file join $env(SPEVRA_MAG) $cell]
        }
    }
}

# LEF with a comment line naming its recipe
proc spevra_lef {lef recipe} {
    file delete -force $lef
    file mkdir [file dirname $lef]
    lef write $lef -hide
    if {![file exists $lef]} {
        error "magic wrote no $lef"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    set channel [open $lef w]
    puts $channel "# written by magic's lef write -hide in gen/run.tcl from the recipe $recipe (make layouts)"
    puts -nonewline $channel $text
    close $channel
}

if {[catch spevra_run message]} {
    puts stderr "spevra: $message"
    if {[info exists env(SPEVRA_GDS)]} {
        file delete -force $env(SPEVRA_GDS)
    }
    exit 1
}
exit 0
