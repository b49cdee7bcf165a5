* ------------------------------------------------------------------------------
* program_cycles.sp   ICW table, input and read-out of the example program
* ------------------------------------------------------------------------------
* The including deck sets fclk (MHz) and iin_set (uA) and includes the harness.
.param tc = {1u / fclk}
.param tr = 1n

* In the 10 MHz mode M is written for two cycles (cycle 2 is repeated), so
* every later event moves by tx.
.param m_extra = {fclk > 7.5 ? 1 : 0}
.param tx = {m_extra * tc}

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha and the clear word hold from power-up to t0 (the reset), and the clear
* cycle ends at the 5 MHz or 10 MHz timing
vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
* sio: cycles 1, 6
vs0  s0  0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0 {6*tc+tx} 0 {6*tc+tx+tr} {vdd} {7*tc+tx}
+ {vdd} {7*tc+tx+tr} 0) td={t0}
* w_a: cycles 0, 1
vs1  s1  0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0) td={t0}
* w_b: cycles 0, 3
vs2  s2  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {3*tc+tx} 0 {3*tc+tx+tr} {vdd} {4*tc+tx} {vdd} {4*tc+tx+tr} 0) td={t0}
* w_c: cycles 0, 5
vs3  s3  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {5*tc+tx} 0 {5*tc+tx+tr} {vdd} {6*tc+tx} {vdd} {6*tc+tx+tr} 0) td={t0}
* w_d: cycles 0, 4
vs4  s4  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {4*tc+tx} 0 {4*tc+tx+tr} {vdd} {5*tc+tx} {vdd} {5*tc+tx+tr} 0) td={t0}
* w_e: cycles 0
vs5  s5  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_f: cycles 0
vs6  s6  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_a: cycles 0, 1, 2, 4
vs7  s7  0 pwl(0 {vdd} {3*tc+tx} {vdd} {3*tc+tx+tr} 0 {4*tc+tx} 0 {4*tc+tx+tr} {vdd} {5*tc+tx} {vdd} {5*tc+tx+tr} 0) td={t0}
* s_b: cycles 0, 3, 5
vs8  s8  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {3*tc+tx} 0 {3*tc+tx+tr} {vdd} {4*tc+tx} {vdd} {4*tc+tx+tr} 0 {5*tc+tx}
+ 0 {5*tc+tx+tr} {vdd} {6*tc+tx} {vdd} {6*tc+tx+tr} 0) td={t0}
* s_c: cycles 0, 5, 6
vs9  s9  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {5*tc+tx} 0 {5*tc+tx+tr} {vdd} {7*tc+tx} {vdd} {7*tc+tx+tr} 0) td={t0}
* s_d: cycles 0, 4, 5
vs10 s10 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {4*tc+tx} 0 {4*tc+tx+tr} {vdd} {6*tc+tx} {vdd} {6*tc+tx+tr} 0) td={t0}
* s_e: cycles 0
vs11 s11 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_f: cycles 0
vs12 s12 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_m: cycles 0, 2
vs13 s13 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc+tx} {vdd} {3*tc+tx+tr} 0) td={t0}
* s_m1: cycles 0, 2
vs14 s14 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc+tx} {vdd} {3*tc+tx+tr} 0) td={t0}
* s_m2: cycles 3
vs15 s15 0 pwl(0 0 {3*tc+tx} 0 {3*tc+tx+tr} {vdd} {4*tc+tx} {vdd} {4*tc+tx+tr} 0) td={t0}
* s_m4: cycles 3
vs16 s16 0 pwl(0 0 {3*tc+tx} 0 {3*tc+tx+tr} {vdd} {4*tc+tx} {vdd} {4*tc+tx+tr} 0) td={t0}
vs17 s17 0 0

* ------------------------------------------------------------------------------
* input in cycle 1, read-out in cycle 6
* ------------------------------------------------------------------------------
viin  iin  0 pwl(0 0 {tc} 0 {tc+tr} {iin_set} {2*tc} {iin_set} {2*tc+tr} 0) td={t0}
vread read 0 pwl(0 0 {6*tc+tx} 0 {6*tc+tx+tr} 1) td={t0}

.csparam tstop = {t0+7*tc+tx}
.csparam iin = {iin_set * 1e-6}
.csparam supply = {vdd}
.csparam fast_clock = {m_extra}
.save v(io) v(vref) i(vmeter) i(vdd) v(xcore.bus)

* KLU and a 2 ns step limit. A 20 ns limit moved error_pct at ss_cold by up to
* 0.014 %FS under trap and 0.045 %FS under gear (design notes, 10.2).
.option klu

.control
* At 10 MHz trap moved error_pct at ss_cold by 0.014 %FS, so that rate keeps
* the configuration's gear (design notes, 10.2).
if fast_clock > 0.5
  option method=gear
end
tran 2n $&tstop
let c_out = 1e99
let i_supply = 1e99
let tfrom = tstop - 20n
meas tran c_out avg i(vmeter) from=$&tfrom to=$&tstop
meas tran i_supply avg i(vdd) from=$&t0 to=$&tstop
if c_out > 1e98 | i_supply > 1e98
  echo "program: a measure failed"
else
  let c_ua = c_out * 1e6
  let error_pct = abs(c_out + 0.25 * iin) / 10e-6 * 100
  let power_uw = abs(i_supply) * supply * 1e6
  echo "c_out_ua = $&c_ua"
  echo "error_pct = $&error_pct"
  echo "power_uw = $&power_uw"
end
.endc
