* ------------------------------------------------------------------------------
* zinap_bus_clamp.sp   bus clamps and idle park switch
* ------------------------------------------------------------------------------
* During a compare the bus integrates up to 10 uA and would run to a rail, where
* the off write switches of every held register lose their reverse bias. Each
* clamp copies a weak-inversion replica diode whose source sits on park, at one
* fifteenth of its width-to-length ratio, so it carries about 10 nA at park and
* about 10 uA some 0.3 V away. Both clamps are enabled only in compare cycles.

.subckt zinap_bus_clamp bus park cmp cmp_n idle idle_n vbn_dac vbp_dac vdd vss

* ------------------------------------------------------------------------------
* lower clamp, sources current when the bus falls
* ------------------------------------------------------------------------------
* 150 nA DAC unit feeds the replica
XMlo_feed  glo   vbp_dac vdd  vdd  sg13_lv_pmos w=1u  l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* W/L 30 in fifteen 1 um fingers, 5 nA per square, deep weak inversion
XMlo_rep   glo   glo     park vss  sg13_lv_nmos w=15u l=0.5u ng=15 as=3p ad=3p ps=22u pd=22u
* W/L 2, about 10 nA with its source at park
XMlo_clamp nlo   glo     bus  vss  sg13_lv_nmos w=1u  l=0.5u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* enable, drain side so the clamp's Vgs is untouched
XMlo_en    nlo   cmp_n   vdd  vdd  sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* upper clamp, sinks current when the bus rises
* ------------------------------------------------------------------------------
* 150 nA DAC unit sinks the replica
XMhi_feed  ghi   vbn_dac vss  vss  sg13_lv_nmos w=1u  l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* W/L 60 in thirty 1 um fingers
XMhi_rep   ghi   ghi     park vdd  sg13_lv_pmos w=30u l=0.5u ng=30 as=6p ad=5.7p ps=44u pd=41.4u
* W/L 4, about 10 nA with its source at park
XMhi_clamp nhi   ghi     bus  vdd  sg13_lv_pmos w=2u  l=0.5u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* enable
XMhi_en    nhi   cmp     vss  vss  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* idle park switch
* ------------------------------------------------------------------------------
* sized as a register's select switch, 4.7 kohm at ss_cold (switch_ron)
XMidle_n bus idle   park vss sg13_lv_nmos w=4u  l=0.3u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* minor half
XMidle_p bus idle_n park vdd sg13_lv_pmos w=2u  l=0.3u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends zinap_bus_clamp
