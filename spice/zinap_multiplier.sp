* ------------------------------------------------------------------------------
* zinap_multiplier.sp   S2I memory M with x1/2 and x1/4 copies
* ------------------------------------------------------------------------------

.subckt zinap_multiplier bus park vref vcn vcp wa wa_n wb wb_n sm1 sm1_n sm2 sm2_n sm4 sm4_n vdd vss

* Every unit is its own instance, so that each draws its own mismatch. The
* units are long, 96 um2 (NMOS) and 52 um2 (PMOS), to buy matching with area
* at the register's gm/ID. The fine units take J from the registers' vref in
* phase A, which their size turns into 19.9 to 21.5 uA over the corners.

* ------------------------------------------------------------------------------
* memory M, x1 output
* ------------------------------------------------------------------------------

* coarse units, 5 uA each at gm/ID 7, L 16 (gmid_nmos)
XMc1a   nc1   gc     vss   vss  sg13_lv_nmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMc1b   nc1   gc     vss   vss  sg13_lv_nmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMc1c   nc1   gc     vss   vss  sg13_lv_nmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMc1d   nc1   gc     vss   vss  sg13_lv_nmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* three quarters of the register's cascode each, so Mc keeps 50 mV of
* saturation margin at ss_cold for 7.5 uA a unit
XMcn1a  d1    vcn    nc1   vss  sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMcn1b  d1    vcn    nc1   vss  sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMcn1c  d1    vcn    nc1   vss  sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMcn1d  d1    vcn    nc1   vss  sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* fine units, 5 uA each at gm/ID 10, L 4 (gmid_pmos)
XMf1a   pf1   gf     vdd   vdd  sg13_lv_pmos w=13u l=4u as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMf1b   pf1   gf     vdd   vdd  sg13_lv_pmos w=13u l=4u as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMf1c   pf1   gf     vdd   vdd  sg13_lv_pmos w=13u l=4u as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMf1d   pf1   gf     vdd   vdd  sg13_lv_pmos w=13u l=4u as=4.42p ad=4.42p ps=26.68u pd=26.68u
* a quarter of the register's cascode each, gm/ID above 14 at L 0.3 (gmid_pmos)
XMcp1a  d1    vcp    pf1   vdd  sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcp1b  d1    vcp    pf1   vdd  sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcp1c  d1    vcp    pf1   vdd  sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcp1d  d1    vcp    pf1   vdd  sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* select, 4.7 kohm at ss_cold (switch_ron), minor PMOS half
XSs1n   d1    sm1    bus   vss  sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSs1p   d1    sm1_n  bus   vdd  sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* park while deselected
XSp1n   d1    sm1_n  park  vss  sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSp1p   d1    sm1    park  vdd  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* x1/2 copy
* ------------------------------------------------------------------------------

* coarse units on the coarse gate
XMc2a   nc2   gc     vss   vss  sg13_lv_nmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMc2b   nc2   gc     vss   vss  sg13_lv_nmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* NMOS cascodes
XMcn2a  d2    vcn    nc2   vss  sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMcn2b  d2    vcn    nc2   vss  sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* fine units on the fine gate
XMf2a   pf2   gf     vdd   vdd  sg13_lv_pmos w=13u l=4u as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMf2b   pf2   gf     vdd   vdd  sg13_lv_pmos w=13u l=4u as=4.42p ad=4.42p ps=26.68u pd=26.68u
* PMOS cascodes
XMcp2a  d2    vcp    pf2   vdd  sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcp2b  d2    vcp    pf2   vdd  sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* select at 0.5 of the x1 width, so the drop equals the x1 drop
XSs2n   d2    sm2    bus   vss  sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSs2p   d2    sm2_n  bus   vdd  sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* park
XSp2n   d2    sm2_n  park  vss  sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSp2p   d2    sm2    park  vdd  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* x1/4 copy
* ------------------------------------------------------------------------------

* coarse units on the coarse gate
XMc4a   nc4   gc     vss   vss  sg13_lv_nmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* NMOS cascodes
XMcn4a  d4    vcn    nc4   vss  sg13_lv_nmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* fine units on the fine gate
XMf4a   pf4   gf     vdd   vdd  sg13_lv_pmos w=13u l=4u as=4.42p ad=4.42p ps=26.68u pd=26.68u
* PMOS cascodes
XMcp4a  d4    vcp    pf4   vdd  sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* select at 0.25 of the x1 width, so the drop equals the x1 drop
XSs4n   d4    sm4    bus   vss  sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSs4p   d4    sm4_n  bus   vdd  sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* park
XSp4n   d4    sm4_n  park  vss  sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSp4p   d4    sm4    park  vdd  sg13_lv_pmos w=0.25u l=0.3u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* ------------------------------------------------------------------------------
* write switches
* ------------------------------------------------------------------------------

* The write switches tap the bus side of the x1 select, so the select drop is the
* same in a write and in a read.

* coarse write, 4.7 kohm at ss_cold, 19 kohm um at L 0.3 (switch_ron)
XSwcn   gc    wa     bus   vss  sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSwcp   gc    wa_n   bus   vdd  sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fine reference at the coarse write's width, because the unit gates load it
* with 2.8 pF; its charge is rewritten in phase B
XSrn    gf    wa     vref  vss  sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSrp    gf    wa_n   vref  vdd  sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fine write, equal halves as in the register: its charge is the one error
* that phase B leaves, and a PMOS of half the width left M 145 nA off
XSwfn   gf    wb     bus   vss  sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSwfp   gf    wb_n   bus   vdd  sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* No hold MIM: the unit gates hold M (5.3 pF coarse, 2.8 pF fine at tt), and
* more capacitance would slow phases A and B. Their tunnelling moves the stored
* current by +19 to -38 nA over two cycles at ff_hot.

.ends zinap_multiplier
