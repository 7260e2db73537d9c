bundledelta si_core and gga alone, grounded-gate loop gain, full rate
* ===========================================================================
* core_loop.spice - gga loop margin of the drawn core, bench bias and load
* ===========================================================================

* ---------------------------------------------------------------------------
* Supplies and static pins
* ---------------------------------------------------------------------------
.csparam level = {vdd}

vsup    vdd    0     {vdd}
vcm     cm     0     0.9
vcopy   copy   0     0.9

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
rlp     0      lp    100
rlpb    hi     lpb   100

* ---------------------------------------------------------------------------
* Bias bank outputs as Norton and Thevenin sources
* ---------------------------------------------------------------------------
* Currents, levels, output resistances and node capacitances of the bias
* bank's ibg1, ibl1 and vbcg outputs, read by the core_ports bench of the
* modulator configuration at tt, full rate, held 0.
ibg     ibg1   0     9.905u
rbg     ibg1   0     42.8meg
cbg     ibg1   0     15f
ibl     ibl1   0     4.955u
rbl     ibl1   0     183meg
cbl     ibl1   0     12f
vcg     cgs    0     0.502
rcg     cgs    vbcg  21.4k
ccg     vbcg   0     333f

* ---------------------------------------------------------------------------
* Input stage and DAC drains on x
* ---------------------------------------------------------------------------
* Held current into x with the drains' admittance, from core_ports at tt for
* each held state: a resistance, a capacitance, and a capacitance behind the
* cascodes' 1/gm, which makes the drains lossy near the crossover. The
* +-2.5 FS cases take the +-2 FS load. The resistance returns to 0.9 V,
* near where x sits.
ix      0      xs    dc 0
rx      xs     cm    658k
cx      xs     0     16.6f
rsx     xs     xc2   12.3k
cx2     xc2    0     95.7f
vxs     xs     x     0

* ---------------------------------------------------------------------------
* Core and gga
* ---------------------------------------------------------------------------
xcore   xc gn gp vrn ibl1 ca cab fa fab cb cbb fb fbb copy copy copy copy lp lpb vdd 0
+       si_core
xgga    x gn gp vrn ibl1 park parkb vbcg ibg1 vdd 0 gga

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
cw_copy copy   0     30f

* ---------------------------------------------------------------------------
* DC anchors
* ---------------------------------------------------------------------------
* The held gates and gp have no DC path while A coarse samples. These anchors
* give the operating point the charge a parking phase would leave, as in the
* loop testbench: B on the replica levels, and gp on vrp moved by the share
* of the gn step that CLS passes against the P storage gates in full rate.
* They are 1 Mohm because at 85 C the off switches on these nodes leak a few
* nA, which against 1 Gohm leaves gp and the B gates where the leakage puts
* them. Their corners lie below 0.5 MHz.
.param share_fr = 0.66
egp     gpset  0     vol='v(ibl1) + share_fr * (v(gn) - v(vrn))'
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

* held current into x, drain resistance and capacitance of each held state
foreach held zero plus minus plus25 minus25
  strcmp _plus $held plus
  strcmp _minus $held minus
  strcmp _plus25 $held plus25
  strcmp _minus25 $held minus25
  let current = 0
  let rdc = 658k
  let cpar = 16.6f
  let rser = 12.3k
  let cser = 95.7f
  if $_plus = 0 | $_plus25 = 0
    let current = 80u + 20u * ($_plus25 = 0)
    let rdc = 524k
    let cpar = 24.7f
    let rser = 10.0k
    let cser = 108f
  end
  if $_minus = 0 | $_minus25 = 0
    let current = -80u - 20u * ($_minus25 = 0)
    let rdc = 5.96meg
    let cpar = 78.1f
    let rser = 2.6meg
    let cser = 25.4f
  end
  alter ix dc = $&current
  alter rx = $&rdc
  alter cx = $&cpar
  alter rsx = $&rser
  alter cx2 = $&cser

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
  wrdata loop_fr_{$held}.txt tdb tph
end
.endc
.end
