# ---------------------------------------------------------------------------
# extract.tcl  Magic extraction of one kit cell
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# Magic writes its .ext, .sim, .nodes and .res.ext files to the current folder,
# so parallel runs need their own folders.
set cell    [setting EGWAVE_CELL]
set mode    [setting EGWAVE_MODE]
set out     [file normalize [setting EGWAVE_OUT]]
set pdk     [setting PDK_ROOT]
set layout  $pdk/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag
set work    [pwd]
set netlist $out/$cell.spice

if {$mode ni {c rc}} {
    fail "EGWAVE_MODE is '$mode', expected c or rc"
}

# Magic's load makes an empty cell from a missing file instead of failing.
if {![file isfile $layout]} {
    fail "no layout $layout"
}
if {![file isdirectory $out]} {
    fail "no output folder $out"
}
file delete -force $netlist

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

set status [catch {
    load $layout
    select top cell
    if {[cellname list self] ne $cell} {
        error "loaded [cellname list self], expected $cell"
    }

    extract path $work
    extract do local
    extract all

    # The flat writer is asked for because the hierarchical one, which lvs
    # selects, moves MOS node capacitance in some Magic releases.
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0

    # extresist counts every coupling capacitor twice, so the capacitance-only
    # netlist is kept beside the resistor network for egwave to take its
    # capacitors from.
    if {$mode eq "rc"} {
        ext2spice -o $work/$cell.c.spice
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice extresist on
    }
    ext2spice -o $netlist
} message]

if {$status != 0} {
    fail $message
}
if {![file isfile $netlist]} {
    fail "ext2spice wrote no $netlist"
}

puts "extract.tcl: wrote $netlist"
exit 0
