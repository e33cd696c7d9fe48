* ==============================================================================
* rx.spice             receiver top for the chain testbench
* ==============================================================================

.subckt rx vdd vss rf_in ibias c8 c7 c6 c5 c4 c3 c2 c1 c0 data lo_div

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias      vdd vss ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det   bias
xmixer     vdd vss rf_in lo_p lo_n if_p if_n nb_mix vg_ref              mixer
xring      vdd vss c8 c7 c6 c5 c4 c3 c2 c1 c0 lo_p lo_n lo_clk           ring
xprescaler vdd vss lo_clk lo_div                                        prescaler
xifamp     vdd vss if_p if_n vcm out_p out_n nb_if                      ifamp
xenvdet    vdd vss out_p out_n env env_ref nb_det vb_det                envdet
xslicer    vdd vss env env_ref data pb_slc                              slicer

* ------------------------------------------------------------------------------
* Wiring between blocks
* ------------------------------------------------------------------------------

cw_lo_p    lo_p    vss 10f
cw_lo_n    lo_n    vss 10f
cw_lo_clk  lo_clk  vss 5f
cw_lo_div  lo_div  vss 8f
cw_if_p    if_p    vss 8f
cw_if_n    if_n    vss 8f
cw_out_p   out_p   vss 5f
cw_out_n   out_n   vss 5f
cw_env     env     vss 3f
cw_env_ref env_ref vss 3f
cw_data    data    vss 8f

.ends rx
