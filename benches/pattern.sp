ZINAP pattern: six currents moved through M into A..F and read back
* ------------------------------------------------------------------------------
* pattern.sp   register file write and read-back of six currents
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle 0 clear; 2k+1 M<-IN_k, 2k+2 X<-M for X = A..F; 13..18 read A..F
.param tc = 200n
.param tr = 1n

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha and the clear word hold through the reset, until t0
vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
* sio: cycles 1, 3, 5, 7, 9, 11, 13, 14, 15, 16, 17, 18
vs0  s0  0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc}
+ {vdd} {4*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd}
+ {8*tc} {vdd} {8*tc+tr} 0 {9*tc} 0 {9*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0 {11*tc} 0 {11*tc+tr}
+ {vdd} {12*tc} {vdd} {12*tc+tr} 0 {13*tc} 0 {13*tc+tr} {vdd} {19*tc} {vdd} {19*tc+tr} 0) td={t0}
* w_a: cycles 0, 2
vs1  s1  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0) td={t0}
* w_b: cycles 0, 4
vs2  s2  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0) td={t0}
* w_c: cycles 0, 6
vs3  s3  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {6*tc} 0 {6*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0) td={t0}
* w_d: cycles 0, 8
vs4  s4  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {8*tc} 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0) td={t0}
* w_e: cycles 0, 10
vs5  s5  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {10*tc} 0 {10*tc+tr} {vdd} {11*tc} {vdd} {11*tc+tr} 0) td={t0}
* w_f: cycles 0, 12
vs6  s6  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0) td={t0}
* s_a: cycles 0, 2, 13
vs7  s7  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0) td={t0}
* s_b: cycles 0, 4, 14
vs8  s8  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0
+ {14*tc} 0 {14*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0) td={t0}
* s_c: cycles 0, 6, 15
vs9  s9  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {6*tc} 0 {6*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0
+ {15*tc} 0 {15*tc+tr} {vdd} {16*tc} {vdd} {16*tc+tr} 0) td={t0}
* s_d: cycles 0, 8, 16
vs10 s10 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {8*tc} 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0
+ {16*tc} 0 {16*tc+tr} {vdd} {17*tc} {vdd} {17*tc+tr} 0) td={t0}
* s_e: cycles 0, 10, 17
vs11 s11 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {10*tc} 0 {10*tc+tr} {vdd} {11*tc} {vdd} {11*tc+tr} 0
+ {17*tc} 0 {17*tc+tr} {vdd} {18*tc} {vdd} {18*tc+tr} 0) td={t0}
* s_f: cycles 0, 12, 18
vs12 s12 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0
+ {18*tc} 0 {18*tc+tr} {vdd} {19*tc} {vdd} {19*tc+tr} 0) td={t0}
* w_m: cycles 0, 1, 3, 5, 7, 9, 11
vs13 s13 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr}
+ 0 {9*tc} 0 {9*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0 {11*tc} 0 {11*tc+tr} {vdd} {12*tc} {vdd}
+ {12*tc+tr} 0) td={t0}
* s_m1: cycles 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12
vs14 s14 0 pwl(0 {vdd} {13*tc} {vdd} {13*tc+tr} 0) td={t0}
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0

* ------------------------------------------------------------------------------
* inputs in odd cycles 1..11, read-out in cycles 13..18
* ------------------------------------------------------------------------------
* A..F get 10, -7.5, 5, -2.5, 7.5, -10 uA
viin  iin  0 pwl(0 0 {tc} 0 {tc+tr} 10 {2*tc} 10 {2*tc+tr} 0
+ {3*tc} 0 {3*tc+tr} -7.5 {4*tc} -7.5 {4*tc+tr} 0
+ {5*tc} 0 {5*tc+tr} 5 {6*tc} 5 {6*tc+tr} 0
+ {7*tc} 0 {7*tc+tr} -2.5 {8*tc} -2.5 {8*tc+tr} 0
+ {9*tc} 0 {9*tc+tr} 7.5 {10*tc} 7.5 {10*tc+tr} 0
+ {11*tc} 0 {11*tc+tr} -10 {12*tc} -10 {12*tc+tr} 0) td={t0}
vread read 0 pwl(0 0 {13*tc} 0 {13*tc+tr} 1) td={t0}

.save v(io) v(vref) i(vmeter) v(xcore.bus)

* KLU and a 2 ns step limit. Trap with the harness's drive moved error_pct at
* ss_cold by 0.013 %FS, so this deck keeps gear (design notes, 10.2).
.option klu method=gear

.control
let t_stop = t0 + 3.8u
tran 1n $&t_stop 0 2n

* two transfers and a read give +IN at the meter
compose expects values 10 (-7.5) 5 (-2.5) 7.5 (-10)
let worst = 0
let failed = 0
let k = 0
foreach register a b c d e f
  let tend = t0 + (13 + k + 1) * 200n
  let tstart = tend - 20n
  let out = 1e99
  meas tran out avg i(vmeter) from=$&tstart to=$&tend
  if out > 1e98
    let failed = 1
  end
  let error = abs(out - expects[k] * 1e-6)
  if error > worst
    let worst = error
  end
  let error_na = error * 1e9
  echo "register $register: error $&error_na nA"
  let k = k + 1
end
if failed > 0
  echo "pattern: a measure failed"
else
  let error_pct = worst / 10e-6 * 100
  echo "error_pct = $&error_pct"
end
.endc
.end
