ZINAP hold: held registers under M activity, a neighbour write and park load
* ------------------------------------------------------------------------------
* hold.sp   held reads under activity, neighbour write, park load
* ------------------------------------------------------------------------------
* Written by benches/gen/hold.py from its ICW table; edit the table there.
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle  0  clear
* cycle  1  idle, park with none parked
* cycle  2  A <- +10 uA
* cycle  3  B <- -10 uA
* cycle  4  read A
* cycle  5  read B
* cycle  6  M <- +10 uA
* cycle  7  read M
* cycle  8  M <- -10 uA
* cycle  9  read M
* cycle 10  M <- +10 uA
* cycle 11  read M
* cycle 12  M <- -10 uA
* cycle 13  read M
* cycle 14  M <- +10 uA
* cycle 15  read M
* cycle 16  read A
* cycle 17  read B
* cycle 18  B <- +10 uA
* cycle 19  read A
* cycle 20  C <- +10 uA
* cycle 21  D <- +10 uA
* cycle 22  E <- +10 uA
* cycle 23  F <- +10 uA
* cycle 24  M <- +10 uA
* cycle 25  idle, park with all at +10 uA
* cycle 26  A <- -10 uA
* cycle 27  B <- -10 uA
* cycle 28  C <- -10 uA
* cycle 29  D <- -10 uA
* cycle 30  E <- -10 uA
* cycle 31  F <- -10 uA
* cycle 32  M <- -10 uA
* cycle 33  idle, park with all at -10 uA
.param tc = 200n
.param tr = 1n

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha and the clear word hold through the reset, until t0
vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
vs0 s0 0 pwl(0 0 {2*tc} 0 {2*tc+tr} {vdd} {25*tc} {vdd} {25*tc+tr} 0 {26*tc} 0 {26*tc+tr} {vdd}
+ {33*tc} {vdd} {33*tc+tr} 0) td={t0}
vs1 s1 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0) td={t0}
vs2 s2 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {18*tc} 0 {18*tc+tr} {vdd} {19*tc} {vdd} {19*tc+tr} 0 {27*tc} 0 {27*tc+tr} {vdd} {28*tc} {vdd}
+ {28*tc+tr} 0) td={t0}
vs3 s3 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {20*tc} 0 {20*tc+tr} {vdd} {21*tc} {vdd} {21*tc+tr} 0
+ {28*tc} 0 {28*tc+tr} {vdd} {29*tc} {vdd} {29*tc+tr} 0) td={t0}
vs4 s4 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {21*tc} 0 {21*tc+tr} {vdd} {22*tc} {vdd} {22*tc+tr} 0
+ {29*tc} 0 {29*tc+tr} {vdd} {30*tc} {vdd} {30*tc+tr} 0) td={t0}
vs5 s5 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {22*tc} 0 {22*tc+tr} {vdd} {23*tc} {vdd} {23*tc+tr} 0
+ {30*tc} 0 {30*tc+tr} {vdd} {31*tc} {vdd} {31*tc+tr} 0) td={t0}
vs6 s6 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {23*tc} 0 {23*tc+tr} {vdd} {24*tc} {vdd} {24*tc+tr} 0
+ {31*tc} 0 {31*tc+tr} {vdd} {32*tc} {vdd} {32*tc+tr} 0) td={t0}
vs7 s7 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0
+ {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0 {16*tc} 0 {16*tc+tr} {vdd} {17*tc} {vdd}
+ {17*tc+tr} 0 {19*tc} 0 {19*tc+tr} {vdd} {20*tc} {vdd} {20*tc+tr} 0 {26*tc} 0 {26*tc+tr} {vdd}
+ {27*tc} {vdd} {27*tc+tr} 0) td={t0}
vs8 s8 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0 {17*tc} 0 {17*tc+tr} {vdd} {19*tc} {vdd}
+ {19*tc+tr} 0 {27*tc} 0 {27*tc+tr} {vdd} {28*tc} {vdd} {28*tc+tr} 0) td={t0}
vs9 s9 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {20*tc} 0 {20*tc+tr} {vdd} {21*tc} {vdd} {21*tc+tr} 0
+ {28*tc} 0 {28*tc+tr} {vdd} {29*tc} {vdd} {29*tc+tr} 0) td={t0}
vs10 s10 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {21*tc} 0 {21*tc+tr} {vdd} {22*tc} {vdd} {22*tc+tr}
+ 0 {29*tc} 0 {29*tc+tr} {vdd} {30*tc} {vdd} {30*tc+tr} 0) td={t0}
vs11 s11 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {22*tc} 0 {22*tc+tr} {vdd} {23*tc} {vdd} {23*tc+tr}
+ 0 {30*tc} 0 {30*tc+tr} {vdd} {31*tc} {vdd} {31*tc+tr} 0) td={t0}
vs12 s12 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {23*tc} 0 {23*tc+tr} {vdd} {24*tc} {vdd} {24*tc+tr}
+ 0 {31*tc} 0 {31*tc+tr} {vdd} {32*tc} {vdd} {32*tc+tr} 0) td={t0}
vs13 s13 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {6*tc} 0 {6*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0
+ {8*tc} 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0 {10*tc} 0 {10*tc+tr} {vdd} {11*tc} {vdd}
+ {11*tc+tr} 0 {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0 {14*tc} 0 {14*tc+tr} {vdd}
+ {15*tc} {vdd} {15*tc+tr} 0 {24*tc} 0 {24*tc+tr} {vdd} {25*tc} {vdd} {25*tc+tr} 0 {32*tc} 0
+ {32*tc+tr} {vdd} {33*tc} {vdd} {33*tc+tr} 0) td={t0}
vs14 s14 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {6*tc} 0 {6*tc+tr} {vdd} {16*tc} {vdd} {16*tc+tr} 0
+ {24*tc} 0 {24*tc+tr} {vdd} {25*tc} {vdd} {25*tc+tr} 0 {32*tc} 0 {32*tc+tr} {vdd} {33*tc} {vdd}
+ {33*tc+tr} 0) td={t0}
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0

* ------------------------------------------------------------------------------
* inputs and read-out
* ------------------------------------------------------------------------------
viin iin 0 pwl(0 0 {2*tc} 0 {2*tc+tr} 10 {3*tc} 10 {3*tc+tr} -10 {4*tc} -10 {4*tc+tr} 0 {6*tc} 0
+ {6*tc+tr} 10 {7*tc} 10 {7*tc+tr} 0 {8*tc} 0 {8*tc+tr} -10 {9*tc} -10 {9*tc+tr} 0 {10*tc} 0
+ {10*tc+tr} 10 {11*tc} 10 {11*tc+tr} 0 {12*tc} 0 {12*tc+tr} -10 {13*tc} -10 {13*tc+tr} 0 {14*tc} 0
+ {14*tc+tr} 10 {15*tc} 10 {15*tc+tr} 0 {18*tc} 0 {18*tc+tr} 10 {19*tc} 10 {19*tc+tr} 0 {20*tc} 0
+ {20*tc+tr} 10 {25*tc} 10 {25*tc+tr} 0 {26*tc} 0 {26*tc+tr} -10 {33*tc} -10 {33*tc+tr} 0) td={t0}
vread read 0 pwl(0 0 {4*tc} 0 {4*tc+tr} 1 {6*tc} 1 {6*tc+tr} 0 {7*tc} 0 {7*tc+tr} 1 {8*tc} 1
+ {8*tc+tr} 0 {9*tc} 0 {9*tc+tr} 1 {10*tc} 1 {10*tc+tr} 0 {11*tc} 0 {11*tc+tr} 1 {12*tc} 1
+ {12*tc+tr} 0 {13*tc} 0 {13*tc+tr} 1 {14*tc} 1 {14*tc+tr} 0 {15*tc} 0 {15*tc+tr} 1 {18*tc} 1
+ {18*tc+tr} 0 {19*tc} 0 {19*tc+tr} 1 {20*tc} 1 {20*tc+tr} 0) td={t0}

.save v(io) v(vref) i(vmeter) v(xcore.bus) v(xcore.park) v(xcore.vcn) v(xcore.vcp)

* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)
.option klu

.control
let t_stop = t0 + 6800n
tran 1n $&t_stop 0 20n
let park_from_vref = v(xcore.park) - v(vref)
let park_none = 1e99
let a_before = 1e99
let b_before = 1e99
let a_after = 1e99
let b_after = 1e99
let a_neighbour = 1e99
let park_plus = 1e99
let park_minus = 1e99
let t_from = t0 + 380n
let t_to = t0 + 400n
meas tran park_none avg park_from_vref from=$&t_from to=$&t_to
let t_from = t0 + 980n
let t_to = t0 + 1000n
meas tran a_before avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 1180n
let t_to = t0 + 1200n
meas tran b_before avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 3380n
let t_to = t0 + 3400n
meas tran a_after avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 3580n
let t_to = t0 + 3600n
meas tran b_after avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 3980n
let t_to = t0 + 4000n
meas tran a_neighbour avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 5180n
let t_to = t0 + 5200n
meas tran park_plus avg park_from_vref from=$&t_from to=$&t_to
let t_from = t0 + 6780n
let t_to = t0 + 6800n
meas tran park_minus avg park_from_vref from=$&t_from to=$&t_to
if park_none > 1e98 | a_before > 1e98 | b_before > 1e98 | a_after > 1e98 | b_after > 1e98 | a_neighbour > 1e98 | park_plus > 1e98 | park_minus > 1e98
  echo "hold: a measure failed"
else
  let move_a_na = (a_after - a_before) * 1e9
  let move_b_na = (b_after - b_before) * 1e9
  let hold_move_na = abs(move_a_na)
  if abs(move_b_na) > hold_move_na
    let hold_move_na = abs(move_b_na)
  end
  let neighbour_na = (a_neighbour - a_after) * 1e9
  let neighbour_move_na = abs(neighbour_na)
  let park_none_mv = park_none * 1e3
  let park_plus_mv = park_plus * 1e3
  let park_minus_mv = park_minus * 1e3
  let park_load_mv = abs(park_none_mv)
  if abs(park_plus_mv) > park_load_mv
    let park_load_mv = abs(park_plus_mv)
  end
  if abs(park_minus_mv) > park_load_mv
    let park_load_mv = abs(park_minus_mv)
  end
  echo "move_a_na = $&move_a_na"
  echo "move_b_na = $&move_b_na"
  echo "hold_move_na = $&hold_move_na"
  echo "neighbour_na = $&neighbour_na"
  echo "neighbour_move_na = $&neighbour_move_na"
  echo "park_none_mv = $&park_none_mv"
  echo "park_plus_mv = $&park_plus_mv"
  echo "park_minus_mv = $&park_minus_mv"
  echo "park_load_mv = $&park_load_mv"
end
.endc
.end
