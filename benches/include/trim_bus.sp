* ------------------------------------------------------------------------------
* trim_bus.sp   element for the trim rows, decoder reduced
* ------------------------------------------------------------------------------
* Same ports, blocks and wire loads as zinap_core. Only the decoder is cut down
* to the words the trim bench issues: the clear word, writes of A and B and
* compares. C to F share one set of drives, and sio, s_m2 and s_m4 stay low, so
* their lines are tied to the rails that a static driver gives.

.subckt zinap_trim_bus io ibias vref icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8
+ icw9 icw10 icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb cmp_out trim0
+ trim1 trim2 trim3 trim_half vdd vss

* ------------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------------
xbias ibias vref vcn vcp park vbn_dac vbp_dac vdd vss zinap_bias
xregfile bus park vref vcn vcp wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a wa_b wa_n_b
+ wb_b wb_n_b sel_b sel_n_b wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c wa_c wa_n_c
+ wb_c wb_n_c sel_c sel_n_c wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c wa_c wa_n_c
+ wb_c wb_n_c sel_c sel_n_c vdd vss zinap_regfile
xmultiplier bus park vref vcn vcp wa_m wa_n_m wb_m wb_n_m sm1 sm1_n vss vdd
+ vss vdd vdd vss zinap_multiplier
xcomparator bus park az az_n cmp_out vdd vss zinap_comparator
xtrim_dac bus trim0 trim1 trim2 trim3 trim_half cmp cmp_n vbn_dac vbp_dac vdd
+ vss zinap_trim_dac
xio_switch io bus vss vdd vdd vss zinap_io_switch
xbus_clamp bus park cmp cmp_n idle idle_n vbn_dac vbp_dac vdd vss zinap_bus_clamp

* ------------------------------------------------------------------------------
* decoder, the cells of zinap_decoder that these words use
* ------------------------------------------------------------------------------
xpha_dly   pha_d   pha   vdd vss sg13g2_dlygate4sd3_1
xpha_buf   pha_b   pha_d vdd vss sg13g2_buf_4
xphb_dly   phb_d   phb   vdd vss sg13g2_dlygate4sd3_1
xphb_buf   phb_b   phb_d vdd vss sg13g2_buf_4

xwa_a_nand wa_n_a icw1 pha_b vdd vss sg13g2_nand2_2
xwa_a_inv  wa_a   wa_n_a     vdd vss sg13g2_inv_2
xwb_a_nand wb_n_a icw1 phb_b vdd vss sg13g2_nand2_2
xwb_a_inv  wb_a   wb_n_a     vdd vss sg13g2_inv_2
xsel_a_n   sel_n_a icw7      vdd vss sg13g2_inv_2
xsel_a     sel_a  sel_n_a    vdd vss sg13g2_inv_2

xwa_b_nand wa_n_b icw2 pha_b vdd vss sg13g2_nand2_2
xwa_b_inv  wa_b   wa_n_b     vdd vss sg13g2_inv_2
xwb_b_nand wb_n_b icw2 phb_b vdd vss sg13g2_nand2_2
xwb_b_inv  wb_b   wb_n_b     vdd vss sg13g2_inv_2
xsel_b_n   sel_n_b icw8      vdd vss sg13g2_inv_2
xsel_b     sel_b  sel_n_b    vdd vss sg13g2_inv_2

* C to F: one set of cells drives the four registers' lines. Their edges only
* shape the clear of registers that stay parked in every compare.
xwa_c_nand wa_n_c icw3 pha_b vdd vss sg13g2_nand2_2
xwa_c_inv  wa_c   wa_n_c     vdd vss sg13g2_inv_8
xwb_c_nand wb_n_c icw3 phb_b vdd vss sg13g2_nand2_2
xwb_c_inv  wb_c   wb_n_c     vdd vss sg13g2_inv_8
xsel_c_n   sel_n_c icw9      vdd vss sg13g2_inv_8
xsel_c     sel_c  sel_n_c    vdd vss sg13g2_inv_8

xwa_m_nand wa_n_m icw13 pha_b vdd vss sg13g2_nand2_2
xwa_m_inv  wa_m   wa_n_m      vdd vss sg13g2_inv_2
xwb_m_nand wb_n_m icw13 phb_b vdd vss sg13g2_nand2_2
xwb_m_inv  wb_m   wb_n_m      vdd vss sg13g2_inv_2
xsm1_n     sm1_n  icw14       vdd vss sg13g2_inv_2
xsm1       sm1    sm1_n       vdd vss sg13g2_inv_2

xcmp_n     cmp_n  icw17       vdd vss sg13g2_inv_2
xcmp       cmp    cmp_n       vdd vss sg13g2_inv_2
xaz_nand   az_n   icw17 pha_b vdd vss sg13g2_nand2_2
xaz_inv    az     az_n        vdd vss sg13g2_inv_2

* phase-gap park of the writes. Every word here puts a memory or a compare on
* the bus, so the quiet input of the idle gate is tied high.
xw_nor1    w_none_a icw1 icw2 icw3 icw13  vdd vss sg13g2_nor4_1
xw_any     w_any  w_none_a vdd            vdd vss sg13g2_nand2_1
xpha_late  pha_l  pha_b                   vdd vss sg13g2_dlygate4sd1_1
xphb_late  phb_l  phb_b                   vdd vss sg13g2_dlygate4sd1_1
xpha_clear pha_c  pha   pha_l             vdd vss sg13g2_nor2_1
xphb_clear phb_c  phb   phb_l             vdd vss sg13g2_nor2_1
xgap       gap_n  w_any pha_c phb_c       vdd vss sg13g2_nand3_1
xidle_nand idle   vdd   gap_n             vdd vss sg13g2_nand2_2
xidle_inv  idle_n idle                    vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* wire loads of zinap_core
* ------------------------------------------------------------------------------
cest_bus      bus      vss 20f
cest_park     park     vss 20f
cest_vref     vref     vss 20f
cest_vcn      vcn      vss 20f
cest_vcp      vcp      vss 20f
cest_vbn_dac  vbn_dac  vss 10f
cest_vbp_dac  vbp_dac  vss 10f

cest_wa_a     wa_a     vss 10f
cest_wa_n_a   wa_n_a   vss 10f
cest_wb_a     wb_a     vss 10f
cest_wb_n_a   wb_n_a   vss 10f
cest_sel_a    sel_a    vss 10f
cest_sel_n_a  sel_n_a  vss 10f
cest_wa_b     wa_b     vss 10f
cest_wa_n_b   wa_n_b   vss 10f
cest_wb_b     wb_b     vss 10f
cest_wb_n_b   wb_n_b   vss 10f
cest_sel_b    sel_b    vss 10f
cest_sel_n_b  sel_n_b  vss 10f
* C to F together
cest_wa_c     wa_c     vss 40f
cest_wa_n_c   wa_n_c   vss 40f
cest_wb_c     wb_c     vss 40f
cest_wb_n_c   wb_n_c   vss 40f
cest_sel_c    sel_c    vss 40f
cest_sel_n_c  sel_n_c  vss 40f

cest_wa_m     wa_m     vss 20f
cest_wa_n_m   wa_n_m   vss 20f
cest_wb_m     wb_m     vss 20f
cest_wb_n_m   wb_n_m   vss 20f
cest_sm1      sm1      vss 20f
cest_sm1_n    sm1_n    vss 20f
cest_cmp      cmp      vss 20f
cest_cmp_n    cmp_n    vss 20f
cest_az       az       vss 20f
cest_az_n     az_n     vss 20f
cest_idle     idle     vss 20f
cest_idle_n   idle_n   vss 20f

.ends zinap_trim_bus
