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
.subckt zinap_drive s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 spha sphb icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10
+ icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb
rs0   s0     icw0    1k
rs1   s1     icw1    1k
rs2   s2     icw2    1k
rs3   s3     icw3    1k
rs4   s4     icw4    1k
rs5   s5     icw5    1k
rs6   s6     icw6    1k
rs7   s7     icw7    1k
rs8   s8     icw8    1k
rs9   s9     icw9    1k
rs10  s10    icw10   1k
rs11  s11    icw11   1k
rs12  s12    icw12   1k
rs13  s13    icw13   1k
rs14  s14    icw14   1k
rs15  s15    icw15   1k
rs16  s16    icw16   1k
rs17  s17    icw17   1k
rpha  spha   pha     1k
rphb  sphb   phb     1k
.ends zinap_drive

* ------------------------------------------------------------------------------
* bias current source
* ------------------------------------------------------------------------------
* 10 uA from the supply into ibias, with 100 Mohm of source resistance
.subckt zinap_bias_source ibias vdd
ibias vdd ibias 10u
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
