# benches.test --
#
#   Lab 5 (spine form): each figure of the table against an independent simulation or
#   method, at tt and ss of ../shared/spec/corners.tsv, short form. Then the reference
#   against labs/5-integrator/spec.tsv at those corners, and the planted fault
#   s1_quarter of faults.tsv against the same rows at tt.
#
#   Each bench and check is a template with the grader's placeholders (@LIBS@ @TEMP@
#   @VDD@ @DUT@ @LONG@). A small local writer below fills them (the lead may switch it
#   to the grader's own), runs ngspice -b in a fresh run folder under the temp folder,
#   then NAME.py beside a template, and reads the RESULT lines.
#
#   Tolerances (README.md, "Independent checks"; measured agreement in brackets, tt/ss):
#     ron    vs ron_tau      3 %    [0.5 % / 0.5 %]
#     cs     vs cs_q         1 %    [1e-5 / 2e-5]
#     settle vs settle_wave  0.5 ns [0.005 ns / 0.015 ns]; a swapped edge is 4 ns
#     onset (phi1d edge to 1 % motion) in 0 .. 1.5 ns [0.44 / 0.49 ns]; from phi1: ~4.4 ns
#     gain   vs fund_gain    0.001  [2e-5 / 4e-5]
#     thd    vs thd_fourier  0.5 dB [0.05 / 0.04 dB]
#
#   Needs ngspice, python3 with numpy, the kit under $PDK_ROOT (default /opt/pdk).
#   Nothing is skipped: a missing tool or kit fails the tests. Set ZOSDLAB_KEEP=1 to keep
#   the run folders. About 15 s on one core.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::bt {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable lab    [file join $root labs 5-integrator]
    variable shared [file normalize [file join $root .. shared]]
    variable kit    [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    variable runs   {}      ;# run folders made here, removed at the end
    variable memo           ;# array: corner -> dict of RESULT name -> value
    array set memo {}
    variable scale  {ohm 1 kohm 1e3 pF 1e-12 fF 1e-15 ns 1e-9 us 1e-6 V/V 1 dB 1 dBc 1 um2 1 count 1}
}

# ---------------------------------------------------------------------------------
# ::bt::ReadTsv --
#   Arguments: path. Results: list of dicts keyed by the header line ('#' lines skipped).
proc ::bt::ReadTsv {path} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set head {}; set rows {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line \t]
        if {$head eq {}} {set head $cells; continue}
        set d {}
        foreach k $head v $cells {dict set d $k $v}
        lappend rows $d
    }
    return $rows
}

# ---------------------------------------------------------------------------------
# ::bt::Corner --
#   Arguments: name of a corner in shared/spec/corners.tsv. Results: its row as a dict.
proc ::bt::Corner {name} {
    variable shared
    foreach r [ReadTsv [file join $shared spec corners.tsv]] {
        if {[dict get $r corner] eq $name} {return $r}
    }
    error "corner $name not in corners.tsv"
}

# ---------------------------------------------------------------------------------
# ::bt::Fill --
#   Arguments: template text, corner dict, long (0/1), DUT file name.
#   Results: the deck text with every placeholder filled.
proc ::bt::Fill {text corner long dut} {
    set libs [join [list \
        ".lib cornerMOShv.lib [dict get $corner mos]" \
        ".lib cornerCAP.lib [dict get $corner cap]" \
        ".lib cornerRES.lib [dict get $corner res]"] \n]
    set deck [string map [list @LIBS@ $libs @TEMP@ [dict get $corner temp_c] \
        @VDD@ [dict get $corner vdd_v] @DUT@ $dut @LONG@ $long] $text]
    if {[regexp {@[A-Z]+@} $deck ph]} {error "unfilled placeholder $ph"}
    return $deck
}

# ---------------------------------------------------------------------------------
# ::bt::Results --
#   Arguments: text. Results: dict of the `RESULT name value` lines found in it.
proc ::bt::Results {text} {
    set d {}
    foreach {- k v} [regexp -all -inline -line {^RESULT (\S+) (\S+)\s*$} $text] {
        if {[string is double -strict $v]} {dict set d $k $v}
    }
    return $d
}

# ---------------------------------------------------------------------------------
# ::bt::InDir --
#   Arguments: dir, script. Results: the script's result, run with dir as the cwd.
proc ::bt::InDir {dir script} {
    set old [pwd]
    cd $dir
    try {return [uplevel 1 $script]} finally {cd $old}
}

# ---------------------------------------------------------------------------------
# ::bt::Run --
#   Arguments: template path, corner name, optional DUT netlist path (default the
#   reference). Results: list {run-folder results-dict}. ngspice's exit code is not
#   trusted either way: the RESULT lines are the verdict.
proc ::bt::Run {template cname {dutpath ""}} {
    variable lab; variable kit; variable runs
    if {$dutpath eq ""} {set dutpath [file join $lab ref branch.spice]}
    set ng [auto_execok ngspice]
    if {$ng eq ""} {error "ngspice not found on PATH"}
    set init [file join $kit libs.tech ngspice .spiceinit]
    if {![file exists $init]} {error "kit .spiceinit not found: $init"}
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set name [file rootname [file tail $template]]
    set dir [file join $tmp zosdlab-bt-[pid]-[incr ::bt::serial]-$cname-$name]
    file delete -force $dir; file mkdir $dir; lappend runs $dir
    file copy $init [file join $dir .spiceinit]
    file copy $dutpath [file join $dir branch.spice]
    set f [open $template]; set text [read $f]; close $f
    set f [open [file join $dir $name.spice] w]
    puts -nonewline $f [Fill $text [Corner $cname] 0 branch.spice]; close $f
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) [file dirname $kit]
    set ::env(OMP_NUM_THREADS) 1
    set out ""
    InDir $dir {
        catch {exec {*}$ng -b $name.spice >& $name.log}
        if {[file exists $name.log]} {
            set f [open $name.log]; set out [read $f]; close $f
        }
        set py [file rootname $template].py
        if {[file exists $py]} {
            set pyexe [auto_execok python3]
            if {$pyexe eq ""} {error "python3 not found on PATH"}
            file copy $py [file tail $py]
            catch {exec {*}$pyexe [file tail $py] 2>@1} pyout
            append out \n $pyout
        }
    }
    return [list $dir [Results $out]]
}

# ---------------------------------------------------------------------------------
# ::bt::Figures --
#   Arguments: corner name. Results: dict of every bench and check figure at that
#   corner (benches dc step thd, checks ron_tau cs_charge thd_fourier, and
#   checks/settle.tcl on bench step's waveform). Computed once per corner.
proc ::bt::Figures {cname} {
    variable memo; variable lab
    if {[info exists memo($cname)]} {return $memo($cname)}
    set all {}
    foreach t {benches/dc benches/step benches/thd checks/ron_tau checks/cs_charge checks/thd_fourier} {
        lassign [Run [file join $lab $t.spice] $cname] dir res
        set all [dict merge $all $res]
        if {$t eq "benches/step"} {set stepdir $dir}
    }
    InDir $stepdir {
        catch {exec [info nameofexecutable] [file join $lab checks settle.tcl] 2>@1} out
    }
    set all [dict merge $all [Results $out]]
    set memo($cname) $all
    return $all
}

# ---------------------------------------------------------------------------------
# ::bt::Fig --
#   Arguments: figures dict, name. Results: the value; an error naming it if absent.
proc ::bt::Fig {figs name} {
    if {![dict exists $figs $name]} {error "no result for $name"}
    return [dict get $figs $name]
}

# ---------------------------------------------------------------------------------
# ::bt::Agree --
#   Arguments: a, b, mode (rel|abs), tolerance.
#   Results: "ok", or a line that says how far apart a and b are.
proc ::bt::Agree {a b mode tol} {
    set d [expr {$mode eq "rel" ? abs($a / double($b) - 1.0) : abs($a - $b)}]
    if {$d <= $tol} {return ok}
    return "$a vs $b: $mode difference $d > $tol"
}

# ---------------------------------------------------------------------------------
# ::bt::Misses --
#   Arguments: spec row dict, figures dict.
#   Results: "" when the row's result is present and within its limit, else a reason.
proc ::bt::Misses {row figs} {
    variable scale
    set res [dict get $row result]
    if {![dict exists $figs $res]} {return "[dict get $row row]: no result"}
    set v [expr {[dict get $figs $res] / [dict get $scale [dict get $row unit]]}]
    set lim [dict get $row limit]
    set ok [expr {[dict get $row sense] eq "min" ? $v >= $lim : $v <= $lim}]
    return [expr {$ok ? "" : "[dict get $row row]: $v [dict get $row unit] vs [dict get $row sense] $lim"}]
}

# ---------------------------------------------------------------------------------
# ::bt::SimRows --
#   Results: the spec.tsv rows simulated before layout (bench given, stage pre).
proc ::bt::SimRows {} {
    variable lab
    set rows {}
    foreach r [ReadTsv [file join $lab spec.tsv]] {
        if {[dict get $r bench] ne "-" && "pre" in [split [dict get $r stages] ,]} {lappend rows $r}
    }
    return $rows
}

# ---------------------------------------------------------------------------------
# ::bt::Fault --
#   Arguments: fault id of labs/5-integrator/faults.tsv. Results: path of the faulty
#   copy of the reference netlist (find must occur exactly once).
proc ::bt::Fault {id} {
    variable lab; variable runs
    foreach r [ReadTsv [file join $lab faults.tsv]] {
        if {[dict get $r id] ne $id} continue
        set f [open [file join $lab ref [dict get $r file]]]; set text [read $f]; close $f
        set find [dict get $r find]
        if {[string first $find $text] < 0} {error "fault $id: find not in [dict get $r file]"}
        set first [string first $find $text]
        if {[string first $find $text [expr {$first + 1}]] >= 0} {error "fault $id: find occurs more than once"}
        set text [string replace $text $first [expr {$first + [string length $find] - 1}] [dict get $r replace]]
        set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set path [file join $tmp zosdlab-bt-[pid]-fault-$id.spice]
        set f [open $path w]; puts -nonewline $f $text; close $f
        lappend runs $path
        return $path
    }
    error "fault $id not in faults.tsv"
}

# === tools ========================================================================

test tools-1 {ngspice is on PATH} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test tools-2 {the kit's ngspice .spiceinit is there} -body {
    file exists [file join $::bt::kit libs.tech ngspice .spiceinit]
} -result 1

test tools-3 {python3 with numpy runs} -body {
    exec {*}[auto_execok python3] -c {import numpy; print("ok")}
} -result ok

test tools-4 {the placeholder writer leaves none unfilled and keeps the DUT line} -body {
    set f [open [file join $::bt::lab benches dc.spice]]; set t [read $f]; close $f
    set deck [::bt::Fill $t [::bt::Corner ss] 0 branch.spice]
    list [regexp {\.lib cornerMOShv\.lib mos_ss\n} $deck] [regexp {\.temp 125\n} $deck] \
        [regexp {\nXDUT in phi1 phi1d vcm vss cbot ctop branch\n} $deck]
} -result {1 1 1}

# === each figure against its independent check =====================================

foreach corner {tt ss} {
    test ron-$corner "ron (1 kHz AC at the op point) vs tau/C of the track transient, $corner, 3 %" -body {
        set f [::bt::Figures $corner]
        ::bt::Agree [::bt::Fig $f ron] [::bt::Fig $f ron_tau] rel 0.03
    } -result ok

    test cs-$corner "cs (1 MHz AC) vs charge over a 0.5 V ramp, $corner, 1 %" -body {
        set f [::bt::Figures $corner]
        ::bt::Agree [::bt::Fig $f cs] [::bt::Fig $f cs_q] rel 0.01
    } -result ok

    test settle-$corner "settle (ngspice meas) vs Tcl from the waveform, $corner, 0.5 ns" -body {
        set f [::bt::Figures $corner]
        ::bt::Agree [::bt::Fig $f settle] [::bt::Fig $f settle_wave] abs 0.5e-9
    } -result ok

    test settle-edge-$corner "the phi1d edge starts tracking (onset 0..1.5 ns), two steps, $corner" -body {
        set f [::bt::Figures $corner]
        set on [::bt::Fig $f onset]
        list [expr {$on >= 0 && $on <= 1.5e-9 ? "ok" : "onset $on s"}] [::bt::Fig $f steps]
    } -result {ok 2}

    test gain-$corner "gain (two-level step) vs fundamental ratio of the THD bench, $corner, 0.001" -body {
        set f [::bt::Figures $corner]
        ::bt::Agree [::bt::Fig $f gain] [::bt::Fig $f fund_gain] abs 1e-3
    } -result ok

    test thd-$corner "thd (numpy FFT of held samples) vs ngspice fourier of the staircase, $corner, 0.5 dB" -body {
        set f [::bt::Figures $corner]
        ::bt::Agree [::bt::Fig $f thd] [::bt::Fig $f thd_fourier] abs 0.5
    } -result ok

    test spec-$corner "the reference meets every simulated row of spec.tsv at $corner" -body {
        set f [::bt::Figures $corner]
        set rows [::bt::SimRows]
        set miss {}
        foreach r $rows {
            set m [::bt::Misses $r $f]
            if {$m ne ""} {lappend miss $m}
        }
        list [llength $rows] $miss
    } -result {6 {}}
}

# === the planted fault ==============================================================

test fault-s1_quarter {S1 cut to a quarter misses ron and settle at tt} -body {
    set dut [::bt::Fault s1_quarter]
    set figs {}
    foreach t {dc step} {
        lassign [::bt::Run [file join $::bt::lab benches $t.spice] tt $dut] - res
        set figs [dict merge $figs $res]
    }
    set missed {}
    foreach r [::bt::SimRows] {
        if {[dict get $r row] in {ron settle} && [::bt::Misses $r $figs] ne ""} {
            lappend missed [dict get $r row]
        }
    }
    set missed
} -result {ron settle}

# === cleanup ========================================================================

if {![info exists ::env(ZOSDLAB_KEEP)]} {
    foreach d $::bt::runs {file delete -force $d}
}
cleanupTests
