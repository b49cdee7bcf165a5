ZINAP single transfers after power-up, A up and F down the inputs
* ------------------------------------------------------------------------------
* transfer_power_up.sp   single transfers after a supply ramp from zero
* ------------------------------------------------------------------------------
* Written by benches/gen/power_up.py from its ICW table; edit the table there.

* vdd, ibias and the trim levels ramp over tramp, and the controller starts
* tidle later
.param tramp = 200n
.param tidle = 2u
.param tstart = {tramp + tidle}
.include benches/include/power_up.sp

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
* The operating point of the ammeter sees the clear word in phase A, the
* transient starts from zero.
vpha spha 0 dc {vdd} pulse(0 {vdd} {tstart+0.05*tc} {tr} {tr} {0.25*tc-tr} {tc})
vphb sphb 0 dc 0 pulse(0 {vdd} {tstart+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
vs0 s0 0 dc 0 pwl(0 0 {tstart+1*tc} 0 {tstart+1*tc+tr} {vdd})
vs1 s1 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+2*tc} {vdd} {tstart+2*tc+tr} 0
+ {tstart+5*tc} 0 {tstart+5*tc+tr} {vdd} {tstart+6*tc} {vdd} {tstart+6*tc+tr} 0 {tstart+9*tc} 0
+ {tstart+9*tc+tr} {vdd} {tstart+10*tc} {vdd} {tstart+10*tc+tr} 0 {tstart+13*tc} 0 {tstart+13*tc+tr}
+ {vdd} {tstart+14*tc} {vdd} {tstart+14*tc+tr} 0 {tstart+17*tc} 0 {tstart+17*tc+tr} {vdd}
+ {tstart+18*tc} {vdd} {tstart+18*tc+tr} 0)
vs2 s2 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs3 s3 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs4 s4 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs5 s5 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs6 s6 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+3*tc} 0 {tstart+3*tc+tr} {vdd} {tstart+4*tc} {vdd} {tstart+4*tc+tr} 0 {tstart+7*tc} 0
+ {tstart+7*tc+tr} {vdd} {tstart+8*tc} {vdd} {tstart+8*tc+tr} 0 {tstart+11*tc} 0 {tstart+11*tc+tr}
+ {vdd} {tstart+12*tc} {vdd} {tstart+12*tc+tr} 0 {tstart+15*tc} 0 {tstart+15*tc+tr} {vdd}
+ {tstart+16*tc} {vdd} {tstart+16*tc+tr} 0 {tstart+19*tc} 0 {tstart+19*tc+tr} {vdd} {tstart+20*tc}
+ {vdd} {tstart+20*tc+tr} 0)
vs7 s7 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+3*tc} {vdd} {tstart+3*tc+tr} 0
+ {tstart+5*tc} 0 {tstart+5*tc+tr} {vdd} {tstart+7*tc} {vdd} {tstart+7*tc+tr} 0 {tstart+9*tc} 0
+ {tstart+9*tc+tr} {vdd} {tstart+11*tc} {vdd} {tstart+11*tc+tr} 0 {tstart+13*tc} 0 {tstart+13*tc+tr}
+ {vdd} {tstart+15*tc} {vdd} {tstart+15*tc+tr} 0 {tstart+17*tc} 0 {tstart+17*tc+tr} {vdd}
+ {tstart+19*tc} {vdd} {tstart+19*tc+tr} 0)
vs8 s8 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs9 s9 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs10 s10 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs11 s11 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs12 s12 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+3*tc} 0 {tstart+3*tc+tr} {vdd} {tstart+5*tc} {vdd} {tstart+5*tc+tr} 0 {tstart+7*tc} 0
+ {tstart+7*tc+tr} {vdd} {tstart+9*tc} {vdd} {tstart+9*tc+tr} 0 {tstart+11*tc} 0 {tstart+11*tc+tr}
+ {vdd} {tstart+13*tc} {vdd} {tstart+13*tc+tr} 0 {tstart+15*tc} 0 {tstart+15*tc+tr} {vdd}
+ {tstart+17*tc} {vdd} {tstart+17*tc+tr} 0 {tstart+19*tc} 0 {tstart+19*tc+tr} {vdd})
vs13 s13 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs14 s14 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0

* ------------------------------------------------------------------------------
* input and read-out
* ------------------------------------------------------------------------------
viin iin 0 dc 0 pwl(0 0 {tstart+1*tc} 0 {tstart+1*tc+tr} -10 {tstart+2*tc} -10 {tstart+2*tc+tr} 0
+ {tstart+3*tc} 0 {tstart+3*tc+tr} 10 {tstart+4*tc} 10 {tstart+4*tc+tr} 0 {tstart+5*tc} 0
+ {tstart+5*tc+tr} -5 {tstart+6*tc} -5 {tstart+6*tc+tr} 0 {tstart+7*tc} 0 {tstart+7*tc+tr} 5
+ {tstart+8*tc} 5 {tstart+8*tc+tr} 0 {tstart+13*tc} 0 {tstart+13*tc+tr} 5 {tstart+14*tc} 5
+ {tstart+14*tc+tr} 0 {tstart+15*tc} 0 {tstart+15*tc+tr} -5 {tstart+16*tc} -5 {tstart+16*tc+tr} 0
+ {tstart+17*tc} 0 {tstart+17*tc+tr} 10 {tstart+18*tc} 10 {tstart+18*tc+tr} 0 {tstart+19*tc} 0
+ {tstart+19*tc+tr} -10 {tstart+20*tc} -10 {tstart+20*tc+tr} 0)
vread read 0 dc 0 pwl(0 0 {tstart+2*tc} 0 {tstart+2*tc+tr} 1 {tstart+3*tc} 1 {tstart+3*tc+tr} 0
+ {tstart+4*tc} 0 {tstart+4*tc+tr} 1 {tstart+5*tc} 1 {tstart+5*tc+tr} 0 {tstart+6*tc} 0
+ {tstart+6*tc+tr} 1 {tstart+7*tc} 1 {tstart+7*tc+tr} 0 {tstart+8*tc} 0 {tstart+8*tc+tr} 1
+ {tstart+9*tc} 1 {tstart+9*tc+tr} 0 {tstart+10*tc} 0 {tstart+10*tc+tr} 1 {tstart+11*tc} 1
+ {tstart+11*tc+tr} 0 {tstart+12*tc} 0 {tstart+12*tc+tr} 1 {tstart+13*tc} 1 {tstart+13*tc+tr} 0
+ {tstart+14*tc} 0 {tstart+14*tc+tr} 1 {tstart+15*tc} 1 {tstart+15*tc+tr} 0 {tstart+16*tc} 0
+ {tstart+16*tc+tr} 1 {tstart+17*tc} 1 {tstart+17*tc+tr} 0 {tstart+18*tc} 0 {tstart+18*tc+tr} 1
+ {tstart+19*tc} 1 {tstart+19*tc+tr} 0 {tstart+20*tc} 0 {tstart+20*tc+tr} 1)

.csparam tstop = {tstart+21*tc}
.csparam tstart_s = {tstart}
.save v(io) v(vref) i(vmeter) v(xcore.bus)

* KLU and the transfer bench's 20 ns step limit between the PWL breakpoints
.option klu

.control
tran 1n $&tstop 0 20n
let failed = 0
let e_a_m10 = 1e99
let to = tstart_s + 3*200n
let from = to - 20n
meas tran e_a_m10 avg i(vmeter) from=$&from to=$&to
if e_a_m10 > 1e98
  let failed = 1
end
let e_a_m10 = (e_a_m10 + -10e-6) * 1e9
echo "e_a_m10_na = $&e_a_m10"
let e_f_p10 = 1e99
let to = tstart_s + 5*200n
let from = to - 20n
meas tran e_f_p10 avg i(vmeter) from=$&from to=$&to
if e_f_p10 > 1e98
  let failed = 1
end
let e_f_p10 = (e_f_p10 + 10e-6) * 1e9
echo "e_f_p10_na = $&e_f_p10"
let e_a_m5 = 1e99
let to = tstart_s + 7*200n
let from = to - 20n
meas tran e_a_m5 avg i(vmeter) from=$&from to=$&to
if e_a_m5 > 1e98
  let failed = 1
end
let e_a_m5 = (e_a_m5 + -5e-6) * 1e9
echo "e_a_m5_na = $&e_a_m5"
let e_f_p5 = 1e99
let to = tstart_s + 9*200n
let from = to - 20n
meas tran e_f_p5 avg i(vmeter) from=$&from to=$&to
if e_f_p5 > 1e98
  let failed = 1
end
let e_f_p5 = (e_f_p5 + 5e-6) * 1e9
echo "e_f_p5_na = $&e_f_p5"
let e_a_p0 = 1e99
let to = tstart_s + 11*200n
let from = to - 20n
meas tran e_a_p0 avg i(vmeter) from=$&from to=$&to
if e_a_p0 > 1e98
  let failed = 1
end
let e_a_p0 = (e_a_p0 + 0e-6) * 1e9
echo "e_a_p0_na = $&e_a_p0"
let e_f_p0 = 1e99
let to = tstart_s + 13*200n
let from = to - 20n
meas tran e_f_p0 avg i(vmeter) from=$&from to=$&to
if e_f_p0 > 1e98
  let failed = 1
end
let e_f_p0 = (e_f_p0 + 0e-6) * 1e9
echo "e_f_p0_na = $&e_f_p0"
let e_a_p5 = 1e99
let to = tstart_s + 15*200n
let from = to - 20n
meas tran e_a_p5 avg i(vmeter) from=$&from to=$&to
if e_a_p5 > 1e98
  let failed = 1
end
let e_a_p5 = (e_a_p5 + 5e-6) * 1e9
echo "e_a_p5_na = $&e_a_p5"
let e_f_m5 = 1e99
let to = tstart_s + 17*200n
let from = to - 20n
meas tran e_f_m5 avg i(vmeter) from=$&from to=$&to
if e_f_m5 > 1e98
  let failed = 1
end
let e_f_m5 = (e_f_m5 + -5e-6) * 1e9
echo "e_f_m5_na = $&e_f_m5"
let e_a_p10 = 1e99
let to = tstart_s + 19*200n
let from = to - 20n
meas tran e_a_p10 avg i(vmeter) from=$&from to=$&to
if e_a_p10 > 1e98
  let failed = 1
end
let e_a_p10 = (e_a_p10 + 10e-6) * 1e9
echo "e_a_p10_na = $&e_a_p10"
let e_f_m10 = 1e99
let to = tstart_s + 21*200n
let from = to - 20n
meas tran e_f_m10 avg i(vmeter) from=$&from to=$&to
if e_f_m10 > 1e98
  let failed = 1
end
let e_f_m10 = (e_f_m10 + -10e-6) * 1e9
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
