ZINAP single transfers after power-up, A up and F down the inputs
* ------------------------------------------------------------------------------
* transfer_power_up.sp   single transfers, reset 2 us after the supply ramp
* ------------------------------------------------------------------------------
* Written by benches/gen/transfer_power_up.py from its ICW table; edit the table
* there.
.include benches/include/harness.sp

* The controller's outputs stay low for 2 us after the supply ramp, so every
* fine gate follows vdd up before the reset starts.
.param tidle = 2u

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle  0  clear
* cycle  1  A <- -10 uA
* cycle  2  read A
* cycle  3  F <- +10 uA
* cycle  4  read F
* cycle  5  A <- -5 uA
* cycle  6  read A
* cycle  7  F <- +5 uA
* cycle  8  read F
* cycle  9  A <- +0 uA
* cycle 10  read A
* cycle 11  F <- +0 uA
* cycle 12  read F
* cycle 13  A <- +5 uA
* cycle 14  read A
* cycle 15  F <- -5 uA
* cycle 16  read F
* cycle 17  A <- +10 uA
* cycle 18  read A
* cycle 19  F <- -10 uA
* cycle 20  read F
.param tc = 200n
.param tr = 1n

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha and the clear word hold through the reset, until t0
vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
vs0 s0 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd}) td={t0}
vs1 s1 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0
+ {9*tc} 0 {9*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0 {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd}
+ {14*tc+tr} 0 {17*tc} 0 {17*tc+tr} {vdd} {18*tc} {vdd} {18*tc+tr} 0) td={t0}
vs2 s2 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs3 s3 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs4 s4 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs5 s5 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs6 s6 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {7*tc} 0 {7*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0 {11*tc} 0 {11*tc+tr} {vdd} {12*tc} {vdd}
+ {12*tc+tr} 0 {15*tc} 0 {15*tc+tr} {vdd} {16*tc} {vdd} {16*tc+tr} 0 {19*tc} 0 {19*tc+tr} {vdd}
+ {20*tc} {vdd} {20*tc+tr} 0) td={t0}
vs7 s7 0 pwl(0 {vdd} {3*tc} {vdd} {3*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0
+ {9*tc} 0 {9*tc+tr} {vdd} {11*tc} {vdd} {11*tc+tr} 0 {13*tc} 0 {13*tc+tr} {vdd} {15*tc} {vdd}
+ {15*tc+tr} 0 {17*tc} 0 {17*tc+tr} {vdd} {19*tc} {vdd} {19*tc+tr} 0) td={t0}
vs8 s8 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs9 s9 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs10 s10 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs11 s11 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs12 s12 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0
+ {7*tc} 0 {7*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0 {11*tc} 0 {11*tc+tr} {vdd} {13*tc} {vdd}
+ {13*tc+tr} 0 {15*tc} 0 {15*tc+tr} {vdd} {17*tc} {vdd} {17*tc+tr} 0 {19*tc} 0 {19*tc+tr} {vdd})
+ td={t0}
vs13 s13 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs14 s14 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0) td={t0}
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0

* ------------------------------------------------------------------------------
* inputs and read-out
* ------------------------------------------------------------------------------
viin iin 0 pwl(0 0 {1*tc} 0 {1*tc+tr} -10 {2*tc} -10 {2*tc+tr} 0 {3*tc} 0 {3*tc+tr} 10 {4*tc} 10
+ {4*tc+tr} 0 {5*tc} 0 {5*tc+tr} -5 {6*tc} -5 {6*tc+tr} 0 {7*tc} 0 {7*tc+tr} 5 {8*tc} 5 {8*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} 5 {14*tc} 5 {14*tc+tr} 0 {15*tc} 0 {15*tc+tr} -5 {16*tc} -5 {16*tc+tr} 0
+ {17*tc} 0 {17*tc+tr} 10 {18*tc} 10 {18*tc+tr} 0 {19*tc} 0 {19*tc+tr} -10 {20*tc} -10 {20*tc+tr} 0)
+ td={t0}
vread read 0 pwl(0 0 {2*tc} 0 {2*tc+tr} 1 {3*tc} 1 {3*tc+tr} 0 {4*tc} 0 {4*tc+tr} 1 {5*tc} 1
+ {5*tc+tr} 0 {6*tc} 0 {6*tc+tr} 1 {7*tc} 1 {7*tc+tr} 0 {8*tc} 0 {8*tc+tr} 1 {9*tc} 1 {9*tc+tr} 0
+ {10*tc} 0 {10*tc+tr} 1 {11*tc} 1 {11*tc+tr} 0 {12*tc} 0 {12*tc+tr} 1 {13*tc} 1 {13*tc+tr} 0
+ {14*tc} 0 {14*tc+tr} 1 {15*tc} 1 {15*tc+tr} 0 {16*tc} 0 {16*tc+tr} 1 {17*tc} 1 {17*tc+tr} 0
+ {18*tc} 0 {18*tc+tr} 1 {19*tc} 1 {19*tc+tr} 0 {20*tc} 0 {20*tc+tr} 1) td={t0}

.save v(io) v(vref) i(vmeter) v(xcore.bus)

* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)
.option klu

.control
let t_stop = t0 + 4200n
tran 1n $&t_stop 0 20n
let failed = 0
let e_a_m10 = 1e99
let t_to = t0 + 600n
let t_from = t0 + 580n
meas tran e_a_m10 avg i(vmeter) from=$&t_from to=$&t_to
if e_a_m10 > 1e98
  let failed = 1
end
let e_a_m10 = (e_a_m10 + (-10e-6)) * 1e9
echo "e_a_m10_na = $&e_a_m10"
let e_f_p10 = 1e99
let t_to = t0 + 1000n
let t_from = t0 + 980n
meas tran e_f_p10 avg i(vmeter) from=$&t_from to=$&t_to
if e_f_p10 > 1e98
  let failed = 1
end
let e_f_p10 = (e_f_p10 + (10e-6)) * 1e9
echo "e_f_p10_na = $&e_f_p10"
let e_a_m5 = 1e99
let t_to = t0 + 1400n
let t_from = t0 + 1380n
meas tran e_a_m5 avg i(vmeter) from=$&t_from to=$&t_to
if e_a_m5 > 1e98
  let failed = 1
end
let e_a_m5 = (e_a_m5 + (-5e-6)) * 1e9
echo "e_a_m5_na = $&e_a_m5"
let e_f_p5 = 1e99
let t_to = t0 + 1800n
let t_from = t0 + 1780n
meas tran e_f_p5 avg i(vmeter) from=$&t_from to=$&t_to
if e_f_p5 > 1e98
  let failed = 1
end
let e_f_p5 = (e_f_p5 + (5e-6)) * 1e9
echo "e_f_p5_na = $&e_f_p5"
let e_a_p0 = 1e99
let t_to = t0 + 2200n
let t_from = t0 + 2180n
meas tran e_a_p0 avg i(vmeter) from=$&t_from to=$&t_to
if e_a_p0 > 1e98
  let failed = 1
end
let e_a_p0 = (e_a_p0 + (0e-6)) * 1e9
echo "e_a_p0_na = $&e_a_p0"
let e_f_p0 = 1e99
let t_to = t0 + 2600n
let t_from = t0 + 2580n
meas tran e_f_p0 avg i(vmeter) from=$&t_from to=$&t_to
if e_f_p0 > 1e98
  let failed = 1
end
let e_f_p0 = (e_f_p0 + (0e-6)) * 1e9
echo "e_f_p0_na = $&e_f_p0"
let e_a_p5 = 1e99
let t_to = t0 + 3000n
let t_from = t0 + 2980n
meas tran e_a_p5 avg i(vmeter) from=$&t_from to=$&t_to
if e_a_p5 > 1e98
  let failed = 1
end
let e_a_p5 = (e_a_p5 + (5e-6)) * 1e9
echo "e_a_p5_na = $&e_a_p5"
let e_f_m5 = 1e99
let t_to = t0 + 3400n
let t_from = t0 + 3380n
meas tran e_f_m5 avg i(vmeter) from=$&t_from to=$&t_to
if e_f_m5 > 1e98
  let failed = 1
end
let e_f_m5 = (e_f_m5 + (-5e-6)) * 1e9
echo "e_f_m5_na = $&e_f_m5"
let e_a_p10 = 1e99
let t_to = t0 + 3800n
let t_from = t0 + 3780n
meas tran e_a_p10 avg i(vmeter) from=$&t_from to=$&t_to
if e_a_p10 > 1e98
  let failed = 1
end
let e_a_p10 = (e_a_p10 + (10e-6)) * 1e9
echo "e_a_p10_na = $&e_a_p10"
let e_f_m10 = 1e99
let t_to = t0 + 4200n
let t_from = t0 + 4180n
meas tran e_f_m10 avg i(vmeter) from=$&t_from to=$&t_to
if e_f_m10 > 1e98
  let failed = 1
end
let e_f_m10 = (e_f_m10 + (-10e-6)) * 1e9
echo "e_f_m10_na = $&e_f_m10"
if failed > 0
  echo "transfer_power_up: a measure failed"
else
  let worst = 0
  if abs(e_a_m10 - e_a_p0) > worst
    let worst = abs(e_a_m10 - e_a_p0)
  end
  if abs(e_a_m5 - e_a_p0) > worst
    let worst = abs(e_a_m5 - e_a_p0)
  end
  if abs(e_a_p0 - e_a_p0) > worst
    let worst = abs(e_a_p0 - e_a_p0)
  end
  if abs(e_a_p5 - e_a_p0) > worst
    let worst = abs(e_a_p5 - e_a_p0)
  end
  if abs(e_a_p10 - e_a_p0) > worst
    let worst = abs(e_a_p10 - e_a_p0)
  end
  if abs(e_f_m10 - e_f_p0) > worst
    let worst = abs(e_f_m10 - e_f_p0)
  end
  if abs(e_f_m5 - e_f_p0) > worst
    let worst = abs(e_f_m5 - e_f_p0)
  end
  if abs(e_f_p0 - e_f_p0) > worst
    let worst = abs(e_f_p0 - e_f_p0)
  end
  if abs(e_f_p5 - e_f_p0) > worst
    let worst = abs(e_f_p5 - e_f_p0)
  end
  if abs(e_f_p10 - e_f_p0) > worst
    let worst = abs(e_f_p10 - e_f_p0)
  end
  let sd_error_pct = worst / 10e3 * 100
  echo "sd_error_pct = $&sd_error_pct"
end
.endc
.end
