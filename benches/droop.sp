ZINAP droop: +10 uA and -10 uA held 5 us deselected
* ------------------------------------------------------------------------------
* droop.sp   held-current droop of two registers
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* cycle 0 clear, 1 A<-+10 uA, 2 B<--10 uA, 3 read A, 4 read B, 5..28 hold,
* 29 read A, 30 read B
.param tc = 200n
.param tr = 1n

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
* pha starts high, so that the operating point sees the clear cycle in phase A
* with every hold node defined
vpha spha 0 pulse({vdd} 0 {0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb sphb 0 pulse(0 {vdd} {0.35*tc} {tr} {tr} {0.575*tc-tr} {tc})
* sio: cycles 1, 2, 3, 4, 29, 30
vs0  s0  0 pwl(0 0 {tc} 0 {tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0 {29*tc} 0 {29*tc+tr} {vdd} {31*tc}
+ {vdd} {31*tc+tr} 0)
* w_a: cycles 0, 1
vs1  s1  0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0)
* w_b: cycles 0, 2
vs2  s2  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0)
* w_c: cycles 0
vs3  s3  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* w_d: cycles 0
vs4  s4  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* w_e: cycles 0
vs5  s5  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* w_f: cycles 0
vs6  s6  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* s_a: cycles 0, 1, 3, 29
vs7  s7  0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {29*tc} 0 {29*tc+tr} {vdd} {30*tc} {vdd} {30*tc+tr} 0)
* s_b: cycles 0, 2, 4, 30
vs8  s8  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0 {4*tc}
+ 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0 {30*tc} 0 {30*tc+tr} {vdd} {31*tc} {vdd} {31*tc+tr} 0)
* s_c: cycles 0
vs9  s9  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* s_d: cycles 0
vs10 s10 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* s_e: cycles 0
vs11 s11 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* s_f: cycles 0
vs12 s12 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* w_m: cycles 0
vs13 s13 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
* s_m1: cycles 0
vs14 s14 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0

* ------------------------------------------------------------------------------
* inputs in cycles 1 and 2, read-out in cycles 3, 4, 29 and 30
* ------------------------------------------------------------------------------
viin  iin  0 pwl(0 0 {tc} 0 {tc+tr} 10 {2*tc} 10 {2*tc+tr} -10 {3*tc} -10 {3*tc+tr} 0)
vread read 0 pwl(0 0 {3*tc} 0 {3*tc+tr} 1 {5*tc} 1 {5*tc+tr} 0 {29*tc} 0 {29*tc+tr} 1)

.save v(io) v(vref) i(vmeter) v(xcore.bus)
.save v(xcore.xregfile.xa_d) v(xcore.xregfile.xa_gc) v(xcore.xregfile.xa_gf) v(xcore.xregfile.xb_d) v(xcore.xregfile.xb_gc) v(xcore.xregfile.xb_gf) v(xcore.wa_a) v(xcore.wa_n_a) v(xcore.wb_a) v(xcore.wb_n_a) v(xcore.wa_b) v(xcore.wa_n_b) v(xcore.wb_b) v(xcore.wb_n_b)

.control
tran 1n 6.2u
let a_before = 1e99
let b_before = 1e99
let a_after = 1e99
let b_after = 1e99
meas tran a_before avg i(vmeter) from=780n  to=800n
meas tran b_before avg i(vmeter) from=980n  to=1000n
meas tran a_after  avg i(vmeter) from=5980n to=6000n
meas tran b_after  avg i(vmeter) from=6180n to=6200n
if a_before > 1e98 | b_before > 1e98 | a_after > 1e98 | b_after > 1e98
  echo "droop: a measure failed"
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

* hold-node waveforms for the datasheet figure
set wr_singlescale
set wr_vecnames
wrdata droop_hold.txt i(vmeter) v(xcore.xregfile.xa_gc) v(xcore.xregfile.xa_gf) v(xcore.xregfile.xb_gc) v(xcore.xregfile.xb_gf)

* held-node voltages and off write switches at 2.5 us
* The inner nets carry the extracted register file's flat names (xa_gc for the
* schematic's xa.gc), so these probes need the extraction.
meas tran hold_a_d find v(xcore.xregfile.xa_d) at=2.5u
meas tran hold_a_gc find v(xcore.xregfile.xa_gc) at=2.5u
meas tran hold_a_gf find v(xcore.xregfile.xa_gf) at=2.5u
meas tran drive_wa_a find v(xcore.wa_a) at=2.5u
meas tran drive_wa_n_a find v(xcore.wa_n_a) at=2.5u
meas tran drive_wb_a find v(xcore.wb_a) at=2.5u
meas tran drive_wb_n_a find v(xcore.wb_n_a) at=2.5u
meas tran hold_b_d find v(xcore.xregfile.xb_d) at=2.5u
meas tran hold_b_gc find v(xcore.xregfile.xb_gc) at=2.5u
meas tran hold_b_gf find v(xcore.xregfile.xb_gf) at=2.5u
meas tran drive_wa_b find v(xcore.wa_b) at=2.5u
meas tran drive_wa_n_b find v(xcore.wa_n_b) at=2.5u
meas tran drive_wb_b find v(xcore.wb_b) at=2.5u
meas tran drive_wb_n_b find v(xcore.wb_n_b) at=2.5u
meas tran hold_bus find v(xcore.bus) at=2.5u
meas tran hold_vref find v(vref) at=2.5u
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
if hold_vref < low
  let low = hold_vref
end
let high = hold_a_gf
if hold_vref > high
  let high = hold_vref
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
if hold_vref < low
  let low = hold_vref
end
let high = hold_b_gf
if hold_vref > high
  let high = hold_vref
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
.endc
.end
