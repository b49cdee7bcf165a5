ZINAP droop under compares: A and B held while E is compared 25 times
* ------------------------------------------------------------------------------
* droop_compare.sp   held-current droop during full-scale compares
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle 0 clear, 1 A<-+10 uA, 2 B<--10 uA, 3 read A, 4 read B, 5 E<-+10 uA,
* 6..30 compare E, 31 read A, 32 read B
.param tc = 200n
.param tr = 1n

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha and the clear word hold through the reset, until t0
vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
* sio: cycles 1, 2, 3, 4, 5, 31, 32
vs0  s0  0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0 {31*tc} 0 {31*tc+tr} {vdd} {33*tc}
+ {vdd} {33*tc+tr} 0) td={t0}
* w_a: cycles 0, 1
vs1  s1  0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0) td={t0}
* w_b: cycles 0, 2
vs2  s2  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0) td={t0}
* w_c: cycles 0
vs3  s3  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_d: cycles 0
vs4  s4  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_e: cycles 0, 5
vs5  s5  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0) td={t0}
* w_f: cycles 0
vs6  s6  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_a: cycles 0, 1, 3, 31
vs7  s7  0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {31*tc} 0 {31*tc+tr} {vdd} {32*tc} {vdd} {32*tc+tr} 0) td={t0}
* s_b: cycles 0, 2, 4, 32
vs8  s8  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0 {4*tc}
+ 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0 {32*tc} 0 {32*tc+tr} {vdd} {33*tc} {vdd} {33*tc+tr} 0) td={t0}
* s_c: cycles 0
vs9  s9  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_d: cycles 0
vs10 s10 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_e: cycles 0, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30
vs11 s11 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {31*tc} {vdd} {31*tc+tr} 0) td={t0}
* s_f: cycles 0
vs12 s12 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_m: cycles 0
vs13 s13 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_m1: cycles 0
vs14 s14 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
vs15 s15 0 0
vs16 s16 0 0
* cmp: cycles 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30
vs17 s17 0 pwl(0 0 {6*tc} 0 {6*tc+tr} {vdd} {31*tc} {vdd} {31*tc+tr} 0) td={t0}

* ------------------------------------------------------------------------------
* inputs in cycles 1, 2 and 5, read-out in cycles 3, 4, 31 and 32
* ------------------------------------------------------------------------------
viin  iin  0 pwl(0 0 {tc} 0 {tc+tr} 10 {2*tc} 10 {2*tc+tr} -10 {3*tc} -10 {3*tc+tr} 0
+ {5*tc} 0 {5*tc+tr} 10 {6*tc} 10 {6*tc+tr} 0) td={t0}
vread read 0 pwl(0 0 {3*tc} 0 {3*tc+tr} 1 {5*tc} 1 {5*tc+tr} 0 {31*tc} 0 {31*tc+tr} 1) td={t0}

.save v(io) v(vref) i(vmeter) v(xcore.bus) v(cmp_out)

* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)
.option klu

.control
let t_stop = t0 + 6.6u
tran 1n $&t_stop 0 20n
let a_before = 1e99
let b_before = 1e99
let a_after = 1e99
let b_after = 1e99
let a_from = t0 + 780n
let a_to = t0 + 800n
let b_from = t0 + 980n
let b_to = t0 + 1000n
meas tran a_before avg i(vmeter) from=$&a_from to=$&a_to
meas tran b_before avg i(vmeter) from=$&b_from to=$&b_to
let a_from = t0 + 6380n
let a_to = t0 + 6400n
let b_from = t0 + 6580n
let b_to = t0 + 6600n
meas tran a_after  avg i(vmeter) from=$&a_from to=$&a_to
meas tran b_after  avg i(vmeter) from=$&b_from to=$&b_to
if a_before > 1e98 | b_before > 1e98 | a_after > 1e98 | b_after > 1e98
  echo "droop_compare: a measure failed"
else
  let droop_a_na = (a_after - a_before) * 1e9
  let droop_b_na = (b_after - b_before) * 1e9
  let droop_pct = abs(droop_a_na) / 10e3 * 100
  if abs(droop_b_na) > abs(droop_a_na)
    let droop_pct = abs(droop_b_na) / 10e3 * 100
  end
  echo "droop_a_na = $&droop_a_na"
  echo "droop_b_na = $&droop_b_na"
  echo "droop_pct = $&droop_pct"
end
.endc
.end
