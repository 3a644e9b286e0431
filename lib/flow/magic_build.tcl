# magic_build.tcl -- run a student's layout script in a safe interpreter.
#
# Run by Magic (magic -dnull -noconsole -rcfile <kit magicrc> magic_build.tcl)
# with the current folder set to the run folder. Settings come from the
# environment, because Magic gives a script no argv of its own:
#   ZOSDLAB_TOP     cell to create (the lab's top name)
#   ZOSDLAB_SCRIPT  the student's Tcl file, inside the run folder
#   ZOSDLAB_USES    blocks of other labs that the script may place: a list of
#                   {cell script lab-top} triples; each script (a built lab's
#                   reference, copied into the run folder) is run first, in a
#                   child of its own, into its lab's top cell, and must leave
#                   the cell named (its top or a subcell it drew)
#   ZOSDLAB_GENERATORS  the kit generators the script may call through
#                   magic::gencell_makecell (kit/ihp-sg13g2/devices.tsv)
#   ZOSDLAB_LIMIT_N how many Tcl commands the script may run, and how many loop
#                   iterations (while, for, foreach, lmap, dict for, dict map),
#                   200000 each by default
#   ZOSDLAB_LIMIT_SHAPES     boxes it may paint, erase, label or wire (20000)
#   ZOSDLAB_LIMIT_INSTANCES  cell instances it may place, getcell or copy (2000)
#   ZOSDLAB_LIMIT_CELLS      cells it may make with magic::gencell_makecell (500)
#   ZOSDLAB_LIMIT_MATCH      glob match steps it may take in all (1000000000)
# Every limit is a count, never a time, so a runaway script stops at the same
# place on every machine.
#
# The script only draws: it runs in a child made by `interp create -safe`, in
# which each allowed Magic command or kit proc is an alias to a checker here.
# The checker lets through only plain tokens, so nothing a student writes can
# reach an `expr` or `eval` inside a kit proc as code, and refuses the options
# of an allowed command that do more than draw (select save, setlabel font, wire
# segment from a file, ...): Magic takes any unique prefix of an option, so a
# word that is a prefix of a refused option is refused too.
#
# Loops: Tcl's command limit does not see a loop that runs no command (`while 1
# {}` is all bytecode jumps), so the child's while, for, foreach, lmap, dict for
# and dict map are the real commands hidden behind aliases that count every
# iteration: while and for through a counter call put in front of the test,
# foreach, lmap and the dict loops through a write trace on the first loop
# variable. The counter's own call is not charged as a command. Constructs that
# loop without either (time, timerate, the bytecode assembler, a child
# interpreter of the child, blocking reads on a pipe) are not in the child.
# A limit once passed stops the script for good: the child's command limit is
# dropped to 0, which a `catch` in the script cannot undo.
#
# Matching: one command can cost far more than the one count it is charged.
# Tcl's glob matcher backtracks: a pattern with k '*' before its end may try
# every place in the string for each of them, up to (n+1)^k steps on n
# characters, and no loop is needed (string match *a*a*b on 100000 characters
# is 10^15 steps). So each command of the child that matches glob patterns is
# the real command hidden behind a checker: string match, lsearch (glob is its
# default mode), switch -glob, info commands/procs/vars/globals/locals/
# functions, info class instances/subclasses, info object vars, array names/
# get/unset, dict keys/values/filter, namespace children/export/import/forget.
# The checker refuses a pattern with more than 3 '*' or longer than 64
# characters, and charges the rest (n+1)^k steps for each string matched (what
# the command was given, or the names in the child it will match); one '*' or
# only a final one is a plain scan, charged nothing, like any other command. A
# command that would take more than ZOSDLAB_LIMIT_MATCH steps alone is refused;
# when the steps of all matches pass it, the script stops. Patterns kept for
# later matching against names of any length (namespace export, import,
# forget) may hold one '*' before their end at most, and 16 may be exported.
# `case`, the old glob switch, is not in the child (use switch). Nor are
# regular expressions (regexp, regsub, and the -regexp modes of lsearch, switch
# and array names), forbidden outright rather than checked: a backreference
# takes minutes on a few hundred characters (^(a*)(a*)(a*)\3\2\1x?$ on 400: 37
# s), and without backreferences the cost on a string of any length has no
# simple bound to charge by count, as glob's (n+1)^k is; and a layout script
# needs none of them (string match, string first, split and scan do). The bodies of switch run in the caller's frame, keep their lines, and
# pass break, continue and return through, as the loops' do.
#
# Cells of its own: `subcell NAME BODY` makes a new, empty cell NAME (letters,
# digits and _, no cell of that name yet), runs BODY in the caller's frame
# with NAME as the cell being drawn, and comes back to the cell drawn before;
# `getcell NAME ...` then places it. A name is never read from disk.
#
# Output in the run folder: TOP.mag (+ the generated device cells) and TOP.gds.
# The last line on stdout is the marker the grader reads, because Magic exits
# 0 even when a script died:
#   ZOSDLAB_BUILD_OK <bbox area um2> <x1> <y1> <x2> <y2> <devices>
#   ZOSDLAB_BUILD_ERROR <one-line message for the student>
# <devices> counts the kit devices placed at any depth below TOP: instances of
# cells made by a kit generator that names a device class (mosfet, capacitor,
# resistor); the via stack generator names none and is not a device.

namespace eval ::zosdlab::build {
    # Magic commands a layout script may call; each argument is checked. Not
    # Magic's `array`: it would shadow Tcl's array command in the child.
    variable magicCmds {
        box paint erase label port getcell select delete move copy
        sideways upsidedown clockwise pushbox popbox units snap identify
        what setlabel wire
    }
    # Options of those commands that do more than draw into the current cell,
    # with what they do. A word that Magic could read as one of them is refused.
    variable refused {
        select {
            save     "writes the selection to a .mag file"
            feedback "draws into Magic's feedback layer, not the layout"
            flat     "flattens cells into paint"
            keep     "copies the selection into the layout unchecked (place cells with getcell or copy)"
            short    "paints a search path into the selection"
        }
        setlabel {
            font     "loads a font file from disk"
        }
    }
    # Words Magic's select reads before its option, by prefix (CmdSelect order).
    variable selectQualifiers {more less nocycle same do no simple top}
    # Kit procs that draw into the current cell (they take no arguments).
    variable kitDrawProcs {
        sg13g2::hvsubconn_guard_draw sg13g2::subconn_guard_draw
        sg13g2::hvsubconn_draw sg13g2::subconn_draw
        sg13g2::hvnwell_draw sg13g2::nwell_draw
    }
    # Kit generators that magic::gencell_makecell may call: the kit table's.
    variable devices {}
    if {[info exists ::env(ZOSDLAB_GENERATORS)]} {
        foreach g $::env(ZOSDLAB_GENERATORS) {lappend devices [namespace tail $g]}
    }
    # Words a non-numeric generator parameter may take (via layers, options).
    variable paramWords {
        metal1 metal2 metal3 metal4 metal5 metal6 metal7
        default inverse horizontal vertical none offset
    }
    # Commands named here get a clear "forbidden" error instead of "unknown".
    variable forbidden {
        exec open file socket cd pwd source load unload glob exit
        fconfigure encoding after vwait update time clock chan
        save writeall gds calma cif lef def extract ext2spice ext2sim
        extresist quit edit tech path addpath cellname property flatten
        crash flush plot feedback readspice drc getnode writeable
    }
    # Namespaces of the safe child that are deleted: the bytecode assembler and
    # timerate (loops no count sees), chan pipe (a blocking read that never
    # returns), clock getenv (the grader's environment).
    variable dropped {::tcl::unsupported ::tcl::chan ::tcl::clock}
    # The loops counted, and the name their real command is hidden under.
    variable loops {
        while while for for foreach foreach lmap lmap
        ::tcl::dict::for zosdlab_dict_for ::tcl::dict::map zosdlab_dict_map
    }
    # Commands that match glob patterns: the name in the child, the name the
    # real command is hidden under, and its checker (with leading arguments).
    variable matchers {
        lsearch                     lsearch                      Lsearch
        switch                      switch                       Switch
        ::tcl::string::match        zosdlab_string_match         StringMatch
        ::oo::InfoClass::instances  zosdlab_info_class_instances {OoMatch "info class instances"}
        ::oo::InfoClass::subclasses zosdlab_info_class_subclasses {OoMatch "info class subclasses"}
        ::oo::InfoObject::vars      zosdlab_info_object_vars     {OoMatch "info object vars"}
        ::tcl::namespace::children  zosdlab_namespace_children   NsChildren
    }
    # the ensembles' sub-commands that take a pattern, each with its group's checker
    foreach {group checker subs} {
        info      InfoMatch  {commands procs vars globals locals functions}
        array     ArrayMatch {names get unset}
        dict      DictMatch  {keys values filter}
        namespace NsKept     {export import forget}
    } {
        foreach sub $subs {
            lappend matchers ::tcl::${group}::$sub zosdlab_${group}_$sub [list $checker $sub]
        }
    }
    unset group checker subs sub
    # A glob pattern: at most this many '*' and characters; how many patterns
    # namespace export may keep in all.
    variable glob {stars 3 length 64 exports 16}
    # lsearch's options (Tcl 8.6), which it takes by unique prefix.
    variable lsearchOptions {
        -all -ascii -bisect -decreasing -dictionary -exact -glob -increasing
        -index -inline -integer -nocase -not -real -regexp -sorted -start
        -subindices
    }
    variable switchOptions {-exact -glob -indexvar -matchvar -nocase -regexp --}
    variable token {^[-+\w.:]+$}
    variable child {}
    variable scriptName {}
    variable top {}
    variable editing {}         ;# the cell being drawn (top, or a subcell)

    # Limits (counts) and what the script has used of them.
    variable limits [dict create commands 200000 shapes 20000 instances 2000 cells 500 \
        match 1000000000]
    foreach {key var} {commands ZOSDLAB_LIMIT_N shapes ZOSDLAB_LIMIT_SHAPES
            instances ZOSDLAB_LIMIT_INSTANCES cells ZOSDLAB_LIMIT_CELLS
            match ZOSDLAB_LIMIT_MATCH} {
        if {[info exists ::env($var)] && [string is integer -strict $::env($var)]
                && $::env($var) > 0} {
            dict set limits $key $::env($var)
        }
    }
    variable cmdLimit 0         ;# the child's command limit, raised by each counter call
    variable iterations 0
    variable shapes 0
    variable shapeKeys [dict create]   ;# what was drawn: drawing it again adds nothing
    variable instances 0
    variable madeCells [dict create]
    variable matchSteps 0       ;# glob match steps charged so far
    variable exported 0         ;# patterns given to namespace export
    variable shown {}           ;# hidden name -> the command as the script names it
    variable stopMsg ""         ;# the message of the limit that stopped the script
    variable inLine 0
    variable outTail ""         ;# the end of the script's unfinished stdout line
}

# Where in the student's file the child is now: the innermost frame that
# belongs to the sourced script (Tcl keeps absolute lines for nested bodies).
# Its queries run in the child; they get room under the command limit.
proc ::zosdlab::build::ScriptLine {} {
    variable child
    variable inLine
    variable stopMsg
    if {$inLine} {return ?}
    set inLine 1
    set saved [interp limit $child commands -value]
    if {$saved ne ""} {interp limit $child commands -value [expr {$saved + 1000}]}
    set line ?
    if {![catch {$child eval {info frame}} depth] && [string is integer -strict $depth]} {
        for {set k $depth} {$k >= 1} {incr k -1} {
            if {[catch {$child eval [list info frame $k]} f]} {continue}
            if {[catch {
                if {[dict exists $f type] && [dict get $f type] eq "source"
                        && [dict exists $f line]} {
                    set line [dict get $f line]
                }
            }]} {continue}
            if {$line ne "?"} break
        }
    }
    # (a limit passed meanwhile, through a proc of the script's that the query
    # ran, keeps the child stopped)
    if {$stopMsg ne ""} {
        interp limit $child commands -value 0
    } elseif {$saved ne ""} {
        interp limit $child commands -value $saved
    }
    set inLine 0
    return $line
}

proc ::zosdlab::build::Fail {msg} {
    variable scriptName
    return -code error -errorcode ZOSDLAB \
        "$scriptName line [ScriptLine]: $msg"
}

# A limit was passed: the script stops here for good. The error may be caught
# in the script, but no command of the child runs after it (a command limit of
# 0 cannot be caught), and the build reports this message.
proc ::zosdlab::build::Stop {msg} {
    variable child
    variable stopMsg
    variable scriptName
    if {$stopMsg eq ""} {
        set stopMsg "$scriptName line [ScriptLine]: $msg"
    }
    interp limit $child commands -value 0
    return -code error -errorcode ZOSDLAB $stopMsg
}

proc ::zosdlab::build::CheckTokens {cmd words} {
    variable token
    foreach w $words {
        if {![regexp $token $w]} {
            Fail "argument \"$w\" of \"$cmd\" is not a plain word or number\
                (only letters, digits and - + . _ : are allowed)"
        }
    }
}

proc ::zosdlab::build::Forbidden {cmd args} {
    Fail "forbidden command \"$cmd\": a layout script only draws into the\
        current cell (the grader loads, saves and writes GDS)"
}

proc ::zosdlab::build::Unknown {cmd args} {
    Fail "unknown or not allowed command \"$cmd\""
}

# `interp`: a child of the child would run without these limits and aliases.
proc ::zosdlab::build::Interp {args} {
    Fail "permission denied: a layout script may not use \"interp\" (an\
        interpreter of its own would run without the grader's limits)"
}

# ---------------------------------------------------------------------------
# Loops, counted

# The counter: called once per iteration (from a loop's test, or from a write
# trace on a loop variable). Its own call is not one of the script's commands.
proc ::zosdlab::build::Tick {args} {
    variable child
    variable cmdLimit
    variable iterations
    variable limits
    variable stopMsg
    if {$stopMsg ne ""} {return -code error -errorcode ZOSDLAB $stopMsg}
    interp limit $child commands -value [incr cmdLimit]
    if {[incr iterations] > [dict get $limits commands]} {
        Stop "the script ran more than [dict get $limits commands] loop\
            iterations: a loop that never ends?"
    }
    return 1
}

# Hands a loop's outcome back to the script as the real command's. A `return`
# in the body (code 2) must return from the script's proc, not from the alias
# target, and a break or continue in a switch body (3, 4; the loops keep
# theirs) must leave the alias target as that code, not as an error: one more
# level, used up as the caller's proc returns. Called as the last command of
# While, For, Loop and each matcher.
proc ::zosdlab::build::Pass {code opts res} {
    if {$code >= 2} {dict incr opts -level}
    return -options [dict incr opts -level] $res
}

# while and for: the real command (hidden), with the counter in front of the
# test. The body is the script's own word, so its lines stay the file's.
proc ::zosdlab::build::While {args} {
    variable child
    if {[llength $args] != 2} {
        return -code error {wrong # args: should be "while test command"}
    }
    lassign $args test body
    set code [catch {$child invokehidden while "\[::zosdlab::tick\] && ($test)" $body} res opts]
    Pass $code $opts $res
}

proc ::zosdlab::build::For {args} {
    variable child
    if {[llength $args] != 4} {
        return -code error {wrong # args: should be "for start test next command"}
    }
    lassign $args start test next body
    set code [catch {$child invokehidden for $start "\[::zosdlab::tick\] && ($test)" $next $body} res opts]
    Pass $code $opts $res
}

# foreach, lmap, dict for, dict map: the real command (hidden), with a write
# trace on the first loop variable, which each iteration sets (foreach sets
# every variable, to "" when its list ran out).
proc ::zosdlab::build::Loop {hidden args} {
    variable child
    set traced 0
    if {[llength $args] >= 3 && ![catch {llength [lindex $args 0]} n] && $n > 0} {
        set var [lindex [lindex $args 0] 0]
        if {[catch {$child invokehidden trace add variable $var write ::zosdlab::tick} err]} {
            return -code error "cannot count the iterations of this loop: $err"
        }
        set traced 1
    }
    set code [catch {$child invokehidden $hidden {*}$args} res opts]
    if {$traced} {
        catch {$child invokehidden trace remove variable $var write ::zosdlab::tick}
    }
    Pass $code $opts $res
}

# The script's own `trace` (the real one is hidden: the loops use it).
proc ::zosdlab::build::Trace {args} {
    variable child
    $child invokehidden trace {*}$args
}

# ---------------------------------------------------------------------------
# Matching, charged

# The real (hidden) command, run in the child's current frame: {code opts res}
# for Pass. Its errors name it as the script did ("info commands", not the
# hidden name).
proc ::zosdlab::build::Hidden {hidden words} {
    variable child
    variable shown
    set code [catch {$child invokehidden $hidden {*}$words} res opts]
    if {$code == 1 && [dict exists $shown $hidden]} {
        set res [string map [list "\"$hidden" "\"[dict get $shown $hidden]"] $res]
    }
    list $code $opts $res
}

# What a matcher's patterns will be matched against: a value given to the
# command, or what a hidden command returns (names in the child).
proc ::zosdlab::build::Given {value} {return $value}
proc ::zosdlab::build::Query {hidden args} {
    variable child
    $child invokehidden $hidden {*}$args
}

# A pattern as the message shows it.
proc ::zosdlab::build::Show {p} {
    if {[string length $p] > 40} {set p [string range $p 0 39]...}
    return $p
}

# The '*' runs of a pattern that make the matcher try every place in the
# string: all but a final one (a final '*' matches the rest at once). A '*'
# after a backslash or inside brackets counts as well: never fewer than Tcl's.
proc ::zosdlab::build::GlobRuns {p} {
    set k [regexp -all {\*+} $p]
    if {[regexp {(?:^|[^\\])\*+$} $p]} {incr k -1}
    return $k
}

proc ::zosdlab::build::CheckGlob {what p} {
    variable glob
    if {[regexp -all {\*} $p] > [dict get $glob stars]} {
        Fail "glob pattern with more than [dict get $glob stars] '*': $what\
            \"[Show $p]\" (a glob match may take (n+1)^k steps for k '*' on n\
            characters)"
    }
    if {[string length $p] > [dict get $glob length]} {
        Fail "glob pattern longer than [dict get $glob length] characters:\
            $what \"[Show $p]\""
    }
}

# The patterns of one command, and what they will be matched against (a
# command prefix that returns the strings, run only when a pattern needs it):
# each pattern is checked, and the command charged (n+1)^k steps for each
# string of n characters and pattern with k >= 2 '*' before its end.
proc ::zosdlab::build::Match {what pats subjects} {
    variable limits
    variable matchSteps
    foreach p $pats {CheckGlob $what $p}
    set limit [dict get $limits match]
    set steps 0
    set got 0
    foreach p $pats {
        set k [GlobRuns $p]
        if {$k < 2} continue
        if {!$got} {
            # (a value that is no list: the real command fails on it first)
            if {[catch {{*}$subjects} strings] || [catch {llength $strings}]} {
                set strings {}
            }
            set got 1
        }
        set chars 0
        set i 0
        foreach s $strings {
            incr i
            incr chars [string length $s]
            set steps [expr {$steps + ([string length $s] + 1) ** $k}]
            if {$steps > $limit} {
                set on [expr {$i < [llength $strings] ? "more than $chars" : $chars}]
                Fail "glob pattern with $k '*' before its end on $on characters:\
                    $what \"[Show $p]\" could take more than $limit match steps\
                    ((n+1)^$k on a string of n characters); match shorter strings\
                    or use fewer '*'"
            }
        }
    }
    set matchSteps [expr {$matchSteps + $steps}]
    if {$matchSteps > $limit} {
        Stop "the script's glob patterns took more than $limit match steps in all\
            ((n+1)^k for k '*' on n characters): a loop that matches without end?"
    }
}

proc ::zosdlab::build::NoRegexp {what args} {
    Fail "$what: regular expressions are not allowed in a layout script (their\
        matching time has no bound a count can see); use string match, string\
        first, split or scan"
}

proc ::zosdlab::build::Case {args} {
    Fail "case: the old glob switch is not allowed in a layout script; use switch"
}

# string match ?-nocase? pattern string
proc ::zosdlab::build::StringMatch {hidden args} {
    if {[llength $args] >= 2} {
        Match "string match" [lrange $args end-1 end-1] [list Given [lrange $args end end]]
    }
    Pass {*}[Hidden $hidden $args]
}

# lsearch ?options? list pattern: the mode is the last of -exact, -glob,
# -regexp, -sorted, -bisect (glob when none), as Tcl reads them (by unique
# prefix; -start and -index take a value). A word Tcl does not take as an
# option ends the reading: Tcl then fails on it before matching anything.
proc ::zosdlab::build::Lsearch {hidden args} {
    variable lsearchOptions
    set mode glob
    set n [llength $args]
    for {set i 0} {$i < $n - 2} {incr i} {
        if {[catch {::tcl::prefix match $lsearchOptions [lindex $args $i]} opt]} break
        switch -- $opt {
            -exact {set mode exact}
            -glob {set mode glob}
            -regexp {set mode regexp}
            -sorted - -bisect {set mode sorted}
            -start - -index {incr i}
        }
    }
    if {$n >= 2} {
        if {$mode eq "regexp"} {NoRegexp "lsearch -regexp"}
        if {$mode eq "glob"} {
            Match lsearch [lrange $args end end] [list Given [lindex $args end-1]]
        }
    }
    Pass {*}[Hidden $hidden $args]
}

# switch ?options? string pattern body ... | switch ?options? string {pattern
# body ...}: options read as Tcl_SwitchObjCmd reads them; the bodies run in the
# caller's frame (the real switch, hidden, runs there), with the script's lines.
proc ::zosdlab::build::Switch {hidden args} {
    variable switchOptions
    set mode exact
    set n [llength $args]
    set ok 1
    for {set i 0} {$i < $n - 2} {incr i} {
        set w [lindex $args $i]
        if {[string index $w 0] ne "-"} break
        if {[catch {::tcl::prefix match $switchOptions $w} opt]} {
            set ok 0
            break
        }
        switch -- $opt {
            -- {incr i; break}
            -exact - -glob - -regexp {set mode [string range $opt 1 end]}
            -indexvar - -matchvar {incr i}
        }
    }
    if {$ok && $mode ne "exact" && $n - $i >= 2} {
        if {$mode eq "regexp"} {NoRegexp "switch -regexp"}
        set arms [lrange $args $i+1 end]
        if {[llength $arms] == 1 && [catch {lindex $arms 0 0}]} {set arms {}}
        if {[llength $arms] == 1} {set arms [lindex $arms 0]}
        set pats {}
        foreach {p body} $arms {lappend pats $p}
        if {[lindex $pats end] eq "default"} {set pats [lrange $pats 0 end-1]}
        Match "switch -glob" $pats [list Given [lrange $args $i $i]]
    }
    Pass {*}[Hidden $hidden $args]
}

# info commands|procs|vars|globals|locals|functions ?pattern?: matched against
# the names the same command lists without one (in the namespace the pattern
# names, for commands, procs and vars).
proc ::zosdlab::build::InfoMatch {sub hidden args} {
    if {[llength $args] == 1} {
        set p [lindex $args 0]
        set all {}
        if {$sub in {commands procs vars} && [string first :: $p] >= 0} {
            set all [list [namespace qualifiers $p]::*]
        }
        Match "info $sub" [list $p] [list Query $hidden {*}$all]
    }
    Pass {*}[Hidden $hidden $args]
}

# info class instances|subclasses class ?pattern?, info object vars object
# ?pattern?
proc ::zosdlab::build::OoMatch {what hidden args} {
    if {[llength $args] == 2} {
        Match $what [lrange $args 1 1] [list Query $hidden [lindex $args 0]]
    }
    Pass {*}[Hidden $hidden $args]
}

# array names arrayName ?mode? ?pattern?, array get|unset arrayName ?pattern?:
# matched against the array's element names.
proc ::zosdlab::build::ArrayMatch {sub hidden args} {
    set mode glob
    set p {}
    if {$sub eq "names" && [llength $args] == 3} {
        if {[catch {::tcl::prefix match {-exact -glob -regexp} [lindex $args 1]} opt]} {
            set mode none
        } else {
            set mode [string range $opt 1 end]
        }
        set p [lrange $args 2 2]
    } elseif {[llength $args] == 2} {
        set p [lrange $args 1 1]
    }
    if {$mode eq "regexp"} {NoRegexp "array names -regexp"}
    if {$mode eq "glob" && [llength $p]} {
        Match "array $sub" $p [list Query zosdlab_array_names [lindex $args 0]]
    }
    Pass {*}[Hidden $hidden $args]
}

# dict keys|values dictionary ?pattern?, dict filter dictionary key|value
# ?pattern ...?: matched against the dictionary's keys and values.
proc ::zosdlab::build::DictMatch {sub hidden args} {
    set pats {}
    if {$sub in {keys values} && [llength $args] == 2} {
        set pats [lrange $args 1 1]
    } elseif {$sub eq "filter" && [llength $args] >= 2
            && ![catch {::tcl::prefix match {key script value} [lindex $args 1]} type]
            && $type ne "script"} {
        set pats [lrange $args 2 end]
    }
    if {[llength $pats]} {
        Match "dict $sub" $pats [list Given [lindex $args 0]]
    }
    Pass {*}[Hidden $hidden $args]
}

# namespace children ?namespace? ?pattern?
proc ::zosdlab::build::NsChildren {hidden args} {
    if {[llength $args] == 2} {
        Match "namespace children" [lrange $args 1 1] [list Query $hidden [lindex $args 0]]
    }
    Pass {*}[Hidden $hidden $args]
}

# namespace export ?-clear? ?pattern ...?, namespace import ?-force? ?pattern
# ...?, namespace forget ?pattern ...?: export keeps its patterns, and import,
# forget and ensembles match command names of any length against them later;
# so one '*' before the end at most (a plain scan), and 16 exported in all.
proc ::zosdlab::build::NsKept {sub hidden args} {
    variable glob
    variable exported
    set pats $args
    if {($sub eq "export" && [lindex $pats 0] eq "-clear")
            || ($sub eq "import" && [lindex $pats 0] eq "-force")} {
        set pats [lrange $pats 1 end]
    }
    foreach p $pats {
        CheckGlob "namespace $sub" $p
        if {[GlobRuns $p] > 1} {
            Fail "glob pattern with more than one '*' before its end: namespace\
                $sub \"[Show $p]\" (command names of any length are matched\
                against it)"
        }
    }
    if {$sub eq "export"} {
        incr exported [llength $pats]
        if {$exported > [dict get $glob exports]} {
            Fail "namespace export: more than [dict get $glob exports] patterns\
                in all (each is matched against every command of its namespace)"
        }
    }
    Pass {*}[Hidden $hidden $args]
}

# ---------------------------------------------------------------------------
# What the script draws, counted

proc ::zosdlab::build::Box {} {
    if {[catch {box values} b]} {return ""}
    return $b
}

# n new shapes, unless the same key was drawn before (painting the same box
# again adds nothing; a key of "" is always new).
proc ::zosdlab::build::Draw {n key} {
    variable shapes
    variable shapeKeys
    variable limits
    if {$key ne ""} {
        if {[dict exists $shapeKeys $key]} return
        dict set shapeKeys $key 1
    }
    incr shapes $n
    if {$shapes > [dict get $limits shapes]} {
        Stop "the script painted, erased, labelled or wired more than\
            [dict get $limits shapes] boxes: a loop that draws without end?"
    }
}

proc ::zosdlab::build::Place {n} {
    variable instances
    variable limits
    incr instances $n
    if {$instances > [dict get $limits instances]} {
        Stop "the script placed more than [dict get $limits instances] cell\
            instances: a loop that places cells without end?"
    }
}

# A word Magic could read as a refused option of cmd (Magic's Lookup: any
# prefix, any case, "magic::" in front ignored) is refused.
proc ::zosdlab::build::Refuse {cmd word} {
    variable refused
    set w [string tolower $word]
    regsub {^(::)?magic::} $w {} w
    dict for {opt why} [dict get $refused $cmd] {
        if {$w eq "" || [string first $w $opt] == 0} {
            if {$w eq $opt} {
                Fail "$cmd $word: \"$cmd $opt\" $why; a layout script only\
                    draws into the current cell"
            }
            Fail "$cmd $word: Magic reads \"$word\" as (a prefix of) \"$opt\", and\
                \"$cmd $opt\" $why; a layout script only draws into the current cell"
        }
    }
}

# select: its option is the first word, or the second after a qualifier
# (more, less, ...: Magic takes any prefix of those too).
proc ::zosdlab::build::CheckSelect {words} {
    variable selectQualifiers
    set option [lrange $words 0 0]
    if {[llength $words] >= 2} {
        set w [string tolower [lindex $words 0]]
        foreach q $selectQualifiers {
            if {[string first $w $q] == 0} {
                lappend option [lindex $words 1]
                break
            }
        }
    }
    foreach w $option {Refuse select $w}
}

# setlabel: the first word, or the second after -default.
proc ::zosdlab::build::CheckSetlabel {words} {
    set option [lrange $words 0 0]
    if {[llength $words] >= 2 && [string index [lindex $words 0] 0] eq "-"} {
        lappend option [lindex $words 1]
    }
    foreach w $option {Refuse setlabel $w}
}

# wire segment LAYER WIDTH FILE reads its points from a file: only the form
# with the points on the line is allowed. Each segment is a shape.
proc ::zosdlab::build::CheckWire {words} {
    set w [string tolower [lindex $words 0]]
    regsub {^(::)?magic::} $w {} w
    if {[llength $words] && ($w eq "" || [string first $w segment] == 0)} {
        set rest $words
        if {[lindex $rest end] eq "-noendcap"} {set rest [lrange $rest 0 end-1]}
        if {[llength $rest] == 4} {
            Fail "wire [lindex $words 0]: \"wire segment LAYER WIDTH FILE\" reads\
                its points from a file; give them on the line: wire segment\
                LAYER WIDTH x1 y1 x2 y2 ..."
        }
        set points [expr {([llength $rest] - 3) / 2}]
        Draw [expr {max(1, $points - 1)}] [list wire $words]
    } else {
        Draw 1 ""
    }
}

# getcell: only cells made in this run (by a kit generator): no disk reads.
# (Not `cellname list self`: after a getcell that names the cell just placed.)
proc ::zosdlab::build::CheckGetcell {words} {
    variable top
    set name [lindex $words 0]
    if {$name eq $top || $name ni [cellname list allcells]} {
        Fail "getcell \"$name\": place only cells made in this run (by\
            magic::gencell_makecell or subcell) or the blocks the lab uses"
    }
    Place 1
}

# copy: cell instances only (each counted). Copying paint or labels would let
# a few commands double the layout again and again.
proc ::zosdlab::build::CheckCopy {} {
    lassign [what -list] layers labels cells
    if {[llength $layers] || [llength $labels]} {
        set held [concat $layers [lmap l $labels {lindex $l 0}]]
        Fail "copy: the selection holds paint or labels ([join $held {, }]);\
            copy places cell instances only (select the cells alone, or draw\
            the copy with paint and label)"
    }
    Place [llength $cells]
}

proc ::zosdlab::build::Magic {cmd args} {
    CheckTokens $cmd $args
    switch -- $cmd {
        select   {CheckSelect $args}
        setlabel {CheckSetlabel $args}
        wire     {CheckWire $args}
        getcell  {CheckGetcell $args}
        copy     {CheckCopy}
        paint - erase - label {Draw 1 [list $cmd $args [Box]]}
    }
    # Bare name: Magic dispatches on argv[0], and "::box" is not its name.
    if {[catch {uplevel #0 [list $cmd {*}$args]} res]} {
        Fail "$cmd: $res"
    }
    return $res
}

proc ::zosdlab::build::KitDraw {name args} {
    if {[llength $args]} {Fail "$name takes no arguments (set the box first)"}
    Draw 1 [list $name [Box]]
    if {[catch {uplevel #0 [list ::$name]} res]} {Fail "$name: $res"}
    return $res
}

proc ::zosdlab::build::Makecell {args} {
    variable devices
    variable paramWords
    variable madeCells
    variable limits
    CheckTokens magic::gencell_makecell $args
    set full [lindex $args 0]
    set params [lrange $args 1 end]
    if {![regexp {^(?:::)?sg13g2::(\w+)$} $full -> dev] || $dev ni $devices} {
        Fail "magic::gencell_makecell: \"$full\" is not one of\
            sg13g2::[join $devices {, sg13g2::}]"
    }
    if {[llength $params] % 2} {
        Fail "magic::gencell_makecell: parameters come in name value pairs"
    }
    # Keys must be the generator's own parameters, and values must be of the
    # default's kind: a name such as drain_proc would otherwise reach `eval`.
    set defaults [::sg13g2::${dev}_defaults]
    foreach {key value} $params {
        if {![dict exists $defaults $key]} {
            Fail "magic::gencell_makecell: $dev has no parameter \"$key\""
        }
        set def [dict get $defaults $key]
        if {[string is double -strict $def]} {
            if {![string is double -strict $value]} {
                Fail "magic::gencell_makecell: $key must be a number,\
                    not \"$value\""
            }
        } elseif {$value ni $paramWords} {
            Fail "magic::gencell_makecell: $key \"$value\" is not allowed"
        }
    }
    if {[catch {::magic::gencell_makecell ::sg13g2::$dev {*}$params} res]} {
        Fail "magic::gencell_makecell: $res"
    }
    # The same parameters give back the same cell: only new cells count.
    if {![dict exists $madeCells $res]} {
        dict set madeCells $res 1
        if {[dict size $madeCells] > [dict get $limits cells]} {
            Stop "the script made more than [dict get $limits cells] cells with\
                magic::gencell_makecell: a loop that makes cells without end?"
        }
    }
    return $res
}

# subcell NAME BODY: BODY draws into the new cell NAME (see the head of this file).
# The cell counts against the limit of cells made; `cellname create` first, so
# that `load` finds it in memory and never reads a file of that name.
proc ::zosdlab::build::Subcell {args} {
    variable child
    variable top
    variable editing
    variable madeCells
    variable limits
    if {[llength $args] != 2} {
        Fail "subcell: wrong # args: should be \"subcell NAME BODY\""
    }
    lassign $args name body
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,63}$} $name]} {
        Fail "subcell \"$name\": a cell name is a letter, then letters, digits and _"
    }
    if {$name eq $top || $name in [cellname list allcells]} {
        Fail "subcell $name: a cell of that name exists already"
    }
    dict set madeCells $name 1
    if {[dict size $madeCells] > [dict get $limits cells]} {
        Stop "the script made more than [dict get $limits cells] cells: a loop\
            that makes cells without end?"
    }
    cellname create $name
    set outer $editing
    set editing $name
    load $name
    box 0 0 0 0
    # the real foreach (hidden) runs the body once in the caller's frame and keeps its
    # lines the file's, as the loops do
    set code [catch {$child invokehidden foreach ::zosdlab::subcell_once 1 $body} res opts]
    set editing $outer
    load $outer
    box 0 0 0 0
    if {$code == 1} {return -options $opts $res}
    return $name
}

# puts, to stdout or stderr. Nothing the script prints may hold the start of
# the grader's end marker (pieces printed with -nonewline are joined first).
proc ::zosdlab::build::Puts {args} {
    variable outTail
    set nl 1
    if {[lindex $args 0] eq "-nonewline"} {
        set nl 0
        set args [lrange $args 1 end]
    }
    set chan stdout
    if {[llength $args] == 2} {
        set chan [lindex $args 0]
        if {$chan ni {stdout stderr}} {Fail "puts: only stdout or stderr"}
        set args [lrange $args 1 end]
    }
    if {[llength $args] != 1} {Fail "puts: wrong # args"}
    set text [lindex $args 0]
    if {$chan eq "stdout"} {
        set line $outTail$text[expr {$nl ? "\n" : ""}]
        if {[string first ZOSDLAB_ $line] >= 0} {
            Fail "puts: a layout script may not print \"ZOSDLAB_\" (the grader's\
                end marker starts so)"
        }
        set outTail [string range [lindex [split $line \n] end] end-7 end]
    }
    if {$nl} {puts $chan $text} else {puts -nonewline $chan $text}
}

# Build the child: hide what waits on events or loops uncounted, alias the
# allow-list, and make every other command name fail with a message that
# names it.
proc ::zosdlab::build::MakeChild {} {
    variable child
    variable matchers
    variable shown
    variable magicCmds
    variable kitDrawProcs
    variable forbidden
    variable dropped
    variable loops
    set child [interp create -safe]
    foreach c {after vwait update} {interp hide $child $c}
    $child eval {namespace eval ::sg13g2 {}; namespace eval ::magic {}; namespace eval ::zosdlab {}}
    foreach ns $dropped {$child eval [list namespace delete $ns]}
    foreach c $forbidden {
        if {$c in [$child eval {info commands}]} {interp hide $child $c}
        interp alias $child $c {} ::zosdlab::build::Forbidden $c
    }
    interp hide $child interp
    interp alias $child interp {} ::zosdlab::build::Interp
    # The loops: the real commands hidden (namespaced ones renamed first),
    # aliases to their counting forms in their place.
    interp alias $child ::zosdlab::tick {} ::zosdlab::build::Tick
    interp hide $child trace
    interp alias $child trace {} ::zosdlab::build::Trace
    foreach {name hidden} $loops {
        if {$name ne $hidden} {$child eval [list rename $name ::$hidden]}
        interp hide $child $hidden
        switch -- $name {
            while   {interp alias $child while {} ::zosdlab::build::While}
            for     {interp alias $child for {} ::zosdlab::build::For}
            default {interp alias $child $name {} ::zosdlab::build::Loop $hidden}
        }
    }
    # The matchers: the real commands hidden, checkers in their place.
    # Regular expressions and `case` are refused.
    foreach {name hidden checker} $matchers {
        set as [regsub {^::oo::Info} [regsub {^::tcl::} $name {}] info::]
        dict set shown $hidden [string tolower [string map {:: " "} $as]]
        if {$name ne $hidden} {$child eval [list rename $name ::$hidden]}
        interp hide $child $hidden
        interp alias $child $name {} ::zosdlab::build::[lindex $checker 0] \
            {*}[lrange $checker 1 end] $hidden
    }
    foreach c {regexp regsub} {
        interp hide $child $c
        interp alias $child $c {} ::zosdlab::build::NoRegexp $c
    }
    interp hide $child case
    interp alias $child case {} ::zosdlab::build::Case
    foreach c $magicCmds {
        interp alias $child $c {} ::zosdlab::build::Magic $c
    }
    foreach c $kitDrawProcs {
        interp alias $child ::$c {} ::zosdlab::build::KitDraw $c
    }
    interp alias $child ::magic::gencell_makecell {} ::zosdlab::build::Makecell
    interp alias $child puts {} ::zosdlab::build::Puts
    interp alias $child subcell {} ::zosdlab::build::Subcell
    interp alias $child unknown {} ::zosdlab::build::Unknown
    interp recursionlimit $child 200
    return $child
}

# ---------------------------------------------------------------------------
# Devices placed

# The instances in a cell, from its .mag in the run folder: child cell and how
# many times (an array counts each element).
proc ::zosdlab::build::Uses {def} {
    set path $def.mag
    if {![file isfile $path]} {return {}}
    set f [open $path r]
    set text [read $f]
    close $f
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^use\s+(\S+)} $l -> c]} {
            lappend out $c 1
        } elseif {[llength $out] && [regexp {^array\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(-?\d+)\s+(-?\d+)} \
                $l -> xlo xhi ylo yhi]} {
            lset out end [expr {(abs($xhi - $xlo) + 1) * (abs($yhi - $ylo) + 1)}]
        }
    }
    return $out
}

# A kit device cell: made by a kit generator (property gencell) whose
# parameters name a device class; a via stack has none.
proc ::zosdlab::build::IsDevice {def} {
    if {[catch {cellname property $def gencell} g] || $g eq ""} {return 0}
    if {[catch {cellname property $def parameters} p] || [catch {dict exists $p class} has]} {
        return 0
    }
    return $has
}

# Kit device instances at any depth below def (read after writeall).
proc ::zosdlab::build::Devices {def {depth 0}} {
    variable deviceMemo
    if {[info exists deviceMemo($def)]} {return $deviceMemo($def)}
    set n 0
    if {$depth < 64} {
        foreach {c times} [Uses $def] {
            incr n [expr {$times * ([IsDevice $c] + [Devices $c [expr {$depth + 1}]])}]
        }
    }
    set deviceMemo($def) $n
    return $n
}

# The marker starts a line of its own, whatever the script left unfinished.
proc ::zosdlab::build::Marker {args} {
    puts stdout "\n[join $args " "]"
    flush stdout
}

# Runs one layout script in a fresh child, drawing into cell (made empty first).
# Every count starts again: each script has the limits whole.
proc ::zosdlab::build::RunScript {cell script} {
    variable scriptName
    variable child
    variable limits
    variable cmdLimit
    variable stopMsg
    variable top
    variable editing
    foreach {v value} {shapes 0 shapeKeys {} instances 0 madeCells {} iterations 0
            matchSteps 0 exported 0 outTail ""} {
        variable $v
        set $v $value
    }
    set limit [dict get $limits commands]
    set scriptName [file tail $script]
    set path [file normalize $script]
    set here [file normalize [pwd]]
    if {[string first $here/ $path] != 0 || ![file isfile $path]} {
        error "script $script is not a file inside the run folder"
    }
    # A stale CELL.mag would come back on load. (Magic renames `clock`.)
    file delete -force $cell.mag $cell.gds
    set top $cell
    set editing $cell
    load $cell
    units microns
    box 0 0 0 0
    MakeChild
    set cmdLimit $limit
    interp limit $child commands -value $cmdLimit
    if {[catch {interp invokehidden $child source $path} msg opts]} {
        if {$stopMsg ne ""} {error $stopMsg}
        if {[dict get $opts -errorcode] ne "ZOSDLAB"} {
            # A plain Tcl error: the sourced file's own line is in errorInfo.
            set line ?
            regexp {\(file "[^"]*" line (\d+)\)} [dict get $opts -errorinfo] -> line
            set msg "$scriptName line $line: $msg"
        }
        if {[string match "*command count limit exceeded" $msg]} {
            set msg [string map [list "command count limit exceeded" \
                "the script ran more than $limit commands: a loop that never ends?"] $msg]
        }
        error $msg
    }
    interp delete $child
}

proc ::zosdlab::build::main {} {
    set top $::env(ZOSDLAB_TOP)
    if {![regexp {^\w+$} $top]} {error "bad top cell name \"$top\""}
    # The blocks of other labs first, each lab's reference once.
    set uses [expr {[info exists ::env(ZOSDLAB_USES)] ? $::env(ZOSDLAB_USES) : {}}]
    foreach u $uses {
        lassign $u cell script ltop
        if {![regexp {^\w+$} $ltop] || $ltop eq $top} {error "bad used block \"$u\""}
        if {$ltop ni [cellname list allcells]} {
            if {[catch {RunScript $ltop $script} msg]} {
                error "the reference layout of the used block $cell ($script): $msg"
            }
        }
        if {$cell ni [cellname list allcells]} {
            error "the reference layout $script drew no cell $cell"
        }
    }
    RunScript $top $::env(ZOSDLAB_SCRIPT)
    # Back to a known state whatever the script did to units or the edit cell.
    load $top
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    writeall force
    set devices [Devices $top]
    gds write $top.gds
    if {![file exists $top.gds] || ![file exists $top.mag]} {
        error "Magic wrote no $top.gds / $top.mag"
    }
    set area [format %.4f [expr {($x2 - $x1) * ($y2 - $y1)}]]
    Marker ZOSDLAB_BUILD_OK $area $x1 $y1 $x2 $y2 $devices
}

if {[catch {::zosdlab::build::main} err]} {
    ::zosdlab::build::Marker ZOSDLAB_BUILD_ERROR [string map {\n " "} $err]
}
quit -noprompt
