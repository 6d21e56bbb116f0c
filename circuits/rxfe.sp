* rxfe: 2.4 GHz low-IF receiver front-end, top level

.subckt rxfe rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 vdd vss
xfrontend rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 cm_sense cm_sense vdd vss
+ rxfe_frontend
.ends rxfe

* The common-mode sense and the CMFB amplifier input are separate pins here,
* so the loop-gain testbench can open the loop; rxfe joins them.
.subckt rxfe_frontend rf_in lo_p lo_n if_p if_n iref pd trim2 trim1 trim0 sense cm_in
+ vdd vss

* COILS
xlg rf_in lna_in coil_q10 l=8n
xls m1_s vss coil_q10 l=0.8n
xt1 t1_a t1_c t1_b xfmr_ct_q10 l=2n k=0.7
xt2 t2_a vdd t2_b xfmr_ct_q10 l=5n k=0.7

* BLOCKS
xcore lna_in m1_s t1_a t1_b t1_c t2_a t2_b lo_p lo_n if_p if_n irep vb_p vb_lo
+ trim2 trim1 trim0 pd pdb vdd vss rxfe_core
xbias iref pd pdb vb_n vb_p vb_lo vref irep vdd vss rxfe_bias
xifload if_p if_n sense cm_in vref vb_n pd vdd vss rxfe_ifload

* WIRE LOADS
* Estimates of routing capacitance: 50 fF on each net that runs to a coil,
* 5 fF on the short nets between blocks.
cw_rf_in rf_in vss 50f
cw_lna_in lna_in vss 50f
cw_m1_s m1_s vss 50f
cw_t1_a t1_a vss 50f
cw_t1_b t1_b vss 50f
cw_t1_c t1_c vss 50f
cw_t2_a t2_a vss 50f
cw_t2_b t2_b vss 50f
cw_lo_p lo_p vss 5f
cw_lo_n lo_n vss 5f
cw_if_p if_p vss 5f
cw_if_n if_n vss 5f
cw_sense sense vss 5f
cw_cm_in cm_in vss 5f
cw_iref iref vss 5f
cw_pd pd vss 5f
cw_pdb pdb vss 5f
cw_irep irep vss 5f
cw_vb_p vb_p vss 5f
cw_vb_n vb_n vss 5f
cw_vb_lo vb_lo vss 5f
cw_vref vref vss 5f
cw_trim2 trim2 vss 5f
cw_trim1 trim1 vss 5f
cw_trim0 trim0 vss 5f
.ends rxfe_frontend
