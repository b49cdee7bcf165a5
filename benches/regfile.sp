ZINAP register file alone: A to F each written with +10, -10 and 0 uA and read back
* ------------------------------------------------------------------------------
* regfile.sp   single-transfer error of every register
* ------------------------------------------------------------------------------
.include benches/include/controller.sp
.include spice/zinap_bias.sp
.include spice/zinap_io_switch.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle 0 clear; then for IN = +10, -10 and 0 uA in turn, register r (0 to 5)
* is written in cycle 1 + 2r + 12k and read in cycle 2 + 2r + 12k
.param tc = 200n
.param tr = 1n

* ------------------------------------------------------------------------------
* power-up, reset and ICW drive
* ------------------------------------------------------------------------------
* vdd and ibias rise from zero over tramp, and the ICW drive rises with vdd.
* Every source holds its first level until t0, so the clear word stays in
* phase A for treset after the ramp. The cycles count from t0.
.param tramp  = 200n
.param treset = 1u
.param t0     = {tramp + treset}
.csparam t0   = {t0}

vdd    vdd    0 dc {vdd} pwl(0 0 {tramp} {vdd})
xibias ibias vdd zinap_bias_source
vlevel level  0 dc 1 pwl(0 0 {tramp} 1)
xbias  ibias vref vcn vcp park vbn_dac vbp_dac vdd 0 zinap_bias

xdrive s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 spha sphb
+ level icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10 icw11 icw12 icw13
+ icw14 icw15 icw16 icw17 pha phb zinap_drive

vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
* sio: cycles 1 to 36
vs0  s0   0 pwl(0 0 {tc} 0 {tc+tr} {vdd}) td={t0}
* w_a: cycles 0, 1, 13, 25
vs1  s1   0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr}
+ 0 {25*tc} 0 {25*tc+tr} {vdd} {26*tc} {vdd} {26*tc+tr} 0) td={t0}
* w_b: cycles 0, 3, 15, 27
vs2  s2   0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {15*tc} 0 {15*tc+tr} {vdd} {16*tc} {vdd} {16*tc+tr} 0 {27*tc} 0 {27*tc+tr} {vdd} {28*tc} {vdd}
+ {28*tc+tr} 0) td={t0}
* w_c: cycles 0, 5, 17, 29
vs3  s3   0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0
+ {17*tc} 0 {17*tc+tr} {vdd} {18*tc} {vdd} {18*tc+tr} 0 {29*tc} 0 {29*tc+tr} {vdd} {30*tc} {vdd}
+ {30*tc+tr} 0) td={t0}
* w_d: cycles 0, 7, 19, 31
vs4  s4   0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0
+ {19*tc} 0 {19*tc+tr} {vdd} {20*tc} {vdd} {20*tc+tr} 0 {31*tc} 0 {31*tc+tr} {vdd} {32*tc} {vdd}
+ {32*tc+tr} 0) td={t0}
* w_e: cycles 0, 9, 21, 33
vs5  s5   0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {9*tc} 0 {9*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0
+ {21*tc} 0 {21*tc+tr} {vdd} {22*tc} {vdd} {22*tc+tr} 0 {33*tc} 0 {33*tc+tr} {vdd} {34*tc} {vdd}
+ {34*tc+tr} 0) td={t0}
* w_f: cycles 0, 11, 23, 35
vs6  s6   0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {11*tc} 0 {11*tc+tr} {vdd} {12*tc} {vdd} {12*tc+tr}
+ 0 {23*tc} 0 {23*tc+tr} {vdd} {24*tc} {vdd} {24*tc+tr} 0 {35*tc} 0 {35*tc+tr} {vdd} {36*tc} {vdd}
+ {36*tc+tr} 0) td={t0}
* s_a: cycles 0, 1, 2, 13, 14, 25, 26
vs7  s7   0 pwl(0 {vdd} {3*tc} {vdd} {3*tc+tr} 0 {13*tc} 0 {13*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr}
+ 0 {25*tc} 0 {25*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0) td={t0}
* s_b: cycles 0, 3, 4, 15, 16, 27, 28
vs8  s8   0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0
+ {15*tc} 0 {15*tc+tr} {vdd} {17*tc} {vdd} {17*tc+tr} 0 {27*tc} 0 {27*tc+tr} {vdd} {29*tc} {vdd}
+ {29*tc+tr} 0) td={t0}
* s_c: cycles 0, 5, 6, 17, 18, 29, 30
vs9  s9   0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0
+ {17*tc} 0 {17*tc+tr} {vdd} {19*tc} {vdd} {19*tc+tr} 0 {29*tc} 0 {29*tc+tr} {vdd} {31*tc} {vdd}
+ {31*tc+tr} 0) td={t0}
* s_d: cycles 0, 7, 8, 19, 20, 31, 32
vs10 s10  0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0
+ {19*tc} 0 {19*tc+tr} {vdd} {21*tc} {vdd} {21*tc+tr} 0 {31*tc} 0 {31*tc+tr} {vdd} {33*tc} {vdd}
+ {33*tc+tr} 0) td={t0}
* s_e: cycles 0, 9, 10, 21, 22, 33, 34
vs11 s11  0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {9*tc} 0 {9*tc+tr} {vdd} {11*tc} {vdd} {11*tc+tr} 0
+ {21*tc} 0 {21*tc+tr} {vdd} {23*tc} {vdd} {23*tc+tr} 0 {33*tc} 0 {33*tc+tr} {vdd} {35*tc} {vdd}
+ {35*tc+tr} 0) td={t0}
* s_f: cycles 0, 11, 12, 23, 24, 35, 36
vs12 s12  0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {11*tc} 0 {11*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr}
+ 0 {23*tc} 0 {23*tc+tr} {vdd} {25*tc} {vdd} {25*tc+tr} 0 {35*tc} 0 {35*tc+tr} {vdd} {37*tc} {vdd}
+ {37*tc+tr} 0) td={t0}
vs13 s13  0 0
vs14 s14  0 0
vs15 s15  0 0
vs16 s16  0 0
vs17 s17  0 0

* ------------------------------------------------------------------------------
* drives, as the decoder gates them, from kit cells
* ------------------------------------------------------------------------------
.subckt regfile_drive w s pha_b phb_b wa wa_n wb wb_n sel sel_n vdd vss
xwa_nand wa_n  w pha_b vdd vss sg13g2_nand2_2
xwa_inv  wa    wa_n    vdd vss sg13g2_inv_2
xwb_nand wb_n  w phb_b vdd vss sg13g2_nand2_2
xwb_inv  wb    wb_n    vdd vss sg13g2_inv_2
xsel_n   sel_n s       vdd vss sg13g2_inv_2
xsel     sel   sel_n   vdd vss sg13g2_inv_2
.ends regfile_drive

xpha_buf pha_b pha vdd 0 sg13g2_buf_4
xphb_buf phb_b phb vdd 0 sg13g2_buf_4
xdrive_a icw1 icw7  pha_b phb_b wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a vdd 0 regfile_drive
xdrive_b icw2 icw8  pha_b phb_b wa_b wa_n_b wb_b wb_n_b sel_b sel_n_b vdd 0 regfile_drive
xdrive_c icw3 icw9  pha_b phb_b wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c vdd 0 regfile_drive
xdrive_d icw4 icw10 pha_b phb_b wa_d wa_n_d wb_d wb_n_d sel_d sel_n_d vdd 0 regfile_drive
xdrive_e icw5 icw11 pha_b phb_b wa_e wa_n_e wb_e wb_n_e sel_e sel_n_e vdd 0 regfile_drive
xdrive_f icw6 icw12 pha_b phb_b wa_f wa_n_f wb_f wb_n_f sel_f sel_n_f vdd 0 regfile_drive
xsio_n   sio_n icw0  vdd 0 sg13g2_inv_2
xsio     sio   sio_n vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* register file, I/O switch and port
* ------------------------------------------------------------------------------
xregfile bus park vref vcn vcp wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a wa_b wa_n_b
+ wb_b wb_n_b sel_b sel_n_b wa_c wa_n_c wb_c wb_n_c sel_c sel_n_c wa_d wa_n_d
+ wb_d wb_n_d sel_d sel_n_d wa_e wa_n_e wb_e wb_n_e sel_e sel_n_e wa_f wa_n_f
+ wb_f wb_n_f sel_f sel_n_f vdd 0 zinap_regfile
xio_switch io bus sio sio_n vdd 0 zinap_io_switch

* IN in write cycles only, +10 then -10 then 0 uA
vwrite write 0 pulse(0 1 {t0+tc} {tr} {tr} {tc-tr} {2*tc})
vinput input 0 pwl(0 10 {13*tc} 10 {13*tc+tr} -10 {25*tc} -10 {25*tc+tr} 0) td={t0}
biin   iin   0 v = v(write) * v(input)
vread  read  0 pulse(0 1 {t0+2*tc} {tr} {tr} {tc-tr} {2*tc})
.include benches/include/ammeter.sp

.save i(vmeter) v(bus) v(vref)

* KLU and trapezoidal integration (design notes, 10.2). A 20 ns step limit
* moved sd_error_pct at ss_cold by 0.012 %FS, so the step stays at 2 ns.
.option klu method=trap

.control
let tstop = t0 + 7.4u
tran 2n $&tstop
let failed = 0
let sdmax = 0
foreach register 0 1 2 3 4 5
  let error = vector(3)
  let index = 0
  foreach value 10 -10 0
    let finish = t0 + (3 + 2 * $register + 12 * index) * 200n
    let start = finish - 20n
    let out = 1e99
    meas tran out avg i(vmeter) from=$&start to=$&finish
    if out > 1e98
      let failed = 1
    end
    let error[index] = out + $value * 1e-6
    let index = index + 1
  end
  let deviation = max(abs(error[0] - error[2]), abs(error[1] - error[2]))
  if deviation > sdmax
    let sdmax = deviation
  end
  let error_na = error * 1e9
  echo "register $register: error at +10, -10, 0 uA $&error_na nA"
end
if failed > 0
  echo "regfile: a measure failed"
else
  let sd_error_pct = sdmax / 10e-6 * 100
  echo "sd_error_pct = $&sd_error_pct"
end
.endc
.end
