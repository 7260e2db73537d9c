bundledelta low power, +-5 uA DC from a supply ramp
* ===========================================================================
* mod_lp.spice - whole modulator on transistors, low power
* ===========================================================================
.include $ROOT/spice/si_integrator.spice
.include $ROOT/spice/bundledelta.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* The flip to the other polarity swings the states close to 2 FS for about
* ten clocks (low power, sf_cold), so the second window keeps a full lead-in.
.param half    = 125n
.param period  = {2 * half}
.param edge    = 1.5n
.param ramp    = 1u
.param settle  = 24
.param resettle = 24
.param measure = 128
.param clocks  = {settle + resettle + 2 * measure}
.param flip    = {ramp + (settle + measure) * period + 1n}
.param tstop   = {ramp + (clocks + 1) * period - 1n}
.param testpin = 1
.param tmax    = 5n
.param iamp    = 5u
.csparam ramp    = {ramp}
.csparam period  = {period}
.csparam settle  = {settle}
.csparam resettle = {resettle}
.csparam measure = {measure}
.csparam tstop   = {tstop}
.csparam tmax    = {tmax}

* ---------------------------------------------------------------------------
* Supplies and static pins
* ---------------------------------------------------------------------------
vsup    vdd    0     pwl(0 0 {ramp} {vdd})
vdec    vddd   0     pwl(0 0 {ramp} {vdd})
rmode   mode   vdd   1k
rrange  range  vdd   1k
vtest   tsrc   0     pwl(0 0 {ramp} {testpin * vdd})
rtest   tsrc   test  1k

* ---------------------------------------------------------------------------
* Clocks, 1.2 ns edges at 10 to 90 %
* ---------------------------------------------------------------------------
vphc    phc    0     pulse(0 {vdd} 0       {edge} {edge} {48n - edge}   {half})
vphf    phf    0     pulse(0 {vdd} 51n     {edge} {edge} {48n - edge}   {half})
vphh    phh    0     pulse(0 {vdd} 102n    {edge} {edge} {20n - edge}   {half})
rphc    phc    ph_c  100
rphf    phf    ph_f  100
rphh    phh    ph_h  100

* ---------------------------------------------------------------------------
* Input, reference and monitors
* ---------------------------------------------------------------------------
vcm     cm     0     0.9
iin     cm     iin   pwl(0 {iamp} {flip - 0.5n} {iamp} {flip + 0.5n} {-iamp})
rsrc    iin    cm    1meg
csrc    iin    cm    1p
iref    0      iref  10u
rref    iref   0     10meg
vmon1   m1s    0     0.9
rmon1   m1s    mon1  100
vmon2   m2s    0     0.9
rmon2   m2s    mon2  100

* ---------------------------------------------------------------------------
* Modulator and the decimator's input flip-flop
* ---------------------------------------------------------------------------
xdut    iin iref ph_c ph_f ph_h mode range test bit bitclk mon1 mon2 vdd 0 bundledelta
xdec    bitclk bit 0 0 vddd vddd decq sky130_fd_sc_hd__dfxtp_1

* Densities and states need no tighter tolerance than the default; the
* integrator benches keep 1e-4. KLU is the faster solver for this size, and
* bypass skips the bias devices whose terminals have not moved.
.option reltol=1e-3 klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save bitclk bit ph_f vdd vsup#branch vmon1#branch vmon2#branch xdut.x1 xdut.x2
tran $&tmax $&tstop 0 $&tmax
rusage all > mod_usage.txt

let phf   = v(ph_f)
let idd   = -i(vsup)
let imon1 = -i(vmon1)
let imon2 = -i(vmon2)
let vx1   = v(xdut.x1)
let vx2   = v(xdut.x2)
wrdata mod_wave.txt bitclk bit phf vdd idd imon1 imon2 vx1 vx2

echo "full_scale 10e-6"            > mod_setup.txt
echo "start $&ramp"               >> mod_setup.txt
echo "period $&period"            >> mod_setup.txt
echo "settle $&settle"            >> mod_setup.txt
echo "resettle $&resettle"        >> mod_setup.txt
echo "measure $&measure"          >> mod_setup.txt
.endc
.end
