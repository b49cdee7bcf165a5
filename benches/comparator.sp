* comparator auto-zero loop gain
* ------------------------------------------------------------------------------
* comparator.sp   loop gain of the comparator's auto-zero loops
* ------------------------------------------------------------------------------
* The loop gain of each auto-zeroed stage is the return ratio of its inverter's
* transconductance. Two AC runs inject a test current first into the stage
* input and then into its output, giving the closed loop's 2-port Z matrix at
* those nodes. In its inverse the low-frequency part of Y21 - Y12 is the
* transconductance gm, and T = gm x Z12 of the same network with gm taken out.
* No series element is needed, so the switch, the bus and the next stage stay
* as built. The same arithmetic runs on two known loops of ideal elements,
* whose margins are 90.5 and 70.9 degrees by hand calculation.

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vss    vss  0 0
ibias  vdd ibias 10u
rbias  vdd ibias 100meg
xbias  ibias vref vcn vcp park vbn_dac vbp_dac vdd vss zinap_bias

* ------------------------------------------------------------------------------
* auto-zero state: az and cmp high, trim code 8
* ------------------------------------------------------------------------------
vaz    az        0 {vdd}
vazn   az_n      0 0
vcmp   cmp       0 {vdd}
vcmpn  cmp_n     0 0
vtrim3 trim3     0 {vdd}
vtrim2 trim2     0 0
vtrim1 trim1     0 0
vtrim0 trim0     0 0
vhalf  trim_half 0 0

* ------------------------------------------------------------------------------
* bus loads: input source and wiring
* ------------------------------------------------------------------------------
rsource bus 0 100meg
csource bus 0 0.5p
cwire   bus 0 0.3p

xdut  bus park az az_n cmp_out vdd vss zinap_comparator
xdac  bus trim0 trim1 trim2 trim3 trim_half cmp cmp_n vbn_dac vbp_dac vdd vss zinap_trim_dac
xclamp bus park cmp cmp_n vss vdd vbn_dac vbp_dac vdd vss zinap_bus_clamp
cload cmp_out 0 5f

* ------------------------------------------------------------------------------
* test currents
* ------------------------------------------------------------------------------
itest_in1  0 xdut.in1  dc 0 ac 0
itest_out1 0 xdut.out1 dc 0 ac 0
itest_in2  0 xdut.in2  dc 0 ac 0
itest_out2 0 xdut.out2 dc 0 ac 0

* ------------------------------------------------------------------------------
* known loops: transconductor, output pole, resistive feedback
* ------------------------------------------------------------------------------
* one pole: gm 100 uS, 1 Mohm, 100 fF, feedback 1 kohm into 1 fF
gk1    k1out 0 k1in 0 100u
rk1out k1out 0 1meg
ck1out k1out 0 100f
rk1fb  k1out k1in 1k
ck1in  k1in  0 1f
ik1in  0 k1in  dc 0 ac 0
ik1out 0 k1out dc 0 ac 0

* two poles: output 20 fF, feedback 50 kohm into 200 fF
gk2    k2out 0 k2in 0 100u
rk2out k2out 0 1meg
ck2out k2out 0 20f
rk2fb  k2out k2in 50k
ck2in  k2in  0 200f
ik2in  0 k2in  dc 0 ac 0
ik2out 0 k2out dc 0 ac 0

.control
op

* first run: current into each input
alter itest_in1 ac = 1
alter itest_in2 ac = 1
alter ik1in     ac = 1
alter ik2in     ac = 1
ac dec 50 1k 10g

* second run: current into each output
alter itest_in1  ac = 0
alter itest_in2  ac = 0
alter ik1in      ac = 0
alter ik2in      ac = 0
alter itest_out1 ac = 1
alter itest_out2 ac = 1
alter ik1out     ac = 1
alter ik2out     ac = 1
ac dec 50 1k 10g

* return ratio of each loop
* loop 1: xdut.in1 to xdut.out1
let z11 = ac1.v(xdut.in1)
let z21 = ac1.v(xdut.out1)
let z12 = v(xdut.in1)
let z22 = v(xdut.out1)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm_1 = real(y21[0] - y12[0])
let t_1 = gm_1*(-y12)/(y11*y22 - y12*(y21 - gm_1))
let mag_1 = mag(t_1)
let phase_1 = 180/pi*cph(t_1)
let gain_1 = -1
let ugf_1 = -1
let ph_1 = 0
meas ac gain_1 find mag_1 at=1k
meas ac ugf_1 when mag_1=1 fall=1
meas ac ph_1 find phase_1 at=ugf_1
let pm_1 = 180 + ph_1
if ugf_1 <= 0 | gain_1 <= 1
  echo "loop 1: no unity-gain crossing found"
  let pm_1 = 0
end

* loop 2: xdut.in2 to xdut.out2
let z11 = ac1.v(xdut.in2)
let z21 = ac1.v(xdut.out2)
let z12 = v(xdut.in2)
let z22 = v(xdut.out2)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm_2 = real(y21[0] - y12[0])
let t_2 = gm_2*(-y12)/(y11*y22 - y12*(y21 - gm_2))
let mag_2 = mag(t_2)
let phase_2 = 180/pi*cph(t_2)
let gain_2 = -1
let ugf_2 = -1
let ph_2 = 0
meas ac gain_2 find mag_2 at=1k
meas ac ugf_2 when mag_2=1 fall=1
meas ac ph_2 find phase_2 at=ugf_2
let pm_2 = 180 + ph_2
if ugf_2 <= 0 | gain_2 <= 1
  echo "loop 2: no unity-gain crossing found"
  let pm_2 = 0
end

* loop k1: k1in to k1out
let z11 = ac1.v(k1in)
let z21 = ac1.v(k1out)
let z12 = v(k1in)
let z22 = v(k1out)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm_k1 = real(y21[0] - y12[0])
let t_k1 = gm_k1*(-y12)/(y11*y22 - y12*(y21 - gm_k1))
let mag_k1 = mag(t_k1)
let phase_k1 = 180/pi*cph(t_k1)
let gain_k1 = -1
let ugf_k1 = -1
let ph_k1 = 0
meas ac gain_k1 find mag_k1 at=1k
meas ac ugf_k1 when mag_k1=1 fall=1
meas ac ph_k1 find phase_k1 at=ugf_k1
let pm_k1 = 180 + ph_k1
if ugf_k1 <= 0 | gain_k1 <= 1
  echo "loop k1: no unity-gain crossing found"
  let pm_k1 = 0
end

* loop k2: k2in to k2out
let z11 = ac1.v(k2in)
let z21 = ac1.v(k2out)
let z12 = v(k2in)
let z22 = v(k2out)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm_k2 = real(y21[0] - y12[0])
let t_k2 = gm_k2*(-y12)/(y11*y22 - y12*(y21 - gm_k2))
let mag_k2 = mag(t_k2)
let phase_k2 = 180/pi*cph(t_k2)
let gain_k2 = -1
let ugf_k2 = -1
let ph_k2 = 0
meas ac gain_k2 find mag_k2 at=1k
meas ac ugf_k2 when mag_k2=1 fall=1
meas ac ph_k2 find phase_k2 at=ugf_k2
let pm_k2 = 180 + ph_k2
if ugf_k2 <= 0 | gain_k2 <= 1
  echo "loop k2: no unity-gain crossing found"
  let pm_k2 = 0
end
* figures: the worse of the two stages
let phase_margin_deg = pm_1
let unity_gain_hz = ugf_1
let dc_loop_gain = gain_1
if pm_2 < pm_1
  let phase_margin_deg = pm_2
  let unity_gain_hz = ugf_2
  let dc_loop_gain = gain_2
end
* the method must reproduce both known loops, or no margin is reported
if abs(pm_k1 - 90.5) > 1 | abs(pm_k2 - 70.9) > 1
  echo "error: known loops not reproduced"
  let phase_margin_deg = 0
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_hz = $&unity_gain_hz"
echo "dc_loop_gain = $&dc_loop_gain"
echo "stage1_phase_margin_deg = $&pm_1"
echo "stage2_phase_margin_deg = $&pm_2"
echo "known_one_pole_pm_deg = $&pm_k1"
echo "known_two_pole_pm_deg = $&pm_k2"
echo "known_two_pole_unity_gain_hz = $&ugf_k2"
.endc
.end
