# test_mcheck.tcl  Known-answer tests of the expanded offsets and m=N check
# ==============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts mcheck.tcl]
source [file join $here testlib.tcl]
set cases [file join $here cases]
set scratch [file join $here .. run tests mcheck]
file delete -force $scratch
file mkdir $scratch

# ---- expansion of one device ----
set got [mismatch::instances 3 x1.xi1.nn 4 0.01]
check "m=4: four instances" [expr {[llength $got] == 4}] $got
set exact 1
set sum 0.0
foreach pair $got k {0 1 2 3} {
    lassign $pair name dv
    if {$name ne "x1.xi1.nn_$k" || $dv != 0.01*[mismatch::normal 3 x1.xi1.nn $k]} { set exact 0 }
    set sum [expr {$sum + $dv}]
}
check "instance k named NAME_k, at exactly draw k of its parent" $exact $got
check "the instances' mean is the mean form's offset" [near [expr {$sum/4}] [mismatch::offset 3 x1.xi1.nn 4 0.01] 1e-15]
# draw 2 of x1.xi1.nn under seed 7 from an independent implementation (test_spacing.tcl)
check "instance 2, known draw with its sign" [near [lindex [mismatch::instances 7 x1.xi1.nn 4 0.01] 2 1] 0.003402875346562114 1e-15]
check "instance 2 is not draw 1 or 3" [expr {[lindex [mismatch::instances 7 x1.xi1.nn 4 0.01] 2 1] != 0.01*[mismatch::normal 7 x1.xi1.nn 1]
    && [lindex [mismatch::instances 7 x1.xi1.nn 4 0.01] 2 1] != 0.01*[mismatch::normal 7 x1.xi1.nn 3]}]
set minus [mismatch::instances 3 x1.xi1.nn 4 -0.01]
check "a negative sigma negates every instance" [expr {[lmap p $minus {expr {-[lindex $p 1]}}] eq [lmap p $got {lindex $p 1}]}]
check "another seed, other draws" [expr {[lindex [mismatch::instances 4 x1.xi1.nn 4 0.01] 0 1] != [lindex $got 0 1]}]
set one [mismatch::instances 3 n9 1 0.01]
check "a device of m=1 expands to itself" [expr {[llength $one] == 1 && [lindex $one 0 0] eq "n9"}] $one
check "a device of m=1 keeps its mean-form offset" [expr {[lindex $one 0 1] == [mismatch::offset 3 n9 1 0.01]}] $one
foreach bad {0 -2 2.5 x {}} {
    check "m '$bad' fails" [fails {mismatch::instances 3 x1.xi1.nn $bad 0.01}]
}
check "a bad seed fails" [fails {mismatch::instances x x1.xi1.nn 4 0.01}]

# ---- expanded flat deck ----
set deck [file join $cases spacing_netlist.sp]
lassign [mismatch::flatten $deck 3 0.01] meantext meantable
lassign [mismatch::flatten $deck 3 0.01 {} expand] text table
check "expanded: 13 rows for 4 + 2 + 4 + 2 + 1 devices" [expr {[dict size $table] == 13}] [dict keys $table]
check "expanded: instance 3 of x1.xi2.nn, nodes and parameters kept, no m" \
    [regexp -line [format {^n\.x1\.xi2\.nn_3 b x1\.mid 0 0 nmos_rvt nfin=2 l=42n delvtrand=%s$} [format %.6e [expr {0.01*[mismatch::normal 3 x1.xi2.nn 3]}]]] $text] $text
check "expanded: no instance past m-1" [expr {![regexp {x1\.xi2\.nn_4|x1\.xi1\.np_2} $text]}]
check "expanded: no m left on a drawn device" [expr {![regexp -line {^n\..* m=} $text]}]
regexp -line {^n\.n9 .*$} $meantext meanline
check "expanded: a device of m=1 written as in the mean form" [expr {$meanline in [split $text \n]}] $meanline
set rest [lsearch -all -inline -not -regexp [split $text \n] {^n\.}]
set meanrest [lsearch -all -inline -not -regexp [split $meantext \n] {^n\.}]
check "expanded: every other line as in the mean form" [expr {$rest eq $meanrest}]
check "expanded: the table row of an instance" [expr {[dict get $table x1.xi1.np_1] eq [list 1 [expr {0.01*[mismatch::normal 3 x1.xi1.np 1]}]]}]
lassign [mismatch::flatten $deck 3 0.01 {x1.xi1.*} expand] text table
check "partial draw: a device left at zero keeps its m" [regexp -line {^n\.x1\.xi2\.nn b x1\.mid 0 0 nmos_rvt nfin=2 l=42n m=4 delvtrand=0\.000000e\+00$} $text] $text
check "partial draw: the drawn devices expanded" [expr {[dict exists $table x1.xi1.nn_3] && ![dict exists $table x1.xi2.nn_0]}]
check "an unknown form fails" [fails {mismatch::flatten $deck 3 0.01 {} split}]
nbm::write [file join $scratch badm.sp] [string map [list "n9 b a 0 0 nmos_rvt nfin=2 l=21n" "n9 b a 0 0 nmos_rvt nfin=2 l=21n m=2.5" \
    "spacing_cells.sp" [file join $cases spacing_cells.sp]] [nbm::slurp $deck]]
check "a deck with m=2.5 fails in the expanded form" [fails {mismatch::flatten [file join $scratch badm.sp] 3 0.01 {} expand}]

# ---- notes read back ----
set flatdeck [file join $scratch flat_expand.sp]
mismatch::write $deck $flatdeck 3 0.01 {} expand
set back [mismatch::readback $flatdeck]
check "readback: expanded form" [expr {[dict get $back form] eq "expand" && [dict get $back devices] == 13 && [dict get $back drawn] == 13}] $back
mismatch::write $deck [file join $scratch flat_mean.sp] 3 0.01
set back [mismatch::readback [file join $scratch flat_mean.sp]]
check "readback: mean form" [expr {[dict get $back form] eq "mean" && [dict get $back devices] == 5}] $back
nbm::write [file join $scratch flat_garbled.sp] [string map {"instance k with draw k" "instance k with draw j"} [nbm::slurp $flatdeck]]
check "readback: a note of no known form fails" [fails {mismatch::readback [file join $scratch flat_garbled.sp]}]

# ---- expanded deck against the mean deck ----
set meandeck [file join $scratch flat_mean.sp]
check "verify: 13 devices" [expr {![catch {mcheck::verify $meandeck $flatdeck 3 0.01} n] && $n == 13}] $n
check "verify: another seed fails" [fails {mcheck::verify $meandeck $flatdeck 4 0.01}]
check "verify: the negated sigma fails" [fails {mcheck::verify $meandeck $flatdeck 3 -0.01}]
set text [nbm::slurp $flatdeck]
regexp -line {^n\.x1\.xi1\.nn_1 .*delvtrand=(\S+)$} $text -> d1
regexp -line {^n\.x1\.xi1\.nn_2 .*delvtrand=(\S+)$} $text -> d2
set swapped [regsub -line {^(n\.x1\.xi1\.nn_1 .*delvtrand=)\S+$} $text "\\1$d2"]
set swapped [regsub -line {^(n\.x1\.xi1\.nn_2 .*delvtrand=)\S+$} $swapped "\\1$d1"]
nbm::write [file join $scratch swapped.sp] $swapped
check "verify: instances 1 and 2 swapped fail" [fails {mcheck::verify $meandeck [file join $scratch swapped.sp] 3 0.01}]
nbm::write [file join $scratch flipped.sp] [regsub -line {^(n\.x1\.xi1\.nn_1 .*delvtrand=)(\S+)$} $text "\\1[format %.6e [expr {-$d1}]]"]
check "verify: one instance's sign flipped fails" [fails {mcheck::verify $meandeck [file join $scratch flipped.sp] 3 0.01}]
nbm::write [file join $scratch dropped.sp] [regsub -line {^n\.x1\.xi2\.nn_3 .*\n} $text ""]
check "verify: a missing instance fails" [fails {mcheck::verify $meandeck [file join $scratch dropped.sp] 3 0.01}]
nbm::write [file join $scratch extra.sp] [regsub -line {^(n\.x1\.xi2\.nn_3 )(.*)$} $text "\\1\\2\nn.x1.xi2.nn_4 \\2"]
check "verify: an instance past m-1 fails" [fails {mcheck::verify $meandeck [file join $scratch extra.sp] 3 0.01}]
nbm::write [file join $scratch bare.sp] [regsub -line {^(n\.x1\.xi1\.np_0 .*) delvtrand=\S+$} $text "\\1"]
check "verify: an instance without an offset fails" [fails {mcheck::verify $meandeck [file join $scratch bare.sp] 3 0.01}]
check "verify: a missing deck fails" [fails {mcheck::verify $meandeck [file join $scratch none.sp] 3 0.01}]

# ---- comparison ----
check "ratio 1.02" [near [mcheck::ratio 1.02 1.0] 1.02 1e-12]
check "ratio to a zero shift fails" [fails {mcheck::ratio 1.0 0}]
check "ratio of a garbled shift fails" [fails {mcheck::ratio nan 1.0}]
check "ratio of a missing shift fails" [fails {mcheck::ratio "" 1.0}]
foreach {ratio want} {1.04 1 0.96 1 1.06 0 0.94 0 2.0 0 0.5 0 -1.0 0} {
    check "ratio $ratio [expr {$want ? "holds" : "misses"}]" [expr {[mcheck::holds $ratio] == $want}]
}
set synthetic {none 100.0 mean 101.0 expanded 101.5 mean_negated 99.0 expanded_negated 99.5}
set c [mcheck::compare $synthetic]
check "compare: shifts 1.0 and 1.5" [expr {[near [dict get $c shift_mean] 1.0 1e-12] && [near [dict get $c shift_expanded] 1.5 1e-12]}] $c
check "compare: ratio 1.5 misses" [expr {[near [dict get $c ratio] 1.5 1e-12] && ![dict get $c holds]}] $c
check "compare: first-order parts 1.0 and 1.0" [expr {[near [dict get $c first_expanded] 1.0 1e-12] && [near [dict get $c first_ratio] 1.0 1e-12]}] $c
check "compare: even parts 0 and 0.5" [expr {[near [dict get $c even_mean] 0.0 1e-12] && [near [dict get $c even_expanded] 0.5 1e-12]}] $c
set c [mcheck::compare {none 100.0 mean 99.0 expanded 98.98 mean_negated 101.0 expanded_negated 101.02}]
check "compare: negative shifts 2 % apart hold" [expr {[dict get $c holds] && [near [dict get $c ratio] 1.02 1e-9]}] $c
set c [mcheck::compare {none 100.0 mean 99.0 expanded 101.0 mean_negated 101.0 expanded_negated 99.0}]
check "compare: shifts of opposite sign miss" [expr {![dict get $c holds] && [near [dict get $c first_ratio] -1.0 1e-9]}] $c
check "compare: a missing version fails" [fails {mcheck::compare {none 100.0 mean 101.0 expanded 101.0 mean_negated 99.0}}]
check "compare: a garbled figure fails" [fails {mcheck::compare {none 100.0 mean 101.0 expanded nan mean_negated 99.0 expanded_negated 99.0}}]
check "compare: a shift under the floor fails" [fails {mcheck::compare {none 100.0 mean 100.01 expanded 100.01 mean_negated 99.99 expanded_negated 99.99}}]
set f [mcheck::figures stack {t_in 115e-12 t_out 192.3e-12 i_stack 3.1e-4}]
check "figures: the stack's delay from the switch's gate" [near [dict get $f delay] 77.3e-12 1e-18] $f
set f [mcheck::figures tapbuf {t_in_rise 125e-12 t_out_rise 152.7e-12 t_in_fall 625e-12 t_out_fall 652.9e-12}]
check "figures: both edges of the tap buffer" [expr {[near [dict get $f rise] 27.7e-12 1e-18] && [near [dict get $f fall] 27.9e-12 1e-18]}] $f
check "figures: a missing measure fails" [fails {mcheck::figures stack {t_in 115e-12 i_stack 3.1e-4}}]
check "figures: a garbled measure fails" [fails {mcheck::figures tapbuf {t_in_rise 125e-12 t_out_rise nan t_in_fall 625e-12 t_out_fall 652.9e-12}}]

# ---- 10 mV on one of N copies ----
# One starving stack (Nno/Nnos of dstage.sp) at m=8, its gates at the bias diode's 0.368 V at tt
# (2.5 uA a copy) and its drain at 0.35 V. 10 mV on both gates of one of 8 instances against
# 10/8 mV on both gates of the m=8 stack, each at +-offset: half the difference of the pair is
# the first-order shift, free of the second-order term that the two forms do not share. No
# rshunt: it sits on each device's internal nodes and would set the two forms apart.
set copies 8
set junction_top "asej=0.918f psej=34n adej=1.026f pdej=51.5n"
set junction_bottom "asej=1.026f psej=51.5n adej=0.918f pdej=34n"
proc stack_m {tag m dv} {
    global junction_top junction_bottom
    set d "vd$tag d$tag 0 0.35\n"
    append d "Nno$tag d$tag g m$tag 0 nmos_rvt nfin=2 l=20n m=$m $junction_top delvtrand=$dv\n"
    append d "Nnos$tag m$tag g 0 0 nmos_rvt nfin=2 l=20n m=$m $junction_bottom delvtrand=$dv\n"
    return $d
}
proc stack_copies {tag n dv} {
    global junction_top junction_bottom
    set d "vd$tag d$tag 0 0.35\n"
    for {set k 0} {$k < $n} {incr k} {
        set v [expr {$k == 0 ? $dv : 0}]
        append d "Nno${tag}_$k d$tag g m$tag 0 nmos_rvt nfin=2 l=20n $junction_top delvtrand=$v\n"
        append d "Nnos${tag}_$k m$tag g 0 0 nmos_rvt nfin=2 l=20n $junction_bottom delvtrand=$v\n"
    }
    return $d
}
set env(NBM_RUNS) 1
lassign [nbm::setup $scratch tt] hdr -
set d "* kat: one starving stack, 10 mV on one of $copies copies against 10/$copies mV on m=$copies\n"
append d ".include $hdr\nvg g 0 0.368\n"
append d [stack_m m0 $copies 0] [stack_copies x0 $copies 0]
foreach {tag dv} {mp 0.01 mn -0.01 m2p 0.02 m2n -0.02} { append d [stack_m $tag $copies [expr {$dv/$copies}]] }
foreach {tag dv} {xp 0.01 xn -0.01} { append d [stack_copies $tag $copies $dv] }
append d ".options abstol=1e-12\n.control\nop\n"
set tags {m0 x0 mp mn m2p m2n xp xn}
foreach tag $tags { append d "let i_$tag = i(vd$tag)\nprint i_$tag\n" }
append d ".endc\n.end\n"
set kat [nbm::write [file join $scratch kat.sp] $d]
if {[catch {nbm::run $kat [lmap t $tags {string cat i_ $t}]} values]} {
    check "the known-answer deck runs" 0 $values
} else {
    foreach tag $tags { set i($tag) [expr {-[dict get $values i_$tag]}] }
    check "the stack draws 2.5 uA a copy within 30 %" [near [expr {$i(m0)/$copies}] 2.5e-6 0.75e-6] $i(m0)
    check "8 instances at no offset carry the m=8 current" [near $i(x0) $i(m0) [expr {1e-6*$i(m0)}]] "$i(x0) $i(m0)"
    set one [expr {($i(xp) - $i(xn))/2}]
    set spread [expr {($i(mp) - $i(mn))/2}]
    set double [expr {($i(m2p) - $i(m2n))/2}]
    check "the first-order shift is 1 % of the current or more" [expr {abs($spread) > 0.01*$i(m0)}] "$spread of $i(m0)"
    check "10 mV on one copy: the first-order shift of 10/8 mV on m=8 within 2 %" [near [mcheck::ratio $one $spread] 1.0 0.02] \
        "[mcheck::ratio $one $spread]"
    check "10 mV on one copy: the whole shift of 10/8 mV on m=8 within 10 %" \
        [near [mcheck::ratio [expr {$i(xp) - $i(m0)}] [expr {$i(mp) - $i(m0)}]] 1.0 0.10] \
        "[mcheck::ratio [expr {$i(xp) - $i(m0)}] [expr {$i(mp) - $i(m0)}]]"
    check "20/8 mV on m=8 is caught as twice the shift" \
        [expr {![mcheck::holds [mcheck::ratio $double $one]] && [near [mcheck::ratio $double $one] 2.0 0.1]}] [mcheck::ratio $double $one]
    check "-10/8 mV on m=8 is caught as a sign slip" \
        [expr {![mcheck::holds [mcheck::ratio [expr {-$spread}] $one]] && [mcheck::ratio [expr {-$spread}] $one] < 0}]
    check "the two offsets of a pair move the current apart" [expr {($i(xp) - $i(m0))*($i(xn) - $i(m0)) < 0}]
}

finish mcheck
