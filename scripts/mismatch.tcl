# mismatch.tcl  Seeded threshold offsets on a flattened deck
# ==============================================================================
# Every draw is a function of the seed and the device's full hierarchical name alone, so adding
# a device never moves another's offset, and the same seed gives the same offsets on every
# machine. Tcl's rand and ngspice's generators are not used.
#
# Draw i of device NAME under seed S:
#   key  = "S:NAME:i"  (NAME lower case, e.g. xdll.xcore.xline.xs3.npo)
#   h    = FNV-1a, 64 bits, over the bytes of key
#   x1   = splitmix64(h), x2 = splitmix64(x1)
#   u1   = ((x1 >> 11) + 0.5) / 2^53,  u2 = (x2 >> 11) / 2^53
#   z    = sqrt(-2 ln u1) cos(2 pi u2)  (Box-Muller: one standard normal)
# A device written m=N stands for N devices in parallel. It keeps m=N and takes the mean of its
# draws i = 0..N-1 (sigma/sqrt(N)) rather than being expanded into N instances: expansion
# multiplies the deck's cost, and to first order the N parallel devices share their bias.
# The expanded form (scripts/mcheck.tcl checks the rule with it) writes N instances of m=1,
# NAME_0 to NAME_N-1, instance k with draw k of NAME, so that both forms hold the same draws.

namespace eval mismatch {
    variable mask 0xFFFFFFFFFFFFFFFF
}

# ---- generator ----
proc mismatch::fnv1a64 {text} {
    variable mask
    set h 0xcbf29ce484222325
    foreach byte [split [encoding convertto utf-8 $text] ""] {
        scan $byte %c b
        set h [expr {(($h ^ $b)*0x100000001b3) & $mask}]
    }
    return $h
}

proc mismatch::splitmix64 {x} {
    variable mask
    set z [expr {($x + 0x9E3779B97F4A7C15) & $mask}]
    set z [expr {(($z ^ ($z >> 30))*0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27))*0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

# standard normal draw of seed, name, index
proc mismatch::normal {seed name index} {
    if {![string is integer -strict $seed]} { error "mismatch: seed '$seed' is not an integer" }
    if {![string is integer -strict $index] || $index < 0} { error "mismatch: bad index '$index'" }
    if {[string trim $name] eq "" || [regexp {\s} $name]} { error "mismatch: bad device name '$name'" }
    set x1 [mismatch::splitmix64 [mismatch::fnv1a64 "$seed:[string tolower $name]:$index"]]
    set x2 [mismatch::splitmix64 $x1]
    set u1 [expr {(($x1 >> 11) + 0.5)/9007199254740992.0}]
    set u2 [expr {($x2 >> 11)/9007199254740992.0}]
    return [expr {sqrt(-2.0*log($u1))*cos(2.0*acos(-1)*$u2)}]
}

# The offset of a device written m=count: sigma times the mean of its count draws.
proc mismatch::offset {seed name count sigma} {
    if {![string is integer -strict $count] || $count < 1} { error "mismatch: bad m '$count' on $name" }
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} { set sum [expr {$sum + [mismatch::normal $seed $name $i]}] }
    return [expr {$sigma*$sum/$count}]
}

# A device written m=count expanded into count instances of m=1, as a list of {name offset}:
# instance k is NAME_k with sigma times draw k of NAME. A device of m=1 stays one instance under
# its own name, with its draw 0, which is also its offset in the mean form.
proc mismatch::instances {seed name count sigma} {
    if {![string is integer -strict $count] || $count < 1} { error "mismatch: bad m '$count' on $name" }
    if {$count == 1} { return [list [list $name [expr {$sigma*[mismatch::normal $seed $name 0]}]]] }
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        lappend out [list ${name}_$k [expr {$sigma*[mismatch::normal $seed $name $k]}]]
    }
    return $out
}

# ---- netlist reading ----
# Logical lines of a SPICE text: continuations joined, comment lines and inline comments
# ($ or ; after a blank) dropped, blank lines dropped. A .control block is kept as it stands.
proc mismatch::lines {text} {
    set out {}
    set control 0
    foreach raw [split $text \n] {
        set word [string tolower [lindex [regexp -inline {\S+} $raw] 0]]
        if {$word eq ".control"} { set control 1 }
        if {$control} {
            lappend out $raw
            if {$word eq ".endc"} { set control 0 }
            continue
        }
        set line [string trim [regsub {\s[$;].*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} { error "netlist: a continuation line with nothing before it" }
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# subcircuit in a file or its includes
proc mismatch::structural {path text {depth 0}} {
    if {[regexp -nocase -line {^\s*\.subckt\s} $text]} { return 1 }
    if {$depth > 4} { return 0 }
    foreach {- inc} [regexp -all -inline -nocase -line {^\s*\.inc(?:lude)?\s+(\S+)} $text] {
        set inc [string trim $inc {"'}]
        if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $path] $inc] }
        if {![file exists $inc]} { continue }
        set f [open $inc]
        set inner [read $f]
        close $f
        if {[mismatch::structural $inc $inner [expr {$depth + 1}]]} { return 1 }
    }
    return 0
}

# Reads the subcircuits of a deck and of the files it includes (recursively, relative paths
# from the including file). A file that holds no .subckt is left as its include line; the rest
# is read in. Returns {top subckts}: the deck's own lines and the included files' lines outside
# any subcircuit (parameters, sources, instances), and a dict name -> {ports lines} (nested
# definitions are read as if global: names are unique in this design).
proc mismatch::parse {path {text {}}} {
    if {$text eq ""} {
        if {![file exists $path]} { error "netlist: $path is missing" }
        set f [open $path]
        set text [read $f]
        close $f
    }
    set top {}
    set subckts {}
    set stack {}
    foreach line [mismatch::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".include" || $key eq ".inc"} {
            set inc [string trim [lindex $words 1] {"'}]
            if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $path] $inc] }
            if {![file exists $inc]} { error "netlist: $inc (included by $path) is missing" }
            set f [open $inc]
            set inner [read $f]
            close $f
            if {![mismatch::structural $inc $inner]} {
                if {[llength $stack]} { error "netlist: an include inside a subcircuit in $path" }
                lappend top $line
                continue
            }
            lassign [mismatch::parse $inc $inner] innertop innersub
            foreach l $innertop { lappend top $l }
            foreach {name def} $innersub {
                if {[dict exists $subckts $name]} { error "netlist: subcircuit $name defined twice" }
                dict set subckts $name $def
            }
        } elseif {$key eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            set ports {}
            foreach p [lrange $words 2 end] {
                if {[string match *=* $p] || [string tolower $p] eq "params:"} {
                    error "netlist: subcircuit $name has parameters, which this reader does not take"
                }
                lappend ports [string tolower $p]
            }
            if {[dict exists $subckts $name]} { error "netlist: subcircuit $name defined twice" }
            dict set subckts $name [list $ports {}]
            lappend stack $name
        } elseif {[string match .ends* $key]} {
            if {![llength $stack]} { error "netlist: .ends without .subckt in $path" }
            set stack [lrange $stack 0 end-1]
        } elseif {[llength $stack]} {
            set name [lindex $stack end]
            lassign [dict get $subckts $name] ports body
            lappend body $line
            dict set subckts $name [list $ports $body]
        } else {
            lappend top $line
        }
    }
    if {[llength $stack]} { error "netlist: subcircuit [lindex $stack end] has no .ends in $path" }
    return [list $top $subckts]
}

# ---- flattening ----
# The node count of an element inside a subcircuit by its letter (N: d g s b; R, C: two).
proc mismatch::node_count {letter} {
    switch -- $letter {
        n { return 4 }
        r - c { return 2 }
        default { error "netlist: element type '$letter' is not handled inside a subcircuit" }
    }
}

# Expands one instance line at a path prefix. map: a subcircuit's port -> outer node. Appends
# flat element lines to the caller's `out` and {name m} of every N device to `devices`.
proc mismatch::expand {subckts line prefix map outvar devvar} {
    upvar 1 $outvar out $devvar devices
    set words [string tolower [regexp -all -inline {\S+} $line]]
    set name [lindex $words 0]
    set letter [string index $name 0]
    set full [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    set rename {{node} {
        upvar 1 map map prefix prefix
        if {$node eq "0" || $node eq "gnd"} { return 0 }
        if {[dict exists $map $node]} { return [dict get $map $node] }
        return [expr {$prefix eq "" ? $node : "$prefix.$node"}]
    }}
    if {$prefix eq "" && $letter ni {x n}} {
        lappend out [list text $line]
        return
    }
    if {$letter eq "."} { error "netlist: control line inside a subcircuit: $line" }
    if {$letter eq "x"} {
        set nodes {}
        foreach w [lrange $words 1 end] {
            if {[string match *=* $w]} { error "netlist: instance $full has parameters ($w)" }
            lappend nodes $w
        }
        set cell [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {![dict exists $subckts $cell]} { error "netlist: $full instantiates unknown subcircuit $cell" }
        lassign [dict get $subckts $cell] ports body
        if {[llength $ports] != [llength $nodes]} {
            error "netlist: $full has [llength $nodes] nodes for the [llength $ports] ports of $cell"
        }
        set inner {}
        foreach p $ports n $nodes { dict set inner $p [apply $rename $n] }
        foreach l $body { mismatch::expand $subckts $l $full $inner out devices }
        return
    }
    set count [mismatch::node_count $letter]
    if {[llength $words] < $count + 2} { error "netlist: too few fields on $full: $line" }
    set nodes [lmap n [lrange $words 1 $count] { apply $rename $n }]
    set rest [lrange [regexp -all -inline {\S+} $line] [expr {$count + 1}] end]
    if {$letter eq "n"} {
        set m 1
        set kept {}
        foreach w $rest {
            if {[regexp -nocase {^m=(.*)$} $w -> v]} {
                if {![string is integer -strict $v] || $v < 1} { error "netlist: $full has m=$v, not a whole number" }
                set m $v
            } elseif {[regexp -nocase {^delvtrand=} $w]} {
                error "netlist: $full already carries delvtrand"
            } else {
                lappend kept $w
            }
        }
        lappend devices $full $m
        lappend out [list device $letter.$full $nodes $kept $m]
    } else {
        lappend out [list text "$letter.$full [join $nodes { }] [join $rest { }]"]
    }
}

# A flat deck from a hierarchical one: every X instance at the top is expanded, device by
# device, with nodes named as ngspice names them (xdll.tb8, xdll.xcore.xline.t3). Every N device
# gets delvtrand from mismatch::offset under `seed` (none when seed is ""), keeps its m and is
# named n.PATH. With a list of glob patterns in `only`, a device whose path matches none of them
# gets delvtrand=0. Returns {text devices}: the deck, and a dict of device path -> {m offset}.
# With form expand, every drawn device of m=N is written as its N instances (mismatch::instances),
# each a row of the dict with m=1; a device left at zero keeps its m.
proc mismatch::flatten {path seed sigma {only {}} {form mean}} {
    if {$form ni {mean expand}} { error "mismatch: form '$form', not mean or expand" }
    if {![file exists $path]} { error "netlist: $path is missing" }
    set f [open $path]
    gets $f title
    set text [read $f]
    close $f
    lassign [mismatch::parse $path $text] top subckts
    set out {}
    set devices {}
    set control 0
    foreach line $top {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word eq ".control"} { set control 1 }
        if {$control} {
            lappend out [list text $line]
            if {$word eq ".endc"} { set control 0 }
            continue
        }
        mismatch::expand $subckts $line "" {} out devices
    }
    set flat {}
    set table {}
    foreach item $out {
        if {[lindex $item 0] eq "device"} {
            lassign $item - name nodes params m
            set full [string range $name 2 end]
            set drawn [expr {$seed ne "" && ![llength $only]}]
            foreach pattern $only { if {[string match $pattern $full]} { set drawn [expr {$seed ne ""}] } }
            if {$drawn && $form eq "expand"} {
                foreach pair [mismatch::instances $seed $full $m $sigma] {
                    lassign $pair instance dv
                    dict set table $instance [list 1 $dv]
                    lappend flat [format "n.%s %s %s delvtrand=%.6e" $instance [join $nodes { }] [join $params { }] $dv]
                }
                continue
            }
            set dv [expr {$drawn ? [mismatch::offset $seed $full $m $sigma] : 0.0}]
            dict set table $full [list $m $dv]
            set text "$name [join $nodes { }] [join $params { }]"
            if {$m != 1} { append text " m=$m" }
            if {$seed ne ""} { append text [format " delvtrand=%.6e" $dv] }
            lappend flat $text
        } else {
            lappend flat [lindex $item 1]
        }
    }
    if {![llength [dict keys $table]]} { error "netlist: $path holds no N device" }
    return [list [join $flat \n]\n $table]
}

# Writes the flat deck of `path` (its title line kept, a note of the seed after it) to `out`.
# Returns the device table.
proc mismatch::write {path out seed sigma {only {}} {form mean}} {
    lassign [mismatch::flatten $path $seed $sigma $only $form] text table
    set f [open $path]
    gets $f title
    close $f
    set rule [expr {$form eq "mean" ? "m=N devices take the mean of N draws" : "m=N devices expanded, instance k with draw k"}]
    set note [expr {$seed eq "" ? "* mismatch: none" : [format "* mismatch: seed %d, sigma %.4g V, %s" $seed $sigma $rule]}]
    if {$seed ne "" && [llength $only]} { append note "\n* mismatch only on: [join $only { }]" }
    set f [open $out w]
    puts $f $title
    puts $f $note
    puts -nonewline $f $text
    close $f
    return $table
}

# What a flat deck holds, read back from it: seed, sigma and form (mean or expand) from its note,
# the patterns of a partial draw, and over its N devices the count, the count with a non-zero
# offset, and the mean and rms of those offsets in units of sigma/sqrt(m). Raises if the note and
# the devices disagree.
proc mismatch::readback {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {[regexp -line {^\* mismatch: none$} $text]} {
        if {[regexp -nocase {delvtrand=} $text]} { error "$path: no seed noted, but offsets on its devices" }
        return [dict create seed none devices 0 drawn 0 only {}]
    }
    if {![regexp -line {^\* mismatch: seed (\d+), sigma (\S+) V, (.*)$} $text -> seed sigma rule]} { error "$path: no mismatch note" }
    switch -- $rule {
        "m=N devices take the mean of N draws" { set form mean }
        "m=N devices expanded, instance k with draw k" { set form expand }
        default { error "$path: mismatch note of no known form: $rule" }
    }
    set only {}
    regexp -line {^\* mismatch only on: (.*)$} $text -> only
    set n 0
    set drawn 0
    set sum 0.0
    set sumsq 0.0
    foreach line [split $text \n] {
        if {![regexp -nocase {^n\S*\s} $line]} { continue }
        if {![regexp -nocase {delvtrand=(\S+)} $line -> dv]} { error "$path: an N device without an offset: [lindex $line 0]" }
        incr n
        if {$dv == 0.0} { continue }
        set m 1
        regexp -nocase {\sm=(\d+)} $line -> m
        set z [expr {$dv*sqrt($m)/$sigma}]
        incr drawn
        set sum [expr {$sum + $z}]
        set sumsq [expr {$sumsq + $z*$z}]
    }
    if {$n == 0} { error "$path: no N device" }
    if {$drawn == 0} { error "$path: seed $seed noted, but no device has an offset" }
    if {$drawn < $n && ![llength $only]} { error "$path: [expr {$n - $drawn}] of $n devices without an offset, and no partial draw noted" }
    return [dict create seed $seed sigma $sigma form $form devices $n drawn $drawn only $only \
        mean [expr {$sum/$drawn}] rms [expr {sqrt($sumsq/$drawn)}]]
}
