ZINAP per-transfer noise at the phase-B operating point of C <- B + D
* ------------------------------------------------------------------------------
* noise.sp   sampled noise of the writing register, .noise and kT/C
* ------------------------------------------------------------------------------
.include benches/include/harness.sp

* ------------------------------------------------------------------------------
* static controller
* ------------------------------------------------------------------------------
* Every memory first writes in phase A, where all of its gates are defined and
* each holds a zero. The held gates are then pinned at those voltages and the
* word changes to phase B of C <- B + D, with C's fine gate left free.
vpha spha 0 {vdd}
vphb sphb 0 0
vs0  s0  0 0
vs1  s1  0 {vdd}
vs2  s2  0 {vdd}
vs3  s3  0 {vdd}
vs4  s4  0 {vdd}
vs5  s5  0 {vdd}
vs6  s6  0 {vdd}
vs7  s7  0 {vdd}
vs8  s8  0 {vdd}
vs9  s9  0 {vdd}
vs10 s10 0 {vdd}
vs11 s11 0 {vdd}
vs12 s12 0 {vdd}
vs13 s13 0 {vdd}
vs14 s14 0 {vdd}
vs15 s15 0 0
vs16 s16 0 0
vs17 s17 0 0
viin  iin  0 0
vread read 0 0

* ------------------------------------------------------------------------------
* hold pins, open until the held voltages are known
* ------------------------------------------------------------------------------
* An operating point holds no sampled charge, so the held gates are pinned.
* They are reached by the extracted register file's flat net names (xc_gc for
* the schematic's xc.gc), so this bench runs on the extraction only.
vpin_en pin_en 0 0
spin_xa_gc  xcore.xregfile.xa_gc       pin_xa_gc  pin_en 0 pin_switch
spin_xa_gf  xcore.xregfile.xa_gf       pin_xa_gf  pin_en 0 pin_switch
spin_xb_gc  xcore.xregfile.xb_gc       pin_xb_gc  pin_en 0 pin_switch
spin_xb_gf  xcore.xregfile.xb_gf       pin_xb_gf  pin_en 0 pin_switch
spin_xc_gc  xcore.xregfile.xc_gc       pin_xc_gc  pin_en 0 pin_switch
spin_xd_gc  xcore.xregfile.xd_gc       pin_xd_gc  pin_en 0 pin_switch
spin_xd_gf  xcore.xregfile.xd_gf       pin_xd_gf  pin_en 0 pin_switch
spin_xe_gc  xcore.xregfile.xe_gc       pin_xe_gc  pin_en 0 pin_switch
spin_xe_gf  xcore.xregfile.xe_gf       pin_xe_gf  pin_en 0 pin_switch
spin_xf_gc  xcore.xregfile.xf_gc       pin_xf_gc  pin_en 0 pin_switch
spin_xf_gf  xcore.xregfile.xf_gf       pin_xf_gf  pin_en 0 pin_switch
spin_m_gc   xcore.xmultiplier.gc       pin_m_gc   pin_en 0 pin_switch
spin_m_gf   xcore.xmultiplier.gf       pin_m_gf   pin_en 0 pin_switch
vpin_xa_gc  pin_xa_gc  0 0
vpin_xa_gf  pin_xa_gf  0 0
vpin_xb_gc  pin_xb_gc  0 0
vpin_xb_gf  pin_xb_gf  0 0
vpin_xc_gc  pin_xc_gc  0 0
vpin_xd_gc  pin_xd_gc  0 0
vpin_xd_gf  pin_xd_gf  0 0
vpin_xe_gc  pin_xe_gc  0 0
vpin_xe_gf  pin_xe_gf  0 0
vpin_xf_gc  pin_xf_gc  0 0
vpin_xf_gf  pin_xf_gf  0 0
vpin_m_gc   pin_m_gc   0 0
vpin_m_gf   pin_m_gf   0 0
.model pin_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* ------------------------------------------------------------------------------
* test current into the bus, for the loop bandwidth
* ------------------------------------------------------------------------------
itest 0 xcore.bus dc 0 ac 1

* circuit temperature, for kT
btemp temperature 0 v = temper
.csparam supply = {vdd}

.control
let gm_f = 0
let c_hold = 0
let kelvin = 0
op
let held_xa_gc = v(xcore.xregfile.xa_gc)
let held_xa_gf = v(xcore.xregfile.xa_gf)
let held_xb_gc = v(xcore.xregfile.xb_gc)
let held_xb_gf = v(xcore.xregfile.xb_gf)
let held_xc_gc = v(xcore.xregfile.xc_gc)
let held_xd_gc = v(xcore.xregfile.xd_gc)
let held_xd_gf = v(xcore.xregfile.xd_gf)
let held_xe_gc = v(xcore.xregfile.xe_gc)
let held_xe_gf = v(xcore.xregfile.xe_gf)
let held_xf_gc = v(xcore.xregfile.xf_gc)
let held_xf_gf = v(xcore.xregfile.xf_gf)
let held_m_gc = v(xcore.xmultiplier.gc)
let held_m_gf = v(xcore.xmultiplier.gf)
alter vpin_xa_gc dc = $&held_xa_gc
alter vpin_xa_gf dc = $&held_xa_gf
alter vpin_xb_gc dc = $&held_xb_gc
alter vpin_xb_gf dc = $&held_xb_gf
alter vpin_xc_gc dc = $&held_xc_gc
alter vpin_xd_gc dc = $&held_xd_gc
alter vpin_xd_gf dc = $&held_xd_gf
alter vpin_xe_gc dc = $&held_xe_gc
alter vpin_xe_gf dc = $&held_xe_gf
alter vpin_xf_gc dc = $&held_xf_gc
alter vpin_xf_gf dc = $&held_xf_gf
alter vpin_m_gc dc = $&held_m_gc
alter vpin_m_gf dc = $&held_m_gf
alter vpin_en dc = 1.0

* phase B of C <- B + D
alter vpha dc = 0
alter vphb dc = $&const.supply
alter vs1 dc = 0
alter vs2 dc = 0
alter vs4 dc = 0
alter vs5 dc = 0
alter vs6 dc = 0
alter vs7 dc = 0
alter vs11 dc = 0
alter vs12 dc = 0
alter vs13 dc = 0
alter vs14 dc = 0
op
let const.kelvin = v(temperature) + 273.15
let vbus = v(xcore.bus)
echo "vbus_phase_b = $&vbus"

* loop gain and bandwidth
* The bus conductance at low frequency is C's diode-connected fine memory, so
* gm_f comes from the gain and the loop capacitance from gm_f x tau_B. Device
* parameters are not read, because the extraction renumbers devices.
ac dec 40 1k 10g
let gm_f = 1 / mag(v(xcore.bus)[0])
let const.gm_f = gm_f
let gain = mag(v(xcore.xregfile.xc_gf))
let corner_gain = gain[0] / sqrt(2)
meas ac f3db when gain = corner_gain fall=1
let tau_b = 1 / (2 * pi * f3db)
let const.c_hold = gm_f * tau_b
let tau_b_ns = tau_b * 1e9
let gm_f_us = gm_f * 1e6
let c_hold_pf = const.c_hold * 1e12
echo "gm_f_us = $&gm_f_us"
echo "tau_b_ns = $&tau_b_ns"
echo "c_hold_pf = $&c_hold_pf"

* noise on the fine gate, integrated over the loop bandwidth
noise v(xcore.xregfile.xc_gf) itest dec 40 1k 100g
let noise_gate = onoise_total
let noise_dotnoise_na = noise_gate * const.gm_f * 1e9

* kT/C on the whole loop capacitance
let noise_ktc_na = sqrt(1.380649e-23 * const.kelvin / const.c_hold) * const.gm_f * 1e9
echo "noise_dotnoise_na = $&noise_dotnoise_na"
echo "noise_ktc_na = $&noise_ktc_na"
let noise_na = noise_dotnoise_na
if noise_ktc_na > noise_dotnoise_na
  let noise_na = noise_ktc_na
end
echo "noise_na = $&noise_na"
.endc
.end
