# magic_extract.tcl -- extract a built layout for LVS and for simulation.
#
# Run by Magic (magic -dnull -noconsole -rcfile <kit magicrc> magic_extract.tcl)
# in a run folder that holds TOP.mag and its generated cells (copied there, so
# the .ext files land in the run folder too). Environment: ZOSDLAB_TOP.
#
# Writes, in the run folder:
#   TOP_sim_raw.spice  ext2spice cthresh 0 rthresh 0, format ngspice, flat: the
#                      devices as kit subcircuits plus every coupling capacitance
#   TOP_lvs.spice      ext2spice lvs: devices only, for netgen
# The last stdout line is ZOSDLAB_EXTRACT_OK or ZOSDLAB_EXTRACT_ERROR <message>
# (Magic exits 0 either way).

proc ::zosdlab_extract {} {
    set top $::env(ZOSDLAB_TOP)
    if {![regexp {^\w+$} $top]} {error "bad top cell name \"$top\""}
    if {![file exists $top.mag]} {error "no $top.mag in [pwd]"}
    foreach f [glob -nocomplain *.ext ${top}_*.spice] {file delete $f}
    load $top
    select top cell
    extract all
    # Simulation first: `ext2spice lvs` changes the options that follow it.
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice hierarchy off
    ext2spice -o ${top}_sim_raw.spice
    ext2spice lvs
    ext2spice -o ${top}_lvs.spice
    foreach f [list ${top}_sim_raw.spice ${top}_lvs.spice] {
        if {![file exists $f]} {error "ext2spice wrote no $f"}
    }
}

if {[catch {::zosdlab_extract} err]} {
    puts stdout "ZOSDLAB_EXTRACT_ERROR [string map {\n " "} $err]"
} else {
    puts stdout ZOSDLAB_EXTRACT_OK
}
flush stdout
quit -noprompt
