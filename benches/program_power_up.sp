ZINAP example program after power-up
* ------------------------------------------------------------------------------
* program_power_up.sp   example program after a supply ramp from zero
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
* cycle  1  A <- IN
* cycle  2  M <- A
* cycle  3  B <- M/2 + M/4
* cycle  4  D <- A
* cycle  5  C <- B + D
* cycle  6  read C
.param tc = 200n
.param tr = 1n

.param iin_set = {iin_ua}

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* The operating point of the ammeter sees the clear word in phase A, the
* transient starts from zero.
vpha spha 0 dc {vdd} pulse(0 {vdd} {tstart+0.05*tc} {tr} {tr} {0.25*tc-tr} {tc})
vphb sphb 0 dc 0 pulse(0 {vdd} {tstart+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
vs0 s0 0 dc 0 pwl(0 0 {tstart+1*tc} 0 {tstart+1*tc+tr} {vdd} {tstart+2*tc} {vdd} {tstart+2*tc+tr} 0
+ {tstart+6*tc} 0 {tstart+6*tc+tr} {vdd})
vs1 s1 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+2*tc} {vdd} {tstart+2*tc+tr} 0)
vs2 s2 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+3*tc} 0 {tstart+3*tc+tr} {vdd} {tstart+4*tc} {vdd} {tstart+4*tc+tr} 0)
vs3 s3 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+5*tc} 0 {tstart+5*tc+tr} {vdd} {tstart+6*tc} {vdd} {tstart+6*tc+tr} 0)
vs4 s4 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+4*tc} 0 {tstart+4*tc+tr} {vdd} {tstart+5*tc} {vdd} {tstart+5*tc+tr} 0)
vs5 s5 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs6 s6 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs7 s7 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+3*tc} {vdd} {tstart+3*tc+tr} 0
+ {tstart+4*tc} 0 {tstart+4*tc+tr} {vdd} {tstart+5*tc} {vdd} {tstart+5*tc+tr} 0)
vs8 s8 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+3*tc} 0 {tstart+3*tc+tr} {vdd} {tstart+4*tc} {vdd} {tstart+4*tc+tr} 0 {tstart+5*tc} 0
+ {tstart+5*tc+tr} {vdd} {tstart+6*tc} {vdd} {tstart+6*tc+tr} 0)
vs9 s9 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+5*tc} 0 {tstart+5*tc+tr} {vdd})
vs10 s10 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+4*tc} 0 {tstart+4*tc+tr} {vdd} {tstart+6*tc} {vdd} {tstart+6*tc+tr} 0)
vs11 s11 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs12 s12 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0)
vs13 s13 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+2*tc} 0 {tstart+2*tc+tr} {vdd} {tstart+3*tc} {vdd} {tstart+3*tc+tr} 0)
vs14 s14 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+1*tc} {vdd} {tstart+1*tc+tr} 0
+ {tstart+2*tc} 0 {tstart+2*tc+tr} {vdd} {tstart+3*tc} {vdd} {tstart+3*tc+tr} 0)
vs15 s15 0 dc 0 pwl(0 0 {tstart+3*tc} 0 {tstart+3*tc+tr} {vdd} {tstart+4*tc} {vdd} {tstart+4*tc+tr}
+ 0)
vs16 s16 0 dc 0 pwl(0 0 {tstart+3*tc} 0 {tstart+3*tc+tr} {vdd} {tstart+4*tc} {vdd} {tstart+4*tc+tr}
+ 0)
vs17 s17 0 0

* ------------------------------------------------------------------------------
* input and read-out
* ------------------------------------------------------------------------------
viin iin 0 dc 0 pwl(0 0 {tstart+1*tc} 0 {tstart+1*tc+tr} {iin_set} {tstart+2*tc} {iin_set}
+ {tstart+2*tc+tr} 0)
vread read 0 dc 0 pwl(0 0 {tstart+6*tc} 0 {tstart+6*tc+tr} 1)

.csparam tstop = {tstart+7*tc}
.csparam iin = {iin_set * 1e-6}
.save v(io) v(vref) i(vmeter) v(xcore.bus)

* KLU and the program bench's 2 ns step limit
.option klu

.control
tran 2n $&tstop
let c_out = 1e99
let tfrom = tstop - 20n
meas tran c_out avg i(vmeter) from=$&tfrom to=$&tstop
if c_out > 1e98
  echo "program_power_up: a measure failed"
else
  let c_ua = c_out * 1e6
  let error_pct = abs(c_out + 0.25 * iin) / 10e-6 * 100
  echo "c_out_ua = $&c_ua"
  echo "error_pct = $&error_pct"
end
.endc
.end
