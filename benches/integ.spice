bundledelta integ1 gain and settling, full rate
* ===========================================================================
* integ.spice - first integrator gain, step settling and fine-phase end
* ===========================================================================
.include $ROOT/spice/si_integrator.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param half   = 31.25n
.param period = {2 * half}
.param edge   = 0.375n
.param ramp   = 200n
.param start  = {46 * half}
.param clocks = 12
.param tstop  = {start + clocks * period}
.csparam start  = {start}
.csparam period = {period}
.csparam clocks = {clocks}
.csparam tstop  = {tstop}
.csparam level  = {vdd}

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
* Input, DAC bit and reference
* ---------------------------------------------------------------------------
* Until start the comparator closes a first-order loop around integ1, which
* brings y1 from its power-up value (near 3 FS at tt) to a cycle
* between s and s - 40 uA, with s within 40 uA of zero, at about 40 uA a
* clock. From start the bench sets iin and the DAC bit of each A half. iin
* changes 1 ns after the rise of ph_c, so in an A half the coarse pair
* absorbs the change and in a B half it goes to the dump; the n-th A half
* from start takes the n-th value whichever half clkgen powers up in. A
* halves 0-1 hold +20 uA and 2-3 -20 uA with the same bits (gain). From A half
* 5 iin stays at zero, and every A half then receives the DAC current of
* 40 uA as a step at its start, steered in from the dump (settling). The bit
* is retimed by the rise of selb, at the start of the B half, while the DAC
* is on the dump. Bits from A half 4 are 0 0 1 1 1 0 0, so y1 steps to
* s + 80 uA (up to 2 FS) and back down in 40 uA steps.
vcm     cm     0     0.9
iin     cm     iin   pwl(0 0 1438.200n 0 1438.500n 20u
+ 1563.200n 20u 1563.500n -20u 1688.200n -20u 1688.500n 0)
rsrc    iin    cm    1meg
csrc    iin    cm    1p
vbit    pbit   0     pwl(0 {vdd} 1458.375n {vdd}
+ 1458.750n {0} 1520.875n {0}
+ 1521.250n {vdd} 1583.375n {vdd}
+ 1583.750n {0} 1770.875n {0}
+ 1771.250n {vdd} 1958.375n {vdd}
+ 1958.750n {0})
xret    selb   pbit   0 0 vdd vdd rbit rbitb sky130_fd_sc_hd__dfxbp_1
vbench  pbench 0     pwl(0 0 {start + 0.625n} 0 {start + 1n} {vdd})
rbench  pbench bench 100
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

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save sel fa fb phc x1 voa1#branch vob1#branch
tran 0.05n $&tstop 0 0.05n

* stored current of A1 from its oa1 copy, y1 from the ob1 copy
let sela = v(sel)
let fas  = v(fa)
let fbs  = v(fb)
let phcs = v(phc)
let x1s  = v(x1)
let ia   = -4 * i(voa1)
let y1   = 4 * i(vob1)
wrdata integ_wave.txt sela fas fbs phcs x1s ia y1

echo "start $&start"     > integ_setup.txt
echo "period $&period"  >> integ_setup.txt
echo "clocks $&clocks"  >> integ_setup.txt
echo "vdd $&level"      >> integ_setup.txt
echo "gain 0 2 4"       >> integ_setup.txt
echo "iin 20e-6"        >> integ_setup.txt
* Settled reference of a step: the stored A current at 2, 1 and 0 ns before
* the fine gate falls is extrapolated as a geometric approach, and the held
* value is compared with that limit. Samples that do not contract have no
* limit, so their movement over the 2 ns is taken instead.
echo "steps 5 6 7 8 9 10" >> integ_setup.txt
echo "stepsize 40e-6"   >> integ_setup.txt
.endc
.end
