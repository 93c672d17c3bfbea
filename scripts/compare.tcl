# compare.tcl  Model against transistors on a reference phase step
# ==============================================================================
# tclsh scripts/compare.tcl [CORNER]

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] modellib.tcl]
set started [clock seconds]

lassign [nbm::bench $argv compare] corner name vdd dir hdr cells
set vh [expr {$vdd/2.0}]

# ---- the fit of this corner ----
# The model holds one code here: the band run times the search's four codes at 1.0 GHz.
set fit [nbm::fit $dir $hdr $cells $name search]
set fitfile [file join $dir fit.spice]

# ---- band and lock point at 1.0 GHz ----
set T 1e-9
set dks {}
for {set k 0} {$k < 16} {incr k} { lappend dks [dict get $fit dk$k] }
set code [nbm::fit_band $dks $T [dict get $fit twe]]
set trim [lindex [nbm::model_trim_table] $code]
set dk [dict get $fit dk$code]
set vlock [expr {[dict get $fit vst] + [nbm::fit_vlock $dk [dict get $fit kap1] [dict get $fit kap2] \
    [expr {$T + [dict get $fit tofs]}]]}]
set vlock [format %.5f $vlock]

# ---- reference with a phase step ----
# Edges every T from 0.3 ns; from edge nstep on, each comes step later (a lag of the input).
set nstep 5
set nedges 14
set step 40e-12
set edges {}
for {set n 0} {$n < $nedges} {incr n} {
    lappend edges [expr {0.3e-9 + $n*$T + ($n >= $nstep ? $step : 0.0)}]
}
set refsrc [nbm::model_refpwl $edges 0.5]
set tstop [expr {[lindex $edges end] + 1.5*$T}]
set rqfall 0.5n

# ---- transistors and model, side by side ----
set deck [nbm::dll_deck $dir compare_tr $hdr $cells -period $T -code $code -trim $trim -preset 0 -run 1 \
    -rq 1 -rqfall $rqfall -en 1 -m4 1 -ic $vlock -refsrc $refsrc]
set ctl ".control\nset wr_singlescale\nset wr_vecnames\ntran 1p $tstop 0 $nbm::dll_step\n"
append ctl "wrdata compare_tr.dat v(xdll.tb0r) v(xdll.tb8) v(vc)\necho \"compare_done = 1\"\n.endc\n"
nbm::write $deck [string map [list "*CONTROL*" $ctl] [nbm::slurp $deck]]
set htr [nbm::fit_start $deck]

set mdeck [nbm::model_deck $dir compare_model $hdr $fitfile -refsrc $refsrc -tstop $tstop -logic fixed \
    -code $code -trim $trim -preset 0 -run 1 -rq 1 -rqfall $rqfall -en 1 -m4 1 -ic $vlock]
set model [nbm::model_run $mdeck]
nbm::fit_finish $htr {compare_done}

# ---- operating point read back from the decks ----
set op_tr [nbm::readback $deck]
set op_model [nbm::readback $mdeck]
foreach key {code trim vc_start} {
    foreach op [list $op_tr $op_model] {
        if {![dict exists $op $key]} { error "a compare deck holds no $key" }
    }
    if {[dict get $op_tr $key] != [dict get $op_model $key]} {
        error "the decks differ in $key: [dict get $op_tr $key] (transistors), [dict get $op_model $key] (model)"
    }
}

# ---- phase errors ----
set w [nbm::fit_table [file join $dir compare_tr.dat]]
set time [nbm::fit_column $w time]
set e_tr [nbm::fit_phase_errors [nbm::fit_edges $time [nbm::fit_column $w v(xdll.tb0r)] $vh 1] \
    [nbm::fit_edges $time [nbm::fit_column $w v(xdll.tb8)] $vh 1]]
set events [dict get $model events]
foreach node {xdll.tb0r xdll.tb8} {
    if {![dict exists $events $node]} { error "the model run has no events of $node" }
}
set e_model [nbm::fit_phase_errors [nbm::model_edges [dict get $events xdll.tb0r]] \
    [nbm::model_edges [dict get $events xdll.tb8]]]
set ncyc [expr {$nedges - 1}]
foreach which {e_tr e_model} {
    if {[llength [set $which]] < $ncyc} { error "$which: [llength [set $which]] cycles, not $ncyc" }
    set $which [lrange [set $which] 0 [expr {$ncyc - 1}]]
}

# e(n) against its mean over cycles 1 .. nstep-2; e(nstep-1) is the first to see the step
foreach which {e_tr e_model} {
    set pre 0.0
    foreach e [lrange [set $which] 1 [expr {$nstep - 2}]] { set pre [expr {$pre + $e/($nstep - 2)}] }
    set rel {}
    foreach e [set $which] { lappend rel [expr {$e - $pre}] }
    set ${which}_rel $rel
    set ${which}_pre $pre
}
set first [expr {$nstep - 1}]
lassign [nbm::fit_worst_diff [lrange $e_model_rel $first end] [lrange $e_tr_rel $first end]] worst at
set kick [expr {[lindex $e_tr_rel $first]/$step}]
if {$kick > -0.5 || $kick < -1.5} { error "transistors: the step cycle moved [format %.2f $kick] of the step, not -1" }

# ---- figures ----
puts "code = [dict get $op_tr code]"
puts "trim = [dict get $op_tr trim]"
puts "vc_start = [dict get $op_tr vc_start]"
puts "model_code = [dict get $op_model code]"
puts "model_trim = [dict get $op_model trim]"
puts "model_vc_start = [dict get $op_model vc_start]"
puts [format "vc_in_compliance = %d" [expr {$vlock >= [dict get $fit vclo] && $vlock <= [dict get $fit vchi]}]]
puts [format "step_ps = %.1f" [expr {$step*1e12}]]
puts [format "e_tr_before_ps = %.3f" [expr {$e_tr_pre*1e12}]]
puts [format "e_model_before_ps = %.3f" [expr {$e_model_pre*1e12}]]
for {set n $first} {$n < $ncyc} {incr n} {
    puts [format "e_tr_%d_ps = %.3f" $n [expr {[lindex $e_tr_rel $n]*1e12}]]
    puts [format "e_model_%d_ps = %.3f" $n [expr {[lindex $e_model_rel $n]*1e12}]]
}
puts "step_error_cycle = [expr {$at + $first}]"
puts [format "step_error_pct = %.2f" [expr {100.0*$worst/$step}]]
puts "runtime_s = [expr {[clock seconds] - $started}]"
