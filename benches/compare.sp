ZINAP compare sequence: right signs for +5, +0.5 and -0.5 uA
* ------------------------------------------------------------------------------
* compare.sp   comparator signs on inputs and on registers
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle 0 clear, 1..3 compare IN = +5, +0.5, -0.5 uA, 4 A<-+5 uA,
* 5 B<-+0.5 uA, 6 C<--0.5 uA, 7..9 compare A, B, C, 10 idle
.param tc = 200n
.param tr = 1n

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha and the clear word hold through the reset, until t0
vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
* sio: cycles 1, 2, 3, 4, 5, 6
vs0  s0  0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0) td={t0}
* w_a: cycles 0, 4
vs1  s1  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0) td={t0}
* w_b: cycles 0, 5
vs2  s2  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0) td={t0}
* w_c: cycles 0, 6
vs3  s3  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {6*tc} 0 {6*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0) td={t0}
* w_d: cycles 0
vs4  s4  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_e: cycles 0
vs5  s5  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_f: cycles 0
vs6  s6  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_a: cycles 0, 4, 7
vs7  s7  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0 {7*tc}
+ 0 {7*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0) td={t0}
* s_b: cycles 0, 5, 8
vs8  s8  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0 {8*tc}
+ 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0) td={t0}
* s_c: cycles 0, 6, 9
vs9  s9  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {6*tc} 0 {6*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0 {9*tc}
+ 0 {9*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0) td={t0}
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
* cmp: cycles 1, 2, 3, 7, 8, 9
vs17 s17 0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd} {10*tc}
+ {vdd} {10*tc+tr} 0) td={t0}

* ------------------------------------------------------------------------------
* inputs in cycles 1..6, no read-out
* ------------------------------------------------------------------------------
viin  iin  0 pwl(0 0 {tc} 0 {tc+tr} 5 {2*tc} 5 {2*tc+tr} 0.5 {3*tc} 0.5 {3*tc+tr} -0.5
+ {4*tc} -0.5 {4*tc+tr} 5 {5*tc} 5 {5*tc+tr} 0.5 {6*tc} 0.5 {6*tc+tr} -0.5
+ {7*tc} -0.5 {7*tc+tr} 0) td={t0}
vread read 0 0

.save v(cmp_out) v(xcore.bus) v(xcore.park) v(vdd) v(vref)

* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)
.option klu

.control
let t_stop = t0 + 2.2u
tran 1n $&t_stop 0 20n
* cmp_out is high when the net current flows into the bus: an input of +IN
* raises the bus, a register written from +IN sinks it and lowers the bus
compose expects values 1 1 0 0 0 1
let supply = 0
meas tran supply find v(vdd) at=$&t0
let threshold = 0.5 * supply
let wrong = 0
let k = 0
foreach cycle 1 2 3 7 8 9
  let level = 1e99
  let tsample = t0 + $cycle * 200n + 195n
  meas tran level find v(cmp_out) at=$&tsample
  let decided = 0
  if level > threshold
    let decided = 1
  end
  let expected = expects[k]
  if level > 1e98
    let wrong = wrong + 100
  else
    if decided <> expected
      let wrong = wrong + 1
    end
    echo "cycle $cycle: cmp_out $&level V, expected $&expected"
  end
  let k = k + 1
end
echo "wrong_signs = $&wrong"

* idle park: the compare of C leaves the bus near a clamp level, and the idle
* cycle must bring it back to park
let bus_compare = 1e99
let park_compare = 1e99
let bus_idle = 1e99
let park_idle = 1e99
let t_compare = t0 + 1995n
let t_idle = t0 + 2195n
meas tran bus_compare find v(xcore.bus) at=$&t_compare
meas tran park_compare find v(xcore.park) at=$&t_compare
meas tran bus_idle find v(xcore.bus) at=$&t_idle
meas tran park_idle find v(xcore.park) at=$&t_idle
if bus_idle > 1e98 | park_idle > 1e98 | bus_compare > 1e98 | park_compare > 1e98
  echo "compare: an idle measure failed"
else
  let compare_offset_mv = (bus_compare - park_compare) * 1e3
  let idle_park_uv = abs(bus_idle - park_idle) * 1e6
  echo "bus_from_park_compare_mv = $&compare_offset_mv"
  echo "idle_park_uv = $&idle_park_uv"
end
.endc
.end
