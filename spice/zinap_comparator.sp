* ------------------------------------------------------------------------------
* zinap_comparator.sp   auto-zeroed inverter current comparator
* ------------------------------------------------------------------------------
* The park switch opens on az itself and the auto-zero switches on copies of az
* delayed by two and four inverters, so the charge that the park switch leaves
* on the bus is taken up by the first stage's loop before it opens.
* The inverters are long and narrow: the whole comparator averages about 5 uA
* over a compare cycle at tt, even with the stages resting near their trip points.

.subckt zinap_comparator bus park az az_n cmp_out vdd vss

* ------------------------------------------------------------------------------
* bus reset
* ------------------------------------------------------------------------------
* 19 kohm um at ss_cold, L 0.3 (switch_ron): 4 um gives 4.7 kohm
XMpark_n bus az   park vss sg13_lv_nmos w=4u   l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* minor half
XMpark_p bus az_n park vdd sg13_lv_pmos w=2u   l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* auto-zero delays
* ------------------------------------------------------------------------------
* L 1, about 0.45 ns a stage at tt
XMd1_n az1_n az    vss vss sg13_lv_nmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1_p az1_n az    vdd vdd sg13_lv_pmos w=0.6u l=1u   as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd2_n az1   az1_n vss vss sg13_lv_nmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2_p az1   az1_n vdd vdd sg13_lv_pmos w=0.6u l=1u   as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd3_n az2_n az1   vss vss sg13_lv_nmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd3_p az2_n az1   vdd vdd sg13_lv_pmos w=0.6u l=1u   as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd4_n az2   az2_n vss vss sg13_lv_nmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd4_p az2   az2_n vdd vdd sg13_lv_pmos w=0.6u l=1u   as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* first stage
* ------------------------------------------------------------------------------
* 198 fF, about 0.9 of the bus step reaches the gate
XCc1 in1 bus cap_cmim w=11.5u l=11.5u
* trip 0.51 V, 3.3 uA at tt (own op sweep)
XMi1_n out1 in1 vss vss sg13_lv_nmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1_p out1 in1 vdd vdd sg13_lv_pmos w=0.6u l=1u   as=0.204p ad=0.204p ps=1.88u pd=1.88u
* small, as its charge lands on in1 (the loop margin only needs gm x Ron below 2)
XMaz1_n in1 az1   out1 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMaz1_p in1 az1_n out1 vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* second stage
* ------------------------------------------------------------------------------
* 50 fF, several times the second stage's gate load
XCc2 in2 out1 cap_cmim w=5.8u l=5.8u
* trip 0.50 V, 1.9 uA at tt (own op sweep)
XMi2_n out2 in2 vss vss sg13_lv_nmos w=0.3u l=2u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2_p out2 in2 vdd vdd sg13_lv_pmos w=0.6u l=2u   as=0.204p ad=0.204p ps=1.88u pd=1.88u
* as the first stage's switch
XMaz2_n in2 az2   out2 vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMaz2_p in2 az2_n out2 vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* output
* ------------------------------------------------------------------------------
* NOR with az holds out3 low while the chain sits at its trip point, so the
* output stage draws no crossing current during auto-zero
* az devices short, the out2 pair matches the second stage's trip point
XMi3_pa mid3 az   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3_p  out3 out2 mid3 vdd sg13_lv_pmos w=0.6u l=2u   as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi3_n  out3 out2 vss  vss sg13_lv_nmos w=0.3u l=2u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi3_na out3 az   vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* L 0.5 keeps its crossing current near 5 uA while out3 resolves
XMi4_n cmp_out out3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi4_p cmp_out out3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends zinap_comparator
