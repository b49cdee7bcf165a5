* ------------------------------------------------------------------------------
* zinap_s2i_register.sp   cascoded S2I current memory register
* ------------------------------------------------------------------------------

.subckt zinap_s2i_register bus park vref vcn vcp wa wa_n wb wb_n sel sel_n vdd vss

* coarse memory

* 2 um2 strongly inverted gate for low tunnelling, gm/ID 7 at L 1 (gmid_nmos)
XMc   nc   gc   vss  vss  sg13_lv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* wide so its Vgs moves little from 10 to 30 uA, gm/ID above 15 at L 0.3 (gmid_nmos)
XMcn  d    vcn  nc   vss  sg13_lv_nmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 1.0 pF holds droop below 50 nA over 5 us at ff_hot
XCc   gc   vss  cap_cmim w=26u l=26u

* fine memory and bias source J

* 20 uA at gm/ID 10, L 0.5 (gmid_pmos)
XMf   pf   gf   vdd  vdd  sg13_lv_pmos w=8u  l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID above 14 at L 0.3 (gmid_pmos) leaves Mf its saturation margin at ff_hot
XMcp  d    vcp  pf   vdd  sg13_lv_pmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 2.05 pF sets tau_B to 11.6 to 13.3 ns over the corners, which holds the
* sampled noise under 30 nA at ff_hot (1.63 pF gave 30.7 nA)
XCf   gf   vdd  cap_cmim w=37u l=37u

* coarse write, gate of Mc to the bus
* 4.7 kohm at ss_cold, 19 kohm um at L 0.3 (switch_ron)
XSwcn gc   wa   bus  vss  sg13_lv_nmos w=4u  l=0.3u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* minor half of an NMOS-dominated gate
XSwcp gc   wa_n bus  vdd  sg13_lv_pmos w=2u  l=0.3u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* fine reference, gate of Mf to vref
* 9.5 kohm at ss_cold settles a gate that starts near vref within phase A, and
* its charge is rewritten in phase B. The reset holds phase A through
* power-up, where every fine gate starts at vdd (design notes, 13.4).
XSrn  gf   wa   vref vss  sg13_lv_nmos w=2u  l=0.3u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* minor half
XSrp  gf   wa_n vref vdd  sg13_lv_pmos w=1u  l=0.3u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* fine write, gate of Mf to the bus
* The residue of this switch is the one error that phase B does not correct.
* Its halves balance only near one vref, and vref follows vdd, so the residue
* moves with the supply. 1 um halves (19 kohm at ss_cold) move it about half
* as much as 2 um halves, which shifted a zero-written register by about
* 50 nA between 1.08 and 1.32 V.
XSwfn gf   wb   bus  vss  sg13_lv_nmos w=1u  l=0.3u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XSwfp gf   wb_n bus  vdd  sg13_lv_pmos w=1u  l=0.3u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* select, drain to the bus
* 4.7 kohm at ss_cold (switch_ron)
XSsn  d    sel  bus  vss  sg13_lv_nmos w=4u  l=0.3u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* minor half
XSsp  d    sel_n bus vdd  sg13_lv_pmos w=2u  l=0.3u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* park, drain to park while deselected
* carries at most the held 10 uA
XSpn  d    sel_n park vss sg13_lv_nmos w=2u  l=0.3u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* minor half
XSpp  d    sel  park vdd  sg13_lv_pmos w=1u  l=0.3u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends zinap_s2i_register
