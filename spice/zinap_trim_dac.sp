* ------------------------------------------------------------------------------
* zinap_trim_dac.sp   offset-binary 4-bit trim DAC onto the bus
* ------------------------------------------------------------------------------
* Every unit is a separate copy of the 150 nA bias diode (W 1u L 4u) on its
* gate line. Units that are switched off float to a rail, and the whole
* DAC reaches the bus through one switch closed only in compare cycles, so the
* kick of reconnecting lands while the comparator resets the bus.

.subckt zinap_trim_dac bus trim0 trim1 trim2 trim3 trim_half cmp cmp_n vbn_dac
+ vbp_dac vdd vss

* ------------------------------------------------------------------------------
* trim complements
* ------------------------------------------------------------------------------
* static levels, minimum inverters
XMtrim0_inv_n trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim0_inv_p trim0_n trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim1_inv_n trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim1_inv_p trim1_n trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim2_inv_n trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim2_inv_p trim2_n trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim3_inv_n trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim3_inv_p trim3_n trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtrim_half_inv_n trim_half_n trim_half vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtrim_half_inv_p trim_half_n trim_half vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* source units, 1 2 4 8 x 150 nA
* ------------------------------------------------------------------------------
* bit 0
XMsrc0_0 src0 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 19 and 78 kohm um at ss_cold, L 0.3 (switch_ron): 30 kohm, 40 mV at 1.2 uA
XMsw0_n src0 trim0   dac vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw0_p src0 trim0_n dac vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1
XMsrc1_0 src1 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc1_1 src1 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw1_n src1 trim1   dac vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw1_p src1 trim1_n dac vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2
XMsrc2_0 src2 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc2_1 src2 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc2_2 src2 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc2_3 src2 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw2_n src2 trim2   dac vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw2_p src2 trim2_n dac vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3
XMsrc3_0 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc3_1 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc3_2 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc3_3 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc3_4 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc3_5 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc3_6 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsrc3_7 src3 vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw3_n src3 trim3   dac vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw3_p src3 trim3_n dac vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* fixed sink, 8 x 150 nA
* ------------------------------------------------------------------------------
XMsink0 sink vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink1 sink vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink2 sink vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink3 sink vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink4 sink vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink5 sink vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink6 sink vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsink7 sink vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* sink cascode
* ------------------------------------------------------------------------------
* An NMOS unit draws 20 % more at 0.65 V than at the 0.25 V of its bias diode
* (DIBL in weak inversion), so the sink units sit under a cascode whose gate is
* one unit diode plus an eighth-width replica of the cascode, which puts their
* drains at the bias diode's own Vds at every corner.
XMcas_feed cas_gate vbp_dac vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* eighth of the cascode, same current density
XMcas_rep  cas_gate cas_gate cas_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcas_dio  cas_mid  cas_mid  vss     vss sg13_lv_nmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.3 uA/um, gm/ID near 20 at L 0.5 (gmid_nmos)
XMcas      dac      cas_gate sink    vss sg13_lv_nmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* half-LSB sink for the search
* ------------------------------------------------------------------------------
* two units in series: half of one unit's W/L
XMhalf_a half vbn_dac half_mid vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhalf_b half_mid vbn_dac vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMswh_n half trim_half   sink vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMswh_p half trim_half_n sink vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* bus switch
* ------------------------------------------------------------------------------
* as the trim switches, the only DAC junctions on the bus
XMcmp_n dac cmp   bus vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcmp_p dac cmp_n bus vdd sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends zinap_trim_dac
