bundledelta vbcg replica loop margin, full rate and low power
* ===========================================================================
* bias_vbcg.spice - replica loop of vbcg, return ratio and level
* ===========================================================================

* ---------------------------------------------------------------------------
* Supplies and static pins
* ---------------------------------------------------------------------------
.csparam level = {vdd}

vsup    vdd    0     {vdd}
vmode   smode  0     0
rmode   smode  mode  1k
vrange  srange 0     0
rrange  srange range 1k
vcm     cm     0     0.9

* ---------------------------------------------------------------------------
* Three copies of bias: closed sets the operating point, forward is opened
* at the amplifier input, back is driven at vbcg
* ---------------------------------------------------------------------------
iref_c  0      iref_c  10u
rref_c  iref_c 0       10meg
xclosed iref_c mode range vbcg_c ibg1_c ibg2_c ibl1_c ibl2_c ibi_c ibd_c ibc_c
+       vbp_c vbpc_c vbn_c vbnc_c vdd 0 bias

iref_f  0      iref_f  10u
rref_f  iref_f 0       10meg
xfwd    iref_f mode range vbcg_f ibg1_f ibg2_f ibl1_f ibl2_f ibi_f ibd_f ibc_f
+       vbp_f vbpc_f vbn_f vbnc_f vdd 0 bias

iref_b  0      iref_b  10u
rref_b  iref_b 0       10meg
xback   iref_b mode range vbcg_b ibg1_b ibg2_b ibl1_b ibl2_b ibi_b ibd_b ibc_b
+       vbp_b vbpc_b vbn_b vbnc_b vdd 0 bias

* The forward copy sees the replica source of the closed copy at its
* amplifier input, so both sit at one operating point; the back copy sees
* the closed vbcg at its replica gate.
efwd    fset   0     xclosed.srep 0 1
vinjf   fset   xfwd.srep  dc 0 ac 1
eback   bset   0     vbcg_c 0 1
vinjb   bset   vbcg_b     dc 0 ac 1

* ---------------------------------------------------------------------------
* Loads on vbcg: two gga inputs, the input stage and the comparator
* ---------------------------------------------------------------------------
vx1     xa     0     0.9
vx2     xb     0     0.9
xgga1   xa gn1 gp1 vrn1 ibl1_f 0 vdd vbcg_f ibg1_f vdd 0 gga
xgga2   xb gn2 gp2 vrn2 ibl2_f 0 vdd vbcg_f ibg2_f vdd 0 gga
rgn1    gn1    vrn1  1meg
rgn2    gn2    vrn2  1meg

iin     cm     iin   0
rsrc    iin    cm    1meg
csrc    iin    cm    1p
vhold   hold   0     0.9
vsel    sel    0     0
vselb   selb   0     {vdd}
rtest   test   0     1k
xin     iin hold hold hold hold hold hold hold hold sel selb test vbcg_f ibi_f ibd_f vdd 0
+       input_stage
vstb    strobe 0     0
xcmp    hold strobe bit bitb vbcg_f ibc_f vdd 0 cmp

cw_vbcg vbcg_f 0     20f

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach mode fr lp
  strcmp _fr $mode fr
  let lowpower = 1
  if $_fr = 0
    let lowpower = 0
  end
  alter vmode dc = $&lowpower * $&level
  alter vrange dc = $&lowpower * $&level

  op
  let x_level = v(xclosed.srep)
  let ref_level = v(xclosed.vref)
  let vbcg_level = v(vbcg_c)
  let x_offset_mv = 1000 * (x_level - ref_level)
  echo "vbcg_{$mode}_v = $&vbcg_level"
  echo "replica_{$mode}_offset_mv = $&x_offset_mv"

  ac dec 40 1e3 1e10
  * return ratio: forward from the amplifier input to vbcg, back from vbcg
  * to the replica source
  let ret = -(v(vbcg_f) / v(xfwd.srep)) * (v(xback.srep) / v(vbcg_b))
  let rmag = mag(ret)
  let rph = 180 / pi * cph(ret)
  meas ac fc when rmag=1 fall=1
  meas ac phase find rph at=fc
  let margin = 180 + phase
  let fc_mhz = fc / 1e6
  let dc_db = db(rmag[0])
  echo "vbcg_dc_gain_{$mode}_db = $&dc_db"
  echo "vbcg_fc_{$mode}_mhz = $&fc_mhz"
  echo "vbcg_pm_{$mode}_deg = $&margin"
end
.endc
.end
