* multiplier.sp   x1/2 + x1/4 read against 0.75 of the x1 read

* ------------------------------------------------------------------------------
* power-up and reset
* ------------------------------------------------------------------------------
* vdd and ibias rise from zero over tramp, and the drives rise with vdd. Every
* source holds its first level until t0, so the clear word stays in phase A
* for treset after the ramp. The cycles count from t0.
.param tramp  = 200n
.param treset = 1u
.param t0     = {tramp + treset}
.csparam t0   = {t0}

Vdd       vdd  0    dc {vdd} pwl(0 0 {tramp} {vdd})
Vss       vss  0    0
Vlevel    level 0   dc 1 pwl(0 0 {tramp} 1)

* ibias from a real source
Ibias     vdd  ibias dc 10u pwl(0 0 {tramp} 10u)
Rbias     vdd  ibias 100meg
Xbias     ibias vref vcn vcp park vbn_dac vbp_dac vdd vss zinap_bias

* ------------------------------------------------------------------------------
* multiplier under test
* ------------------------------------------------------------------------------

Xdut      bus park vref vcn vcp wa wa_n wb wb_n sm1 sm1_n sm2 sm2_n sm4 sm4_n vdd vss zinap_multiplier

* ------------------------------------------------------------------------------
* bus: input source, wiring and read-out ammeter
* ------------------------------------------------------------------------------

* input source, IN in write cycles and zero in reads; the first cycle clears M.
* ngspice takes no td on a current source's PWL, so the PWL is a voltage of
* 1 V per ampere that sets the input's current.
Gin       vss  bus  input 0 1
Vinput    input 0   PWL(
+ 0n 0u  200n 0u  201n -10u  400n -10u  401n 0u  800n 0u
+ 801n -5u  1000n -5u  1001n 0u  2000n 0u  2001n 5u  2200n 5u
+ 2201n 0u  2600n 0u  2601n 10u  2800n 10u  2801n 0u
+ ) td={t0}
Rin       bus  vss  100meg
Cin       bus  vss  0.5p
* bus wiring estimate
Cwire     bus  vss  0.3p

* read-out ammeter at vref, connected in read cycles only
Ecopy     meter_src 0 vref 0 1
Vmeter    meter_src meter 0
Smeter    meter bus read 0 meter_switch
.model meter_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vread read 0 PWL(
+ 0n 0  400n 0  401n 1  800n 1  801n 0  1000n 0
+ 1001n 1  1400n 1  1401n 0  1600n 0  1601n 1  2000n 1
+ 2001n 0  2200n 0  2201n 1  2600n 1  2601n 0  2800n 0
+ 2801n 1  3200n 1  3201n 0
+ ) td={t0}

* ------------------------------------------------------------------------------
* switch drives
* ------------------------------------------------------------------------------

* Each drive is a PWL source with 1 ns edges, scaled by level and behind
* 2 kohm. Before t0 the drives hold the clear in phase A, with M's coarse gate
* on the bus and its fine gate on vref.
.param rdrive = 2k

Vwa       wa_src    0  PWL(
+ 0n {vdd}  60n {vdd}  61n 0  210n 0  211n {vdd}  260n {vdd}  261n 0  810n 0
+ 811n {vdd}  860n {vdd}  861n 0  1410n 0  1411n {vdd}  1460n {vdd}
+ 1461n 0  2010n 0  2011n {vdd}  2060n {vdd}  2061n 0  2610n 0
+ 2611n {vdd}  2660n {vdd}  2661n 0
+ ) td={t0}
Bwa       wa_drive      0      v = v(wa_src) * v(level)
Rwa       wa_drive      wa     {rdrive}
Vwa_n     wa_n_src  0  PWL(
+ 0n 0  60n 0  61n {vdd}  210n {vdd}  211n 0  260n 0  261n {vdd}  810n {vdd}
+ 811n 0  860n 0  861n {vdd}  1410n {vdd}  1411n 0  1460n 0
+ 1461n {vdd}  2010n {vdd}  2011n 0  2060n 0  2061n {vdd}  2610n {vdd}
+ 2611n 0  2660n 0  2661n {vdd}
+ ) td={t0}
Bwa_n     wa_n_drive    0      v = v(wa_n_src) * v(level)
Rwa_n     wa_n_drive    wa_n   {rdrive}

Vwb       wb_src    0  PWL(
+ 0n 0  70n 0  71n {vdd}  185n {vdd}  186n 0  270n 0  271n {vdd}  385n {vdd}  386n 0  870n 0
+ 871n {vdd}  985n {vdd}  986n 0  1470n 0  1471n {vdd}  1585n {vdd}
+ 1586n 0  2070n 0  2071n {vdd}  2185n {vdd}  2186n 0  2670n 0
+ 2671n {vdd}  2785n {vdd}  2786n 0
+ ) td={t0}
Bwb       wb_drive      0      v = v(wb_src) * v(level)
Rwb       wb_drive      wb     {rdrive}
Vwb_n     wb_n_src  0  PWL(
+ 0n {vdd}  70n {vdd}  71n 0  185n 0  186n {vdd}  270n {vdd}  271n 0  385n 0  386n {vdd}  870n {vdd}
+ 871n 0  985n 0  986n {vdd}  1470n {vdd}  1471n 0  1585n 0
+ 1586n {vdd}  2070n {vdd}  2071n 0  2185n 0  2186n {vdd}  2670n {vdd}
+ 2671n 0  2785n 0  2786n {vdd}
+ ) td={t0}
Bwb_n     wb_n_drive    0      v = v(wb_n_src) * v(level)
Rwb_n     wb_n_drive    wb_n   {rdrive}

Vsm1      sm1_src   0  PWL(
+ 0n {vdd}  600n {vdd}  601n 0  800n 0
+ 801n {vdd}  1200n {vdd}  1201n 0  1400n 0  1401n {vdd}  1800n {vdd}
+ 1801n 0  2000n 0  2001n {vdd}  2400n {vdd}  2401n 0  2600n 0
+ 2601n {vdd}  3000n {vdd}  3001n 0
+ ) td={t0}
Bsm1      sm1_drive     0      v = v(sm1_src) * v(level)
Rsm1      sm1_drive     sm1    {rdrive}
Vsm1_n    sm1_n_src 0  PWL(
+ 0n 0  600n 0  601n {vdd}  800n {vdd}
+ 801n 0  1200n 0  1201n {vdd}  1400n {vdd}  1401n 0  1800n 0
+ 1801n {vdd}  2000n {vdd}  2001n 0  2400n 0  2401n {vdd}  2600n {vdd}
+ 2601n 0  3000n 0  3001n {vdd}
+ ) td={t0}
Bsm1_n    sm1_n_drive   0      v = v(sm1_n_src) * v(level)
Rsm1_n    sm1_n_drive   sm1_n  {rdrive}

* x1/2 and x1/4 read together
Vsm24     sm24_src   0  PWL(
+ 0n 0  600n 0  601n {vdd}  800n {vdd}  801n 0  1200n 0
+ 1201n {vdd}  1400n {vdd}  1401n 0  1800n 0  1801n {vdd}  2000n {vdd}
+ 2001n 0  2400n 0  2401n {vdd}  2600n {vdd}  2601n 0  3000n 0
+ 3001n {vdd}  3200n {vdd}  3201n 0
+ ) td={t0}
Bsm24     sm24_drive    0      v = v(sm24_src) * v(level)
Rsm2      sm24_drive    sm2    {rdrive}
Rsm4      sm24_drive    sm4    {rdrive}
Vsm24_n   sm24_n_src 0  PWL(
+ 0n {vdd}  600n {vdd}  601n 0  800n 0  801n {vdd}  1200n {vdd}
+ 1201n 0  1400n 0  1401n {vdd}  1800n {vdd}  1801n 0  2000n 0
+ 2001n {vdd}  2400n {vdd}  2401n 0  2600n 0  2601n {vdd}  3000n {vdd}
+ 3001n 0  3200n 0  3201n {vdd}
+ ) td={t0}
Bsm24_n   sm24_n_drive  0      v = v(sm24_n_src) * v(level)
Rsm2_n    sm24_n_drive  sm2_n  {rdrive}
Rsm4_n    sm24_n_drive  sm4_n  {rdrive}

* ------------------------------------------------------------------------------
* run and measure
* ------------------------------------------------------------------------------

* These drives, trap and a 2 ns step cap together moved no figure by more than
* 0.8 nA against inverter drives, gear and a 0.2 ns cap at the three corners.
.options method=trap
.save i(Vmeter) v(bus)
.save @n.xdut.xmf1a.nsg13_lv_pmos[ids] @n.xdut.xmf1b.nsg13_lv_pmos[ids]
.save @n.xdut.xmf1c.nsg13_lv_pmos[ids] @n.xdut.xmf1d.nsg13_lv_pmos[ids]
.control
let tstop = t0 + 3200n
tran 0.2n $&tstop 0 2n
let failed = 0

* J of M's x1 fine units at the end of the reset, with their gate on vref.
* The probe names the device inside the kit's subcircuit, so it holds only
* while M is simulated from its schematic.
let j_m = @n.xdut.xmf1a.nsg13_lv_pmos[ids] + @n.xdut.xmf1b.nsg13_lv_pmos[ids]
let j_m = j_m + @n.xdut.xmf1c.nsg13_lv_pmos[ids] + @n.xdut.xmf1d.nsg13_lv_pmos[ids]
let j_reset = 1e30
let start = t0 - 20n
meas tran j_reset avg j_m from=$&start to=$&t0
if j_reset > 1e29
  let failed = failed + 1
end

let mult_error_max_na = 0
let x1_error_max_na = 0
let copy_error_na = 0
let i_x1_m10 = 1e30
let v_x1_m10 = 1e30
let start = t0 + 580n
let finish = t0 + 600n
meas tran i_x1_m10 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x1_m10 avg v(bus) from=$&start to=$&finish
if i_x1_m10 > 1e29 or v_x1_m10 > 1e29
  let failed = failed + 1
end
let i_x24_m10 = 1e30
let v_x24_m10 = 1e30
let start = t0 + 780n
let finish = t0 + 800n
meas tran i_x24_m10 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x24_m10 avg v(bus) from=$&start to=$&finish
if i_x24_m10 > 1e29 or v_x24_m10 > 1e29
  let failed = failed + 1
end
let i_x1_m5 = 1e30
let v_x1_m5 = 1e30
let start = t0 + 1180n
let finish = t0 + 1200n
meas tran i_x1_m5 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x1_m5 avg v(bus) from=$&start to=$&finish
if i_x1_m5 > 1e29 or v_x1_m5 > 1e29
  let failed = failed + 1
end
let i_x24_m5 = 1e30
let v_x24_m5 = 1e30
let start = t0 + 1380n
let finish = t0 + 1400n
meas tran i_x24_m5 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x24_m5 avg v(bus) from=$&start to=$&finish
if i_x24_m5 > 1e29 or v_x24_m5 > 1e29
  let failed = failed + 1
end
let i_x1_0 = 1e30
let v_x1_0 = 1e30
let start = t0 + 1780n
let finish = t0 + 1800n
meas tran i_x1_0 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x1_0 avg v(bus) from=$&start to=$&finish
if i_x1_0 > 1e29 or v_x1_0 > 1e29
  let failed = failed + 1
end
let i_x24_0 = 1e30
let v_x24_0 = 1e30
let start = t0 + 1980n
let finish = t0 + 2000n
meas tran i_x24_0 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x24_0 avg v(bus) from=$&start to=$&finish
if i_x24_0 > 1e29 or v_x24_0 > 1e29
  let failed = failed + 1
end
let i_x1_p5 = 1e30
let v_x1_p5 = 1e30
let start = t0 + 2380n
let finish = t0 + 2400n
meas tran i_x1_p5 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x1_p5 avg v(bus) from=$&start to=$&finish
if i_x1_p5 > 1e29 or v_x1_p5 > 1e29
  let failed = failed + 1
end
let i_x24_p5 = 1e30
let v_x24_p5 = 1e30
let start = t0 + 2580n
let finish = t0 + 2600n
meas tran i_x24_p5 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x24_p5 avg v(bus) from=$&start to=$&finish
if i_x24_p5 > 1e29 or v_x24_p5 > 1e29
  let failed = failed + 1
end
let i_x1_p10 = 1e30
let v_x1_p10 = 1e30
let start = t0 + 2980n
let finish = t0 + 3000n
meas tran i_x1_p10 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x1_p10 avg v(bus) from=$&start to=$&finish
if i_x1_p10 > 1e29 or v_x1_p10 > 1e29
  let failed = failed + 1
end
let i_x24_p10 = 1e30
let v_x24_p10 = 1e30
let start = t0 + 3180n
let finish = t0 + 3200n
meas tran i_x24_p10 avg i(Vmeter) from=$&start to=$&finish
meas tran v_x24_p10 avg v(bus) from=$&start to=$&finish
if i_x24_p10 > 1e29 or v_x24_p10 > 1e29
  let failed = failed + 1
end

* memory current into the bus, less the source resistance's share
* copy_error_na keeps its sign, so that its spread over samples can be taken
let x1_m10 = -(i_x1_m10 - v_x1_m10 / 100meg)
let x24_m10 = -(i_x24_m10 - v_x24_m10 / 100meg)
let copy_m10_na = (x24_m10 - 0.75 * x1_m10) * 1e9
let mult_m10_na = abs(copy_m10_na)
if abs(copy_m10_na) > abs(copy_error_na)
  let copy_error_na = copy_m10_na
end
let x1err_m10_na = (x1_m10 - (10e-6)) * 1e9
let mult_error_max_na = max(mult_error_max_na, mult_m10_na)
let x1_error_max_na = max(x1_error_max_na, abs(x1err_m10_na))
let x1_m5 = -(i_x1_m5 - v_x1_m5 / 100meg)
let x24_m5 = -(i_x24_m5 - v_x24_m5 / 100meg)
let copy_m5_na = (x24_m5 - 0.75 * x1_m5) * 1e9
let mult_m5_na = abs(copy_m5_na)
if abs(copy_m5_na) > abs(copy_error_na)
  let copy_error_na = copy_m5_na
end
let x1err_m5_na = (x1_m5 - (5e-6)) * 1e9
let mult_error_max_na = max(mult_error_max_na, mult_m5_na)
let x1_error_max_na = max(x1_error_max_na, abs(x1err_m5_na))
let x1_0 = -(i_x1_0 - v_x1_0 / 100meg)
let x24_0 = -(i_x24_0 - v_x24_0 / 100meg)
let copy_0_na = (x24_0 - 0.75 * x1_0) * 1e9
let mult_0_na = abs(copy_0_na)
if abs(copy_0_na) > abs(copy_error_na)
  let copy_error_na = copy_0_na
end
let x1err_0_na = (x1_0 - (0e-6)) * 1e9
let mult_error_max_na = max(mult_error_max_na, mult_0_na)
let x1_error_max_na = max(x1_error_max_na, abs(x1err_0_na))
let x1_p5 = -(i_x1_p5 - v_x1_p5 / 100meg)
let x24_p5 = -(i_x24_p5 - v_x24_p5 / 100meg)
let copy_p5_na = (x24_p5 - 0.75 * x1_p5) * 1e9
let mult_p5_na = abs(copy_p5_na)
if abs(copy_p5_na) > abs(copy_error_na)
  let copy_error_na = copy_p5_na
end
let x1err_p5_na = (x1_p5 - (-5e-6)) * 1e9
let mult_error_max_na = max(mult_error_max_na, mult_p5_na)
let x1_error_max_na = max(x1_error_max_na, abs(x1err_p5_na))
let x1_p10 = -(i_x1_p10 - v_x1_p10 / 100meg)
let x24_p10 = -(i_x24_p10 - v_x24_p10 / 100meg)
let copy_p10_na = (x24_p10 - 0.75 * x1_p10) * 1e9
let mult_p10_na = abs(copy_p10_na)
if abs(copy_p10_na) > abs(copy_error_na)
  let copy_error_na = copy_p10_na
end
let x1err_p10_na = (x1_p10 - (-10e-6)) * 1e9
let mult_error_max_na = max(mult_error_max_na, mult_p10_na)
let x1_error_max_na = max(x1_error_max_na, abs(x1err_p10_na))

if failed > 0
  echo "measure failures: $&failed"
  quit 1
end
echo "mult_error_m10_na = $&mult_m10_na"
echo "mult_error_m5_na = $&mult_m5_na"
echo "mult_error_0_na = $&mult_0_na"
echo "mult_error_p5_na = $&mult_p5_na"
echo "mult_error_p10_na = $&mult_p10_na"
echo "copy_m10_na = $&copy_m10_na"
echo "copy_m5_na = $&copy_m5_na"
echo "copy_0_na = $&copy_0_na"
echo "copy_p5_na = $&copy_p5_na"
echo "copy_p10_na = $&copy_p10_na"
echo "x1_error_m10_na = $&x1err_m10_na"
echo "x1_error_m5_na = $&x1err_m5_na"
echo "x1_error_0_na = $&x1err_0_na"
echo "x1_error_p5_na = $&x1err_p5_na"
echo "x1_error_p10_na = $&x1err_p10_na"
echo "mult_error_max_na = $&mult_error_max_na"
echo "copy_error_na = $&copy_error_na"
echo "x1_error_max_na = $&x1_error_max_na"
let j_reset_ua = abs(j_reset) * 1e6
echo "j_reset_ua = $&j_reset_ua"
.endc

.end
