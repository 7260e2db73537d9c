* ===========================================================================
* bundledelta.spice - second-order switched-current modulator, top level
* ===========================================================================
.subckt bundledelta iin iref ph_c ph_f ph_h mode range test bit bitclk mon1 mon2 vdd vss

* ---------------------------------------------------------------------------
* Clocks and bias
* ---------------------------------------------------------------------------
* The steer select leaves the IP as bitclk.
xclk   ph_c ph_f ph_h mode ca cab fa fab cb cbb fb fbb park parkb bitclk selb strobe lp lpb
+      vdd vss clkgen
xbias  iref mode range vbcg ibg1 ibg2 ibl1 ibl2 ibi ibd ibc vbp vbpc vbn vbnc vdd vss bias

* ---------------------------------------------------------------------------
* Input stage and DAC on x1
* ---------------------------------------------------------------------------
xin    iin x1 ob1_1 x2 oa2_1 ob1_2 mon1 mon2 dump bitclk selb test vbcg ibi ibd vdd vss
+      input_stage
xdac   x1 dump bit bitb bitclk selb range vbp vbpc vbn vbnc vdd vss dac

* ---------------------------------------------------------------------------
* Integrators
* ---------------------------------------------------------------------------
xint1  x1 cmpin oa2_1 ob1_1 dump ca cab fa fab cb cbb fb fbb park parkb lp lpb
+      vbcg ibg1 ibl1 vdd vss si_integrator
xint2  x2 cmpin cmpin ob1_2 dump ca cab fa fab cb cbb fb fbb park parkb lp lpb
+      vbcg ibg2 ibl2 vdd vss si_integrator

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------
xcmp   cmpin strobe bit bitb vbcg ibc vdd vss cmp

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Floorplan: integrators side by side, input stage and DAC beside integ1,
* comparator beside integ2, clkgen and bias along one edge; about 0.1 fF/um.
cw_x1      x1      vss  5f
cw_x2      x2      vss  5f
cw_ob1_1   ob1_1   vss  10f
cw_oa2_1   oa2_1   vss  8f
cw_ob1_2   ob1_2   vss  12f
cw_cmpin   cmpin   vss  10f
cw_dump    dump    vss  20f
cw_bit     bit     vss  10f
cw_bitb    bitb    vss  10f
cw_sel     bitclk  vss  10f
cw_selb    selb    vss  10f
cw_strobe  strobe  vss  10f
cw_ca      ca      vss  15f
cw_cab     cab     vss  15f
cw_fa      fa      vss  15f
cw_fab     fab     vss  15f
cw_cb      cb      vss  15f
cw_cbb     cbb     vss  15f
cw_fb      fb      vss  15f
cw_fbb     fbb     vss  15f
cw_park    park    vss  15f
cw_parkb   parkb   vss  15f
cw_lp      lp      vss  15f
cw_lpb     lpb     vss  15f
cw_vbcg    vbcg    vss  20f
cw_ibg1    ibg1    vss  10f
cw_ibg2    ibg2    vss  10f
cw_ibl1    ibl1    vss  10f
cw_ibl2    ibl2    vss  10f
cw_ibi     ibi     vss  10f
cw_ibd     ibd     vss  10f
cw_ibc     ibc     vss  10f
cw_vbp     vbp     vss  5f
cw_vbpc    vbpc    vss  5f
cw_vbn     vbn     vss  5f
cw_vbnc    vbnc    vss  5f
.ends bundledelta
