bundledelta first integrator offset, zero input, DAC pattern 1001 0110
* ===========================================================================
* offset.spice - integ1 drift over a zero-mean DAC pattern, full rate
* ===========================================================================
.include $ROOT/spice/si_integrator.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param half    = 31.25n
.param period  = {2 * half}
.param edge    = 0.375n
.param start   = {12 * half - 5n}
.param clocks  = 12
.param tstop   = {12 * half + (2 * clocks + 3) * half - 3n}
.csparam start  = {start}
.csparam period = {period}
.csparam clocks = {clocks}
.csparam tstop  = {tstop}

* ---------------------------------------------------------------------------
* Supplies and static pins
* ---------------------------------------------------------------------------
* The supplies start at their level, so the bias holds its operating point
* from the first clock and the reading is not on its power-up tail.
vsup    vdd    0     {vdd}
vdec    vddd   0     {vdd}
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
* Zero input, reference and monitors
* ---------------------------------------------------------------------------
vcm     cm     0     0.9
iin     cm     iin   0
rsrc    iin    cm    1meg
csrc    iin    cm    1p
iref    0      iref  10u
rref    iref   0     10meg
vmon1   m1s    0     0.9
rmon1   m1s    mon1  100
vmon2   m2s    0     0.9
rmon2   m2s    mon2  100

* ---------------------------------------------------------------------------
* integ1 with its input stage, DAC, bias and clocks; integ2 and cmp as load
* ---------------------------------------------------------------------------
xclk    ph_c ph_f ph_h mode ca cab fa fab cb cbb fb fbb park parkb bitclk selb strobe lp lpb
+       vdd 0 clkgen
xbias   iref mode range vbcg ibg1 ibg2 ibl1 ibl2 ibi ibd ibc vbp vbpc vbn vbnc vdd 0 bias
xin     iin x1 ob1_1 x2 oa2_1 ob1_2 mon1 mon2 dump bitclk selb test vbcg ibi ibd vdd 0
+       input_stage
xdac    x1 dump bit bitb bitclk selb range vbp vbpc vbn vbnc vdd 0 dac
xint1   x1 cmpin oa2_1 ob1_1 dump ca cab fa fab cb cbb fb fbb park parkb lp lpb
+       vbcg ibg1 ibl1 vdd 0 si_integrator
xint2   x2 cmpin cmpin ob1_2 dump ca cab fa fab cb cbb fb fbb park parkb lp lpb
+       vbcg ibg2 ibl2 vdd 0 si_integrator
xcmp    cmpin strobe cbit cbitb vbcg ibc vdd 0 cmp

* ---------------------------------------------------------------------------
* DAC pattern
* ---------------------------------------------------------------------------
* The pattern is retimed by a flip-flop on the strobe, so the bit changes in
* the B half as the comparator's does, whichever half clkgen powers up in.
* The source changes once a clock, midway between the strobes of halves 10
* and 11, so each strobe takes one value whichever of them falls in a B half,
* and the pattern reaches the first A half after start. Before that the bit
* alternates from 1 in the first A half, where reset holds the flip-flop,
* which keeps y1 within 1 FS of its operating point. The bit is Q_N, so the
* source carries the inverted pattern.
*
* These devices follow the blocks in the deck so that they take no mismatch
* draws ahead of them, and a change here leaves every sample's draw alone.
.param tbit = {10 * half + 12.75n + half / 2}
vpat    ppat   0     pwl(0 0
+ {tbit - 5 * period} 0 {tbit - 5 * period + edge} {vdd}
+ {tbit - 4 * period} {vdd} {tbit - 4 * period + edge} 0
+ {tbit - 3 * period} 0 {tbit - 3 * period + edge} {vdd}
+ {tbit - 2 * period} {vdd} {tbit - 2 * period + edge} 0
+ {tbit - period} 0 {tbit - period + edge} {vdd} {tbit} {vdd} {tbit + edge} 0
+ {tbit + period} 0 {tbit + period + edge} {vdd}
+ {tbit + 3 * period} {vdd} {tbit + 3 * period + edge} 0
+ {tbit + 4 * period} 0 {tbit + 4 * period + edge} {vdd}
+ {tbit + 5 * period} {vdd} {tbit + 5 * period + edge} 0
+ {tbit + 7 * period} 0 {tbit + 7 * period + edge} {vdd}
+ {tbit + 8 * period} {vdd} {tbit + 8 * period + edge} 0
+ {tbit + 9 * period} 0 {tbit + 9 * period + edge} {vdd}
+ {tbit + 11 * period} {vdd} {tbit + 11 * period + edge} 0
+ {tbit + 12 * period} 0 {tbit + 12 * period + edge} {vdd}
+ {tbit + 13 * period} {vdd} {tbit + 13 * period + edge} 0)
rpat    ppat   pat   100
vrst    prst   0     pwl(0 0 5n 0 {5n + edge} {vdd})
rrst    prst   rstn  100
xret    strobe pat rstn 0 0 vddd vddd pbitb pbit sky130_fd_sc_hd__dfrbp_1
rbit    pbit   bit   100
rbitb   pbitb  bitb  100

* ---------------------------------------------------------------------------
* Wire loads as in the top level
* ---------------------------------------------------------------------------
cw_x1      x1      0  5f
cw_x2      x2      0  5f
cw_ob1_1   ob1_1   0  10f
cw_oa2_1   oa2_1   0  8f
cw_ob1_2   ob1_2   0  12f
cw_cmpin   cmpin   0  10f
cw_dump    dump    0  20f
cw_bit     bit     0  10f
cw_bitb    bitb    0  10f
cw_cbit    cbit    0  10f
cw_cbitb   cbitb   0  10f
cw_sel     bitclk  0  10f
cw_selb    selb    0  10f
cw_strobe  strobe  0  10f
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

* Densities and states need no tighter tolerance than the default; the
* integrator benches keep 1e-4. KLU is the faster solver for this size.
* trtol and bypass keep their defaults, because loosening either moved the
* reading by 0.05 to 0.24 uA.
.option reltol=1e-3 abstol=1e-10 vntol=1e-5 klu

* The operating point starts clkgen with the A half first in every sample.
* Left to the path of gmin stepping it picks either half, and the reading
* follows the level y1 powers up at (sample 6 at ss_cold: 1.99 uA in this
* state, 0.90 uA in the other).
.ic v(xclk.csel)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save bitclk bit ph_f vdd vmon1#branch
tran 1n $&tstop 0 1n

let phf   = v(ph_f)
let imon1 = -i(vmon1)
wrdata offset_wave.txt bitclk bit phf vdd imon1

echo "start $&start"      > offset_setup.txt
echo "period $&period"   >> offset_setup.txt
echo "clocks $&clocks"   >> offset_setup.txt
echo "first 4"           >> offset_setup.txt
echo "last 12"           >> offset_setup.txt
.endc
.end
