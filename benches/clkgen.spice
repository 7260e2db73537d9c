bundledelta clkgen, bench phases with real edges into the switch loads
* ===========================================================================
* clkgen.spice - clock logic edge count and fine-gate delay
* ===========================================================================

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param half_fr = 31.25n
.param edge_fr = 0.375n
.param half_lp = 125n
.param edge_lp = 1.5n
.param clocks  = 10
.param skip    = 2
.param tstop   = {clocks * 2 * half_lp}
.csparam half_fr = {half_fr}
.csparam half_lp = {half_lp}
.csparam clocks  = {clocks}
.csparam skip    = {skip}
.csparam tstop   = {tstop}
.csparam level   = {vdd}

* ---------------------------------------------------------------------------
* Supply and mode pins
* ---------------------------------------------------------------------------
vsup_f  vdd_f  0     {vdd}
vsup_l  vdd_l  0     {vdd}
vaux    vdd    0     {vdd}
rmode_f mode_f 0     1k
rmode_l mode_l vdd   1k

* ---------------------------------------------------------------------------
* Phases, 0.3 ns (FR) and 1.2 ns (LP) edges at 10 to 90 %, through 100 ohm
* ---------------------------------------------------------------------------
vphc_f  phcs_f  0  pulse(0 {vdd} 0      {edge_fr} {edge_fr} {12.0n - edge_fr} {half_fr})
vphf_f  phfs_f  0  pulse(0 {vdd} 12.75n {edge_fr} {edge_fr} {12.0n - edge_fr} {half_fr})
vphh_f  phhs_f  0  pulse(0 {vdd} 25.5n  {edge_fr} {edge_fr} {5.0n - edge_fr}  {half_fr})
rphc_f  phcs_f  ph_c_f  100
rphf_f  phfs_f  ph_f_f  100
rphh_f  phhs_f  ph_h_f  100
vphc_l  phcs_l  0  pulse(0 {vdd} 0      {edge_lp} {edge_lp} {48n - edge_lp}   {half_lp})
vphf_l  phfs_l  0  pulse(0 {vdd} 51n    {edge_lp} {edge_lp} {48n - edge_lp}   {half_lp})
vphh_l  phhs_l  0  pulse(0 {vdd} 102n   {edge_lp} {edge_lp} {20n - edge_lp}   {half_lp})
rphc_l  phcs_l  ph_c_l  100
rphf_l  phfs_l  ph_f_l  100
rphh_l  phhs_l  ph_h_l  100

* ---------------------------------------------------------------------------
* Loads: switch gates of both integrators, steering and comparator gates,
* and the top-level wiring, as capacitors; the decimator flip-flop on bitclk
* ---------------------------------------------------------------------------
.subckt loads ca cab fa fab cb cbb fb fbb park parkb sel selb strobe lp lpb vdd
cca     ca     0  50f
ccab    cab    0  60f
cfa     fa     0  45f
cfab    fab    0  55f
ccb     cb     0  50f
ccbb    cbb    0  60f
cfb     fb     0  45f
cfbb    fbb    0  55f
cpark   park   0  25f
cparkb  parkb  0  25f
csel    sel    0  60f
cselb   selb   0  55f
cstrobe strobe 0  25f
clp     lp     0  30f
clpb    lpb    0  35f
xdec    sel vdd 0 0 vdd vdd decq sky130_fd_sc_hd__dfxtp_1
.ends

* ---------------------------------------------------------------------------
* Clock generators
* ---------------------------------------------------------------------------
xclk_f  ph_c_f ph_f_f ph_h_f mode_f ca_f cab_f fa_f fab_f cb_f cbb_f fb_f fbb_f
+       park_f parkb_f sel_f selb_f strobe_f lp_f lpb_f vdd_f 0 clkgen
xld_f   ca_f cab_f fa_f fab_f cb_f cbb_f fb_f fbb_f park_f parkb_f sel_f selb_f
+       strobe_f lp_f lpb_f vdd loads
xclk_l  ph_c_l ph_f_l ph_h_l mode_l ca_l cab_l fa_l fab_l cb_l cbb_l fb_l fbb_l
+       park_l parkb_l sel_l selb_l strobe_l lp_l lpb_l vdd_l 0 clkgen
xld_l   ca_l cab_l fa_l fab_l cb_l cbb_l fb_l fbb_l park_l parkb_l sel_l selb_l
+       strobe_l lp_l lpb_l vdd loads

.control
set num_threads=1
save ph_c_f ph_f_f ph_h_f ph_c_l ph_f_l ph_h_l sel_f sel_l fa_f fb_f fa_l fb_l
+ ca_f ca_l strobe_f strobe_l vsup_f#branch vsup_l#branch
* 5 ns is the coarsest maximum step a modulator deck uses (mod_lp)
tran 0.1n $&tstop 0 5n

* ---------------------------------------------------------------------------
* Edge counts after the first clocks, against the count the phases ask for
* ---------------------------------------------------------------------------
let mid = 0.5 * level
let n = length(time)
let last = n - 1
let late = time[1,$&last] gt ($&skip * 2 * $&half_lp)
let early_f = time[1,$&last] le ($&clocks * 2 * $&half_fr)
let late_f = time[1,$&last] gt ($&skip * 2 * $&half_fr)

let up = v(sel_l) gt mid
let rise = (up[1,$&last] gt up[0,$&last - 1]) * late
let bitclk_edges_lp = mean(rise) * length(rise)
let up = v(ph_c_l) gt mid
let rise = (up[1,$&last] gt up[0,$&last - 1]) * late
let bitclk_expected_lp = 0.5 * mean(rise) * length(rise)
let up = (v(fa_l) gt mid) + (v(fb_l) gt mid)
let rise = (up[1,$&last] gt up[0,$&last - 1]) * late
let fine_edges_lp = mean(rise) * length(rise)
let up = v(ph_f_l) gt mid
let rise = (up[1,$&last] gt up[0,$&last - 1]) * late
let fine_expected_lp = mean(rise) * length(rise)

let up = v(sel_f) gt mid
let rise = (up[1,$&last] gt up[0,$&last - 1]) * late_f * early_f
let bitclk_edges_fr = mean(rise) * length(rise)
let up = v(ph_c_f) gt mid
let rise = (up[1,$&last] gt up[0,$&last - 1]) * late_f * early_f
let bitclk_expected_fr = 0.5 * mean(rise) * length(rise)
let up = (v(fa_f) gt mid) + (v(fb_f) gt mid)
let rise = (up[1,$&last] gt up[0,$&last - 1]) * late_f * early_f
let fine_edges_fr = mean(rise) * length(rise)
let up = v(ph_f_f) gt mid
let rise = (up[1,$&last] gt up[0,$&last - 1]) * late_f * early_f
let fine_expected_fr = mean(rise) * length(rise)

* ---------------------------------------------------------------------------
* Fine gate end after the coarse start at the bench, and edge times at the load
* ---------------------------------------------------------------------------
let t_f = 4 * 2 * $&half_fr
let t_l = 4 * 2 * $&half_lp
let fine = v(fa_f) + v(fb_f)
meas tran fine_end_fr when fine=$&mid fall=1 td=$&t_f
let fine = v(fa_l) + v(fb_l)
meas tran fine_end_lp when fine=$&mid fall=1 td=$&t_l
let fine_end_fr_ns = 1e9 * (fine_end_fr - t_f)
let fine_end_lp_ns = 1e9 * (fine_end_lp - t_l)
let lo = 0.1 * level
let hi = 0.9 * level
meas tran ca_rise_fr trig v(ca_f) val=$&lo rise=1 td=$&t_f targ v(ca_f) val=$&hi rise=1 td=$&t_f
meas tran ca_fall_fr trig v(ca_f) val=$&hi fall=1 td=$&t_f targ v(ca_f) val=$&lo fall=1 td=$&t_f
meas tran sel_rise_fr trig v(sel_f) val=$&lo rise=1 td=$&t_f targ v(sel_f) val=$&hi rise=1 td=$&t_f
let ca_rise_fr_ps  = 1e12 * ca_rise_fr
let ca_fall_fr_ps  = 1e12 * ca_fall_fr
let sel_rise_fr_ps = 1e12 * sel_rise_fr

* ---------------------------------------------------------------------------
* Supply current over whole clocks
* ---------------------------------------------------------------------------
let t_e = t_f + 8 * 2 * $&half_fr
meas tran idd_fr avg vsup_f#branch from=$&t_f to=$&t_e
let t_e = t_l + 8 * 2 * $&half_lp
meas tran idd_lp avg vsup_l#branch from=$&t_l to=$&t_e
let idd_fr_ua = -1e6 * idd_fr
let idd_lp_ua = -1e6 * idd_lp

echo "bitclk_edges_lp = $&bitclk_edges_lp"
echo "bitclk_expected_lp = $&bitclk_expected_lp"
echo "fine_edges_lp = $&fine_edges_lp"
echo "fine_expected_lp = $&fine_expected_lp"
echo "bitclk_edges_fr = $&bitclk_edges_fr"
echo "bitclk_expected_fr = $&bitclk_expected_fr"
echo "fine_edges_fr = $&fine_edges_fr"
echo "fine_expected_fr = $&fine_expected_fr"
echo "fine_end_fr_ns = $&fine_end_fr_ns"
echo "fine_end_lp_ns = $&fine_end_lp_ns"
echo "ca_rise_fr_ps = $&ca_rise_fr_ps"
echo "ca_fall_fr_ps = $&ca_fall_fr_ps"
echo "sel_rise_fr_ps = $&sel_rise_fr_ps"
echo "idd_fr_ua = $&idd_fr_ua"
echo "idd_lp_ua = $&idd_lp_ua"
.endc
.end
