* ------------------------------------------------------------------------------
* zinap_bias.sp   reference, cascode and park bias from ibias
* ------------------------------------------------------------------------------

.subckt zinap_bias ibias vref vref_m vcn vcp park vbn_dac vbp_dac vdd vss

* Every mirror ratio is a count of identical fingers, because a single wide
* device carries up to twice the current of its narrow fingers added up.
* Fingered devices take the junction areas of the kit's finger formula.

* ------------------------------------------------------------------------------
* NMOS reference and sinks, 1u/4u fingers at 0.5 uA
* ------------------------------------------------------------------------------

* 0.5 uA/um at L 4, L long for low channel-length modulation
XMref  ibias   ibias   vss     vss     sg13_lv_nmos w=20u  l=4u ng=20 as=4.1p  ad=3.8p  ps=30.2u pd=27.6u
* 10 uA, the replica currents
XMsref nref    ibias   vss     vss     sg13_lv_nmos w=20u  l=4u ng=20 as=4.1p  ad=3.8p  ps=30.2u pd=27.6u
XMsrm  nrefm   ibias   vss     vss     sg13_lv_nmos w=20u  l=4u ng=20 as=4.1p  ad=3.8p  ps=30.2u pd=27.6u
* 2 uA for the vcp diode
XMscp  vcp     ibias   vss     vss     sg13_lv_nmos w=4u   l=4u ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
* 1.5 uA for the DAC PMOS diode
XMsdac ndac    ibias   vss     vss     sg13_lv_nmos w=3u   l=4u ng=3  as=0.72p ad=0.72p ps=5.44u pd=5.44u

* Cascodes on vcn hold both sinks near the reference's own drain voltage, because
* channel-length modulation alone put 12 to 14 % on their currents.
XMkref vref    vcn     nref    vss     sg13_lv_nmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMkrm  vref_m  vcn     nrefm   vss     sg13_lv_nmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMkdac vbp_dac vcn     ndac    vss     sg13_lv_nmos w=1u   l=1u   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* vref, half-width replica of Mf and its cascode at 10 uA
* ------------------------------------------------------------------------------

* same current density as the register's Mf at J = 20 uA
XMfr   prep    vref    vdd     vdd     sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half of the register's cascode
XMcpr  vref    vcp     prep    vdd     sg13_lv_pmos w=8u   l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* vref_m, two of the multiplier's fine units and their cascodes at 10 uA
* ------------------------------------------------------------------------------

* M's fine units are drawn at L 4, so they need their own gate voltage for J
XMfra  prepm   vref_m  vdd     vdd     sg13_lv_pmos w=13u  l=4u   as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMfrb  prepm   vref_m  vdd     vdd     sg13_lv_pmos w=13u  l=4u   as=4.42p ad=4.42p ps=26.68u pd=26.68u
* two of M's unit cascodes
XMcpma vref_m  vcp     prepm   vdd     sg13_lv_pmos w=4u   l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcpmb vref_m  vcp     prepm   vdd     sg13_lv_pmos w=4u   l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* trim DAC diodes, ten 1u/4u fingers at 150 nA
* ------------------------------------------------------------------------------

XMdbp  vbp_dac vbp_dac vdd     vdd     sg13_lv_pmos w=10u  l=4u ng=10 as=2.2p  ad=1.9p  ps=16.4u pd=13.8u
XMsbn  vbn_dac vbp_dac vdd     vdd     sg13_lv_pmos w=10u  l=4u ng=10 as=2.2p  ad=1.9p  ps=16.4u pd=13.8u
XMdbn  vbn_dac vbn_dac vss     vss     sg13_lv_nmos w=10u  l=4u ng=10 as=2.2p  ad=1.9p  ps=16.4u pd=13.8u

* ------------------------------------------------------------------------------
* cascode gate voltages
* ------------------------------------------------------------------------------

* strongly inverted, vdd - vcp is 0.76, 0.79 and 0.72 V at tt, ss_cold, ff_hot
XMdcp  vcp     vcp     vdd     vdd     sg13_lv_pmos w=0.5u l=2u   as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCcp   vcp     vdd     cap_cmim w=12u l=12u

* 1.5 uA, one more DAC-type PMOS
XMscn  vcn     vbp_dac vdd     vdd     sg13_lv_pmos w=10u  l=4u ng=10 as=2.2p  ad=1.9p  ps=16.4u pd=13.8u
* long and narrow so vcn stays between 0.68 and 0.72 V at the three corners
XMdcn  vcn     vcn     vss     vss     sg13_lv_nmos w=0.3u l=8u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCcn   vcn     vss     cap_cmim w=12u l=12u

* ------------------------------------------------------------------------------
* park, class-AB source followers
* ------------------------------------------------------------------------------

* 1.5 uA into each level shift
XMsgn  vgn     vbp_dac vdd     vdd     sg13_lv_pmos w=10u  l=4u ng=10 as=2.2p  ad=1.9p  ps=16.4u pd=13.8u
* vgp sits near 60 mV at ss_cold, so its sink runs in weak inversion like the DAC diode
XMsgp  vgp     vbn_dac vss     vss     sg13_lv_nmos w=10u  l=4u ng=10 as=2.2p  ad=1.9p  ps=16.4u pd=13.8u

* Both level shifts hang on vref with equal currents, so the replica current is unchanged.
XMln   vgn     vgn     vref    vss     sg13_lv_nmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
* body on the source to lower the PMOS threshold
XMlp   vgp     vgp     vref    vref    sg13_lv_pmos w=6u   l=1u   as=2.04p ad=2.04p ps=12.68u pd=12.68u

* eight fingers of each level shift, 10 to 15 uA quiescent
XMon   vdd     vgn     park    vss     sg13_lv_nmos w=16u  l=1u ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMop   vss     vgp     park    park    sg13_lv_pmos w=48u  l=1u ng=8  as=10.9p ad=9.12p ps=63.64u pd=51.04u
XCpk   park    vss     cap_cmim w=14u l=14u

.ends zinap_bias
