bundledelta peripheral blocks, full rate and low power side by side
* ===========================================================================
* blocks.spice - bias, input stage, DAC and comparator together
* ===========================================================================

* ---------------------------------------------------------------------------
* Timing and stimulus levels
* ---------------------------------------------------------------------------
.param edge_fr   = 0.375n
.param edge_lp   = 1.5n
.param period_fr = 62.5n
.param period_lp = 250n
.param high_fr   = 12n
.param high_lp   = 48n
.param strobe_fr = 100n
.param strobe_lp = 100n
.param lead_fr   = 20n
.param lead_lp   = 80n
.param small     = 0.2u
.param step      = 2u
.param full_fr   = 40u
.param full_lp   = 10u
.param tstop     = 2.2u
.csparam tstop     = {tstop}
.csparam level     = {vdd}
.csparam strobe_fr = {strobe_fr}
.csparam strobe_lp = {strobe_lp}
.csparam period_fr = {period_fr}
.csparam period_lp = {period_lp}
.csparam full_fr   = {full_fr}
.csparam full_lp   = {full_lp}

* ---------------------------------------------------------------------------
* Supplies, one per block and mode
* ---------------------------------------------------------------------------
vbias_f  vdd_bias_f  0  {vdd}
vin_f    vdd_in_f    0  {vdd}
vdac_f   vdd_dac_f   0  {vdd}
vcmp_f   vdd_cmp_f   0  {vdd}
vbias_l  vdd_bias_l  0  {vdd}
vin_l    vdd_in_l    0  {vdd}
vdac_l   vdd_dac_l   0  {vdd}
vcmp_l   vdd_cmp_l   0  {vdd}
vaux     vdd         0  {vdd}
vcm      cm          0  0.9

* ---------------------------------------------------------------------------
* Static pins: full rate mode 0 range 0 test 1, low power mode 1 range 1 test 0
* ---------------------------------------------------------------------------
rmode_f   mode_f   0    1k
rrange_f  range_f  0    1k
rtest_f   test_f   vdd  1k
rmode_l   mode_l   vdd  1k
rrange_l  range_l  vdd  1k
rtest_l   test_l   0    1k

* ---------------------------------------------------------------------------
* References, Norton 10 uA with 10 Mohm
* ---------------------------------------------------------------------------
iref_f  0  iref_f  10u
rref_f  iref_f  0  10meg
iref_l  0  iref_l  10u
rref_l  iref_l  0  10meg

* ---------------------------------------------------------------------------
* Steering select: B half until 0.18 us (idle supply), A half until 1.5 us,
* then B half
* ---------------------------------------------------------------------------
vsel    sels   0  pwl(0 0 0.18u 0 {0.18u + edge_fr} {vdd} 1.5u {vdd} {1.5u + edge_fr} 0)
vselb   selbs  0  pwl(0 {vdd} 0.18u {vdd} {0.18u + edge_fr} 0 1.5u 0 {1.5u + edge_fr} {vdd})
rsel    sels   sel   100
rselb   selbs  selb  100

* ---------------------------------------------------------------------------
* Strobes, first rise at 100 ns, 0.3 ns and 1.2 ns edges at 10 to 90 %
* ---------------------------------------------------------------------------
vstb_f  stbs_f  0  pulse(0 {vdd} {strobe_fr} {edge_fr} {edge_fr} {high_fr - edge_fr} {period_fr})
rstb_f  stbs_f  strobe_f  100
vstb_l  stbs_l  0  pulse(0 {vdd} {strobe_lp} {edge_lp} {edge_lp} {high_lp - edge_lp} {period_lp})
rstb_l  stbs_l  strobe_l  100

* ---------------------------------------------------------------------------
* Input currents, Norton 1 Mohm || 1 pF to 0.9 V
* ---------------------------------------------------------------------------
iin_f   cm  iin_f  pwl(0 0 0.5u 0 0.51u {full_fr} 1.0u {full_fr} 1.01u {-full_fr} 1.5u {-full_fr} 1.51u {full_fr})
rsrc_f  iin_f  cm  1meg
csrc_f  iin_f  cm  1p
iin_l   cm  iin_l  pwl(0 0 0.5u 0 0.51u {full_lp} 1.0u {full_lp} 1.01u {-full_lp} 1.5u {-full_lp} 1.51u {full_lp})
rsrc_l  iin_l  cm  1meg
csrc_l  iin_l  cm  1p

* ---------------------------------------------------------------------------
* Summing nodes held at 0.9 V through 2 kohm and 0.5 pF, in place of the gga
* ---------------------------------------------------------------------------
vx1_f   x1h_f   0  0.9
rx1_f   x1_f    x1h_f  2k
cx1_f   x1_f    0  0.5p
vx2_f   x2h_f   0  0.9
rx2_f   x2_f    x2h_f  2k
cx2_f   x2_f    0  0.5p
vxd_f   xdh_f   0  0.9
rxd_f   xd_f    xdh_f  2k
cxd_f   xd_f    0  0.5p
vx1_l   x1h_l   0  0.9
rx1_l   x1_l    x1h_l  2k
cx1_l   x1_l    0  0.5p
vx2_l   x2h_l   0  0.9
rx2_l   x2_l    x2h_l  2k
cx2_l   x2_l    0  0.5p
vxd_l   xdh_l   0  0.9
rxd_l   xd_l    xdh_l  2k
cxd_l   xd_l    0  0.5p

* ---------------------------------------------------------------------------
* Copy outputs of the integrators: ob1, oa2 and ob1 of integ2 as currents
* ---------------------------------------------------------------------------
iob_f   ob_f  0  5u
rob_f   ob_f  cm  1meg
im1_f   m1_f  0  -5u
rm1_f   m1_f  cm  1meg
im2_f   m2_f  0  3u
rm2_f   m2_f  cm  1meg
iob_l   ob_l  0  1.25u
rob_l   ob_l  cm  1meg
im1_l   m1_l  0  -1.25u
rm1_l   m1_l  cm  1meg
im2_l   m2_l  0  0.75u
rm2_l   m2_l  cm  1meg
vmon1_f  mon1h_f  0  0.9
rmon1_f  mon1h_f  mon1_f  100
vmon2_f  mon2h_f  0  0.9
rmon2_f  mon2h_f  mon2_f  100
vmon1_l  mon1h_l  0  0.9
rmon1_l  mon1h_l  mon1_l  100
vmon2_l  mon2h_l  0  0.9
rmon2_l  mon2h_l  mon2_l  100

* ---------------------------------------------------------------------------
* Comparator input: held copies, 20 ns (FR) and 80 ns (LP) ahead of each strobe
* ---------------------------------------------------------------------------
.param t1f = {strobe_fr - lead_fr}
.param t1l = {strobe_lp - lead_lp}
icin_f  cin_f  0  pwl(0 {-full_fr}
+ {t1f + 1*period_fr} {-full_fr} {t1f + 1*period_fr + 1n} {step}
+ {t1f + 2*period_fr} {step} {t1f + 2*period_fr + 1n} {-step}
+ {t1f + 3*period_fr} {-step} {t1f + 3*period_fr + 1n} {full_fr}
+ {t1f + 4*period_fr} {full_fr} {t1f + 4*period_fr + 1n} {-step}
+ {t1f + 5*period_fr} {-step} {t1f + 5*period_fr + 1n} {step}
+ {t1f + 6*period_fr} {step} {t1f + 6*period_fr + 1n} {small}
+ {t1f + 7*period_fr} {small} {t1f + 7*period_fr + 1n} {-small})
ccin_f  cin_f  0  100f
icin_l  cin_l  0  pwl(0 {-full_lp}
+ {t1l + 1*period_lp} {-full_lp} {t1l + 1*period_lp + 1n} {step}
+ {t1l + 2*period_lp} {step} {t1l + 2*period_lp + 1n} {-step}
+ {t1l + 3*period_lp} {-step} {t1l + 3*period_lp + 1n} {full_lp}
+ {t1l + 4*period_lp} {full_lp} {t1l + 4*period_lp + 1n} {-step}
+ {t1l + 5*period_lp} {-step} {t1l + 5*period_lp + 1n} {step}
+ {t1l + 6*period_lp} {step} {t1l + 6*period_lp + 1n} {small}
+ {t1l + 7*period_lp} {small} {t1l + 7*period_lp + 1n} {-small})
ccin_l  cin_l  0  100f
cbit_f  bit_f  0  20f
cbit_l  bit_l  0  20f

* ---------------------------------------------------------------------------
* Bias consumers not present here: the gga terminations
* ---------------------------------------------------------------------------
.subckt termination pin vdd
vmeter vdd top 0
xload pin pin top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends
xg1_f  ibg1_f  vdd  termination
xg2_f  ibg2_f  vdd  termination
xl1_f  ibl1_f  vdd  termination
xl2_f  ibl2_f  vdd  termination
xg1_l  ibg1_l  vdd  termination
xg2_l  ibg2_l  vdd  termination
xl1_l  ibl1_l  vdd  termination
xl2_l  ibl2_l  vdd  termination

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xbias_f  iref_f mode_f range_f vbcg_f ibg1_f ibg2_f ibl1_f ibl2_f ibi_f ibd_f ibc_f
+        vbp_f vbpc_f vbn_f vbnc_f vdd_bias_f 0 bias
xin_f    iin_f x1_f ob_f x2_f m1_f m2_f mon1_f mon2_f dump_f sel selb test_f vbcg_f ibi_f ibd_f
+        vdd_in_f 0 input_stage
xdac_f   xd_f dump_f bit_f bitb_f sel selb range_f vbp_f vbpc_f vbn_f vbnc_f vdd_dac_f 0 dac
xcmp_f   cin_f strobe_f bit_f bitb_f vbcg_f ibc_f vdd_cmp_f 0 cmp

xbias_l  iref_l mode_l range_l vbcg_l ibg1_l ibg2_l ibl1_l ibl2_l ibi_l ibd_l ibc_l
+        vbp_l vbpc_l vbn_l vbnc_l vdd_bias_l 0 bias
xin_l    iin_l x1_l ob_l x2_l m1_l m2_l mon1_l mon2_l dump_l sel selb test_l vbcg_l ibi_l ibd_l
+        vdd_in_l 0 input_stage
xdac_l   xd_l dump_l bit_l bitb_l sel selb range_l vbp_l vbpc_l vbn_l vbnc_l vdd_dac_l 0 dac
xcmp_l   cin_l strobe_l bit_l bitb_l vbcg_l ibc_l vdd_cmp_l 0 cmp

.option klu

.control
set num_threads=1
save v(vbcg_f) v(vbcg_l) v(iin_f) v(iin_l) v(dump_f) v(dump_l) v(cin_f) v(cin_l)
+ v(bit_f) v(bit_l) v(strobe_f) v(strobe_l) v(xcmp_f.a) v(xcmp_f.b) v(xcmp_l.a) v(xcmp_l.b)
+ vx1_f#branch vx1_l#branch vx2_f#branch vx2_l#branch vxd_f#branch vxd_l#branch
+ vmon1_f#branch vmon2_f#branch vmon1_l#branch vmon2_l#branch
+ vbias_f#branch vin_f#branch vdac_f#branch vcmp_f#branch
+ vbias_l#branch vin_l#branch vdac_l#branch vcmp_l#branch
+ v.xg1_f.vmeter#branch v.xl1_f.vmeter#branch v.xg1_l.vmeter#branch v.xl1_l.vmeter#branch
tran 0.1n $&tstop 0 0.2n

* levels, zero input, idle window
meas tran vbcg_fr      avg v(vbcg_f)  from=0.3u to=0.5u
meas tran vbcg_lp      avg v(vbcg_l)  from=0.3u to=0.5u
meas tran viin_fr      avg v(iin_f)   from=0.3u to=0.5u
meas tran viin_lp      avg v(iin_l)   from=0.3u to=0.5u
meas tran vdump_fr     avg v(dump_f)  from=0.3u to=0.5u
meas tran vdump_lp     avg v(dump_l)  from=0.3u to=0.5u
meas tran vcmpin_fr    avg v(cin_f)   from=0.3u to=0.5u
meas tran vcmpin_lp    avg v(cin_l)   from=0.3u to=0.5u

* bias sinks into the gga terminations
meas tran ibg_fr       avg v.xg1_f.vmeter#branch from=0.3u to=0.5u
meas tran ibl_fr       avg v.xl1_f.vmeter#branch from=0.3u to=0.5u
meas tran ibg_lp       avg v.xg1_l.vmeter#branch from=0.3u to=0.5u
meas tran ibl_lp       avg v.xl1_l.vmeter#branch from=0.3u to=0.5u

* supply current of each block at zero signal
* The dump node and the comparator input draw what they absorb from their own
* blocks' supplies, so each block is read where no signal flows through it:
* the input stage in the B half before 0.18 us (iin at zero, both DAC halves
* on the dump), the comparator over one clock at 0.2 uA, strobe included.
meas tran idd_bias_fr  avg vbias_f#branch from=0.1u    to=0.5u
meas tran idd_in_fr    avg vin_f#branch   from=0.08u   to=0.18u
meas tran idd_dac_fr   avg vdac_f#branch  from=0.1u    to=0.5u
meas tran idd_cmp_fr   avg vcmp_f#branch  from=0.4575u to=0.52u
meas tran idd_bias_lp  avg vbias_l#branch from=0.1u    to=0.5u
meas tran idd_in_lp    avg vin_l#branch   from=0.08u   to=0.18u
meas tran idd_dac_lp   avg vdac_l#branch  from=0.1u    to=0.5u
meas tran idd_cmp_lp   avg vcmp_l#branch  from=1.52u   to=1.77u

* input stage into x1: zero, +FS, -FS in the A half, then +FS in the B half
meas tran x1_zero_fr   avg vx1_f#branch   from=0.3u  to=0.5u
meas tran x1_pos_fr    avg vx1_f#branch   from=0.8u  to=1.0u
meas tran x1_neg_fr    avg vx1_f#branch   from=1.3u  to=1.5u
meas tran x1_bhalf_fr  avg vx1_f#branch   from=1.9u  to=2.1u
meas tran vdump_b_fr   avg v(dump_f)      from=1.9u  to=2.1u
meas tran viin_pos_fr  avg v(iin_f)       from=0.8u  to=1.0u
meas tran viin_neg_fr  avg v(iin_f)       from=1.3u  to=1.5u
meas tran x1_zero_lp   avg vx1_l#branch   from=0.3u  to=0.5u
meas tran x1_pos_lp    avg vx1_l#branch   from=0.8u  to=1.0u
meas tran x1_neg_lp    avg vx1_l#branch   from=1.3u  to=1.5u
meas tran x1_bhalf_lp  avg vx1_l#branch   from=1.9u  to=2.1u
meas tran vdump_b_lp   avg v(dump_l)      from=1.9u  to=2.1u
meas tran x2_a_fr      avg vx2_f#branch   from=0.3u  to=0.5u
meas tran x2_b_fr      avg vx2_f#branch   from=1.9u  to=2.1u
meas tran mon1_fr      avg vmon1_f#branch from=0.3u  to=0.5u
meas tran mon1_lp      avg vmon1_l#branch from=0.3u  to=0.5u

* comparator decisions: -FS, +2u, -2u, +FS, -2u, +2u, expected 0 1 0 1 0 1, then
* +0.2u and -0.2u for the regeneration time, read on the latch nodes
let bitmid = 0.5 * level
foreach k 0 1 2 3 4 5
  let tf = $&strobe_fr + $k * $&period_fr + 10n
  let tl = $&strobe_lp + $k * $&period_lp + 40n
  meas tran bit_fr_$k find v(bit_f) at=$&tf
  meas tran bit_lp_$k find v(bit_l) at=$&tl
end
let split_f = abs(v(xcmp_f.a) - v(xcmp_f.b))
let split_l = abs(v(xcmp_l.a) - v(xcmp_l.b))
foreach k 6 7
  let tf = $&strobe_fr + $k * $&period_fr - 1n
  let tl = $&strobe_lp + $k * $&period_lp - 1n
  meas tran cmp_ns_fr_$k trig v(strobe_f) val=$&bitmid rise=1 td=$&tf targ split_f val=$&bitmid rise=1 td=$&tf
  meas tran cmp_ns_lp_$k trig v(strobe_l) val=$&bitmid rise=1 td=$&tl targ split_l val=$&bitmid rise=1 td=$&tl
end

* DAC output into its held node, bit from the comparator
foreach k 1 2
  let tf = $&strobe_fr + $k * $&period_fr + 40n
  let tl = $&strobe_lp + $k * $&period_lp + 160n
  meas tran dac_fr_$k find vxd_f#branch at=$&tf
  meas tran dac_lp_$k find vxd_l#branch at=$&tl
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let wrong_fr = 0
let wrong_lp = 0
foreach k 0 1 2 3 4 5
  let expect = $k % 2
  let wrong_fr = wrong_fr + ((bit_fr_$k gt bitmid) ne expect)
  let wrong_lp = wrong_lp + ((bit_lp_$k gt bitmid) ne expect)
end
let vbcg_fr_v             = vbcg_fr
let vbcg_lp_v             = vbcg_lp
let iin_pin_fr_v          = viin_fr
let iin_pin_lp_v          = viin_lp
let iin_pin_pos_fs_fr_v   = viin_pos_fr
let iin_pin_neg_fs_fr_v   = viin_neg_fr
let dump_fr_v             = vdump_fr
let dump_lp_v             = vdump_lp
let dump_b_half_fr_v      = vdump_b_fr
let dump_b_half_lp_v      = vdump_b_lp
let cmp_in_fr_v           = vcmpin_fr
let cmp_in_lp_v           = vcmpin_lp
let ibg_fr_ua             = 1e6 * ibg_fr
let ibl_fr_ua             = 1e6 * ibl_fr
let ibg_lp_ua             = 1e6 * ibg_lp
let ibl_lp_ua             = 1e6 * ibl_lp
let idd_bias_fr_ua        = -1e6 * idd_bias_fr
let idd_input_stage_fr_ua = -1e6 * idd_in_fr
let idd_dac_fr_ua         = -1e6 * idd_dac_fr
let idd_cmp_fr_ua         = -1e6 * idd_cmp_fr
let idd_bias_lp_ua        = -1e6 * idd_bias_lp
let idd_input_stage_lp_ua = -1e6 * idd_in_lp
let idd_dac_lp_ua         = -1e6 * idd_dac_lp
let idd_cmp_lp_ua         = -1e6 * idd_cmp_lp
let x1_zero_fr_ua         = 1e6 * x1_zero_fr
let x1_pos_fs_fr_ua       = 1e6 * x1_pos_fr
let x1_neg_fs_fr_ua       = 1e6 * x1_neg_fr
let x1_b_half_fr_ua       = 1e6 * x1_bhalf_fr
let x1_zero_lp_ua         = 1e6 * x1_zero_lp
let x1_pos_fs_lp_ua       = 1e6 * x1_pos_lp
let x1_neg_fs_lp_ua       = 1e6 * x1_neg_lp
let x1_b_half_lp_ua       = 1e6 * x1_bhalf_lp
let input_gain_fr         = (x1_pos_fr - x1_neg_fr) / (2 * full_fr)
let input_gain_lp         = (x1_pos_lp - x1_neg_lp) / (2 * full_lp)

* input-stage gain of each polarity from the zero-input level, worst of both
* polarities and both modes
let gain_pos_fr           = (x1_pos_fr - x1_zero_fr) / full_fr
let gain_neg_fr           = (x1_zero_fr - x1_neg_fr) / full_fr
let gain_pos_lp           = (x1_pos_lp - x1_zero_lp) / full_lp
let gain_neg_lp           = (x1_zero_lp - x1_neg_lp) / full_lp
let input_gain_error_fr_pct = 100 * max(abs(1 - gain_pos_fr), abs(1 - gain_neg_fr))
let input_gain_error_lp_pct = 100 * max(abs(1 - gain_pos_lp), abs(1 - gain_neg_lp))
let input_gain_error_pct  = max(input_gain_error_fr_pct, input_gain_error_lp_pct)
let x2_a_half_fr_ua       = 1e6 * x2_a_fr
let x2_b_half_fr_ua       = 1e6 * x2_b_fr
let mon1_test1_fr_ua      = 1e6 * mon1_fr
let mon1_test0_lp_ua      = 1e6 * mon1_lp
let dac_bit1_fr_ua        = 1e6 * dac_fr_1
let dac_bit0_fr_ua        = 1e6 * dac_fr_2
let dac_bit1_lp_ua        = 1e6 * dac_lp_1
let dac_bit0_lp_ua        = 1e6 * dac_lp_2
let dac_imbalance_fr_ua   = 1e6 * (dac_fr_1 + dac_fr_2)
let dac_imbalance_lp_ua   = 1e6 * (dac_lp_1 + dac_lp_2)
let cmp_wrong_fr          = wrong_fr
let cmp_wrong_lp          = wrong_lp
let cmp_resolve_fr_ns     = 1e9 * max(cmp_ns_fr_6, cmp_ns_fr_7)
let cmp_resolve_lp_ns     = 1e9 * max(cmp_ns_lp_6, cmp_ns_lp_7)
echo "vbcg_fr_v = $&vbcg_fr_v"
echo "vbcg_lp_v = $&vbcg_lp_v"
echo "iin_pin_fr_v = $&iin_pin_fr_v"
echo "iin_pin_lp_v = $&iin_pin_lp_v"
echo "iin_pin_pos_fs_fr_v = $&iin_pin_pos_fs_fr_v"
echo "iin_pin_neg_fs_fr_v = $&iin_pin_neg_fs_fr_v"
echo "dump_fr_v = $&dump_fr_v"
echo "dump_lp_v = $&dump_lp_v"
echo "dump_b_half_fr_v = $&dump_b_half_fr_v"
echo "dump_b_half_lp_v = $&dump_b_half_lp_v"
echo "cmp_in_fr_v = $&cmp_in_fr_v"
echo "cmp_in_lp_v = $&cmp_in_lp_v"
echo "ibg_fr_ua = $&ibg_fr_ua"
echo "ibl_fr_ua = $&ibl_fr_ua"
echo "ibg_lp_ua = $&ibg_lp_ua"
echo "ibl_lp_ua = $&ibl_lp_ua"
echo "idd_bias_fr_ua = $&idd_bias_fr_ua"
echo "idd_input_stage_fr_ua = $&idd_input_stage_fr_ua"
echo "idd_dac_fr_ua = $&idd_dac_fr_ua"
echo "idd_cmp_fr_ua = $&idd_cmp_fr_ua"
echo "idd_bias_lp_ua = $&idd_bias_lp_ua"
echo "idd_input_stage_lp_ua = $&idd_input_stage_lp_ua"
echo "idd_dac_lp_ua = $&idd_dac_lp_ua"
echo "idd_cmp_lp_ua = $&idd_cmp_lp_ua"
echo "x1_zero_fr_ua = $&x1_zero_fr_ua"
echo "x1_pos_fs_fr_ua = $&x1_pos_fs_fr_ua"
echo "x1_neg_fs_fr_ua = $&x1_neg_fs_fr_ua"
echo "x1_b_half_fr_ua = $&x1_b_half_fr_ua"
echo "x1_zero_lp_ua = $&x1_zero_lp_ua"
echo "x1_pos_fs_lp_ua = $&x1_pos_fs_lp_ua"
echo "x1_neg_fs_lp_ua = $&x1_neg_fs_lp_ua"
echo "x1_b_half_lp_ua = $&x1_b_half_lp_ua"
echo "input_gain_fr = $&input_gain_fr"
echo "input_gain_lp = $&input_gain_lp"
echo "input_gain_pos_fr = $&gain_pos_fr"
echo "input_gain_neg_fr = $&gain_neg_fr"
echo "input_gain_pos_lp = $&gain_pos_lp"
echo "input_gain_neg_lp = $&gain_neg_lp"
echo "input_gain_error_fr_pct = $&input_gain_error_fr_pct"
echo "input_gain_error_lp_pct = $&input_gain_error_lp_pct"
echo "input_gain_error_pct = $&input_gain_error_pct"
echo "x2_a_half_fr_ua = $&x2_a_half_fr_ua"
echo "x2_b_half_fr_ua = $&x2_b_half_fr_ua"
echo "mon1_test1_fr_ua = $&mon1_test1_fr_ua"
echo "mon1_test0_lp_ua = $&mon1_test0_lp_ua"
echo "dac_bit1_fr_ua = $&dac_bit1_fr_ua"
echo "dac_bit0_fr_ua = $&dac_bit0_fr_ua"
echo "dac_bit1_lp_ua = $&dac_bit1_lp_ua"
echo "dac_bit0_lp_ua = $&dac_bit0_lp_ua"
echo "dac_imbalance_fr_ua = $&dac_imbalance_fr_ua"
echo "dac_imbalance_lp_ua = $&dac_imbalance_lp_ua"
echo "cmp_wrong_fr = $&cmp_wrong_fr"
echo "cmp_wrong_lp = $&cmp_wrong_lp"
echo "cmp_resolve_fr_ns = $&cmp_resolve_fr_ns"
echo "cmp_resolve_lp_ns = $&cmp_resolve_lp_ns"
.endc
.end
