ZINAP single transfer: A <- IN, then read A, IN over +-10 uA
* ------------------------------------------------------------------------------
* transfer.sp   signal-dependent error of one transfer
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle 0 clear, 1 A<-IN, 2 read A
.param tc = 200n
.param tr = 1n
.param iin_now = 0

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha and the clear word hold through the reset, until t0
vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
* sio: cycles 1, 2
vs0  s0  0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0) td={t0}
* w_a: cycles 0, 1
vs1  s1  0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0) td={t0}
* w_b: cycles 0
vs2  s2  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_c: cycles 0
vs3  s3  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_d: cycles 0
vs4  s4  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_e: cycles 0
vs5  s5  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_f: cycles 0
vs6  s6  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_a: cycles 0, 1, 2
vs7  s7  0 pwl(0 {vdd} {3*tc} {vdd} {3*tc+tr} 0) td={t0}
* s_b: cycles 0
vs8  s8  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_c: cycles 0
vs9  s9  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_d: cycles 0
vs10 s10 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_e: cycles 0
vs11 s11 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_f: cycles 0
vs12 s12 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_m: cycles 0
vs13 s13 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_m1: cycles 0
vs14 s14 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0

* ------------------------------------------------------------------------------
* input in cycle 1, read-out in cycle 2
* ------------------------------------------------------------------------------
viin  iin  0 pwl(0 0 {tc} 0 {tc+tr} {iin_now} {2*tc} {iin_now} {2*tc+tr} 0) td={t0}
vread read 0 pwl(0 0 {2*tc} 0 {2*tc+tr} 1) td={t0}

.save v(io) v(vref) i(vmeter) v(xcore.bus)

* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)
.option klu

.control
* IN = 0 first: its error is the offset the others are taken against
let offset = 1e99
let sdmax = 0
let failed = 0
let t_stop = t0 + 600n
let t_from = t0 + 580n
let t_bus = t0 + 384n
foreach value 0 -10 -7.5 -5 -2.5 2.5 5 7.5 10
  alterparam iin_now = $value
  reset
  tran 1n $&t_stop 0 20n
  let out = 1e99
  let vbus = 1e99
  meas tran out avg i(vmeter) from=$&t_from to=$&t_stop
  meas tran vbus find v(xcore.bus) at=$&t_bus
  if out > 1e98 | vbus > 1e98
    let const.failed = 1
  end
  let error = out + $value * 1e-6
  if const.offset > 1e98
    let const.offset = error
  end
  let deviation = abs(error - const.offset)
  if deviation > const.sdmax
    let const.sdmax = deviation
  end
  let error_na = error * 1e9
  echo "IN $value uA: error $&error_na nA"
  if $value = -10
    echo "vbus_end_b_m10 = $&vbus"
  end
  if $value = 10
    echo "vbus_end_b_p10 = $&vbus"
  end
end
if const.failed > 0
  echo "transfer: a measure failed"
else
  let sd_error_pct = const.sdmax / 10e-6 * 100
  echo "sd_error_pct = $&sd_error_pct"
end
.endc
.end
