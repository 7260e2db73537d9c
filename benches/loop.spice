bundledelta grounded-gate loop gain, Tian probe at the core summing node
* ===========================================================================
* loop.spice - gga loop margin, A coarse closed, held 0, +-2 and +-2.5 FS
* ===========================================================================

* ---------------------------------------------------------------------------
* Supplies and static pins
* ---------------------------------------------------------------------------
.csparam level = {vdd}

vsup    vdd    0     {vdd}
vcm     cm     0     0.9
vmode   smode  0     0
rmode   smode  mode  1k
vrange  srange 0     0
rrange  srange range 1k
rtest   test   vdd   1k
iref    0      iref  10u
rref    iref   0     10meg

* ---------------------------------------------------------------------------
* Static phases: A coarse closed, the A fine gates on their reset, B holding
* ---------------------------------------------------------------------------
vhi     hi     0     {vdd}
rca     hi     ca    100
rcab    0      cab   100
rfa     0      fa    100
rfab    hi     fab   100
rcb     0      cb    100
rcbb    hi     cbb   100
rfb     0      fb    100
rfbb    hi     fbb   100
rpark   0      park  100
rparkb  hi     parkb 100
rsel    hi     sel   100
rselb   0      selb  100
vlp     slp    0     0
rlp     slp    lp    100
vlpb    slpb   0     {vdd}
rlpb    slpb   lpb   100
vbit    sbit   0     0
rbit    sbit   bit   100
vbitb   sbitb  0     {vdd}
rbitb   sbitb  bitb  100

* ---------------------------------------------------------------------------
* Input: Norton source; with the DAC it sets the held current
* ---------------------------------------------------------------------------
iin     cm     iin   0
rsrc    iin    cm    1meg
csrc    iin    cm    1p
vmon1   m1s    0     0.9
rmon1   m1s    mon1  100
vmon2   m2s    0     0.9
rmon2   m2s    mon2  100
vcopy   copy   0     0.9

* ---------------------------------------------------------------------------
* Core and gga with the input stage, DAC and bias on x
* ---------------------------------------------------------------------------
xbias   iref mode range vbcg ibg1 ibg2 ibl1 ibl2 ibi ibd ibc vbp vbpc vbn vbnc vdd 0 bias
xin     iin x ob x2 oa2 m2 mon1 mon2 dump sel selb test vbcg ibi ibd vdd 0 input_stage
xdac    x dump bit bitb sel selb range vbp vbpc vbn vbnc vdd 0 dac
xcore   xc gn gp vrn ibl1 ca cab fa fab cb cbb fb fbb copy oa2 ob copy lp lpb vdd 0
+       si_core
xgga    x gn gp vrn ibl1 park parkb vbcg ibg1 vdd 0 gga
vx2     x2     0     0.9
vm2     m2     0     0.9

* probe between the core's x pin and the rest of the summing node
vprobe  x      xc    dc 0 ac 0
iprobe  0      xc    dc 0 ac 0

* ---------------------------------------------------------------------------
* Wire loads as in si_integrator and the top level
* ---------------------------------------------------------------------------
cw_x    x      0     15f
cw_gn   gn     0     6f
cw_gp   gp     0     6f
cw_vrn  vrn    0     8f
cw_vrp  ibl1   0     8f
cw_ob   ob     0     10f
cw_oa2  oa2    0     8f
cw_dump dump   0     20f

* ---------------------------------------------------------------------------
* DC anchors
* ---------------------------------------------------------------------------
* The held gates and gp have no DC path while A coarse samples. These anchors
* give the operating point the charge a parking phase would leave: B on the
* replica levels, and gp on vrp moved by the share of the gn step that CLS
* passes against the P storage gates (read from v(gp)/v(gn) between 0.3 and
* 30 MHz in this testbench). They are 1 Mohm because at 85 C the off
* switches on these nodes leak a few nA, which against 1 Gohm moved gp by
* 0.1 V and left the P memory on. Their corners lie below 0.5 MHz.
.param share_fr = 0.66
.param share_lp = 0.48
egp     gpset  0     vol='v(ibl1) + (share_fr + (share_lp - share_fr) * v(lp) / v(vdd))
+                         * (v(gn) - v(vrn))'
rgp     gpset  gp    1meg
rnbc    xcore.nbc vrn 1meg
rpbc    xcore.pbc ibl1 1meg
rnbf    xcore.nbf vrn 1meg
rpbf    xcore.pbf ibl1 1meg

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8

* held 0: +FS in, DAC sinks FS; held +2 FS: +FS in, DAC sources FS;
* held -2 FS: -FS in, DAC sinks FS. The +-2.5 FS cases take 1.5 FS in and
* show where the gga output clamp sets in; no margin row reads them.
foreach mode fr lp
  foreach held zero plus minus plus25 minus25
    strcmp _fr $mode fr
    strcmp _plus $held plus
    strcmp _minus $held minus
    strcmp _plus25 $held plus25
    strcmp _minus25 $held minus25
    let lowpower = 1
    if $_fr = 0
      let lowpower = 0
    end
    let full = 40u * (1 - 0.75 * lowpower)
    let drive = full
    let bitlevel = 1
    if $_plus = 0
      let bitlevel = 0
    end
    if $_minus = 0
      let drive = -full
    end
    if $_plus25 = 0
      let drive = 1.5 * full
      let bitlevel = 0
    end
    if $_minus25 = 0
      let drive = -1.5 * full
    end
    alter iin dc = $&drive
    alter vbit dc = $&bitlevel * $&level
    alter vbitb dc = (1 - $&bitlevel) * $&level
    alter vmode dc = $&lowpower * $&level
    alter vrange dc = $&lowpower * $&level
    alter vlp dc = $&lowpower * $&level
    alter vlpb dc = (1 - $&lowpower) * $&level

    * voltage injection, then current injection
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 40 1e4 1e10
    set voltage_run = $curplot
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 40 1e4 1e10
    * return ratio from the two injections (Middlebrook's combination)
    let iloop = i(vprobe)
    let tv = -{$voltage_run}.v(xc) / {$voltage_run}.v(x)
    let ti = -(1 + iloop) / iloop
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(loop)
    let tph = 180 / pi * cph(loop)
    wrdata loop_{$mode}_{$held}.txt tdb tph
  end
end
.endc
.end
