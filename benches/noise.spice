bundledelta integ1 sampled noise estimate, A fine sub-phase held static
* ===========================================================================
* noise.spice - integ1 input-referred noise per clock, both modes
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
* Static phases: A fine closed, A coarse holding, B holding
* ---------------------------------------------------------------------------
vhi     hi     0     {vdd}
rca     0      ca    100
rcab    hi     cab   100
rfa     hi     fa    100
rfab    0      fab   100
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
vbit    sbit   0     {vdd}
rbit    sbit   bit   100
vbitb   sbitb  0     0
rbitb   sbitb  bitb  100

* ---------------------------------------------------------------------------
* Input: Norton source at +FS with the DAC sinking FS, so the pair holds zero
* ---------------------------------------------------------------------------
iin     cm     iin   dc 40u ac 1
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
xcore   x gn gp vrn ibl1 ca cab fa fab cb cbb fb fbb copy oa2 ob copy lp lpb vdd 0
+       si_core
xgga    x gn gp vrn ibl1 park parkb vbcg ibg1 vdd 0 gga
vx2     x2     0     0.9
vm2     m2     0     0.9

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
* The held gates and gp have no DC path while A fine samples. These 1 Gohm
* anchors put them on the replica levels, as a coarse sub-phase at zero held
* current and a parking phase would, and are open circuits above 1 kHz. They
* are noiseless, because their thermal noise on the gate capacitance would
* add about 12 nA from 1 kHz up, and a larger value loses the operating point
* to gmin.
egp     gpset  0     vol='v(gn) + v(ibl1) - v(vrn)'
rgp     gpset  gp    1g noisy=0
rnac    xcore.nac vrn 1g noisy=0
rpac    xcore.pac ibl1 1g noisy=0
rnbc    xcore.nbc vrn 1g noisy=0
rpbc    xcore.pbc ibl1 1g noisy=0
rnbf    xcore.nbf vrn 1g noisy=0
rpbf    xcore.pbf ibl1 1g noisy=0

* ---------------------------------------------------------------------------
* Sampled current
* ---------------------------------------------------------------------------
* The fine gates freeze at the end of the sub-phase, so the stored error is
* gm times their voltage noise, summed over the N and P devices. The weights
* are the fine pair's gm from the operating point, set by alter.
vgmn    gmn    0     0
vgmp    gmp    0     0
bsample sample 0     v = v(gmn) * v(xcore.naf) + v(gmp) * v(xcore.paf)

.control
set num_threads=1

* ngspice has no periodic noise analysis, so the noise sampled per clock is
* an estimate: the output noise of the sampling configuration, integrated
* from 1 kHz to 10 GHz, is the variance that one sample freezes.
foreach mode fr lp
  strcmp _fr $mode fr
  let lowpower = 1
  if $_fr = 0
    let lowpower = 0
  end
  let full = 40u * (1 - 0.75 * lowpower)
  alter iin dc = $&full
  alter vmode dc = $&lowpower * $&level
  alter vrange dc = $&lowpower * $&level
  alter vlp dc = $&lowpower * $&level
  alter vlpb dc = (1 - $&lowpower) * $&level

  op
  let gm_n = @m.xcore.xmnaf.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_p = @m.xcore.xmpaf.msky130_fd_pr__pfet_01v8_lvt[gm]
  alter vgmn dc = $&gm_n
  alter vgmp dc = $&gm_p
  let gm_n_us = 1e6 * gm_n
  let gm_p_us = 1e6 * gm_p
  let x_v = v(x)
  echo "gm_fine_n_{$mode}_us = $&gm_n_us"
  echo "gm_fine_p_{$mode}_us = $&gm_p_us"
  echo "x_{$mode}_v = $&x_v"

  noise v(sample) iin dec 20 1e3 1e10 1
  print all > noise_{$mode}_devices.txt
  let sampled_na = 1e9 * onoise_total
  echo "noise_{$mode}_na = $&sampled_na"
end
.endc
.end
