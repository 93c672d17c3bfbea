* pfd_rst.sp  Unit testbench of the PFD reset input
*==============================================================================
* Run:  tclsh scripts/unit.tcl bench/unit/pfd_rst.sp CORNER
* rst is released at 5.1 ns, between a ref edge (5.0 ns) and its fb edge (5.2 ns), the worst
* place. fb(n) is then paired with ref(n+1), as the release on tb4 intends, so up must not fire
* in the release cycle. Every run starts from 0 V with the supply ramped over 1 ns.
.include header.spice
.include cells.spice
.param tr=12p
vdd   vdd  0  pwl(0 0 1n {vdd})
vref  ref  0  pulse(0 {vdd} 2n {tr} {tr} {0.5n-tr} 1n)
vfb   fb   0  pulse(0 {vdd} 2.2n {tr} {tr} {0.5n-tr} 1n)
vrst  rst  0  pwl(0 0 1n {vdd} 5.1n {vdd} 5.12n 0 9.1n 0 9.12n {vdd})
xp ref fb rst up upb dn dnb vdd 0 pfd
cu    up   0  1f
cub   upb  0  1f
cd    dn   0  1f
cdb   dnb  0  1f
.options method=trap
.control
set numdgt=6
tran 1p 10n 0 1p uic
meas tran vh find v(vdd) at=1.5n
let vh = 0.5*vh
meas tran upmax max v(up) from=1.2n to=5.1n
meas tran dn_rel max v(dn) from=5.1n to=5.19n
meas tran dnmax max v(dn) from=1.2n to=5.1n
meas tran up_rel max v(up) from=5.1n to=5.95n
meas tran w1 trig v(up) val=$&vh rise=1 td=5.1n targ v(up) val=$&vh fall=1 td=5.1n
meas tran w1d trig v(dn) val=$&vh rise=1 td=5.1n targ v(dn) val=$&vh fall=1 td=5.1n
meas tran w5 trig v(up) val=$&vh rise=1 td=8.9n targ v(up) val=$&vh fall=1 td=8.9n
meas tran w5d trig v(dn) val=$&vh rise=1 td=8.1n targ v(dn) val=$&vh fall=1 td=8.1n
meas tran up_rst find v(up) at=9.5n
meas tran dn_rst find v(dn) at=9.5n
let x = upmax*1e3
echo "up_max_in_reset_mv = $&x"
let x = dnmax*1e3
echo "dn_max_in_reset_mv = $&x"
let x = up_rel*1e3
echo "up_max_release_cycle_mv = $&x"
let x = dn_rel*1e3
echo "dn_max_release_to_fb_mv = $&x"
let x = w1*1e12
echo "up_width_first_ps = $&x"
let x = w1d*1e12
echo "dn_width_first_ps = $&x"
let x = w5*1e12
echo "up_width_later_ps = $&x"
let x = w5d*1e12
echo "dn_width_later_ps = $&x"
let x = up_rst*1e3
echo "up_after_rst_mv = $&x"
let x = dn_rst*1e3
echo "dn_after_rst_mv = $&x"
.endc
.end
