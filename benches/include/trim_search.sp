* ------------------------------------------------------------------------------
* trim_search.sp   trim search and comparator offset, body
* ------------------------------------------------------------------------------
* The deck that includes this file sets element (1 runs zinap_core behind the
* bench controller, 0 the reduced element of trim_bus.sp) and fine (two more
* steps in every bisection).
.include benches/include/controller.sp
.include benches/include/trim_bus.sp
.include spice/zinap_core.sp

* run state, set by alterparam
.param search = 1
.param code_bits = 8
.param writes = 0

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
* Cycle 0 is the clear word, whose phase A is held through power-up as the
* reset, and every source time below counts from t0, the end of the reset.
* With writes = 2, cycles 1 and 2 write zero into A and then into B from the
* empty bus, because a joint clear zeroes only the memories' sum. Compares
* follow back to back at 5 MHz, as the tester issues them. phb is issued only
* in the cycles that write, because no compare uses it.
.param tc = 200n
.param tr = 1n
.param wr = {min(writes, 1)}
.param tcmp = {(1 + writes)*tc}

.param tramp  = 200n
.param treset = 1u
.param t0     = {tramp + treset}

* ------------------------------------------------------------------------------
* power-up, bias, input port
* ------------------------------------------------------------------------------
* vdd and ibias rise from zero over tramp, and level follows vdd, so the ICW
* drive and the trim levels rise with the supply.
vdd    vdd   0 dc {vdd} pwl(0 0 {tramp} {vdd})
xibias ibias vdd zinap_bias_source
vlevel level 0 dc 1 pwl(0 0 {tramp} 1)

* No input: the pixel source sits on io behind the open I/O switch. Its node
* would take about 50 us (100 Mohm, 0.5 pF) to rise from zero to vref, and
* with io near 0 V the open switch's leakage moved the flips at ff_hot by up
* to 25 nA. The read-out switch therefore holds io on vref until 20 ns before
* t0, as a tester's pin driver would.
vnoin    noin    0 0
vio_hold io_hold 0 pwl(0 1 {t0-20n} 1 {t0-19n} 0)
xport    io vref noin io_hold vref zinap_port

* ------------------------------------------------------------------------------
* controller: clear word, writes, compares
* ------------------------------------------------------------------------------
* Every source holds its first level until t0, which is the clear word with pha
* high and phb low. cmp stays low in the reset, as in the clear word, because
* the operating point at zero supply needs no auto-zero to define the
* comparator's inner nodes.
vpha  spha 0 pulse({vdd} 0 {t0+0.30*tc} {tr} {tr} {0.75*tc-tr} {tc})
vphb  sphb 0 pwl(0 0 {0.35*tc} 0 {0.35*tc+tr} {vdd} {0.925*tc} {vdd} {0.925*tc+tr} 0
+ {1.35*tc} 0 {1.35*tc+tr} {vdd*wr} {1.925*tc} {vdd*wr} {1.925*tc+tr} 0
+ {2.35*tc} 0 {2.35*tc+tr} {vdd*wr} {2.925*tc} {vdd*wr} {2.925*tc+tr} 0) td={t0}
vs0   s0   0 0
* w_a: clear, write A
vs1   s1   0 pwl(0 {vdd} {tc} {vdd} {tc+tr} {vdd*wr} {2*tc} {vdd*wr} {2*tc+tr} 0) td={t0}
* w_b: clear, write B
vs2   s2   0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd*wr} {3*tc} {vdd*wr}
+ {3*tc+tr} 0) td={t0}
* w_c..w_f: clear
vs3   s3   0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* s_a: clear, write A, every compare after writes
vs7   s7   0 pwl(0 {vdd} {tc} {vdd} {tc+tr} {vdd*wr} {2*tc} {vdd*wr} {2*tc+tr} 0 {3*tc} 0
+ {3*tc+tr} {vdd*wr}) td={t0}
* s_b: clear, write B, and the compares that the control section adds it to
vs8w  s8w  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0 {2*tc} 0 {2*tc+tr} {vdd*wr} {3*tc} {vdd*wr}
+ {3*tc+tr} 0) td={t0}
vs8   s8   s8w 0
* s_c..s_f: clear
vs9   s9   0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
* w_m, s_m1: clear
vs13  s13  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
vs14  s14  0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0) td={t0}
vs15  s15  0 0

* ------------------------------------------------------------------------------
* element
* ------------------------------------------------------------------------------
* The bench controller's inverters run from vdd, so their outputs rise with it.
* The reduced element takes the sources scaled by level instead.
.if (element == 1)
xctl s0 s1 s2 s3 s3 s3 s3 s7 s8 s9 s9 s9 s9 s13 s14 s15 s15 s17 spha sphb
+ icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10 icw11 icw12 icw13
+ icw14 icw15 icw16 icw17 pha phb vdd 0 zinap_controller
xcore io ibias vref icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10
+ icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb cmp_out trim0 trim1 trim2
+ trim3 trim_half vdd 0 zinap_core
.else
xdrive s0 s1 s2 s3 s3 s3 s3 s7 s8 s9 s9 s9 s9 s13 s14 s15 s15 s17 spha sphb
+ level icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10 icw11 icw12 icw13
+ icw14 icw15 icw16 icw17 pha phb zinap_drive
xcore io ibias vref icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10
+ icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb cmp_out trim0 trim1 trim2
+ trim3 trim_half vdd 0 zinap_trim_bus
.endif

* The test current enters the bus from an ideal source, which adds no load, so
* the bus carries only what the element's own bus carries. The control section
* steps it at the cycle edges.
itest 0 xcore.bus dc 0

* next stage of cmp_out: a kit inverter
xsample cmp_sample cmp_out vdd 0 sg13g2_inv_1

* trim code, through one kit inverter each
xtrim3 trim3     trim3_in vdd 0 sg13g2_inv_1
xtrim2 trim2     trim2_in vdd 0 sg13g2_inv_1
xtrim1 trim1     trim1_in vdd 0 sg13g2_inv_1
xtrim0 trim0     trim0_in vdd 0 sg13g2_inv_1
xhalf  trim_half half_in  vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* trim search logic, or a static code
* ------------------------------------------------------------------------------
* Both branches follow every other instance, so a mismatch sample draws the
* same values for the blocks in the search run and in the bisections.

* static code, complemented by the DAC's inverters
.param trim3_level = {vdd*(1 - floor(code_bits/8))}
.param trim2_level = {vdd*(1 - floor(code_bits/4) + 2*floor(code_bits/8))}
.param trim1_level = {vdd*(1 - floor(code_bits/2) + 2*floor(code_bits/4))}
.param trim0_level = {vdd*(1 - code_bits + 2*floor(code_bits/2))}

.if (search == 1)
* The RTL runs from the compiled image in the run folder. The logic is held in
* reset through power-up and released in the clear word, and the clock edge
* that ends the clear takes start, so the four compare cycles begin at t0 + tc.
* After them the bench issues its own compares, ORed into the cmp bit as the
* controller does, first with the code the search left and then, where that
* code is not 8, with the logic held in reset.
vclk    clk       0 pulse(0 {vdd} {t0+tc-1n} 1n 1n {tc/2-1n} {tc})
vrst_in rst_in    0 pwl(0 0 5n 0 6n {vdd}) td={t0}
vrst    rst_n     rst_in 0
vstart  start     0 pwl(0 0 10n 0 11n {vdd} {tc+60n} {vdd} {tc+61n} 0) td={t0}
vcmp    cmp_bench 0 0
xcmp_or s17 cmp_rtl cmp_bench vdd 0 sg13g2_or2_1

.model logic_in  adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
.model logic_out dac_bridge(out_low = 0 out_high = {vdd})
.model trim_sar  d_cosim simulation = "ivlng" sim_args = ["zinap_trim_sar.vvp"]

ain   [clk rst_n start cmp_out] [d_clk d_rst_n d_start d_cmp_out] logic_in
asar  [d_clk d_rst_n d_start d_cmp_out]
+     [d_trim3 d_trim2 d_trim1 d_trim0 d_half d_icw_cmp d_busy d_done] trim_sar
aout  [d_trim3 d_trim2 d_trim1 d_trim0 d_half d_icw_cmp d_busy d_done]
+     [trim3_rtl trim2_rtl trim1_rtl trim0_rtl half_rtl cmp_rtl busy done] logic_out

* The DAC's inverters above take the complement, as the static code does.
xtrim3_n trim3_in trim3_rtl vdd 0 sg13g2_inv_1
xtrim2_n trim2_in trim2_rtl vdd 0 sg13g2_inv_1
xtrim1_n trim1_in trim1_rtl vdd 0 sg13g2_inv_1
xtrim0_n trim0_in trim0_rtl vdd 0 sg13g2_inv_1
xhalf_n  half_in  half_rtl  vdd 0 sg13g2_inv_1
.else
vtrim3_in trim3_in 0 dc {trim3_level} pwl(0 0 {tramp} {trim3_level})
vtrim2_in trim2_in 0 dc {trim2_level} pwl(0 0 {tramp} {trim2_level})
vtrim1_in trim1_in 0 dc {trim1_level} pwl(0 0 {tramp} {trim1_level})
vtrim0_in trim0_in 0 dc {trim0_level} pwl(0 0 {tramp} {trim0_level})
vhalf_in  half_in  0 dc {vdd} pwl(0 0 {tramp} {vdd})
vs17      s17      0 pwl(0 0 {tcmp} 0 {tcmp+tr} {vdd}) td={t0}
.endif

.csparam cycle_time = {tc}
.csparam fine_steps = {2*fine}
.csparam t0 = {t0}

.control
save v(vdd) v(cmp_out) v(trim3_rtl) v(trim2_rtl) v(trim1_rtl) v(trim0_rtl) v(busy) v(done)
set cycle_time = "$&cycle_time"
set fine_steps = "$&fine_steps"
set t0 = "$&t0"
shell iverilog -g2012 -o zinap_trim_sar.vvp $ROOT/rtl/zinap_trim_sar.sv

* ------------------------------------------------------------------------------
* trim search by the RTL, then offset by bisection
* ------------------------------------------------------------------------------
* One transient a run, from power-up. From the first compare of the bench on,
* it stops at every cycle edge, reads cmp_out at 195 ns of the compare that
* ended, sets the test current for the next one and resumes, so every decision
* follows a full cycle. Cycle edges fall at t0 + n tc.
* Run 0 holds reset and the clear word through power-up, then start with no
* memory and no input on the bus, the four compares of the search and the
* bench's compares with the code found. Where that code is not 8 the logic is then held in reset, which
* gives code 8 with the search sink off, for the untrimmed offset. Runs 1 and 2
* keep the code at 1.08 V and 1.32 V with A selected in the first case and A
* and B in the second.
* With an ideal DAC and an exact half-LSB sink the search leaves the flip within
* 75 nA of zero, and the flip at code 8 lies within a step error of the trimmed
* flip plus (code - 8) x 150 nA. The trimmed flip is bisected in 5 steps over
* +-80 nA and the flip at code 8 in 4 over +-40 nA (5 nA each). The supply cases
* take 3 steps over +-40 nA (10 nA), each centred on the nearest case already
* measured: 1.08 V with A 30 nA below the trimmed flip, with A and B 30 nA below
* that (what a zero-written register adds at tt), 1.32 V with A on the trimmed
* flip and with A and B on 1.32 V with A.
* A flip in an edge step is searched again around that edge over four times the
* width with two more steps, and then over +-1.5 uA in 10 steps (2.9 nA).
* ngspice cuts trtol to 1 where XSPICE devices are present, which doubled the
* steps of run 0 and left the code unchanged. trtol and xtrtol at 14 in place
* of 7 gave the same flips at the three corners and on two samples.
option trtol=14 xtrtol=14
* reltol 1e-3 read the trimmed flip 7.5 nA lower than 1e-4 and 1e-5 at tt
* with gear, and one step lower with trap, so this bench keeps 1e-4 where the
* configuration sets 1e-3. trap gave the same flips as gear at 1e-4 with 10 to
* 15 % less CPU.
option method=trap reltol=1e-4
set offset_supply = 0
foreach run 0 1 2
  if $run = 1
    alterparam search = 0
    alterparam code_bits = $code
    alterparam vdd = 1.08
    alterparam writes = 2
    save v(vdd) v(cmp_out)
  end
  if $run = 2
    alterparam vdd = 1.32
  end
  set cases = 2
  set first = 3
  if $run = 0
    set first = 5
  end
  if $run > 0
    reset
  end
  delete all
  let edge = $first
  while edge < $first + 41
    let at = $t0 + edge*$cycle_time
    set stop_at = "$&at"
    stop when time = $stop_at
    let edge = edge + 1
  end
  let stop = $t0 + ($first + 42)*$cycle_time
  set run_stop = "$&stop"
  tran 4n $run_stop
  set cycle = $first
  * vdd at the first stop, because the run starts from zero supply
  let level = v(vdd)[length(v(vdd)) - 1]
  set level_v = "$&level"
  if $run = 0
    alter vcmp dc = $level_v
  end

  set case = 1
  while $case <= $cases
    if $run = 0
      if $case = 1
        set centre_na = 0
        set width_na = 80
        set steps = 5
      else
        let centre = $flip_trimmed + ($code - 8)*150
        set centre_na = "$&centre"
        set width_na = 40
        set steps = 4
        let low = -$level_v
        set low_v = "$&low"
        alter vrst dc = $low_v
      end
      set edge_margin = 3
    else
      set width_na = 40
      set steps = 3
      set edge_margin = 6
    end
    if $run = 1
      if $case = 1
        let centre = $flip_trimmed - 30
      else
        let centre = $flip_one_low - 30
      end
      set centre_na = "$&centre"
    end
    if $run = 2
      if $case = 1
        set centre_na = $flip_trimmed
      else
        set centre_na = $flip_one_high
      end
    end
    if $run > 0
      if $case = 2
        alter vs8 dc = $level_v
      end
    end

    let more = $steps + $fine_steps
    set steps = "$&more"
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
        let test = mid*1e-9
        set test_a = "$&test"
        alter itest dc = $test_a
        resume
        let next = $cycle + 1
        set cycle = "$&next"
        let decide = $t0 + $cycle*$cycle_time - 5e-9
        set decide_at = "$&decide"
        let decision = -10
        meas tran decision find v(cmp_out) at=$decide_at
        if decision < -5
          echo "error: cmp_out not read in the bisection"
          quit 1
        end
        if decision > 0.5*$level_v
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

    * the search's code, read in the first compare after it
    if $run = 0
      if $case = 1
        let read = $t0 + 5.5*$cycle_time
        set read_at = "$&read"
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
        let threshold = 0.5*$level_v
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
        set flip_trimmed = $flip_na
        let flip = abs($flip_na)
        set offset_after = "$&flip"
        if $code = 8
          set offset_before = $flip_na
          set cases = 1
        end
      else
        set offset_before = $flip_na
      end
    end
    if $run = 1
      if $case = 1
        set flip_one_low = $flip_na
      end
    end
    if $run = 2
      if $case = 1
        set flip_one_high = $flip_na
      end
    end
    if $run > 0
      echo "run $run case $case at $level_v V: flip $flip_na nA, cycle $cycle"
      let flip = abs($flip_na)
      if flip > $offset_supply
        set offset_supply = "$&flip"
      end
    end
    let next = $case + 1
    set case = "$&next"
  end
end
echo "offset_before_na = $offset_before"
echo "offset_after_na = $offset_after"
echo "offset_supply_na = $offset_supply"
.endc
