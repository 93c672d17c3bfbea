# modellib.tcl  Behavioural model decks and model measurements
# ==============================================================================

if {[info commands nbm::setup] eq ""} {
    source [file join [file dirname [info script]] lib.tcl]
}

namespace eval nbm::model {
    # reference edges of the ideal source (the model's reference has no driver)
    variable edge 30e-12
    # RTL pins in the order of dll_ctrl_cosim's vectors, bit 0 first
    variable pins_in {clk rst_n early late srch ref_lost cfg_mode cfg_out_en cfg_code_ovr
        cfg_code0 cfg_code1 cfg_code2 cfg_code3 cfg_trim_ovr cfg_trim0 cfg_trim1 cfg_trim2 cfg_restart}
    variable pins_out {code0 code1 code2 code3 trim0 trim1 trim2 preset run pat rq m4 en
        state0 state1 state2 locked search_failed busy lol0 lol1 lol2 lol3 lol4 lol5 lol6 lol7}
    # event nodes written to NAME.vcd
    variable probes_core {xdll.tb0r xdll.tb0 xdll.tb8}
    variable probes_rtl {locked search_failed busy code0 code1 code2 code3 trim0 trim1 trim2
        state0 state1 state2 lol0 lol1 lol2 lol3 lol4 lol5 lol6 lol7 lostd}
}

# ---- reference waveforms ----------------------------------------------------

# n rising clock edges from t0
proc nbm::model_clock {t0 period n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$t0 + $i*$period}] }
    return $out
}

# PWL of a reference from its rising edges (times of the 50 % point). Each pulse is high for
# duty times the time to the next edge; the last one for duty times the edge spacing before it.
proc nbm::model_refpwl {edges duty} {
    variable ::nbm::model::edge
    if {[llength $edges] < 2} { error "a reference needs at least two edges" }
    set points [list 0 0]
    set n [llength $edges]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $edges $i]
        set next [expr {$i + 1 < $n ? [lindex $edges $i+1] : $t + ($t - [lindex $edges $i-1])}]
        set high [expr {$duty*($next - $t)}]
        if {$t - $edge/2 <= [lindex $points end-1]} { error "reference edges closer than their ramps" }
        lappend points [expr {$t - $edge/2}] 0 [expr {$t + $edge/2}] "{vdd}"
        lappend points [expr {$t + $high - $edge/2}] "{vdd}" [expr {$t + $high + $edge/2}] 0
    }
    return "pwl([join $points { }])"
}

# ---- deck ---------------------------------------------------------------------

# RTL compiled for d_cosim
proc nbm::model_compile {dir} {
    variable root
    set vvp [file join $dir dll_ctrl.vvp]
    set sources [list [file join $root model dll_ctrl_cosim.sv] [file join $root rtl dll_ctrl.sv]]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources} message]} {
        error "iverilog failed on the RTL: $message"
    }
    return $vvp
}

# Digital drive of one pin: a level, or {t v t v ...} steps (logic levels, volts out).
proc nbm::model::level {name spec} {
    if {[llength $spec] == 1} {
        return "v$name $name 0 [expr {$spec ? "{vdd}" : "0"}]\n"
    }
    set volts {0 0 1 "{vdd}"}
    set previous 0
    set points {}
    foreach {t v} $spec {
        if {$v ni {0 1}} { error "$name: logic level $v" }
        set t [nbm::num $t]
        if {$t <= 0} {
            set previous $v
            continue
        }
        lappend points [expr {$t - 10e-12}] [dict get $volts $previous] $t [dict get $volts $v]
        set previous $v
    }
    set start [expr {[nbm::num [lindex $spec 0]] <= 0 ? [lindex $spec 1] : 0}]
    return "v$name $name 0 pwl(0 [dict get $volts $start] [join $points { }])\n"
}

# A model deck. hdr is the corner header (vdd, rfac, cfac, wfac), fit the fit's .param file.
#   reference: -period T -duty d -delay t0 (ideal pulse), -edges {t ...} (rising edges, with
#              -duty), -refsrc SPEC (any source)
#   run:       -tstop t, -tstep (1p: the line's delay resolution), -stop_on {locked failed}
#              (rtl: end the run when any of these status bits rises)
#   -logic fixed: -code k -trim t -preset -run -rq -m4 -en -rstn (0|1), -rqfall t, -ic vc0
#   -logic rtl:   -vvp FILE, -rst_release t, -mode -out_en -code_ovr -trim_ovr -restart
#                 (a level or {t v ...}), -ovr_code k, -ovr_trim t
# The deck writes NAME.vcd (events) and prints d_end (line delay at the end, s) and t_end.
proc nbm::model_deck {dir name hdr fit args} {
    variable root
    set o [dict merge {-period 1n -duty 0.5 -delay 0.3n -edges {} -refsrc {} -tstop 300n -tstep 1p
        -stop_on {} -logic fixed -code 8 -trim 4 -preset 1 -run 1 -rq 1 -m4 1 -en 0 -rstn 1
        -rqfall {} -ic {} -pat 0 -vvp {} -rst_release 2n -mode 1 -out_en 1 -code_ovr 0 -trim_ovr 0
        -restart 0 -ovr_code 8 -ovr_trim 4} $args]
    foreach key [dict keys $o] {
        if {![dict exists {-period 1 -duty 1 -delay 1 -edges 1 -refsrc 1 -tstop 1 -tstep 1 -stop_on 1
            -logic 1 -code 1 -trim 1 -preset 1 -run 1 -rq 1 -m4 1 -en 1 -rstn 1 -rqfall 1 -ic 1 -pat 1
            -vvp 1 -rst_release 1 -mode 1 -out_en 1 -code_ovr 1 -trim_ovr 1 -restart 1 -ovr_code 1
            -ovr_trim 1} $key]} { error "nbm::model_deck: unknown option $key" }
    }
    foreach path [list $hdr $fit] {
        if {![file exists $path]} { error "nbm::model_deck: $path is missing" }
    }
    set cloop [dict get [nbm::dllparams] cloop]

    set d "* $name  Behavioural dll model run\n"
    append d "*[string repeat = 78]\n"
    append d ".include $hdr\n.include $fit\n.param cloop=$cloop\n"
    append d ".include [file join $root model dll_model.sp]\n\n"

    append d "*---- supply and reference ----\n"
    append d "vdd vdd 0 {vdd}\n"
    if {[dict get $o -refsrc] ne ""} {
        append d "vsrc ref 0 [dict get $o -refsrc]\n"
    } elseif {[llength [dict get $o -edges]]} {
        append d "vsrc ref 0 [nbm::model_refpwl [dict get $o -edges] [dict get $o -duty]]\n"
    } else {
        set period [nbm::num [dict get $o -period]]
        set high [expr {$period*[dict get $o -duty] - $nbm::model::edge}]
        append d "vsrc ref 0 pulse(0 {vdd} [dict get $o -delay] 30p 30p $high $period)\n"
    }

    append d "\n*---- logic ----\n"
    set probes $nbm::model::probes_core
    if {[dict get $o -logic] eq "fixed"} {
        foreach {pins value} [list {c0 c1 c2 c3} [dict get $o -code] {trim0 trim1 trim2} [dict get $o -trim]] {
            set b 0
            foreach pin $pins {
                append d "v$pin $pin 0 [expr {(($value >> $b) & 1) ? "{vdd}" : "0"}]\n"
                incr b
            }
        }
        foreach {pin key} {preset -preset run -run m4 -m4 en -en rst_n -rstn pat -pat} {
            append d [nbm::model::level $pin [dict get $o $key]]
        }
        if {[dict get $o -rqfall] ne ""} {
            append d [nbm::model::level rq [list 0 1 [dict get $o -rqfall] 0]]
        } else {
            append d [nbm::model::level rq [dict get $o -rq]]
        }
        set stop_nodes {}
    } elseif {[dict get $o -logic] eq "rtl"} {
        set vvp [dict get $o -vvp]
        if {$vvp eq "" || ![file exists $vvp]} { error "nbm::model_deck: -logic rtl needs -vvp (nbm::model_compile)" }
        # ngspice folds the netlist to lower case: name the compiled RTL relative to the run folder
        if {[file normalize [file dirname $vvp]] ne [file normalize $dir] || [string tolower [file tail $vvp]] ne [file tail $vvp]} {
            error "nbm::model_deck: the compiled RTL must sit in the run folder under a lower-case name"
        }
        append d [nbm::model::level rst_n [list 0 0 [dict get $o -rst_release] 1]]
        foreach {pin key} {cfg_mode -mode cfg_out_en -out_en cfg_code_ovr -code_ovr cfg_trim_ovr -trim_ovr} {
            append d [nbm::model::level $pin [dict get $o $key]]
        }
        set restart [dict get $o -restart]
        if {[llength $restart] == 1 && $restart ne "0"} {
            set restart [list $restart 1 [expr {[nbm::num $restart] + 20e-9}] 0]
        }
        append d [nbm::model::level cfg_restart $restart]
        foreach {pins value} [list {cfg_code0 cfg_code1 cfg_code2 cfg_code3} [dict get $o -ovr_code] \
                              {cfg_trim0 cfg_trim1 cfg_trim2} [dict get $o -ovr_trim]] {
            set b 0
            foreach pin $pins {
                append d "v$pin $pin 0 [expr {(($value >> $b) & 1) ? "{vdd}" : "0"}]\n"
                incr b
            }
        }
        # cosim ports: the node lists run from the vectors' top bit down
        set ins {}
        foreach pin $nbm::model::pins_in {
            set ins [linsert $ins 0 [expr {$pin eq "clk" ? "clk_lgc" : ($pin eq "ref_lost" ? "ref_lost" : $pin)}]]
        }
        set outs {}
        foreach pin $nbm::model::pins_out { set outs [linsert $outs 0 q_$pin] }
        set dins {}
        foreach n $ins { lappend dins d_$n }
        append d "ain \[[join $ins]\] \[[join $dins]\] m_in\n"
        append d ".model m_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)\n"
        append d "actrl \[[join $dins]\] \[[join $outs]\] m_ctrl\n"
        append d ".model m_ctrl d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=1p\n"
        set drive {q_code0 q_code1 q_code2 q_code3 q_trim0 q_trim1 q_trim2 q_preset q_run q_pat q_rq q_m4 q_en}
        set analog {c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en}
        append d "aout \[[join $drive]\] \[[join $analog]\] m_out\n"
        append d ".model m_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)\n"
        append d "astatus \[q_locked q_search_failed\] \[locked failed\] m_out\n"
        set probes {}
        foreach n $nbm::model::probes_core { lappend probes $n }
        foreach n $nbm::model::probes_rtl {
            lappend probes [expr {$n eq "lostd" ? "xdll.lostd" : "q_$n"}]
        }
        set stop_nodes {locked failed}
    } else {
        error "nbm::model_deck: -logic is fixed or rtl"
    }

    append d "\n*---- model ----\n"
    append d "xdll ref c0 c1 c2 c3 trim0 trim1 trim2 preset run pat rq m4 en rst_n\n"
    append d "+ clk_out clk_lgc early late srch ref_lost vc vdd 0 dll_model\n"
    append d "cser clk_out 0 20f\n"
    if {[dict get $o -ic] ne ""} { append d ".ic v(vc)=[dict get $o -ic]\n" }
    append d ".options method=trap\n\n"

    append d ".control\n"
    foreach node [dict get $o -stop_on] {
        if {$node ni $stop_nodes} { error "nbm::model_deck: cannot stop on '$node' with -logic [dict get $o -logic]" }
        append d "stop when v($node) > 0.3\n"
    }
    set step [nbm::num [dict get $o -tstep]]
    append d "tran $step [nbm::num [dict get $o -tstop]] 0 $step\n"
    append d "eprvcd [join $probes] > $name.vcd\n"
    append d "let d_end = xdll.dline\[length(xdll.dline) - 1\]\n"
    append d "let t_end = time\[length(time) - 1\]\n"
    append d "let vc_end = vc\[length(vc) - 1\]\n"
    append d "print d_end t_end vc_end\n"
    append d ".endc\n.end\n"
    return [nbm::write [file join $dir $name.sp] $d]
}

# ---- runs ---------------------------------------------------------------------

# Starts a model deck; nbm::model_finish returns its printed values with the events under key
# events (node -> {t v t v ...}, seconds).
proc nbm::model_start {deck} { return [nbm::start $deck] }

proc nbm::model_finish {handle} {
    set values [nbm::finish $handle {d_end t_end vc_end}]
    set log [lindex $handle 1]
    set vcd [file rootname $log].vcd
    dict set values events [nbm::model_vcd $vcd]
    return $values
}

proc nbm::model_run {deck} { return [nbm::model_finish [nbm::model_start $deck]] }

# ---- measurements -------------------------------------------------------------

# Reads a VCD of one-bit signals (ngspice's eprvcd) into node -> {t v ...}, t in seconds.
# Unknown values (x, z) and garbled lines raise an error.
proc nbm::model_vcd {path} {
    if {![file exists $path]} { error "$path is missing" }
    set text [nbm::slurp $path]
    if {![regexp {\$timescale\s+(\d+)\s*(fs|ps|ns|us|s)\s+\$end} $text -> count unit]} {
        error "$path: no timescale"
    }
    set scale [expr {$count * [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 s 1.0} $unit]}]
    set ids {}
    foreach {- id name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict set ids $id $name
    }
    if {[dict size $ids] == 0} { error "$path: no signals" }
    set body [lindex [regexp -inline {\$enddefinitions\s+\$end(.*)$} $text] 1]
    set out {}
    dict for {id name} $ids { dict set out $name {} }
    set t ""
    foreach token [regexp -all -inline {\S+} $body] {
        if {$token in {$dumpvars $end}} { continue }
        if {[regexp {^#(\d+)$} $token -> ticks]} {
            set t [expr {$ticks*$scale}]
        } elseif {[regexp {^([01])(.+)$} $token -> v id] && [dict exists $ids $id]} {
            if {$t eq ""} { set t 0.0 }
            dict lappend out [dict get $ids $id] $t $v
        } else {
            error "$path: unreadable token '$token'"
        }
    }
    return $out
}

# Times at which an event list {t v ...} rises (0 to 1), or falls with direction -1.
proc nbm::model_edges {events {direction 1}} {
    set out {}
    set previous ""
    foreach {t v} $events {
        if {![string is double -strict $t] || $v ni {0 1}} { error "not an event list: $t $v" }
        if {$previous ne "" && $v != $previous} {
            if {($direction > 0 && $v == 1) || ($direction < 0 && $v == 0)} { lappend out $t }
        }
        set previous $v
    }
    return $out
}

# event list value at t
proc nbm::model_level {events t} {
    set value ""
    foreach {te v} $events {
        if {$te > $t} { break }
        set value $v
    }
    if {$value eq ""} { error "no value before $t" }
    return $value
}

# bus value at t, bit 0 first
proc nbm::model_bus {events names t} {
    set value 0
    set b 0
    foreach name $names {
        if {![dict exists $events $name]} { error "no events of $name" }
        set value [expr {$value | ([nbm::model_level [dict get $events $name] $t] << $b)}]
        incr b
    }
    return $value
}

# Phase error e(n) = tb8(n) - tb0r(n+1) of every feedback edge: each tb8 rise against the
# nearest tb0r rise, which is tb0r(n+1) while |e| < T/2. Returns {t e t e ...}.
proc nbm::model_phase_errors {fb ref} {
    if {[llength $fb] == 0 || [llength $ref] < 2} { error "phase error: too few edges" }
    set out {}
    set j 0
    set n [llength $ref]
    foreach t $fb {
        while {$j + 1 < $n && abs([lindex $ref $j+1] - $t) <= abs([lindex $ref $j] - $t)} { incr j }
        lappend out $t [expr {$t - [lindex $ref $j]}]
    }
    return $out
}

# Reference cycles from t0 to the first rise of an event list after t0, or "" if none.
proc nbm::model_cycles_to {events t0 period} {
    foreach t [nbm::model_edges $events 1] {
        if {$t > $t0} { return [expr {($t - $t0)/$period}] }
    }
    return ""
}

# Loop bandwidth (Hz) from the response of the phase error to a reference phase step.
# A step of delta at the reference makes one error sample of -delta (the period that
# carries it); the line then answers with h(n) = (e(n) - e0)/delta, the impulse response of
# the closed loop from the period to the line delay. Because the pump's charge over the whole
# answer returns vc to its lock value, H(0) = sum h(n) = 1; the bandwidth is where |H| of the
# sequence falls to 1/sqrt(2), on the reference's sampling clock. H is not divided by the
# measured sum, whose error grows with the number of samples times that of e0.
#   errors: {t e ...}, tstep: time between the last sample before the step and the step
#   sample, delta: step (s, sign as applied), fref (Hz), count: samples of h
proc nbm::model_bandwidth {errors tstep delta fref {count 40}} {
    if {$delta == 0} { error "bandwidth: a zero step" }
    set before {}
    set after {}
    foreach {t e} $errors {
        if {![string is double -strict $t] || ![string is double -strict $e]} { error "bandwidth: not a number: $t $e" }
        if {$t < $tstep} { lappend before $e } else { lappend after $e }
    }
    if {[llength $before] < 16} { error "bandwidth: fewer than 16 samples before the step" }
    if {[llength $after] < $count + 1} { error "bandwidth: fewer than [expr {$count + 1}] samples after the step" }
    set e0 0.0
    foreach e [lrange $before end-15 end] { set e0 [expr {$e0 + $e/16.0}] }
    # the first sample after the step is the disturbance itself
    set kick [expr {([lindex $after 0] - $e0)/$delta}]
    if {$kick > -0.5 || $kick < -1.5} {
        error "bandwidth: the step sample is [format %.2f $kick] of the step, not -1"
    }
    set h {}
    foreach e [lrange $after 1 $count] { lappend h [expr {($e - $e0)/$delta}] }
    set dc 0.0
    foreach x $h { set dc [expr {$dc + $x}] }
    if {$dc < 0.7 || $dc > 1.3} { error "bandwidth: H(0) = [format %.2f $dc], not 1" }
    set pi [expr {acos(-1)}]
    set previous_w 0.0
    set previous_g 1.0
    for {set i 1} {$i <= 2000} {incr i} {
        set w [expr {$pi*$i/2000.0}]
        set re 0.0
        set im 0.0
        set n 0
        foreach x $h {
            set re [expr {$re + $x*cos($w*$n)}]
            set im [expr {$im - $x*sin($w*$n)}]
            incr n
        }
        set g [expr {hypot($re, $im)}]
        if {$g < sqrt(0.5)} {
            set wc [expr {$previous_w + ($previous_g - sqrt(0.5))*($w - $previous_w)/($previous_g - $g)}]
            return [expr {$wc*$fref/(2*$pi)}]
        }
        set previous_w $w
        set previous_g $g
    }
    error "bandwidth: |H| never falls 3 dB"
}

# Worst (largest) of a dict of figures: {name value}. Empty values count as missing.
proc nbm::model_worst {figures {sense max}} {
    set best_name ""
    set best ""
    dict for {name value} $figures {
        if {![string is double -strict $value]} { error "figure $name has no value" }
        if {$best eq "" || ($sense eq "max" ? $value > $best : $value < $best)} {
            set best $value
            set best_name $name
        }
    }
    if {$best eq ""} { error "no figures to compare" }
    return [list $best_name $best]
}

# ---- output clock -------------------------------------------------------------

# A model deck, with nbm::model_deck's options, that also writes clk_out to NAME.vcd: an
# adc_bridge at vdd/2 puts the output pin on the event node clk_out_d. -model FILE runs a copy
# of the behavioural model in place of model/dll_model.sp.
proc nbm::model_output_deck {dir name hdr fit args} {
    variable root
    set model ""
    if {[dict exists $args -model]} {
        set model [file normalize [dict get $args -model]]
        set args [dict remove $args -model]
        if {![file exists $model]} { error "nbm::model_output_deck: $model is missing" }
    }
    set deck [nbm::model_deck $dir $name $hdr $fit {*}$args]
    set text [nbm::slurp $deck]

    set include ".include [file join $root model dll_model.sp]\n"
    if {$model ne ""} {
        if {[string first $include $text] < 0} { error "nbm::model_output_deck: no model include in $deck" }
        set text [string map [list $include ".include $model\n"] $text]
    }

    set probe "*---- output probe ----\n"
    append probe "aprobe  \[clk_out\]  \[clk_out_d\]  m_probe\n"
    append probe ".model  m_probe adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)\n"
    if {[regsub {\n\.options } $text "\n$probe.options " text] != 1} {
        error "nbm::model_output_deck: no .options line in $deck"
    }
    if {[regsub {\neprvcd ([^\n>]*)>} $text "\neprvcd \\1clk_out_d >" text] != 1} {
        error "nbm::model_output_deck: no eprvcd line in $deck"
    }
    return [nbm::write $deck $text]
}

# Rises of a clock in each window [bounds(i), bounds(i+1)): one count a window.
proc nbm::model_rise_counts {rises bounds} {
    if {[llength $bounds] < 2} { error "rise counts: fewer than two bounds" }
    foreach t [concat $rises $bounds] {
        if {![string is double -strict $t]} { error "rise counts: not a time: $t" }
    }
    set counts {}
    set previous ""
    foreach b $bounds {
        if {$previous ne ""} {
            if {$b <= $previous} { error "rise counts: bounds not increasing at $b" }
            set n 0
            foreach t $rises { if {$t >= $previous && $t < $b} { incr n } }
            lappend counts $n
        }
        set previous $b
    }
    return $counts
}

# Every whole high and low time of an event list {t v ...} that lies within [t0, t1]:
# {start level duration ...}.
proc nbm::model_half_times {events t0 t1} {
    set out {}
    set start ""
    set level ""
    foreach {t v} $events {
        if {![string is double -strict $t] || $v ni {0 1}} { error "not an event list: $t $v" }
        if {$level ne "" && $v == $level} { continue }
        if {$start ne "" && $start >= $t0 && $t <= $t1} { lappend out $start $level [expr {$t - $start}] }
        set start $t
        set level $v
    }
    return $out
}

# Output clock against its mode. Every whole window between successive bounds inside a span
# {t0 t1 rises} must hold that many rises, and every high or low time inside a span {t0 t1}
# must last at least shortest; a half span without one whole pulse is a short half too.
# Returns a dict: windows, count_misses, halves, short_halves, min_half (s, or "").
proc nbm::model_output_check {clock bounds count_spans half_spans shortest} {
    set rises [nbm::model_edges $clock]
    set windows 0
    set count_misses 0
    foreach span $count_spans {
        lassign $span t0 t1 expected
        if {![string is integer -strict $expected]} { error "output check: span $span has no count" }
        set inside {}
        foreach b $bounds { if {$b >= $t0 && $b <= $t1} { lappend inside $b } }
        if {[llength $inside] < 2} { error "output check: no whole window in $t0 .. $t1" }
        foreach n [nbm::model_rise_counts $rises $inside] {
            incr windows
            if {$n != $expected} { incr count_misses }
        }
    }
    set halves 0
    set short_halves 0
    set min_half ""
    foreach span $half_spans {
        lassign $span t0 t1
        set times [nbm::model_half_times $clock $t0 $t1]
        if {[llength $times] == 0} { incr short_halves }
        foreach {start level duration} $times {
            incr halves
            if {$duration < $shortest} { incr short_halves }
            if {$min_half eq "" || $duration < $min_half} { set min_half $duration }
        }
    }
    return [dict create windows $windows count_misses $count_misses halves $halves \
        short_halves $short_halves min_half $min_half]
}

# ---- fit file -----------------------------------------------------------------

# .param values of a fit file
proc nbm::model_fitvalues {path} {
    if {![file exists $path]} { error "fit file $path is missing" }
    set out {}
    foreach line [split [nbm::slurp $path] \n] {
        if {![regexp {^\.param\s+(.*)$} $line -> rest]} { continue }
        foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] { dict set out $k [nbm::num $v] }
    }
    foreach k {vst kap1 kap2 tv2i dkpole ppole qcp tofs tpr twe twl tlost dref dout dout_fall vclo vchi} {
        if {![dict exists $out $k]} { error "fit file $path lacks $k" }
    }
    for {set k 0} {$k < 16} {incr k} {
        if {![dict exists $out dk$k]} { error "fit file $path lacks dk$k" }
    }
    for {set t 0} {$t < 8} {incr t} {
        if {![dict exists $out rt$t]} { error "fit file $path lacks rt$t" }
    }
    return $out
}

# The v2i pole at the band the search finds for period, as the model takes it:
# tv2i (D(k)/dkpole)^ppole.
proc nbm::model_pole {fit period} {
    set k [nbm::model_band $fit $period]
    if {$k eq ""} { error "pole: no band serves [expr {1e-6/$period}] MHz" }
    return [expr {[dict get $fit tv2i]*pow([dict get $fit dk$k]/[dict get $fit dkpole], [dict get $fit ppole])}]
}

# Band the search should find: the smallest k with D(k) < T - tau, or "" if none.
proc nbm::model_band {fit period} {
    set tau [dict get $fit twe]
    for {set k 0} {$k < 16} {incr k} {
        if {[dict get $fit dk$k] < $period - $tau} { return $k }
    }
    return ""
}

# Reference grid of the model bench, {k T} pairs: both window ends of every band that serves
# fmin-fmax (Hz), band k taking T with D(k) < T - tau <= D(k-1), each end 2 % inside its window
# and held to the range; then both ends of the range, T = 1/fmax and 1/fmin exactly, in the band
# that nbm::model_band picks there, where they are not already points. A range end that no band
# serves is an error.
proc nbm::model_grid {fit {fmin 600e6} {fmax 1200e6}} {
    set tau [dict get $fit twe]
    set tmin [expr {1/$fmax}]
    set tmax [expr {1/$fmin}]
    if {!($tmin < $tmax)} { error "grid: the range $fmin-$fmax Hz is empty" }
    set grid {}
    for {set k 1} {$k < 16} {incr k} {
        set low [expr {[dict get $fit dk$k] + $tau}]
        set high [expr {[dict get $fit dk[expr {$k - 1}]] + $tau}]
        if {$high < $tmin || $low > $tmax} { continue }
        foreach T [list [expr {min($tmax, max($tmin, $low*1.02))}] [expr {min($tmax, max($tmin, $high*0.98))}]] {
            if {[lsearch -exact $grid [list $k $T]] < 0} { lappend grid [list $k $T] }
        }
    }
    foreach T [list $tmax $tmin] {
        set k [nbm::model_band $fit $T]
        if {$k eq ""} { error "grid: no band serves [format %.2f [expr {1e-6/$T}]] MHz" }
        if {[lsearch -exact $grid [list $k $T]] < 0} { lappend grid [list $k $T] }
    }
    return $grid
}

# The band across a boundary within zone (a fraction of T) of a reference T that band k takes:
# k - 1 when T lies that near D(k-1) + tau, k + 1 when it lies that near D(k) + tau, else "".
# There the model's own search may take either band (its decision lies 0.3-0.5 % of the period
# past the fitted boundary at tt, and the sequencer runs' 8 ps step is 0.5-1 % of the period).
proc nbm::model_pair {fit k T {zone 0.01}} {
    set tau [dict get $fit twe]
    if {$k > 0 && abs([dict get $fit dk[expr {$k - 1}]] + $tau - $T) < $zone*$T} { return [expr {$k - 1}] }
    if {$k < 15 && abs([dict get $fit dk$k] + $tau - $T) < $zone*$T} { return [expr {$k + 1}] }
    return ""
}

# The RTL's trim table (localparam TRIM_TABLE of rtl/dll_ctrl.sv, code 15 first) as a list
# indexed by code.
proc nbm::model_trim_table {} {
    variable root
    set text [nbm::slurp [file join $root rtl dll_ctrl.sv]]
    if {![regexp {TRIM_TABLE\s*=\s*\{([^\}]*)\}} $text -> body]} { error "no TRIM_TABLE in rtl/dll_ctrl.sv" }
    set entries [regexp -all -inline {3'd([0-7])} $body]
    if {[llength $entries] != 32} { error "TRIM_TABLE does not hold 16 three-bit entries" }
    set table {}
    foreach {- t} $entries { set table [linsert $table 0 $t] }
    return $table
}

# ---- area estimate ------------------------------------------------------------

# Footprints of an unplaced analog block on ASAP7: a fin of a device at l=21n, with its share
# of contacts, well and analog spacing; resistors as high-resistance poly; capacitors as MOS
# capacitors. Wire loads (instances named cw*) are parasitics and are not counted.
namespace eval nbm::model {
    variable um2_per_fin  0.03
    variable ohm_per_um2  20e3
    variable f_per_um2    15e-15
}

# Reads every .subckt of spice/*.sp (nested ones too) into name -> list of element lines.
proc nbm::model::subckts {} {
    set out {}
    foreach path [glob -directory [file join $nbm::root spice] *.sp] {
        set lines {}
        foreach line [split [nbm::slurp $path] \n] {
            set line [string trim [lindex [split $line \$] 0]]
            if {[string match +* $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } elseif {$line ne "" && ![string match \\** $line]} {
                lappend lines $line
            }
        }
        set stack {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".subckt"} {
                lappend stack [lindex $words 1]
                dict set out [lindex $words 1] {}
            } elseif {$head eq ".ends"} {
                set stack [lrange $stack 0 end-1]
            } elseif {[llength $stack]} {
                dict lappend out [lindex $stack end] $line
            }
        }
    }
    return $out
}

# Value of an R or C field ({680k*rfac}, {cloop*cfac}, 2f) with the design's own params.
proc nbm::model::value {field params} {
    set x [lindex [split [string trim $field "{}"] *] 0]
    if {[dict exists $params $x]} { set x [dict get $params $x] }
    return [nbm::num $x]
}

# totals below a subckt: {devices fin_units ohms farads}
proc nbm::model::totals {name subckts params {memo {}}} {
    if {![dict exists $subckts $name]} { error "area: no subckt $name in spice/" }
    set devices 0
    set fins 0.0
    set ohms 0.0
    set farads 0.0
    foreach line [dict get $subckts $name] {
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        set named {}
        foreach w $words {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set named [string tolower $k] $v }
        }
        set m [expr {[dict exists $named m] ? [dict get $named m] : 1}]
        switch -- $kind {
            n {
                if {![dict exists $named nfin] || ![dict exists $named l]} { error "area: $name: no nfin or l in: $line" }
                set length [expr {max(1.0, [nbm::num [dict get $named l]]/21e-9)}]
                incr devices $m
                set fins [expr {$fins + $m*[dict get $named nfin]*$length}]
            }
            r { set ohms [expr {$ohms + [nbm::model::value [lindex $words 3] $params]}] }
            c {
                if {![string match -nocase cw* [lindex $words 0]]} {
                    set farads [expr {$farads + [nbm::model::value [lindex $words 3] $params]}]
                }
            }
            x {
                set child ""
                foreach w [lrange $words 1 end] {
                    if {[string first = $w] >= 0} { break }
                    set child $w
                }
                lassign [nbm::model::totals $child $subckts $params] d f r c
                incr devices $d
                set fins [expr {$fins + $f}]
                set ohms [expr {$ohms + $r}]
                set farads [expr {$farads + $c}]
            }
            default { error "area: $name: unknown element $line" }
        }
    }
    return [list $devices $fins $ohms $farads]
}

# Area estimate of the dll (all analog blocks and the loop capacitor): a dict of devices,
# fin_units, ohms, farads and um2.
proc nbm::model_area {} {
    lassign [nbm::model::totals dll [nbm::model::subckts] [nbm::dllparams]] devices fins ohms farads
    set um2 [expr {$fins*$nbm::model::um2_per_fin + $ohms/$nbm::model::ohm_per_um2
                   + $farads/$nbm::model::f_per_um2}]
    return [dict create devices $devices fin_units $fins ohms $ohms farads $farads um2 $um2]
}
