# netcheck.tcl  Netlist port and device check
# ==============================================================================
# tclsh scripts/netcheck.tcl [ROOT]   (ROOT: a copy of the project, by default this one)
# A block port on a net that nothing else uses, or a net driven by two block outputs, is a
# failure. The block outputs below follow doc/interfaces.md. Every transistor in spice/ and
# bench/ must be drawable: l=20n (the kit's one gate length) and all four junction values.
source [file join [file dirname [info script]] lib.tcl]
set root $nbm::root
if {[llength $argv] > 1} { error "netcheck: one argument at most, a project root" }
if {[llength $argv]} { set root [file normalize [lindex $argv 0]] }

set outputs {
    refbuf {stb ckr ckrb lin linb}  dstage {out outb}  tapbuf {out}  pfd {up upb dn dnb}
    cpump {vc}  edac {vk}  v2i {vbn vbp icp}  combiner {clk rst}  lockdet {early late srch}
    div4 {q}  outbuf {out}  refmon {ref_lost}  bias {ibn ibp}
    dline {t0 t1 t2 t3 t4 t5 t6 t7 t8}
    dcore {icp tb0r tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8}
}

# Dummy loads whose outputs drive only their wire load, by design: level/instance -> ports.
set dummies {
    dcore/xs1r {out outb}
    dline/xs9 {out outb}
}

# logical lines of a SPICE file
proc lines_of {path} {
    set out {}
    foreach raw [split [nbm::slurp $path] \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# subckt name -> {ports body}
set subckts {}
set files [glob -nocomplain [file join $root spice *.sp]]
if {[llength $files] == 0} { error "no spice files" }
foreach f $files {
    set cur ""
    foreach line [lines_of $f] {
        set w [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            set cur [string tolower [lindex $w 1]]
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string match *=* $p] || $p eq "params:"} { break }
                lappend ports [string tolower $p]
            }
            dict set subckts $cur [list $ports {}]
        } elseif {[string match .ends* $key]} {
            set cur ""
        } elseif {$cur ne ""} {
            set entry [dict get $subckts $cur]
            dict set subckts $cur [list [lindex $entry 0] [concat [lindex $entry 1] [list $line]]]
        }
    }
}

set failures 0
set checked 0
foreach top {dll dcore dline} {
    if {![dict exists $subckts $top]} { puts "netcheck: subcircuit $top not found"; incr failures; continue }
    lassign [dict get $subckts $top] ports body
    set uses {}
    set drivers {}
    set insts {}
    foreach line $body {
        set w [string tolower [regexp -all -inline {\S+} $line]]
        set name [lindex $w 0]
        set kind [string index $name 0]
        if {$kind eq "."} { continue }
        if {$kind eq "x"} {
            set nodes {}
            foreach t [lrange $w 1 end] { if {[string match *=* $t]} break; lappend nodes $t }
            set cell [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {![dict exists $subckts $cell]} { puts "netcheck: $top/$name: unknown block $cell"; incr failures; continue }
            set cports [lindex [dict get $subckts $cell] 0]
            if {[llength $cports] != [llength $nodes]} {
                puts "netcheck: $top/$name: $cell has [llength $cports] ports, the instance gives [llength $nodes]"
                incr failures
                continue
            }
            lappend insts [list $name $cell $nodes $cports]
            foreach n $nodes p $cports {
                dict lappend uses $n "$name.$p"
                if {[dict exists $outputs $cell] && $p in [dict get $outputs $cell]} { dict lappend drivers $n "$name.$p" }
            }
        } else {
            # a device or passive: its first two (or more) nodes use the net
            foreach n [lrange $w 1 2] { dict lappend uses $n $name }
        }
    }
    foreach inst $insts {
        lassign $inst name cell nodes cports
        foreach n $nodes p $cports {
            incr checked
            if {$n in {vdd vss 0}} { continue }
            if {[dict exists $dummies $top/$name] && $p in [dict get $dummies $top/$name]} { continue }
            # wire-load capacitors do not count as a use
            set real [llength [lsearch -all -inline -not -glob [dict get $uses $n] cw_*]]
            if {$real < 2 && $n ni $ports} {
                puts "netcheck: $top/$name.$p: net $n is used by nothing else"
                incr failures
            }
        }
    }
    dict for {n d} $drivers {
        if {[llength $d] > 1} { puts "netcheck: $top: net $n has two block outputs: $d"; incr failures }
    }
}
# ---- devices ----
# A transistor line starts with N (the OSDI model). A long device is a stack of 20 nm devices.
set devices 0
set decks [concat $files [glob -nocomplain [file join $root bench *.sp] [file join $root bench * *.sp]]]
foreach f [lsort $decks] {
    foreach line [lines_of $f] {
        set w [regexp -all -inline {\S+} [regsub {\s[$;].*$} $line ""]]
        if {[string toupper [string index [lindex $w 0] 0]] ne "N"} { continue }
        incr devices
        set where "[file tail [file dirname $f]]/[file tail $f]: [lindex $w 0]"
        set params {}
        foreach t [lrange $w 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $t -> k v]} { puts "netcheck: $where: '$t' is not a parameter"; incr failures; continue }
            dict set params [string tolower $k] $v
        }
        if {![dict exists $params l]} {
            puts "netcheck: $where: no gate length"
            incr failures
        } elseif {[string tolower [dict get $params l]] ni {20n 20e-9 2e-8}} {
            puts "netcheck: $where: l=[dict get $params l], the kit draws 20 nm gates only"
            incr failures
        }
        foreach k {asej psej adej pdej} {
            if {![dict exists $params $k]} { puts "netcheck: $where: no $k"; incr failures; continue }
            if {[catch {nbm::num [dict get $params $k]} v] || $v <= 0} { puts "netcheck: $where: $k=[dict get $params $k] is not a positive size"; incr failures }
        }
    }
}
if {$devices == 0} { puts "netcheck: no transistor found"; incr failures }

puts "netcheck_devices = $devices"
puts "netcheck_ports = $checked"
puts "netcheck_failures = $failures"
exit [expr {$failures > 0}]
