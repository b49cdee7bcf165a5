ZINAP droop: +10 uA and -10 uA held 5 us deselected, mixed and same-sign
* ------------------------------------------------------------------------------
* droop.sp   held-current droop of two registers
* ------------------------------------------------------------------------------
* Written by benches/gen/droop.py from its ICW table; edit the table there.
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle  0  clear
* cycle  1  A <- IN
* cycle  2  B <- IN
* cycle  3  C <- IN
* cycle  4  D <- IN
* cycle  5  E <- IN
* cycle  6  F <- IN
* cycle  7  M <- IN
* cycle  8  read A
* cycle  9  read B
* cycle 10  hold
* cycle 34  read A
* cycle 35  read B
.param tc = 200n
.param tr = 1n

* IN of each memory; the first run holds A at +10 and B at -10 uA with the
* others at zero, and two more runs put every memory at +10 and at -10 uA
.param in_a = 10
.param in_b = -10
.param in_c = 0
.param in_d = 0
.param in_e = 0
.param in_f = 0
.param in_m = 0

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha and the clear word hold through the reset, until t0
vpha spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {t0+0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
vs0 s0 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0 {34*tc} 0 {34*tc+tr} {vdd})
+ td={t0}
vs1 s1 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0) td={t0}
vs2 s2 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0)
+ td={t0}
vs3 s3 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0)
+ td={t0}
vs4 s4 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0)
+ td={t0}
vs5 s5 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0)
+ td={t0}
vs6 s6 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {6*tc} 0 {6*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0)
+ td={t0}
vs7 s7 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {8*tc} 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0
+ {34*tc} 0 {34*tc+tr} {vdd} {35*tc} {vdd} {35*tc+tr} 0) td={t0}
vs8 s8 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0
+ {9*tc} 0 {9*tc+tr} {vdd} {10*tc} {vdd} {10*tc+tr} 0 {35*tc} 0 {35*tc+tr} {vdd}) td={t0}
vs9 s9 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0)
+ td={t0}
vs10 s10 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0)
+ td={t0}
vs11 s11 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0)
+ td={t0}
vs12 s12 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {6*tc} 0 {6*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0)
+ td={t0}
vs13 s13 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0)
+ td={t0}
vs14 s14 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0)
+ td={t0}
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0

* ------------------------------------------------------------------------------
* inputs and read-out
* ------------------------------------------------------------------------------
viin iin 0 pwl(0 0 {1*tc} {0} {1*tc+tr} {in_a} {2*tc} {in_a} {2*tc+tr} {in_b} {3*tc} {in_b}
+ {3*tc+tr} {in_c} {4*tc} {in_c} {4*tc+tr} {in_d} {5*tc} {in_d} {5*tc+tr} {in_e} {6*tc} {in_e}
+ {6*tc+tr} {in_f} {7*tc} {in_f} {7*tc+tr} {in_m} {8*tc} {in_m} {8*tc+tr} {0}) td={t0}
vread read 0 pwl(0 0 {8*tc} 0 {8*tc+tr} 1 {10*tc} 1 {10*tc+tr} 0 {34*tc} 0 {34*tc+tr} 1) td={t0}

.save v(io) v(vref) i(vmeter) v(xcore.bus) v(xcore.park)
.save v(xcore.xregfile.xa_d) v(xcore.xregfile.xa_gc) v(xcore.xregfile.xa_gf) v(xcore.xregfile.xb_d) v(xcore.xregfile.xb_gc) v(xcore.xregfile.xb_gf) v(xcore.wa_a) v(xcore.wa_n_a) v(xcore.wb_a) v(xcore.wb_n_a) v(xcore.wa_b) v(xcore.wa_n_b) v(xcore.wb_b) v(xcore.wb_n_b)

* KLU and a 20 ns step limit between the PWL breakpoints (design notes, 10.2)
.option klu

.control
* vectors live in the plot of the last analysis, so each run's droops are
* kept in set variables

* ------------------------------------------------------------------------------
* mixed run
* ------------------------------------------------------------------------------
let t_stop = t0 + 7200n
tran 1n $&t_stop 0 20n
let a_before = 1e99
let b_before = 1e99
let a_after = 1e99
let b_after = 1e99
let t_from = t0 + 1780n
let t_to = t0 + 1800n
meas tran a_before avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 1980n
let t_to = t0 + 2000n
meas tran b_before avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 6980n
let t_to = t0 + 7000n
meas tran a_after avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 7180n
let t_to = t0 + 7200n
meas tran b_after avg i(vmeter) from=$&t_from to=$&t_to
if a_before > 1e98 | b_before > 1e98 | a_after > 1e98 | b_after > 1e98
  echo "droop: a measure failed in the mixed run"
  set failed_mixed = 1
else
  set failed_mixed = 0
end
let a_na = (a_after - a_before) * 1e9
let b_na = (b_after - b_before) * 1e9
set droop_a_mixed = "$&a_na"
set droop_b_mixed = "$&b_na"
echo "mixed: A moved $&a_na nA, B moved $&b_na nA"

* hold-node waveforms for the datasheet figure, which counts from t0
echo "reset_end_s = $&t0"
set wr_singlescale
set wr_vecnames
wrdata droop_hold.txt i(vmeter) v(xcore.xregfile.xa_gc) v(xcore.xregfile.xa_gf) v(xcore.xregfile.xb_gc) v(xcore.xregfile.xb_gf)

* held-node voltages and off write switches at 2.5u after t0
let t_probe = t0 + 2.5u
* The inner nets carry the extracted register file's flat names (xa_gc for the
* schematic's xa.gc), so these probes need the extraction.
meas tran hold_a_d find v(xcore.xregfile.xa_d) at=$&t_probe
meas tran hold_a_gc find v(xcore.xregfile.xa_gc) at=$&t_probe
meas tran hold_a_gf find v(xcore.xregfile.xa_gf) at=$&t_probe
meas tran drive_wa_a find v(xcore.wa_a) at=$&t_probe
meas tran drive_wa_n_a find v(xcore.wa_n_a) at=$&t_probe
meas tran drive_wb_a find v(xcore.wb_a) at=$&t_probe
meas tran drive_wb_n_a find v(xcore.wb_n_a) at=$&t_probe
meas tran hold_b_d find v(xcore.xregfile.xb_d) at=$&t_probe
meas tran hold_b_gc find v(xcore.xregfile.xb_gc) at=$&t_probe
meas tran hold_b_gf find v(xcore.xregfile.xb_gf) at=$&t_probe
meas tran drive_wa_b find v(xcore.wa_b) at=$&t_probe
meas tran drive_wa_n_b find v(xcore.wa_n_b) at=$&t_probe
meas tran drive_wb_b find v(xcore.wb_b) at=$&t_probe
meas tran drive_wb_n_b find v(xcore.wb_n_b) at=$&t_probe
meas tran hold_bus find v(xcore.bus) at=$&t_probe
meas tran hold_park find v(xcore.park) at=$&t_probe
* register A: NMOS gate to the lower terminal, PMOS gate to the higher one
let low = hold_a_gc
if hold_bus < low
  let low = hold_bus
end
let high = hold_a_gc
if hold_bus > high
  let high = hold_bus
end
let vgs_a_coarse_n = drive_wa_a - low
let vgs_a_coarse_p = drive_wa_n_a - high
echo "vgs_a_coarse_n = $&vgs_a_coarse_n"
echo "vgs_a_coarse_p = $&vgs_a_coarse_p"
let low = hold_a_gf
if hold_park < low
  let low = hold_park
end
let high = hold_a_gf
if hold_park > high
  let high = hold_park
end
let vgs_a_reference_n = drive_wa_a - low
let vgs_a_reference_p = drive_wa_n_a - high
echo "vgs_a_reference_n = $&vgs_a_reference_n"
echo "vgs_a_reference_p = $&vgs_a_reference_p"
let low = hold_a_gf
if hold_bus < low
  let low = hold_bus
end
let high = hold_a_gf
if hold_bus > high
  let high = hold_bus
end
let vgs_a_fine_n = drive_wb_a - low
let vgs_a_fine_p = drive_wb_n_a - high
echo "vgs_a_fine_n = $&vgs_a_fine_n"
echo "vgs_a_fine_p = $&vgs_a_fine_p"
* register B: NMOS gate to the lower terminal, PMOS gate to the higher one
let low = hold_b_gc
if hold_bus < low
  let low = hold_bus
end
let high = hold_b_gc
if hold_bus > high
  let high = hold_bus
end
let vgs_b_coarse_n = drive_wa_b - low
let vgs_b_coarse_p = drive_wa_n_b - high
echo "vgs_b_coarse_n = $&vgs_b_coarse_n"
echo "vgs_b_coarse_p = $&vgs_b_coarse_p"
let low = hold_b_gf
if hold_park < low
  let low = hold_park
end
let high = hold_b_gf
if hold_park > high
  let high = hold_park
end
let vgs_b_reference_n = drive_wa_b - low
let vgs_b_reference_p = drive_wa_n_b - high
echo "vgs_b_reference_n = $&vgs_b_reference_n"
echo "vgs_b_reference_p = $&vgs_b_reference_p"
let low = hold_b_gf
if hold_bus < low
  let low = hold_bus
end
let high = hold_b_gf
if hold_bus > high
  let high = hold_bus
end
let vgs_b_fine_n = drive_wb_b - low
let vgs_b_fine_p = drive_wb_n_b - high
echo "vgs_b_fine_n = $&vgs_b_fine_n"
echo "vgs_b_fine_p = $&vgs_b_fine_p"

* ------------------------------------------------------------------------------
* plus run
* ------------------------------------------------------------------------------
alterparam in_a = 10
alterparam in_b = 10
alterparam in_c = 10
alterparam in_d = 10
alterparam in_e = 10
alterparam in_f = 10
alterparam in_m = 10
reset
let t_stop = t0 + 7200n
tran 1n $&t_stop 0 20n
let a_before = 1e99
let b_before = 1e99
let a_after = 1e99
let b_after = 1e99
let t_from = t0 + 1780n
let t_to = t0 + 1800n
meas tran a_before avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 1980n
let t_to = t0 + 2000n
meas tran b_before avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 6980n
let t_to = t0 + 7000n
meas tran a_after avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 7180n
let t_to = t0 + 7200n
meas tran b_after avg i(vmeter) from=$&t_from to=$&t_to
if a_before > 1e98 | b_before > 1e98 | a_after > 1e98 | b_after > 1e98
  echo "droop: a measure failed in the plus run"
  set failed_plus = 1
else
  set failed_plus = 0
end
let a_na = (a_after - a_before) * 1e9
let b_na = (b_after - b_before) * 1e9
set droop_a_plus = "$&a_na"
set droop_b_plus = "$&b_na"
echo "plus: A moved $&a_na nA, B moved $&b_na nA"

* ------------------------------------------------------------------------------
* minus run
* ------------------------------------------------------------------------------
alterparam in_a = -10
alterparam in_b = -10
alterparam in_c = -10
alterparam in_d = -10
alterparam in_e = -10
alterparam in_f = -10
alterparam in_m = -10
reset
let t_stop = t0 + 7200n
tran 1n $&t_stop 0 20n
let a_before = 1e99
let b_before = 1e99
let a_after = 1e99
let b_after = 1e99
let t_from = t0 + 1780n
let t_to = t0 + 1800n
meas tran a_before avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 1980n
let t_to = t0 + 2000n
meas tran b_before avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 6980n
let t_to = t0 + 7000n
meas tran a_after avg i(vmeter) from=$&t_from to=$&t_to
let t_from = t0 + 7180n
let t_to = t0 + 7200n
meas tran b_after avg i(vmeter) from=$&t_from to=$&t_to
if a_before > 1e98 | b_before > 1e98 | a_after > 1e98 | b_after > 1e98
  echo "droop: a measure failed in the minus run"
  set failed_minus = 1
else
  set failed_minus = 0
end
let a_na = (a_after - a_before) * 1e9
let b_na = (b_after - b_before) * 1e9
set droop_a_minus = "$&a_na"
set droop_b_minus = "$&b_na"
echo "minus: A moved $&a_na nA, B moved $&b_na nA"

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
let failed = $failed_mixed + $failed_plus + $failed_minus
if failed > 0
  echo "droop: no figure"
else
  let droop_a_na = $droop_a_mixed
  let droop_b_na = $droop_b_mixed
  let droop_a_plus_na = $droop_a_plus
  let droop_b_plus_na = $droop_b_plus
  let droop_a_minus_na = $droop_a_minus
  let droop_b_minus_na = $droop_b_minus
  let worst = abs(droop_a_na)
  if abs(droop_b_na) > worst
    let worst = abs(droop_b_na)
  end
  if abs(droop_a_plus_na) > worst
    let worst = abs(droop_a_plus_na)
  end
  if abs(droop_b_plus_na) > worst
    let worst = abs(droop_b_plus_na)
  end
  if abs(droop_a_minus_na) > worst
    let worst = abs(droop_a_minus_na)
  end
  if abs(droop_b_minus_na) > worst
    let worst = abs(droop_b_minus_na)
  end
  let droop_pct = worst / 10e3 * 100
  echo "droop_a_na = $&droop_a_na"
  echo "droop_b_na = $&droop_b_na"
  echo "droop_a_plus_na = $&droop_a_plus_na"
  echo "droop_b_plus_na = $&droop_b_plus_na"
  echo "droop_a_minus_na = $&droop_a_minus_na"
  echo "droop_b_minus_na = $&droop_b_minus_na"
  echo "droop_pct = $&droop_pct"
end
.endc
.end
