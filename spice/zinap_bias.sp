* ------------------------------------------------------------------------------
* zinap_bias.sp   reference, cascode and park bias from ibias
* ------------------------------------------------------------------------------

.subckt zinap_bias ibias vref vcn vcp park vbn_dac vbp_dac vdd vss

* Every mirror ratio is a count of identical fingers, because a single wide
* device carries up to twice the current of its narrow fingers added up.
* Fingered devices take the junction areas of the kit's finger formula.

* ------------------------------------------------------------------------------
* NMOS reference and sinks, 1u/4u fingers at 0.5 uA
* ------------------------------------------------------------------------------

* 0.5 uA/um at L 4, L long for low channel-length modulation
XMref  ibias   ibias   vss     vss     sg13_lv_nmos w=20u  l=4u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
* 10 uA, the replica current
XMsref nref    ibias   vss     vss     sg13_lv_nmos w=20u  l=4u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
* 1.5 uA for the DAC PMOS diode
XMsdac ndac    ibias   vss     vss     sg13_lv_nmos w=3u   l=4u ng=3  as=0.72p ad=0.72p ps=5.44u pd=5.44u

* Cascodes on vcn hold both sinks near the reference's own drain voltage, because
* channel-length modulation alone put 12 to 14 % on their currents.
XMkref vref_r  vcn     nref    vss     sg13_lv_nmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMkdac vbp_dac vcn     ndac    vss     sg13_lv_nmos w=1u   l=1u   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* vref_r, half-width replica of Mf and its cascode at 10 uA
* ------------------------------------------------------------------------------

* same current density as the register's Mf at J = 20 uA
XMfr   prep    vref_r  vdd     vdd     sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half of the register's cascode
XMcpr  vref_r  vcp     prep    vdd     sg13_lv_pmos w=8u   l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* trim DAC diodes, ten 1u/4u fingers at 150 nA
* ------------------------------------------------------------------------------

XMdbp  vbp_dac vbp_dac vdd     vdd     sg13_lv_pmos w=10u  l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMsbn  vbn_dac vbp_dac vdd     vdd     sg13_lv_pmos w=10u  l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMdbn  vbn_dac vbn_dac vss     vss     sg13_lv_nmos w=10u  l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u

* ------------------------------------------------------------------------------
* cascode gate voltages
* ------------------------------------------------------------------------------

* Each cascode line has its own branch of ibias and several times its first
* diode current, because every bus transition kicks it through the cascodes'
* overlap capacitance and a held read moves 10 to 12 nA per mV of vcn.

* 8 uA, four times the first diode
XMscp  vcp     ibias   vss     vss     sg13_lv_nmos w=16u  l=4u ng=16  as=3.34p ad=3.04p ps=24.68u pd=22.08u
* four 0.5u/2u fingers at the first diode's density, so vdd - vcp stays at
* 0.76, 0.79 and 0.72 V at tt, ss_cold and ff_hot
XMdcp  vcp     vcp     vdd     vdd     sg13_lv_pmos w=2u   l=2u ng=4  as=0.53p ad=0.38p ps=5.12u pd=3.52u
XCcp   vcp     vdd     cap_cmim w=12u l=12u

* PMOS line for vcn and the park amplifier, 2 uA
XMspl  vbp     ibias   vss     vss     sg13_lv_nmos w=4u   l=4u ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMdpl  vbp     vbp     vdd     vdd     sg13_lv_pmos w=4u   l=2u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u

* about 13.5 uA into vcn, six times the line
XMscn  vcn     vbp     vdd     vdd     sg13_lv_pmos w=24u  l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* 0.3u/8u fingers at the first diode's 1.5 uA, so vcn stays at 0.69, 0.71 and
* 0.69 V at tt, ss_cold and ff_hot. Nine of them, because the line's sink has no
* cascode and carries 5 to 20 % more than its 2 uA (note 1.4).
XMdcn  vcn     vcn     vss     vss     sg13_lv_nmos w=2.7u l=8u ng=9 as=0.558p ad=0.558p ps=6.72u pd=6.72u
XCcn   vcn     vss     cap_cmim w=12u l=12u

* ------------------------------------------------------------------------------
* vref and park drivers
* ------------------------------------------------------------------------------
* vref is the replica buffered, because every fine gate takes it in phase A,
* all seven at once in the reset, where the replica's 10 uA could not bring
* them down from vdd (design notes, 13). Those gates need 7.8 pF where park's
* 2.4 pF left 40 degrees at ff_hot.
xvref  vref_r vref vref vbp vbn_dac vbp_dac vdd vss zinap_park_driver cc_side=72u
xpark  vref_r park park vbp vbn_dac vbp_dac vdd vss zinap_park_driver cc_side=40u

.ends zinap_bias

* ------------------------------------------------------------------------------
* park driver, error amplifier on vref and class-AB followers
* ------------------------------------------------------------------------------
* The amplifier moves the followers' level-shift node (va) until sense sits at
* vref. sense and park are separate pins only so that a testbench can break
* the loop; the bias block joins them.
.subckt zinap_park_driver vref sense park vbp vbn_dac vbp_dac vdd vss cc_side=40u

* 8 uA tail from the PMOS line
XMtail ntail   vbp     vdd     vdd     sg13_lv_pmos w=16u  l=2u ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
* PMOS pair in weak inversion, gm/ID above 20, body on the tail for
* headroom at ss_cold
XMin1  nout1   vref    ntail   ntail   sg13_lv_pmos w=64u  l=1u ng=8  as=14.6p ad=12.2p ps=83.64u pd=67.04u
XMin2  va      sense   ntail   ntail   sg13_lv_pmos w=64u  l=1u ng=8  as=14.6p ad=12.2p ps=83.64u pd=67.04u
* NMOS mirror load, long and strongly inverted, because its drains sit 0.3 to
* 0.5 V apart and a wide pair at L 4 mirrored 8 to 12 % high
XMld1  nout1   nout1   vss     vss     sg13_lv_nmos w=2u   l=8u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld2  va      nout1   vss     vss     sg13_lv_nmos w=2u   l=8u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dominant pole, a square MIM of side cc_side: 2.4 pF for park gives 60
* degrees (1.2 pF gave 53 degrees at tt)
XCc    va      vss     cap_cmim w={cc_side} l={cc_side}

* 1.5 uA into each level shift
XMsgn  vgn     vbp_dac vdd     vdd     sg13_lv_pmos w=10u  l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
* vgp sits near 60 mV at ss_cold, so its sink runs in weak inversion like the DAC diode
XMsgp  vgp     vbn_dac vss     vss     sg13_lv_nmos w=10u  l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u

* Both level shifts hang on va with equal currents, so the amplifier carries
* only their difference.
XMln   vgn     vgn     va      vss     sg13_lv_nmos w=4u   l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* body on the source to lower the PMOS threshold
XMlp   vgp     vgp     va      va      sg13_lv_pmos w=24u  l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* eight fingers of each level shift, 12 to 17 uA quiescent. The PMOS is
* wide and short because it must sink 77.5 uA at ss_cold with its gate near 0 V.
XMon   vdd     vgn     park    vss     sg13_lv_nmos w=32u  l=0.5u ng=16  as=6.68p ad=6.08p ps=42.68u pd=38.08u
XMop   vss     vgp     park    park    sg13_lv_pmos w=192u l=0.5u ng=32  as=38.3p ad=36.5p ps=216.8u pd=204.2u
XCpk   park    vss     cap_cmim w=14u l=14u

.ends zinap_park_driver
