* ------------------------------------------------------------------------------
* controller.sp   bench controller buffers, bias source and read-out
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* ICW and phase buffers
* ------------------------------------------------------------------------------
* Every ICW bit and phase leaves the ideal 1 ns edge source through two kit
* inverters, so the decoder sees real edges and a real driver.
.subckt zinap_controller s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 spha sphb icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10
+ icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb vdd vss
xs0_1 s0_b s0    vdd vss sg13g2_inv_1
xs0_2 icw0 s0_b vdd vss sg13g2_inv_1
xs1_1 s1_b s1    vdd vss sg13g2_inv_1
xs1_2 icw1 s1_b vdd vss sg13g2_inv_1
xs2_1 s2_b s2    vdd vss sg13g2_inv_1
xs2_2 icw2 s2_b vdd vss sg13g2_inv_1
xs3_1 s3_b s3    vdd vss sg13g2_inv_1
xs3_2 icw3 s3_b vdd vss sg13g2_inv_1
xs4_1 s4_b s4    vdd vss sg13g2_inv_1
xs4_2 icw4 s4_b vdd vss sg13g2_inv_1
xs5_1 s5_b s5    vdd vss sg13g2_inv_1
xs5_2 icw5 s5_b vdd vss sg13g2_inv_1
xs6_1 s6_b s6    vdd vss sg13g2_inv_1
xs6_2 icw6 s6_b vdd vss sg13g2_inv_1
xs7_1 s7_b s7    vdd vss sg13g2_inv_1
xs7_2 icw7 s7_b vdd vss sg13g2_inv_1
xs8_1 s8_b s8    vdd vss sg13g2_inv_1
xs8_2 icw8 s8_b vdd vss sg13g2_inv_1
xs9_1 s9_b s9    vdd vss sg13g2_inv_1
xs9_2 icw9 s9_b vdd vss sg13g2_inv_1
xs10_1 s10_b s10    vdd vss sg13g2_inv_1
xs10_2 icw10 s10_b vdd vss sg13g2_inv_1
xs11_1 s11_b s11    vdd vss sg13g2_inv_1
xs11_2 icw11 s11_b vdd vss sg13g2_inv_1
xs12_1 s12_b s12    vdd vss sg13g2_inv_1
xs12_2 icw12 s12_b vdd vss sg13g2_inv_1
xs13_1 s13_b s13    vdd vss sg13g2_inv_1
xs13_2 icw13 s13_b vdd vss sg13g2_inv_1
xs14_1 s14_b s14    vdd vss sg13g2_inv_1
xs14_2 icw14 s14_b vdd vss sg13g2_inv_1
xs15_1 s15_b s15    vdd vss sg13g2_inv_1
xs15_2 icw15 s15_b vdd vss sg13g2_inv_1
xs16_1 s16_b s16    vdd vss sg13g2_inv_1
xs16_2 icw16 s16_b vdd vss sg13g2_inv_1
xs17_1 s17_b s17    vdd vss sg13g2_inv_1
xs17_2 icw17 s17_b vdd vss sg13g2_inv_1
xpha_1 spha_b spha  vdd vss sg13g2_inv_1
xpha_2 pha  spha_b vdd vss sg13g2_inv_1
xphb_1 sphb_b sphb  vdd vss sg13g2_inv_1
xphb_2 phb  sphb_b vdd vss sg13g2_inv_1
.ends zinap_controller

* ------------------------------------------------------------------------------
* ICW and phase drive through a source resistance
* ------------------------------------------------------------------------------
* Every ICW bit and phase reaches the decoder from its 1 ns edge source through
* 1 kohm, in place of the two inverters above, which cost about 15 % of a run.
* level scales every source, so the controller's outputs rise with its supply
* (level follows vdd) or stay low until it starts (level steps to one).
.subckt zinap_drive s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 spha sphb level icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10
+ icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb
bs0    ds0    0 v = v(s0) * v(level)
rs0    ds0    icw0   1k
bs1    ds1    0 v = v(s1) * v(level)
rs1    ds1    icw1   1k
bs2    ds2    0 v = v(s2) * v(level)
rs2    ds2    icw2   1k
bs3    ds3    0 v = v(s3) * v(level)
rs3    ds3    icw3   1k
bs4    ds4    0 v = v(s4) * v(level)
rs4    ds4    icw4   1k
bs5    ds5    0 v = v(s5) * v(level)
rs5    ds5    icw5   1k
bs6    ds6    0 v = v(s6) * v(level)
rs6    ds6    icw6   1k
bs7    ds7    0 v = v(s7) * v(level)
rs7    ds7    icw7   1k
bs8    ds8    0 v = v(s8) * v(level)
rs8    ds8    icw8   1k
bs9    ds9    0 v = v(s9) * v(level)
rs9    ds9    icw9   1k
bs10   ds10   0 v = v(s10) * v(level)
rs10   ds10   icw10  1k
bs11   ds11   0 v = v(s11) * v(level)
rs11   ds11   icw11  1k
bs12   ds12   0 v = v(s12) * v(level)
rs12   ds12   icw12  1k
bs13   ds13   0 v = v(s13) * v(level)
rs13   ds13   icw13  1k
bs14   ds14   0 v = v(s14) * v(level)
rs14   ds14   icw14  1k
bs15   ds15   0 v = v(s15) * v(level)
rs15   ds15   icw15  1k
bs16   ds16   0 v = v(s16) * v(level)
rs16   ds16   icw16  1k
bs17   ds17   0 v = v(s17) * v(level)
rs17   ds17   icw17  1k
bspha  dspha  0 v = v(spha) * v(level)
rspha  dspha  pha    1k
bsphb  dsphb  0 v = v(sphb) * v(level)
rsphb  dsphb  phb    1k
.ends zinap_drive

* ------------------------------------------------------------------------------
* bias current source
* ------------------------------------------------------------------------------
* 10 uA from the supply into ibias, with 100 Mohm of source resistance, rising
* from zero with the supply over tramp
.subckt zinap_bias_source ibias vdd
ibias vdd ibias dc 10u pwl(0 0 {tramp} 10u)
rbias vdd ibias 100meg
.ends zinap_bias_source

* ------------------------------------------------------------------------------
* input source and read-out switch
* ------------------------------------------------------------------------------
* The input is a cascoded pixel source: 100 Mohm and 0.5 pF, with its
* resistance returned to ret, a fixed source at vref's operating point, so
* that it delivers IN at vref. Node iin carries IN in volts per microampere.
* While enable is high the read-out switch joins io to meter, where the
* deck's ammeter holds it.
.subckt zinap_port io ret iin enable meter
bin   0 io          i = v(iin) * 1e-6
rin   io ret        100meg
cin   io 0          0.5p
sread io meter enable 0 readout_switch
.model readout_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
.ends zinap_port
