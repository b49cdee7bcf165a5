vref driver loop gain
* ------------------------------------------------------------------------------
* fine_loop.sp   loop gain of the vref driver in the core's load
* ------------------------------------------------------------------------------
* Written by benches/gen/park_loop.py from its table of loads; edit the table
* there.

* vref is the bias block's replica (vref_r) buffered by the park driver's
* circuit with its own compensation, and its loop is broken and measured as in
* the park loop deck. vref carries only the fine gates through their reference
* switches: none while every memory is parked, one register's or M's in phase
* A of a write, and all seven in the reset. park is driven by the bias block's
* own park driver.
* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vss    vss  0 0
ibias  vdd ibias 10u
rbias  vdd ibias 100meg
xbias  ibias vref_bias vcn vcp park vbn_dac vbp_dac vdd vss zinap_bias
.csparam supply = {vdd}

* driver under test, sense apart from its output
xdut   xbias.vref_r sense vref xbias.vbp vbn_dac vbp_dac vdd vss zinap_park_driver cc_side=72u

* ------------------------------------------------------------------------------
* drives
* ------------------------------------------------------------------------------
* Every memory starts parked and the bus idle on park, with no compare. The
* control section closes the write and select switches of each case, and no
* phase B switch is ever closed.
von      on      0 {vdd}
voff     off     0 0

* register A
vwa_a    wa_a    0 0
vwa_n_a  wa_n_a  0 {vdd}
vsel_a   sel_a   0 0
vsel_n_a sel_n_a 0 {vdd}

* registers B to F
vwa_bf    wa_bf    0 0
vwa_n_bf  wa_n_bf  0 {vdd}
vsel_bf   sel_bf   0 0
vsel_n_bf sel_n_bf 0 {vdd}

* M and its x1 select
vwa_m    wa_m    0 0
vwa_n_m  wa_n_m  0 {vdd}
vsm1     sm1     0 0
vsm1_n   sm1_n   0 {vdd}

* idle park of the bus
vidle    idle    0 {vdd}
vidle_n  idle_n  0 0

* ------------------------------------------------------------------------------
* core's load
* ------------------------------------------------------------------------------
xregfile bus park vref vcn vcp
+ wa_a  wa_n_a  off on sel_a  sel_n_a
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ wa_bf wa_n_bf off on sel_bf sel_n_bf
+ vdd vss zinap_regfile
xmultiplier bus park vref vcn vcp wa_m wa_n_m off on sm1 sm1_n off on off on vdd vss
+ zinap_multiplier
xcomparator bus park off on cmp_out vdd vss zinap_comparator
xtrim_dac bus off off off on off off on vbn_dac vbp_dac vdd vss zinap_trim_dac
xio_switch io bus off on vdd vss zinap_io_switch
xbus_clamp bus park off on idle idle_n vbn_dac vbp_dac vdd vss zinap_bus_clamp
cload_out cmp_out 0 5f

* input source behind the open I/O switch
rsource io 0 100meg
csource io 0 0.5p

* wiring between blocks, as estimated in the core
cest_bus  bus  0 20f
cest_park park 0 20f
cest_vref vref 0 20f

* Hold gates pinned off through 1 ohm. A memory in phase A has its pins
* raised to 1e15 ohm, which leaves its gates to its write switches.
rpin_a_gc xregfile.xa_gc 0   1
rpin_a_gf xregfile.xa_gf vdd 1
rpin_b_gc xregfile.xb_gc 0   1
rpin_b_gf xregfile.xb_gf vdd 1
rpin_c_gc xregfile.xc_gc 0   1
rpin_c_gf xregfile.xc_gf vdd 1
rpin_d_gc xregfile.xd_gc 0   1
rpin_d_gf xregfile.xd_gf vdd 1
rpin_e_gc xregfile.xe_gc 0   1
rpin_e_gf xregfile.xe_gf vdd 1
rpin_f_gc xregfile.xf_gc 0   1
rpin_f_gf xregfile.xf_gf vdd 1
rpin_m_gc xmultiplier.gc 0   1
rpin_m_gf xmultiplier.gf vdd 1

* held current of the parked memories
iload  0 park dc 0

* ------------------------------------------------------------------------------
* break: series voltage and shunt current
* ------------------------------------------------------------------------------
vinj   sense vref dc 0 ac 0
iinj   0 vref     dc 0 ac 0

* ------------------------------------------------------------------------------
* known loops: transconductor, output pole, resistive feedback
* ------------------------------------------------------------------------------
* one pole: gm 100 uS, 1 Mohm, 100 fF, feedback 1 kohm into 1 fF
gk1    k1out 0 k1in 0 100u
rk1out k1out 0 1meg
ck1out k1out 0 100f
vk1inj k1mid k1out dc 0 ac 0
ik1inj 0 k1out     dc 0 ac 0
rk1fb  k1mid k1in 1k
ck1in  k1in  0 1f

* two poles: output 20 fF, feedback 50 kohm into 200 fF
gk2    k2out 0 k2in 0 100u
rk2out k2out 0 1meg
ck2out k2out 0 20f
vk2inj k2mid k2out dc 0 ac 0
ik2inj 0 k2out     dc 0 ac 0
rk2fb  k2mid k2in 50k
ck2in  k2in  0 200f

.control
* vectors live in the plot of the last analysis, so the figures of each load
* are kept in set variables

* ------------------------------------------------------------------------------
* every memory parked, no fine gate on vref
* ------------------------------------------------------------------------------
op
let offset_mv = (v(vref) - v(xbias.vref_r)) * 1000
echo "vref at idle: $&offset_mv mV from the replica"
set offset_idle = "$&offset_mv"

* first run: voltage in series
alter vinj   ac = 1
alter vk1inj ac = 1
alter vk2inj ac = 1
alter iinj   ac = 0
alter ik1inj ac = 0
alter ik2inj ac = 0
ac dec 50 1k 10g

* second run: current into the break
alter vinj   ac = 0
alter vk1inj ac = 0
alter vk2inj ac = 0
alter iinj   ac = 1
alter ik1inj ac = 1
alter ik2inj ac = 1
ac dec 50 1k 10g
alter iinj   ac = 0
alter ik1inj ac = 0
alter ik2inj ac = 0

* loop gain from both runs
let tv   = -ac1.v(vref)/ac1.v(sense)
let tvk1 = -ac1.v(k1out)/ac1.v(k1mid)
let tvk2 = -ac1.v(k2out)/ac1.v(k2mid)
let ti   = (1 + i(vinj))/(-i(vinj))
let tik1 = (1 + i(vk1inj))/(-i(vk1inj))
let tik2 = (1 + i(vk2inj))/(-i(vk2inj))
let t   = (tv*ti - 1)/(tv + ti + 2)
let tk1 = (tvk1*tik1 - 1)/(tvk1 + tik1 + 2)
let tk2 = (tvk2*tik2 - 1)/(tvk2 + tik2 + 2)
let mag_t = mag(t)
let phase_t = 180/pi*cph(t)
let mag_k1 = mag(tk1)
let phase_k1 = 180/pi*cph(tk1)
let mag_k2 = mag(tk2)
let phase_k2 = 180/pi*cph(tk2)
let gain = -1
let ugf = -1
let ph = 0
meas ac gain find mag_t at=1k
meas ac ugf when mag_t=1 fall=1
meas ac ph find phase_t at=ugf
let pm = 180 + ph
if ugf <= 0 | gain <= 1
  echo "vref loop: no unity-gain crossing found"
  let pm = 0
end
let ugf_k1 = -1
let ph_k1 = 0
meas ac ugf_k1 when mag_k1=1 fall=1
meas ac ph_k1 find phase_k1 at=ugf_k1
let pm_k1 = 180 + ph_k1
let ugf_k2 = -1
let ph_k2 = 0
meas ac ugf_k2 when mag_k2=1 fall=1
meas ac ph_k2 find phase_k2 at=ugf_k2
let pm_k2 = 180 + ph_k2
echo "vref at idle: phase margin $&pm deg at $&ugf Hz, loop gain $&gain at 1 kHz"

* the method must reproduce both known loops, or no margin is reported
if ugf_k1 <= 0 | ugf_k2 <= 0 | abs(pm_k1 - 90.5) > 1 | abs(pm_k2 - 70.9) > 1
  echo "error: known loops not reproduced"
  let pm = 0
end
set pm_idle = "$&pm"
set ugf_idle = "$&ugf"
set gain_idle = "$&gain"
set pm_k1_idle = "$&pm_k1"
set pm_k2_idle = "$&pm_k2"

* ------------------------------------------------------------------------------
* register A in phase A of a write, the others parked
* ------------------------------------------------------------------------------
* A writes from an empty bus, so the bus is its coarse memory's diode node
alter vidle    dc = 0
alter vidle_n  dc = $&supply
alter vwa_a    dc = $&supply
alter vwa_n_a  dc = 0
alter vsel_a   dc = $&supply
alter vsel_n_a dc = 0
alter rpin_a_gc = 1e15
alter rpin_a_gf = 1e15
op
let offset_mv = (v(vref) - v(xbias.vref_r)) * 1000
echo "vref at write of A: $&offset_mv mV from the replica"
set offset_write = "$&offset_mv"

* first run: voltage in series
alter vinj   ac = 1
alter vk1inj ac = 1
alter vk2inj ac = 1
alter iinj   ac = 0
alter ik1inj ac = 0
alter ik2inj ac = 0
ac dec 50 1k 10g

* second run: current into the break
alter vinj   ac = 0
alter vk1inj ac = 0
alter vk2inj ac = 0
alter iinj   ac = 1
alter ik1inj ac = 1
alter ik2inj ac = 1
ac dec 50 1k 10g
alter iinj   ac = 0
alter ik1inj ac = 0
alter ik2inj ac = 0

* loop gain from both runs
let tv   = -ac3.v(vref)/ac3.v(sense)
let tvk1 = -ac3.v(k1out)/ac3.v(k1mid)
let tvk2 = -ac3.v(k2out)/ac3.v(k2mid)
let ti   = (1 + i(vinj))/(-i(vinj))
let tik1 = (1 + i(vk1inj))/(-i(vk1inj))
let tik2 = (1 + i(vk2inj))/(-i(vk2inj))
let t   = (tv*ti - 1)/(tv + ti + 2)
let tk1 = (tvk1*tik1 - 1)/(tvk1 + tik1 + 2)
let tk2 = (tvk2*tik2 - 1)/(tvk2 + tik2 + 2)
let mag_t = mag(t)
let phase_t = 180/pi*cph(t)
let mag_k1 = mag(tk1)
let phase_k1 = 180/pi*cph(tk1)
let mag_k2 = mag(tk2)
let phase_k2 = 180/pi*cph(tk2)
let gain = -1
let ugf = -1
let ph = 0
meas ac gain find mag_t at=1k
meas ac ugf when mag_t=1 fall=1
meas ac ph find phase_t at=ugf
let pm = 180 + ph
if ugf <= 0 | gain <= 1
  echo "vref loop: no unity-gain crossing found"
  let pm = 0
end
let ugf_k1 = -1
let ph_k1 = 0
meas ac ugf_k1 when mag_k1=1 fall=1
meas ac ph_k1 find phase_k1 at=ugf_k1
let pm_k1 = 180 + ph_k1
let ugf_k2 = -1
let ph_k2 = 0
meas ac ugf_k2 when mag_k2=1 fall=1
meas ac ph_k2 find phase_k2 at=ugf_k2
let pm_k2 = 180 + ph_k2
echo "vref at write of A: phase margin $&pm deg at $&ugf Hz, loop gain $&gain at 1 kHz"

* the method must reproduce both known loops, or no margin is reported
if ugf_k1 <= 0 | ugf_k2 <= 0 | abs(pm_k1 - 90.5) > 1 | abs(pm_k2 - 70.9) > 1
  echo "error: known loops not reproduced"
  let pm = 0
end
set pm_write = "$&pm"
set ugf_write = "$&ugf"
set gain_write = "$&gain"
set pm_k1_write = "$&pm_k1"
set pm_k2_write = "$&pm_k2"

* ------------------------------------------------------------------------------
* M in phase A of a write, the registers parked
* ------------------------------------------------------------------------------
alter vwa_a    dc = 0
alter vwa_n_a  dc = $&supply
alter vsel_a   dc = 0
alter vsel_n_a dc = $&supply
alter rpin_a_gc = 1
alter rpin_a_gf = 1
alter vwa_m     dc = $&supply
alter vwa_n_m   dc = 0
alter vsm1      dc = $&supply
alter vsm1_n    dc = 0
alter rpin_m_gc = 1e15
alter rpin_m_gf = 1e15
op
let offset_mv = (v(vref) - v(xbias.vref_r)) * 1000
echo "vref at write of M: $&offset_mv mV from the replica"
set offset_write_m = "$&offset_mv"

* first run: voltage in series
alter vinj   ac = 1
alter vk1inj ac = 1
alter vk2inj ac = 1
alter iinj   ac = 0
alter ik1inj ac = 0
alter ik2inj ac = 0
ac dec 50 1k 10g

* second run: current into the break
alter vinj   ac = 0
alter vk1inj ac = 0
alter vk2inj ac = 0
alter iinj   ac = 1
alter ik1inj ac = 1
alter ik2inj ac = 1
ac dec 50 1k 10g
alter iinj   ac = 0
alter ik1inj ac = 0
alter ik2inj ac = 0

* loop gain from both runs
let tv   = -ac5.v(vref)/ac5.v(sense)
let tvk1 = -ac5.v(k1out)/ac5.v(k1mid)
let tvk2 = -ac5.v(k2out)/ac5.v(k2mid)
let ti   = (1 + i(vinj))/(-i(vinj))
let tik1 = (1 + i(vk1inj))/(-i(vk1inj))
let tik2 = (1 + i(vk2inj))/(-i(vk2inj))
let t   = (tv*ti - 1)/(tv + ti + 2)
let tk1 = (tvk1*tik1 - 1)/(tvk1 + tik1 + 2)
let tk2 = (tvk2*tik2 - 1)/(tvk2 + tik2 + 2)
let mag_t = mag(t)
let phase_t = 180/pi*cph(t)
let mag_k1 = mag(tk1)
let phase_k1 = 180/pi*cph(tk1)
let mag_k2 = mag(tk2)
let phase_k2 = 180/pi*cph(tk2)
let gain = -1
let ugf = -1
let ph = 0
meas ac gain find mag_t at=1k
meas ac ugf when mag_t=1 fall=1
meas ac ph find phase_t at=ugf
let pm = 180 + ph
if ugf <= 0 | gain <= 1
  echo "vref loop: no unity-gain crossing found"
  let pm = 0
end
let ugf_k1 = -1
let ph_k1 = 0
meas ac ugf_k1 when mag_k1=1 fall=1
meas ac ph_k1 find phase_k1 at=ugf_k1
let pm_k1 = 180 + ph_k1
let ugf_k2 = -1
let ph_k2 = 0
meas ac ugf_k2 when mag_k2=1 fall=1
meas ac ph_k2 find phase_k2 at=ugf_k2
let pm_k2 = 180 + ph_k2
echo "vref at write of M: phase margin $&pm deg at $&ugf Hz, loop gain $&gain at 1 kHz"

* the method must reproduce both known loops, or no margin is reported
if ugf_k1 <= 0 | ugf_k2 <= 0 | abs(pm_k1 - 90.5) > 1 | abs(pm_k2 - 70.9) > 1
  echo "error: known loops not reproduced"
  let pm = 0
end
set pm_write_m = "$&pm"
set ugf_write_m = "$&ugf"
set gain_write_m = "$&gain"
set pm_k1_write_m = "$&pm_k1"
set pm_k2_write_m = "$&pm_k2"

* ------------------------------------------------------------------------------
* reset: every memory in phase A of the clear word
* ------------------------------------------------------------------------------
alter vwa_a    dc = $&supply
alter vwa_n_a  dc = 0
alter vsel_a   dc = $&supply
alter vsel_n_a dc = 0
alter rpin_a_gc = 1e15
alter rpin_a_gf = 1e15
alter vwa_bf    dc = $&supply
alter vwa_n_bf  dc = 0
alter vsel_bf   dc = $&supply
alter vsel_n_bf dc = 0
alter rpin_b_gc = 1e15
alter rpin_b_gf = 1e15
alter rpin_c_gc = 1e15
alter rpin_c_gf = 1e15
alter rpin_d_gc = 1e15
alter rpin_d_gf = 1e15
alter rpin_e_gc = 1e15
alter rpin_e_gf = 1e15
alter rpin_f_gc = 1e15
alter rpin_f_gf = 1e15
op
let offset_mv = (v(vref) - v(xbias.vref_r)) * 1000
echo "vref at reset: $&offset_mv mV from the replica"
set offset_reset = "$&offset_mv"

* first run: voltage in series
alter vinj   ac = 1
alter vk1inj ac = 1
alter vk2inj ac = 1
alter iinj   ac = 0
alter ik1inj ac = 0
alter ik2inj ac = 0
ac dec 50 1k 10g

* second run: current into the break
alter vinj   ac = 0
alter vk1inj ac = 0
alter vk2inj ac = 0
alter iinj   ac = 1
alter ik1inj ac = 1
alter ik2inj ac = 1
ac dec 50 1k 10g
alter iinj   ac = 0
alter ik1inj ac = 0
alter ik2inj ac = 0

* loop gain from both runs
let tv   = -ac7.v(vref)/ac7.v(sense)
let tvk1 = -ac7.v(k1out)/ac7.v(k1mid)
let tvk2 = -ac7.v(k2out)/ac7.v(k2mid)
let ti   = (1 + i(vinj))/(-i(vinj))
let tik1 = (1 + i(vk1inj))/(-i(vk1inj))
let tik2 = (1 + i(vk2inj))/(-i(vk2inj))
let t   = (tv*ti - 1)/(tv + ti + 2)
let tk1 = (tvk1*tik1 - 1)/(tvk1 + tik1 + 2)
let tk2 = (tvk2*tik2 - 1)/(tvk2 + tik2 + 2)
let mag_t = mag(t)
let phase_t = 180/pi*cph(t)
let mag_k1 = mag(tk1)
let phase_k1 = 180/pi*cph(tk1)
let mag_k2 = mag(tk2)
let phase_k2 = 180/pi*cph(tk2)
let gain = -1
let ugf = -1
let ph = 0
meas ac gain find mag_t at=1k
meas ac ugf when mag_t=1 fall=1
meas ac ph find phase_t at=ugf
let pm = 180 + ph
if ugf <= 0 | gain <= 1
  echo "vref loop: no unity-gain crossing found"
  let pm = 0
end
let ugf_k1 = -1
let ph_k1 = 0
meas ac ugf_k1 when mag_k1=1 fall=1
meas ac ph_k1 find phase_k1 at=ugf_k1
let pm_k1 = 180 + ph_k1
let ugf_k2 = -1
let ph_k2 = 0
meas ac ugf_k2 when mag_k2=1 fall=1
meas ac ph_k2 find phase_k2 at=ugf_k2
let pm_k2 = 180 + ph_k2
echo "vref at reset: phase margin $&pm deg at $&ugf Hz, loop gain $&gain at 1 kHz"

* the method must reproduce both known loops, or no margin is reported
if ugf_k1 <= 0 | ugf_k2 <= 0 | abs(pm_k1 - 90.5) > 1 | abs(pm_k2 - 70.9) > 1
  echo "error: known loops not reproduced"
  let pm = 0
end
set pm_reset = "$&pm"
set ugf_reset = "$&ugf"
set gain_reset = "$&gain"
set pm_k1_reset = "$&pm_k1"
set pm_k2_reset = "$&pm_k2"

* ------------------------------------------------------------------------------
* figures: the worst of the 4 cases
* ------------------------------------------------------------------------------
let phase_margin_deg = $pm_idle
let unity_gain_hz = $ugf_idle
let dc_loop_gain = $gain_idle
if $pm_write < phase_margin_deg
  let phase_margin_deg = $pm_write
  let unity_gain_hz = $ugf_write
  let dc_loop_gain = $gain_write
end
if $pm_write_m < phase_margin_deg
  let phase_margin_deg = $pm_write_m
  let unity_gain_hz = $ugf_write_m
  let dc_loop_gain = $gain_write_m
end
if $pm_reset < phase_margin_deg
  let phase_margin_deg = $pm_reset
  let unity_gain_hz = $ugf_reset
  let dc_loop_gain = $gain_reset
end
* vref's offset over the cases
let offset_worst_mv = abs($offset_idle)
if abs($offset_write) > offset_worst_mv
  let offset_worst_mv = abs($offset_write)
end
if abs($offset_write_m) > offset_worst_mv
  let offset_worst_mv = abs($offset_write_m)
end
if abs($offset_reset) > offset_worst_mv
  let offset_worst_mv = abs($offset_reset)
end
let known_one_pole_pm_deg = $pm_k1_reset
let known_two_pole_pm_deg = $pm_k2_reset
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_hz = $&unity_gain_hz"
echo "dc_loop_gain = $&dc_loop_gain"
echo "offset_worst_mv = $&offset_worst_mv"
echo "known_one_pole_pm_deg = $&known_one_pole_pm_deg"
echo "known_two_pole_pm_deg = $&known_two_pole_pm_deg"
.endc
.end
