* ------------------------------------------------------------------------------
* zinap_core.sp   the whole analogue processing element
* ------------------------------------------------------------------------------
* The wire loads are estimates at about 0.2 fF/um (metal 2 and 3 with
* crossings). A drawn block takes its own extracted wiring instead.

.subckt zinap_core io ibias vref icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8
+ icw9 icw10 icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb cmp_out trim0
+ trim1 trim2 trim3 trim_half vdd vss

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
xbias ibias vref vcn vcp park vbn_dac vbp_dac vdd vss zinap_bias
xdecoder icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10 icw11 icw12
+ icw13 icw14 icw15 icw16 icw17 pha phb wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a
+ wa_b wa_n_b wb_b wb_n_b sel_b sel_n_b wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c
+ wa_d wa_n_d wb_d wb_n_d sel_d sel_n_d wa_e wa_n_e wb_e wb_n_e sel_e sel_n_e
+ wa_f wa_n_f wb_f wb_n_f sel_f sel_n_f wa_m wa_n_m wb_m wb_n_m sm1 sm1_n sm2
+ sm2_n sm4 sm4_n sio sio_n cmp cmp_n az az_n idle idle_n vdd vss zinap_decoder
xregfile bus park vref vcn vcp wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a wa_b wa_n_b
+ wb_b wb_n_b sel_b sel_n_b wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c wa_d wa_n_d
+ wb_d wb_n_d sel_d sel_n_d wa_e wa_n_e wb_e wb_n_e sel_e sel_n_e wa_f wa_n_f
+ wb_f wb_n_f sel_f sel_n_f vdd vss zinap_regfile
xmultiplier bus park vref vcn vcp wa_m wa_n_m wb_m wb_n_m sm1 sm1_n sm2 sm2_n
+ sm4 sm4_n vdd vss zinap_multiplier
xcomparator bus park az az_n cmp_out vdd vss zinap_comparator
xtrim_dac bus trim0 trim1 trim2 trim3 trim_half cmp cmp_n vbn_dac vbp_dac vdd
+ vss zinap_trim_dac
xio_switch io bus sio sio_n vdd vss zinap_io_switch
xbus_clamp bus park cmp cmp_n idle idle_n vbn_dac vbp_dac vdd vss zinap_bus_clamp

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
* The register file's own wiring (bus, park, vref, vcn, vcp and its drive lines
* along the row) comes from its extracted layout. What is left below is the
* routing between blocks.
* bus: about 100 um from the register file's end to the multiplier, the
* comparator, the DAC and S_IO
cest_bus      bus      vss 20f
* park, vref, vcn, vcp: about 100 um each from the bias block to the register
* file's end and along the multiplier
cest_park     park     vss 20f
cest_vref     vref     vss 20f
cest_vcn      vcn      vss 20f
cest_vcp      vcp      vss 20f
* DAC bias lines
cest_vbn_dac  vbn_dac  vss 10f
cest_vbp_dac  vbp_dac  vss 10f
* register drive lines: about 50 um from the decoder to the register file's edge
cest_wa_a       wa_a     vss 10f
cest_wa_n_a     wa_n_a   vss 10f
cest_wb_a       wb_a     vss 10f
cest_wb_n_a     wb_n_a   vss 10f
cest_sel_a      sel_a    vss 10f
cest_sel_n_a    sel_n_a  vss 10f
cest_wa_b       wa_b     vss 10f
cest_wa_n_b     wa_n_b   vss 10f
cest_wb_b       wb_b     vss 10f
cest_wb_n_b     wb_n_b   vss 10f
cest_sel_b      sel_b    vss 10f
cest_sel_n_b    sel_n_b  vss 10f
cest_wa_c       wa_c     vss 10f
cest_wa_n_c     wa_n_c   vss 10f
cest_wb_c       wb_c     vss 10f
cest_wb_n_c     wb_n_c   vss 10f
cest_sel_c      sel_c    vss 10f
cest_sel_n_c    sel_n_c  vss 10f
cest_wa_d       wa_d     vss 10f
cest_wa_n_d     wa_n_d   vss 10f
cest_wb_d       wb_d     vss 10f
cest_wb_n_d     wb_n_d   vss 10f
cest_sel_d      sel_d    vss 10f
cest_sel_n_d    sel_n_d  vss 10f
cest_wa_e       wa_e     vss 10f
cest_wa_n_e     wa_n_e   vss 10f
cest_wb_e       wb_e     vss 10f
cest_wb_n_e     wb_n_e   vss 10f
cest_sel_e      sel_e    vss 10f
cest_sel_n_e    sel_n_e  vss 10f
cest_wa_f       wa_f     vss 10f
cest_wa_n_f     wa_n_f   vss 10f
cest_wb_f       wb_f     vss 10f
cest_wb_n_f     wb_n_f   vss 10f
cest_sel_f      sel_f    vss 10f
cest_sel_n_f    sel_n_f  vss 10f
* other drive lines: about 100 um from the decoder to each block
cest_wa_m       wa_m     vss 20f
cest_wa_n_m     wa_n_m   vss 20f
cest_wb_m       wb_m     vss 20f
cest_wb_n_m     wb_n_m   vss 20f
cest_sm1        sm1      vss 20f
cest_sm1_n      sm1_n    vss 20f
cest_sm2        sm2      vss 20f
cest_sm2_n      sm2_n    vss 20f
cest_sm4        sm4      vss 20f
cest_sm4_n      sm4_n    vss 20f
cest_sio        sio      vss 20f
cest_sio_n      sio_n    vss 20f
cest_cmp        cmp      vss 20f
cest_cmp_n      cmp_n    vss 20f
cest_az         az       vss 20f
cest_az_n       az_n     vss 20f
cest_idle       idle     vss 20f
cest_idle_n     idle_n   vss 20f

.ends zinap_core
