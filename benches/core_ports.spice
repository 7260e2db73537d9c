bundledelta ports of the bias bank and the x drains seen by si_core and gga
* ===========================================================================
* core_ports.spice - bias outputs and x load for the core_loop bench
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
vbit    sbit   0     {vdd * (held < 0.5)}
rbit    sbit   bit   100
vbitb   sbitb  0     {vdd * (held > 0.5)}
rbitb   sbitb  bitb  100

* ---------------------------------------------------------------------------
* Input: a Norton source and the DAC set the held current (held = 0, 1 or
* -1 for 0, +2 FS and -2 FS)
.param held = 0
* ---------------------------------------------------------------------------
iin     cm     iin   {40u * (1 - 2 * (held < -0.5))}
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
xbias   iref mode range vbcgs ibg1s ibg2 ibl1s ibl2 ibi ibd ibc vbp vbpc vbn vbnc vdd 0 bias
xin     iin xs ob x2 oa2 m2 mon1 mon2 dump sel selb test vbcg ibi ibd vdd 0 input_stage
xdac    xs dump bit bitb sel selb range vbp vbpc vbn vbnc vdd 0 dac
xcore   x gn gp vrn ibl1 ca cab fa fab cb cbb fb fbb copy oa2 ob copy lp lpb vdd 0
+       si_core
xgga    x gn gp vrn ibl1 park parkb vbcg ibg1 vdd 0 gga
vx2     x2     0     0.9
vm2     m2     0     0.9

* Each port is split by a meter between the side that is measured (s) and
* the core side. A test current into the measured side divides between it
* and the meter, so the port's own admittance is (1 - meter current) / v.
vmx     xs     x     0
vmbg    ibg1s  ibg1  0
vmbl    ibl1s  ibl1  0
vmcg    vbcgs  vbcg  0
itx     0      xs    dc 0 ac 0
itbg    0      ibg1s dc 0 ac 0
itbl    0      ibl1s dc 0 ac 0
itcg    0      vbcgs dc 0 ac 0

* ---------------------------------------------------------------------------
* Wire loads as in si_integrator and the top level
* ---------------------------------------------------------------------------
cw_x    x      0     10f
cw_xs   xs     0     5f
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
* The held gates and gp have no DC path while A coarse samples. These 1 Gohm
* anchors give the operating point the charge a parking phase would leave
* (B and gp on the replica levels) and are open circuits above 1 kHz.
egp     gpset  0     vol='v(gn) + v(ibl1) - v(vrn)'
rgp     gpset  gp    1g
rnbc    xcore.nbc vrn 1g
rpbc    xcore.pbc ibl1 1g
rnbf    xcore.nbf vrn 1g
rpbf    xcore.pbf ibl1 1g

.control
set num_threads=1

* operating point of the held-0 case
op
let i_bg_ua   = 1e6 * i(vmbg)
let i_bl_ua   = 1e6 * i(vmbl)
let v_bg      = v(ibg1)
let v_bl      = v(ibl1)
let v_cg      = v(vbcg)
let v_x       = v(x)
echo "ibg_ua = $&i_bg_ua"
echo "ibl_ua = $&i_bl_ua"
echo "ibg_v = $&v_bg"
echo "ibl_v = $&v_bl"
echo "vbcg_v = $&v_cg"
echo "x_v = $&v_x"

* admittance of each port at 1 kHz (resistance) and 10 MHz (capacitance)
foreach port x bg bl cg
  alter itx ac = 0
  alter itbg ac = 0
  alter itbl ac = 0
  alter itcg ac = 0
  strcmp _x $port x
  strcmp _bg $port bg
  strcmp _bl $port bl
  strcmp _cg $port cg
  if $_x = 0
    alter itx ac = 1
  end
  if $_bg = 0
    alter itbg ac = 1
  end
  if $_bl = 0
    alter itbl ac = 1
  end
  if $_cg = 0
    alter itcg ac = 1
  end
  ac dec 1 1e3 1e8
  let node = v(xs)
  let meter = i(vmx)
  if $_bg = 0
    let node = v(ibg1s)
    let meter = i(vmbg)
  end
  if $_bl = 0
    let node = v(ibl1s)
    let meter = i(vmbl)
  end
  if $_cg = 0
    let node = v(vbcgs)
    let meter = i(vmcg)
  end
  let admittance = (1 - meter) / node
  let r_kohm = 1e-3 / real(admittance[0])
  let c_ff = 1e15 * imag(admittance[4]) / (2 * pi * 1e7)
  echo "{$port}_r_kohm = $&r_kohm"
  echo "{$port}_c_ff = $&c_ff"
  let c_high_ff = 1e15 * imag(admittance[5]) / (2 * pi * 1e8)
  let r_high_kohm = 1e-3 / real(admittance[5])
  echo "{$port}_c_100mhz_ff = $&c_high_ff"
  echo "{$port}_r_100mhz_kohm = $&r_high_kohm"

  * The drains lose capacitance and gain conductance towards 100 MHz, as a
  * capacitance behind the cascodes' 1/gm would. Fitted as c1 in parallel
  * with rs and c2 in series, from the 10 MHz and 100 MHz points.
  let w = 2 * pi * 1e8
  let lost = 1e-15 * (c_ff - c_high_ff)
  let gain = real(admittance[5]) - real(admittance[0])
  let ratio = w * lost / gain
  let share = ratio * ratio / (1 + ratio * ratio)
  let c2_ff = 1e15 * lost / share
  let c1_ff = c_ff - c2_ff
  let rs_kohm = 1e-3 * ratio / (w * 1e-15 * c2_ff)
  echo "{$port}_c1_ff = $&c1_ff"
  echo "{$port}_c2_ff = $&c2_ff"
  echo "{$port}_rs_kohm = $&rs_kohm"
end
.endc
.end
