* ------------------------------------------------------------------------------
* zinap_regfile.sp   six S2I registers on one bus
* ------------------------------------------------------------------------------

.subckt zinap_regfile bus park vref vcn vcp
+ wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a
+ wa_b wa_n_b wb_b wb_n_b sel_b sel_n_b
+ wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c
+ wa_d wa_n_d wb_d wb_n_d sel_d sel_n_d
+ wa_e wa_n_e wb_e wb_n_e sel_e sel_n_e
+ wa_f wa_n_f wb_f wb_n_f sel_f sel_n_f
+ vdd vss

XA bus park vref vcn vcp wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a vdd vss zinap_s2i_register
XB bus park vref vcn vcp wa_b wa_n_b wb_b wb_n_b sel_b sel_n_b vdd vss zinap_s2i_register
XC bus park vref vcn vcp wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c vdd vss zinap_s2i_register
XD bus park vref vcn vcp wa_d wa_n_d wb_d wb_n_d sel_d sel_n_d vdd vss zinap_s2i_register
XE bus park vref vcn vcp wa_e wa_n_e wb_e wb_n_e sel_e sel_n_e vdd vss zinap_s2i_register
XF bus park vref vcn vcp wa_f wa_n_f wb_f wb_n_f sel_f sel_n_f vdd vss zinap_s2i_register

.ends zinap_regfile
