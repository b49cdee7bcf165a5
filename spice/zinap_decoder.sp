* ------------------------------------------------------------------------------
* zinap_decoder.sp   ICW and write phases to switch drives
* ------------------------------------------------------------------------------
* ICW bit order: 0 sio, 1..6 w_a..w_f, 7..12 s_a..s_f, 13 w_m, 14 s_m1, 15 s_m2,
* 16 s_m4, 17 cmp. Each write drive is the ICW bit ANDed with its phase as a
* NAND (the complement) and an inverter (the drive), so the pair switches one
* gate delay apart. Selects follow the ICW directly and are two inverters deep.
* idle is asserted when no s bit of A..F or M, no sio and no cmp is set, so the
* bus clamp block ties the bus to park between programs. It is also asserted
* in a write while neither phase is high, so the bus enters phase B from park.

.subckt zinap_decoder icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10
+ icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb
+ wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a wa_b wa_n_b wb_b wb_n_b sel_b sel_n_b
+ wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c wa_d wa_n_d wb_d wb_n_d sel_d sel_n_d
+ wa_e wa_n_e wb_e wb_n_e sel_e sel_n_e wa_f wa_n_f wb_f wb_n_f sel_f sel_n_f
+ wa_m wa_n_m wb_m wb_n_m sm1 sm1_n sm2 sm2_n sm4 sm4_n sio sio_n cmp cmp_n
+ az az_n idle idle_n vdd vss

* ------------------------------------------------------------------------------
* phase buffers
* ------------------------------------------------------------------------------
* pha and phb each fan out to eight NAND inputs. The delay gates hold every
* write drive back, so the gap park (below) is released from the raw phase
* before any write switch closes.
xpha_dly   pha_d   pha   vdd vss sg13g2_dlygate4sd3_1
xpha_buf   pha_b   pha_d vdd vss sg13g2_buf_4
xphb_dly   phb_d   phb   vdd vss sg13g2_dlygate4sd3_1
xphb_buf   phb_b   phb_d vdd vss sg13g2_buf_4

* ------------------------------------------------------------------------------
* register A
* ------------------------------------------------------------------------------
xwa_a_nand wa_n_a icw1 pha_b vdd vss sg13g2_nand2_2
xwa_a_inv  wa_a   wa_n_a     vdd vss sg13g2_inv_2
xwb_a_nand wb_n_a icw1 phb_b vdd vss sg13g2_nand2_2
xwb_a_inv  wb_a   wb_n_a     vdd vss sg13g2_inv_2
xsel_a_n   sel_n_a icw7      vdd vss sg13g2_inv_2
xsel_a     sel_a  sel_n_a    vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* register B
* ------------------------------------------------------------------------------
xwa_b_nand wa_n_b icw2 pha_b vdd vss sg13g2_nand2_2
xwa_b_inv  wa_b   wa_n_b     vdd vss sg13g2_inv_2
xwb_b_nand wb_n_b icw2 phb_b vdd vss sg13g2_nand2_2
xwb_b_inv  wb_b   wb_n_b     vdd vss sg13g2_inv_2
xsel_b_n   sel_n_b icw8      vdd vss sg13g2_inv_2
xsel_b     sel_b  sel_n_b    vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* register C
* ------------------------------------------------------------------------------
xwa_c_nand wa_n_c icw3 pha_b vdd vss sg13g2_nand2_2
xwa_c_inv  wa_c   wa_n_c     vdd vss sg13g2_inv_2
xwb_c_nand wb_n_c icw3 phb_b vdd vss sg13g2_nand2_2
xwb_c_inv  wb_c   wb_n_c     vdd vss sg13g2_inv_2
xsel_c_n   sel_n_c icw9      vdd vss sg13g2_inv_2
xsel_c     sel_c  sel_n_c    vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* register D
* ------------------------------------------------------------------------------
xwa_d_nand wa_n_d icw4 pha_b vdd vss sg13g2_nand2_2
xwa_d_inv  wa_d   wa_n_d     vdd vss sg13g2_inv_2
xwb_d_nand wb_n_d icw4 phb_b vdd vss sg13g2_nand2_2
xwb_d_inv  wb_d   wb_n_d     vdd vss sg13g2_inv_2
xsel_d_n   sel_n_d icw10     vdd vss sg13g2_inv_2
xsel_d     sel_d  sel_n_d    vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* register E
* ------------------------------------------------------------------------------
xwa_e_nand wa_n_e icw5 pha_b vdd vss sg13g2_nand2_2
xwa_e_inv  wa_e   wa_n_e     vdd vss sg13g2_inv_2
xwb_e_nand wb_n_e icw5 phb_b vdd vss sg13g2_nand2_2
xwb_e_inv  wb_e   wb_n_e     vdd vss sg13g2_inv_2
xsel_e_n   sel_n_e icw11     vdd vss sg13g2_inv_2
xsel_e     sel_e  sel_n_e    vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* register F
* ------------------------------------------------------------------------------
xwa_f_nand wa_n_f icw6 pha_b vdd vss sg13g2_nand2_2
xwa_f_inv  wa_f   wa_n_f     vdd vss sg13g2_inv_2
xwb_f_nand wb_n_f icw6 phb_b vdd vss sg13g2_nand2_2
xwb_f_inv  wb_f   wb_n_f     vdd vss sg13g2_inv_2
xsel_f_n   sel_n_f icw12     vdd vss sg13g2_inv_2
xsel_f     sel_f  sel_n_f    vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* multiplier
* ------------------------------------------------------------------------------
xwa_m_nand wa_n_m icw13 pha_b vdd vss sg13g2_nand2_2
xwa_m_inv  wa_m   wa_n_m      vdd vss sg13g2_inv_2
xwb_m_nand wb_n_m icw13 phb_b vdd vss sg13g2_nand2_2
xwb_m_inv  wb_m   wb_n_m      vdd vss sg13g2_inv_2
xsm1_n     sm1_n  icw14       vdd vss sg13g2_inv_2
xsm1       sm1    sm1_n       vdd vss sg13g2_inv_2
xsm2_n     sm2_n  icw15       vdd vss sg13g2_inv_2
xsm2       sm2    sm2_n       vdd vss sg13g2_inv_2
xsm4_n     sm4_n  icw16       vdd vss sg13g2_inv_2
xsm4       sm4    sm4_n       vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* I/O switch and compare
* ------------------------------------------------------------------------------
* sio drives a wide transmission gate, hence the larger inverters
xsio_n     sio_n  icw0        vdd vss sg13g2_inv_4
xsio       sio    sio_n       vdd vss sg13g2_inv_4
xcmp_n     cmp_n  icw17       vdd vss sg13g2_inv_2
xcmp       cmp    cmp_n       vdd vss sg13g2_inv_2
xaz_nand   az_n   icw17 pha_b vdd vss sg13g2_nand2_2
xaz_inv    az     az_n        vdd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* idle park
* ------------------------------------------------------------------------------
* no memory, input or compare on the bus
xidle_nor1 idle_a icw0  icw7  icw8  icw9  vdd vss sg13g2_nor4_1
xidle_nor2 idle_b icw10 icw11 icw12 icw14 vdd vss sg13g2_nor4_1
xidle_nor3 idle_c icw15 icw16 icw17       vdd vss sg13g2_nor3_1
xquiet     quiet_n idle_a idle_b idle_c   vdd vss sg13g2_nand3_1

* phase gap of a write
* A phase clears at once from its raw edge, but counts as over only after its
* buffered line has fallen a further four stages, so the gap park never
* overlaps a write switch at either end of a phase.
xw_nor1    w_none_a icw1 icw2 icw3 icw4   vdd vss sg13g2_nor4_1
xw_nor2    w_none_b icw5 icw6 icw13       vdd vss sg13g2_nor3_1
xw_any     w_any  w_none_a w_none_b       vdd vss sg13g2_nand2_1
xpha_late  pha_l  pha_b                   vdd vss sg13g2_dlygate4sd1_1
xphb_late  phb_l  phb_b                   vdd vss sg13g2_dlygate4sd1_1
xpha_clear pha_c  pha   pha_l             vdd vss sg13g2_nor2_1
xphb_clear phb_c  phb   phb_l             vdd vss sg13g2_nor2_1
xgap       gap_n  w_any pha_c phb_c       vdd vss sg13g2_nand3_1

xidle_nand idle   quiet_n gap_n           vdd vss sg13g2_nand2_2
xidle_inv  idle_n idle                    vdd vss sg13g2_inv_2

.ends zinap_decoder
