* ===========================================================================
* si_integrator.spice - forward-difference S2I integrator, core plus gga
* ===========================================================================
.subckt si_integrator x oa1 oa2 ob1 ob2 ca cab fa fab cb cbb fb fbb park parkb
+ lp lpb vbcg ibg ibl vdd vss

* The ibl sink terminates in the P replica diode of the gga, so vrp and the
* ibl pin are one net.
xcore x gn gp vrn ibl ca cab fa fab cb cbb fb fbb oa1 oa2 ob1 ob2 lp lpb vdd vss
+ si_core
xgga  x gn gp vrn ibl park parkb vbcg ibg vdd vss gga

* estimated wiring between the two leaves
cw_x    x    vss  10f
cw_gn   gn   vss  6f
cw_gp   gp   vss  6f
cw_vrn  vrn  vss  8f
cw_vrp  ibl  vss  8f
.ends si_integrator
