bundledelta integ1 gain, settling and supply step, full rate and low power
* ===========================================================================
* integ.spice - first integrator gain, settling and held supply step
* ===========================================================================
.include $ROOT/spice/si_integrator.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* The deck runs full rate, then low power (lowpower = 1), whose clock and
* every bench time are four times longer and whose currents are four times
* smaller. The warm-up is 23 clocks (FR) and 7 (LP), about 1.4 us and
* 1.75 us, because the summing node needs that long to reach 0.90 V from
* power-up (0.36 V after 9 FR clocks at tt), and the level of every step
* follows where the warm-up loop leaves y1.
.param lowpower = 0
.param scale    = {1 + 3 * lowpower}
.param half     = {31.25n * scale}
.param period   = {2 * half}
.param edge     = {0.375n * scale}
.param tmax     = {0.1n * scale}
.param ramp     = 200n
.param warm     = {23 - 16 * lowpower}
.param start    = {2 * warm * half}
.param clocks   = 11
.param tstop    = {start + (clocks + 1) * period}
.param full     = {40u / scale}
.param idc      = {full / 2}
.param tsupply  = {start + 2 * clocks * half + 13n * scale}
.param tafter   = {tsupply + 12n * scale}
.param window   = {2n * scale}
.param spacing  = {1n * scale}
.param guard    = {0.5n * scale}
.csparam start    = {start}
.csparam period   = {period}
.csparam clocks   = {clocks}
.csparam tstop    = {tstop}
.csparam tmax     = {tmax}
.csparam level    = {vdd}
.csparam full     = {full}
.csparam idc      = {idc}
.csparam tsupply  = {tsupply}
.csparam tafter   = {tafter}
.csparam window   = {window}
.csparam spacing  = {spacing}
.csparam guard    = {guard}

* ---------------------------------------------------------------------------
* Supplies and static pins
* ---------------------------------------------------------------------------
* vdd steps up by 20 mV in the last clock, while one cell holds
vsup    vdd    0     pwl(0 0 {ramp} {vdd} {tsupply} {vdd} {tsupply + 1n} {vdd + 0.02})
vmode   smode  0     pwl(0 0 {ramp} {lowpower * vdd})
rmode   smode  mode  1k
vrange  srange 0     pwl(0 0 {ramp} {lowpower * vdd})
rrange  srange range 1k
rtest   test   vdd   1k

* ---------------------------------------------------------------------------
* Clocks, 0.3 ns (FR) and 1.2 ns (LP) edges at 10 to 90 %
* ---------------------------------------------------------------------------
vphc    phc    0     pulse(0 {vdd} 0               {edge} {edge} {12.0n * scale - edge} {half})
vphf    phf    0     pulse(0 {vdd} {12.75n * scale} {edge} {edge} {12.0n * scale - edge} {half})
vphh    phh    0     pulse(0 {vdd} {25.5n * scale}  {edge} {edge} {5.0n * scale - edge}  {half})
rphc    phc    ph_c  100
rphf    phf    ph_f  100
rphh    phh    ph_h  100

* ---------------------------------------------------------------------------
* Input, DAC bit and reference
* ---------------------------------------------------------------------------
* Until start the comparator closes a first-order loop around integ1, which
* brings y1 from its power-up value (near 3 FS at tt) to a cycle
* between s and s - FS, with s within FS of zero, at about FS a clock.
* From start the bench sets iin and the DAC bit of each A half, and both are
* retimed by the rise of selb, at the start of the B half, while the input
* stage and the DAC are on the dump. The input stage then has a whole half
* to settle before the next A half samples it, and the n-th A half from
* start takes the n-th value whichever half clkgen powers up in. A halves
* 0-1 hold +FS/2 and 2-3 -FS/2 with the same bits (gain). From A half 5 iin
* stays at zero, and every A half then receives the DAC current of FS as a
* step at its start, steered in from the dump (settling). Bits from A half 4
* are 0 0 1 1 1 0 0, so y1 steps to s + 2 FS and back down in steps of FS.
*
* Keep every change of iin out of the A halves. The input stage is still
* moving by 0.5 uA/ns at the end of the fine sub-phase after a 40 uA step of
* the source (tt), which this bench would read as gain error, while the
* modulator's own input moves by a few percent of FS a clock at most.
.param tbit = {20.875n * scale}
.param tlev = {start - 2 * half + tbit}
vcm     cm     0     0.9
vpos    ppos   0     pwl(0 0 {tlev} 0 {tlev + edge} {vdd}
+ {tlev + 4 * half} {vdd} {tlev + 4 * half + edge} 0)
vneg    pneg   0     pwl(0 0 {tlev + 4 * half} 0 {tlev + 4 * half + edge} {vdd}
+ {tlev + 8 * half} {vdd} {tlev + 8 * half + edge} 0)
xretp   selb   ppos  0 0 vdd vdd rpos rposb sky130_fd_sc_hd__dfxbp_1
xretn   selb   pneg  0 0 vdd vdd rneg rnegb sky130_fd_sc_hd__dfxbp_1
rpos    rpos   spos  1k
cpos    spos   0     {edge / 2200}
rneg    rneg   sneg  1k
cneg    sneg   0     {edge / 2200}
giin    cm     iin   spos  sneg  {idc / vdd}
rsrc    iin    cm    1meg
csrc    iin    cm    1p
vbit    pbit   0     pwl(0 {vdd} {start + tbit} {vdd}
+ {start + tbit + edge} 0 {start + 2 * half + tbit} 0
+ {start + 2 * half + tbit + edge} {vdd} {start + 4 * half + tbit} {vdd}
+ {start + 4 * half + tbit + edge} 0 {start + 10 * half + tbit} 0
+ {start + 10 * half + tbit + edge} {vdd} {start + 16 * half + tbit} {vdd}
+ {start + 16 * half + tbit + edge} 0)
xret    selb   pbit   0 0 vdd vdd rbit rbitb sky130_fd_sc_hd__dfxbp_1
vbench  pbench 0     pwl(0 0 {start + 0.625n * scale} 0 {start + 0.625n * scale + edge} {vdd})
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

.option klu abstol=1e-10 vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save sel fa fb phc x1 voa1#branch vob1#branch

* full rate, then low power
foreach case fr lp
  strcmp _fr $case fr
  if $_fr ne 0
    alterparam lowpower = 1
    reset
  end
  tran $&tmax $&tstop 0 $&tmax

  * stored current of A1 from its oa1 copy, y1 from the ob1 copy
  let sela = v(sel)
  let fas  = v(fa)
  let fbs  = v(fb)
  let phcs = v(phc)
  let x1s  = v(x1)
  let ia   = -4 * i(voa1)
  let y1   = 4 * i(vob1)

  set prefix = integ
  if $_fr ne 0
    set prefix = integ_lp
  end
  wrdata {$prefix}_wave.txt sela fas fbs phcs x1s ia y1

  echo "start $&start"                          > {$prefix}_setup.txt
  echo "period $&period"                       >> {$prefix}_setup.txt
  echo "clocks $&clocks"                       >> {$prefix}_setup.txt
  echo "vdd $&level"                           >> {$prefix}_setup.txt
  echo "gain 0 2 4"                            >> {$prefix}_setup.txt
  echo "iin $&idc"                             >> {$prefix}_setup.txt
  * Settled reference of a step: the stored A current at 2, 1 and 0 spacings
  * before the fine gate falls is extrapolated as a geometric approach, and
  * the held value is compared with that limit. Samples that do not contract
  * have no limit, so their movement over the two spacings is taken instead.
  echo "steps 5 6 7 8 9 10"                    >> {$prefix}_setup.txt
  echo "stepsize $&full"                       >> {$prefix}_setup.txt
  echo "window $&window"                       >> {$prefix}_setup.txt
  echo "settle $&spacing $&guard"              >> {$prefix}_setup.txt
  echo "supply $&tsupply $&tafter $&window"    >> {$prefix}_setup.txt
end
.endc
.end
