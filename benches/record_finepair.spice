bundledelta fine-pair record, 2000 clocks of integ1 with mismatch
* ===========================================================================
* record_finepair.spice - fine-pair current over a long first-order run
* ===========================================================================
.include $ROOT/spice/si_integrator.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param half   = 31.25n
.param period = {2 * half}
.param edge   = 0.375n
.param ramp   = 200n
.param clocks = 2000
.param count  = {clocks}
.param tstop  = {ramp + count * period}
.csparam ramp   = {ramp}
.csparam period = {period}
.csparam tstop  = {tstop}

* ---------------------------------------------------------------------------
* Supplies and static pins
* ---------------------------------------------------------------------------
vsup    vdd    0     pwl(0 0 {ramp} {vdd})
rmode   mode   0     1k
rrange  range  0     1k
rtest   test   vdd   1k

* ---------------------------------------------------------------------------
* Clocks, 0.3 ns edges at 10 to 90 %
* ---------------------------------------------------------------------------
vphc    phc    0     pulse(0 {vdd} 0       {edge} {edge} {12.0n - edge} {half})
vphf    phf    0     pulse(0 {vdd} 12.75n  {edge} {edge} {12.0n - edge} {half})
vphh    phh    0     pulse(0 {vdd} 25.5n   {edge} {edge} {5.0n - edge}  {half})
rphc    phc    ph_c  100
rphf    phf    ph_f  100
rphh    phh    ph_h  100

* ---------------------------------------------------------------------------
* Input and reference
* ---------------------------------------------------------------------------
* The comparator on integ1's oa1 closes a first-order loop for the whole
* run, so y1 keeps moving by the DAC step and the DC input every clock.
vcm     cm     0     0.9
iin     cm     iin   7u
rsrc    iin    cm    1meg
csrc    iin    cm    1p
vbench  bench  0     0
vpbit   pbit   0     0
xret    selb   pbit   0 0 vdd vdd rbit rbitb sky130_fd_sc_hd__dfxbp_1
xmux    cbit   rbit   bench  0 0 vdd vdd mbit  sky130_fd_sc_hd__mux2_1
xmuxb   cbitb  rbitb  bench  0 0 vdd vdd mbitb sky130_fd_sc_hd__mux2_1
rbit    mbit   bit   100
rbitb   mbitb  bitb  100
iref    0      iref  10u
rref    iref   0     10meg

* ---------------------------------------------------------------------------
* Loads: integ2 copies and monitors held at 0.9 V
* ---------------------------------------------------------------------------
rcmp    cmpin  cm    100
vmon1   m1s    0     0.9
rmon1   m1s    mon1  100
vmon2   m2s    0     0.9
rmon2   m2s    mon2  100

* ---------------------------------------------------------------------------
* integ1 with its input stage, DAC, bias and clocks; integ2 as load, and the
* comparator on integ1 alone for the warm-up loop
* ---------------------------------------------------------------------------
xclk    ph_c ph_f ph_h mode ca cab fa fab cb cbb fb fbb park parkb sel selb strobe lp lpb
+       vdd 0 clkgen
xbias   iref mode range vbcg ibg1 ibg2 ibl1 ibl2 ibi ibd ibc vbp vbpc vbn vbnc vdd 0 bias
xin     iin x1 ob1m x2 oa2_1 ob1_2 mon1 mon2 dump sel selb test vbcg ibi ibd vdd 0
+       input_stage
xdac    x1 dump bit bitb sel selb range vbp vbpc vbn vbnc vdd 0 dac
xint1   x1 oa1_1 oa2_1 ob1_1 dump ca cab fa fab cb cbb fb fbb park parkb lp lpb
+       vbcg ibg1 ibl1 vdd 0 si_integrator
vob1    ob1_1  ob1m  0
voa1    oa1_1  cmp1  0
xcmp    cmp1 strobe cbit cbitb vbcg ibc vdd 0 cmp
xint2   x2 cmpin cmpin ob1_2 dump ca cab fa fab cb cbb fb fbb park parkb lp lpb
+       vbcg ibg2 ibl2 vdd 0 si_integrator

* ---------------------------------------------------------------------------
* Wire loads as in the top level
* ---------------------------------------------------------------------------
cw_x1      x1      0  5f
cw_x2      x2      0  5f
cw_ob1_1   ob1_1   0  10f
cw_oa2_1   oa2_1   0  8f
cw_ob1_2   ob1_2   0  12f
cw_cmpin   cmpin   0  10f
cw_cmp1    cmp1    0  10f
cw_cbit    cbit    0  10f
cw_cbitb   cbitb   0  10f
cw_rbit    rbit    0  5f
cw_rbitb   rbitb   0  5f
cw_dump    dump    0  20f
cw_bit     bit     0  10f
cw_bitb    bitb    0  10f
cw_sel     sel     0  10f
cw_selb    selb    0  10f
cw_ca      ca      0  15f
cw_cab     cab     0  15f
cw_fa      fa      0  15f
cw_fab     fab     0  15f
cw_cb      cb      0  15f
cw_cbb     cbb     0  15f
cw_fb      fb      0  15f
cw_fbb     fbb     0  15f
cw_park    park    0  15f
cw_parkb   parkb   0  15f
cw_lp      lp      0  15f
cw_lpb     lpb     0  15f
cw_vbcg    vbcg    0  20f


* Only the record's two fine pairs are read, so the looser tolerance serves.
.option reltol=1e-3 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Mismatch draw of the kit's models, from the fixed seed of the run
alterparam MC_MM_SWITCH=1
reset

save fa fb @m.xint1.xcore.xmnaf.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xint1.xcore.xmpaf.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xint1.xcore.xmnbf.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xint1.xcore.xmpbf.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n $&tstop 0 1n

let fas = v(fa)
let fbs = v(fb)
* The PMOS drain current is reported as a positive magnitude, so the pair's
* net current drawn from x is the NMOS current less the PMOS current.
let ia  = @m.xint1.xcore.xmnaf.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xint1.xcore.xmpaf.msky130_fd_pr__pfet_01v8_lvt[id]
let ib  = @m.xint1.xcore.xmnbf.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xint1.xcore.xmpbf.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata finepair_wave.txt fas fbs ia ib
echo "start $&ramp"      > finepair_setup.txt
echo "period $&period"  >> finepair_setup.txt
.endc
.end
