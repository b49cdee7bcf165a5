* comparator trim search and offset
* ------------------------------------------------------------------------------
* trim.sp   trim search and comparator offset
* ------------------------------------------------------------------------------

* run state, set by alterparam
.param search = 1
.param code_bits = 8
.param iin_na = 0
.param selected = 0

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vss    vss  0 0
ibias  vdd ibias 10u
rbias  vdd ibias 100meg
xbias  ibias vref vref_m vcn vcp park vbn_dac vbp_dac vdd vss zinap_bias

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* A shortened clear, then a write of zero into A and into B on their own when
* the parameter selected asks for them, then one compare cycle. Phase A of the
* clear is settled in the operating point. Writes and compares keep the 5 MHz
* cycle, because a phase B of 75 ns left a register 110 nA off.
.param tclear = 40n
.param twrite = 200n
.param tcycle = 200n
.param ta     = {tclear}
.param tb     = {tclear + twrite}
.param tcmp   = {tclear + selected*twrite}
.param tstop  = {tcmp + 200n}
.param one    = {min(selected, 1)}
.param two    = {max(selected - 1, 0)}

* ------------------------------------------------------------------------------
* compare cycle: cmp for the whole cycle, az = cmp AND pha from 10 to 60 ns
* ------------------------------------------------------------------------------
* cmp_in and az_in are driven at the end of the netlist, by the search logic or
* by static sources.
xcmp_a  cmp_n  cmp_in vdd vss sg13g2_inv_1
xcmp_b  cmp    cmp_n  vdd vss sg13g2_inv_1
xaz_a   az_n   az_in  vdd vss sg13g2_inv_1
xaz_b   az     az_n   vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* trim code, through one kit inverter each
* ------------------------------------------------------------------------------
xtrim3 trim3     trim3_in vdd vss sg13g2_inv_1
xtrim2 trim2     trim2_in vdd vss sg13g2_inv_1
xtrim1 trim1     trim1_in vdd vss sg13g2_inv_1
xtrim0 trim0     trim0_in vdd vss sg13g2_inv_1
xhalf  trim_half half_in  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* bus: input source, wiring, register file
* ------------------------------------------------------------------------------
* The source returns to vref and steps on with the compare cycle, so the bus
* starts it near vref, as it does after a write, whatever the test current.
iin     0 bus pwl(0 0 {tcmp} 0 {tcmp+1n} {iin_na*1n})
rsource bus vref 100meg
csource bus 0 0.5p
cwire   bus 0 0.3p

* All six registers are in phase A of the clear from the operating point to
* 30 ns, with no phase B. A joint clear leaves each register its own mismatch error and zeroes
* only their sum, so A and B are then written from the empty bus one at a time.
vwa    wa      0 pwl(0 {vdd} 30n {vdd} 31n 0)
vwan   wa_n    0 pwl(0 0 30n 0 31n {vdd})
vwb    wb      0 0
vwbn   wb_n    0 {vdd}
vsel   sel     0 pwl(0 {vdd} {tclear} {vdd} {tclear+1n} 0)
vseln  sel_n   0 pwl(0 0 {tclear} 0 {tclear+1n} {vdd})

vwaa   wa_a    0 pwl(0 {vdd} 30n {vdd} 31n 0 {ta+10n} 0 {ta+11n} {vdd*one} {ta+60n} {vdd*one} {ta+61n} 0)
vwana  wa_n_a  0 pwl(0 0 30n 0 31n {vdd} {ta+10n} {vdd} {ta+11n} {vdd*(1-one)} {ta+60n} {vdd*(1-one)}
+ {ta+61n} {vdd})
vwba   wb_a    0 pwl(0 0 {ta+70n} 0 {ta+71n} {vdd*one} {ta+185n} {vdd*one} {ta+186n} 0)
vwbna  wb_n_a  0 pwl(0 {vdd} {ta+70n} {vdd} {ta+71n} {vdd*(1-one)} {ta+185n} {vdd*(1-one)} {ta+186n} {vdd})
vsela  sel_a   0 pwl(0 {vdd} {ta} {vdd} {ta+1n} {vdd*one} {tb} {vdd*one} {tb+1n} {vdd*(one-two)}
+ {tb+twrite} {vdd*(one-two)} {tb+twrite+1n} {vdd*one})
vselna sel_n_a 0 pwl(0 0 {ta} 0 {ta+1n} {vdd*(1-one)} {tb} {vdd*(1-one)} {tb+1n} {vdd*(1-one+two)}
+ {tb+twrite} {vdd*(1-one+two)} {tb+twrite+1n} {vdd*(1-one)})

vwab   wa_b    0 pwl(0 {vdd} 30n {vdd} 31n 0 {tb+10n} 0 {tb+11n} {vdd*two} {tb+60n} {vdd*two} {tb+61n} 0)
vwanb  wa_n_b  0 pwl(0 0 30n 0 31n {vdd} {tb+10n} {vdd} {tb+11n} {vdd*(1-two)} {tb+60n} {vdd*(1-two)}
+ {tb+61n} {vdd})
vwbb   wb_b    0 pwl(0 0 {tb+70n} 0 {tb+71n} {vdd*two} {tb+185n} {vdd*two} {tb+186n} 0)
vwbnb  wb_n_b  0 pwl(0 {vdd} {tb+70n} {vdd} {tb+71n} {vdd*(1-two)} {tb+185n} {vdd*(1-two)} {tb+186n} {vdd})
vselb  sel_b   0 pwl(0 {vdd} {ta} {vdd} {ta+1n} 0 {tb} 0 {tb+1n} {vdd*two})
vselnb sel_n_b 0 pwl(0 0 {ta} 0 {ta+1n} {vdd} {tb} {vdd} {tb+1n} {vdd*(1-two)})

xregs bus park vref vcn vcp
+ wa_a wa_n_a wb_a wb_n_a sel_a sel_n_a
+ wa_b wa_n_b wb_b wb_n_b sel_b sel_n_b
+ wa wa_n wb wb_n sel sel_n
+ wa wa_n wb wb_n sel sel_n
+ wa wa_n wb wb_n sel sel_n
+ wa wa_n wb wb_n sel sel_n
+ vdd vss zinap_regfile

* ------------------------------------------------------------------------------
* comparator and trim DAC
* ------------------------------------------------------------------------------
xcomparator bus park az az_n cmp_out vdd vss zinap_comparator
xdac bus trim0 trim1 trim2 trim3 trim_half cmp cmp_n vbn_dac vbp_dac vdd vss zinap_trim_dac
xclamp bus park cmp cmp_n vss vdd vbn_dac vbp_dac vdd vss zinap_bus_clamp
* next stage: a kit inverter
xsample cmp_sample cmp_out vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* trim search logic, or a static code and one compare cycle
* ------------------------------------------------------------------------------
* Both branches follow every other instance, so a mismatch sample draws the
* same values for the blocks in the search run and in the bisections.
.if (search == 1)
* The RTL runs from the compiled image in the run folder. Its clock rises where
* the ICW cycles start, and the first edge after reset takes start, so the four
* compare cycles begin at tcmp. az is also high for the first nanosecond with
* cmp low, as in the static branch, so the operating point sees the comparator
* in auto-zero with the DAC off the bus. With cmp high there instead, the
* operating point needed ngspice's transient fallback in a third of the samples.
vclk    clk       0 pulse(0 {vdd} {tcmp-1n} 1n 1n {tcycle/2-1n} {tcycle})
vrst    rst_n     0 pwl(0 0 5n 0 6n {vdd})
vstart  start     0 pwl(0 0 10n 0 11n {vdd} {tcmp+60n} {vdd} {tcmp+61n} 0)
vop     op_az     0 pwl(0 {vdd} 1n {vdd} 2n 0)
vpha_in pha_in    0 pulse(0 {vdd} {tcmp+9.5n} 1n 1n 49n {tcycle})

.model logic_in  adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
.model logic_out dac_bridge(out_low = 0 out_high = {vdd})
.model trim_sar  d_cosim simulation = "ivlng" sim_args = ["zinap_trim_sar.vvp"]

ain   [clk rst_n start cmp_out] [d_clk d_rst_n d_start d_cmp_out] logic_in
asar  [d_clk d_rst_n d_start d_cmp_out]
+     [d_trim3 d_trim2 d_trim1 d_trim0 d_half d_icw_cmp d_busy d_done] trim_sar
aout  [d_trim3 d_trim2 d_trim1 d_trim0 d_half d_icw_cmp d_busy d_done]
+     [trim3_rtl trim2_rtl trim1_rtl trim0_rtl half_rtl cmp_in busy done] logic_out

* The DAC's inverters above take the complement, as the static code does.
xtrim3_n trim3_in trim3_rtl vdd vss sg13g2_inv_1
xtrim2_n trim2_in trim2_rtl vdd vss sg13g2_inv_1
xtrim1_n trim1_in trim1_rtl vdd vss sg13g2_inv_1
xtrim0_n trim0_in trim0_rtl vdd vss sg13g2_inv_1
xhalf_n  half_in  half_rtl  vdd vss sg13g2_inv_1

* az = cmp AND pha, as the decoder makes it
xpha_a   pha_n    pha_in    vdd vss sg13g2_inv_1
xpha_b   pha      pha_n     vdd vss sg13g2_inv_1
xaz_and  az_cmp   cmp       pha vdd vss sg13g2_and2_1
xaz_op   az_in    az_cmp    op_az vdd vss sg13g2_or2_1
.else
vtrim3_in trim3_in 0 {vdd*(1 - floor(code_bits/8))}
vtrim2_in trim2_in 0 {vdd*(1 - floor(code_bits/4) + 2*floor(code_bits/8))}
vtrim1_in trim1_in 0 {vdd*(1 - floor(code_bits/2) + 2*floor(code_bits/4))}
vtrim0_in trim0_in 0 {vdd*(1 - code_bits + 2*floor(code_bits/2))}
vhalf_in  half_in  0 {vdd}
vcmp_in   cmp_in   0 pwl(0 0 {tcmp} 0 {tcmp+1n} {vdd})
vaz_in    az_in    0 pwl(0 {vdd} 1n {vdd} 2n 0 {tcmp+10n} 0 {tcmp+11n} {vdd} {tcmp+60n} {vdd}
+ {tcmp+61n} 0)
.endif

.csparam clear_time = {tclear}
.csparam write_time = {twrite}
.csparam cycle_time = {tcycle}
.csparam compare_start = {tcmp}

.control
save v(vdd) v(cmp_out) v(bus) v(park) v(vref) v(trim3_rtl) v(trim2_rtl) v(trim1_rtl)
+ v(trim0_rtl) v(busy) v(done)
set clear_time = "$&clear_time"
set write_time = "$&write_time"
set cycle_time = "$&cycle_time"
set compare_start = "$&compare_start"

* ------------------------------------------------------------------------------
* trim search by the RTL
* ------------------------------------------------------------------------------
* Reset, the clear word, then start with no memory and no input on the bus.
* The code is read 5 ns after the edge that ends the fourth compare.
shell iverilog -g2012 -o zinap_trim_sar.vvp $ROOT/rtl/zinap_trim_sar.sv
alterparam iin_na = 0
let read = $compare_start + 4*$cycle_time + 5e-9
set read_at = "$&read"
let stop = $compare_start + 4*$cycle_time + 10e-9
set run_stop = "$&stop"
tran 4n $run_stop
let bit3 = -10
let bit2 = -10
let bit1 = -10
let bit0 = -10
let finished = -10
let searching = -10
meas tran bit3 find v(trim3_rtl) at=$read_at
meas tran bit2 find v(trim2_rtl) at=$read_at
meas tran bit1 find v(trim1_rtl) at=$read_at
meas tran bit0 find v(trim0_rtl) at=$read_at
meas tran finished find v(done) at=$read_at
meas tran searching find v(busy) at=$read_at
let threshold = 0.5*v(vdd)[0]
if bit3 < -5 | bit2 < -5 | bit1 < -5 | bit0 < -5 | finished < -5 | searching < -5
  echo "error: the search outputs were not read"
  quit 1
end
if finished < threshold | searching > threshold
  echo "error: the trim search did not finish in four compare cycles"
  quit 1
end
let code = 8*(bit3 gt threshold) + 4*(bit2 gt threshold) + 2*(bit1 gt threshold) + (bit0 gt threshold)
set code = "$&code"
echo "trim_code = $code"

* The logic leaves the netlist for the bisections, because the Icarus engine
* cannot restart after a reset.
alterparam search = 0
let stop = $clear_time + 200e-9
set run_stop = "$&stop"
let decide = $clear_time + 195e-9
set decide_at = "$&decide"

* ------------------------------------------------------------------------------
* offset: input current where cmp_out flips, by bisection
* ------------------------------------------------------------------------------
* Pass 0 takes code 8 and pass 1 the trimmed code. Passes 2 to 5 keep the code
* and move the supply to 1.08 V and 1.32 V with one and then two zero-written
* registers selected. Each of these runs includes its writes, so it costs two or
* three cycles, and its bisection takes 3 steps over +-40 nA (10 nA each).
* Each supply pass is centred on the nearest case already measured, 30 nA lower
* for one more selected register, which is what a zero-written register adds at
* tt. At 1.32 V the second register added almost nothing with nominal devices,
* so pass 4 is centred on pass 3 itself.
* The search leaves the flip at code 8 within 80 nA of (code - 8) x 150 nA, and
* the flip after trim within one DAC step error of that result less the same
* amount. The bisections start in those windows, 5 steps over +-80 nA and 4 over
* +-40 nA (5 nA each).
* A flip in an edge step is searched again around that edge over four times the
* width, with two more steps to keep the resolution, and then over +-1.5 uA in
* 10 steps (2.9 nA).
set offset_supply = 0
foreach pass 0 1 2 3 4 5
  if $pass = 0
    alterparam code_bits = 8
    let centre = ($code - 8)*150
    set centre_na = "$&centre"
    set width_na = 80
    set steps = 5
    set edge_margin = 3
  end
  if $pass = 1
    alterparam code_bits = $code
    let centre = $offset_before - ($code - 8)*150
    set centre_na = "$&centre"
    set width_na = 40
    set steps = 4
    set edge_margin = 3
  end
  if $pass >= 2
    set width_na = 40
    set steps = 3
    set edge_margin = 6
  end
  if $pass = 2
    alterparam vdd = 1.08
    alterparam selected = 1
    let centre = $flip_trimmed - 30
    set centre_na = "$&centre"
    let stop = $clear_time + $write_time + 200e-9
    set run_stop = "$&stop"
    let decide = $clear_time + $write_time + 195e-9
    set decide_at = "$&decide"
  end
  if $pass = 3
    alterparam vdd = 1.32
    set centre_na = $flip_one_low
  end
  if $pass = 4
    alterparam selected = 2
    set centre_na = $flip_one_high
    let stop = $clear_time + 2*$write_time + 200e-9
    set run_stop = "$&stop"
    let decide = $clear_time + 2*$write_time + 195e-9
    set decide_at = "$&decide"
  end
  if $pass = 5
    alterparam vdd = 1.08
    let centre = $flip_one_low - 30
    set centre_na = "$&centre"
  end
  let edge = $centre_na - $width_na
  set low_na = "$&edge"
  let edge = $centre_na + $width_na
  set high_na = "$&edge"
  set window = 0
  while $window < 3
    if $window = 1
      echo "flip in an edge step of the window, widening"
      let edge = $start_low
      if $flip_na > $centre_na
        let edge = $start_high
      end
      set centre_na = "$&edge"
      let wider = 4*$width_na
      set width_na = "$&wider"
      let edge = $centre_na - $width_na
      set low_na = "$&edge"
      let edge = $centre_na + $width_na
      set high_na = "$&edge"
      let next = $steps + 2
      set steps = "$&next"
    end
    if $window = 2
      echo "flip in an edge step again, widening to +-1.5 uA"
      let edge = $centre_na - 1500
      set low_na = "$&edge"
      let edge = $centre_na + 1500
      set high_na = "$&edge"
      set steps = 10
    end
    set start_low = $low_na
    set start_high = $high_na
    set step = 0
    while $step < $steps
      let mid = 0.5*($low_na + $high_na)
      set mid_na = "$&mid"
      alterparam iin_na = $mid_na
      reset
      tran 4n $run_stop
      let decision = -10
      meas tran decision find v(cmp_out) at=$decide_at
      if decision < -5
        echo "error: cmp_out not read in the bisection"
        quit 1
      end
      if decision > 0.5*v(vdd)[0]
        set high_na = $mid_na
      else
        set low_na = $mid_na
      end
      let next = $step + 1
      set step = "$&next"
    end
    let flip = 0.5*($low_na + $high_na)
    set flip_na = "$&flip"
    let margin = min(abs(flip - $start_low), abs(flip - $start_high))
    let next = $window + 1
    if margin > $edge_margin
      let next = 3
    end
    set window = "$&next"
  end
  let flip = $flip_na
  if $pass = 0
    set offset_before = "$&flip"
  end
  if $pass = 1
    set flip_trimmed = "$&flip"
    let flip = abs(flip)
    set offset_after = "$&flip"
  end
  if $pass = 2
    set flip_one_low = $flip_na
  end
  if $pass = 3
    set flip_one_high = $flip_na
  end
  if $pass >= 2
    let supply = v(vdd)[0]
    echo "pass $pass at $&supply V: flip $flip_na nA"
    if abs(flip) > $offset_supply
      let flip = abs(flip)
      set offset_supply = "$&flip"
    end
  end
end
echo "offset_before_na = $offset_before"
echo "offset_after_na = $offset_after"
echo "offset_supply_na = $offset_supply"
.endc
.end
