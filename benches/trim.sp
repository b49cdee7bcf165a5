* comparator trim search and offset
* ------------------------------------------------------------------------------
* trim.sp   trim search and comparator offset
* ------------------------------------------------------------------------------

* search state, set by alterparam
.param code_bits = 8
.param half = 0
.param iin_na = 0

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd  0 {vdd}
vss    vss  0 0
ibias  vdd ibias 10u
rbias  vdd ibias 100meg
xbias  ibias vref vref_m vcn vcp park vbn_dac vbp_dac vdd vss zinap_bias

* ------------------------------------------------------------------------------
* compare cycle: cmp for the whole cycle, az = cmp AND pha from 10 to 60 ns
* ------------------------------------------------------------------------------
* Each drive is buffered by two kit inverters, so the 1 ns edges are real gates.
vcmp_in cmp_in 0 pwl(0 0 1n {vdd})
xcmp_a  cmp_n  cmp_in vdd vss sg13g2_inv_1
xcmp_b  cmp    cmp_n  vdd vss sg13g2_inv_1
vaz_in  az_in  0 pwl(0 0 10n 0 11n {vdd} 60n {vdd} 61n 0)
xaz_a   az_n   az_in  vdd vss sg13g2_inv_1
xaz_b   az     az_n   vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* trim code, static, through one kit inverter each
* ------------------------------------------------------------------------------
vtrim3_in trim3_in 0 {vdd*(1 - floor(code_bits/8))}
vtrim2_in trim2_in 0 {vdd*(1 - floor(code_bits/4) + 2*floor(code_bits/8))}
vtrim1_in trim1_in 0 {vdd*(1 - floor(code_bits/2) + 2*floor(code_bits/4))}
vtrim0_in trim0_in 0 {vdd*(1 - code_bits + 2*floor(code_bits/2))}
vhalf_in  half_in  0 {vdd*(1 - half)}
xtrim3 trim3     trim3_in vdd vss sg13g2_inv_1
xtrim2 trim2     trim2_in vdd vss sg13g2_inv_1
xtrim1 trim1     trim1_in vdd vss sg13g2_inv_1
xtrim0 trim0     trim0_in vdd vss sg13g2_inv_1
xhalf  trim_half half_in  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* bus: input source, wiring, deselected register file
* ------------------------------------------------------------------------------
* The source returns to vref and steps on with the cycle, so the bus starts
* every run near vref, as it does after a write, whatever the test current.
iin     0 bus pwl(0 0 1n {iin_na*1n})
rsource bus vref 100meg
csource bus 0 0.5p
cwire   bus 0 0.3p

* The registers store J in the operating point (coarse write, all selected),
* then wa opens at 0 ns and sel at 2 ns, so they are deselected for the compare.
vwa   wa    0 pwl(0 {vdd} 1n 0)
vwan  wa_n  0 pwl(0 0 1n {vdd})
vwb   wb    0 0
vwbn  wb_n  0 {vdd}
vsel  sel   0 pwl(0 {vdd} 2n {vdd} 3n 0)
vseln sel_n 0 pwl(0 0 2n 0 3n {vdd})
xregs bus park vref vcn vcp
+ wa wa_n wb wb_n sel sel_n
+ wa wa_n wb wb_n sel sel_n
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
xclamp bus park cmp cmp_n vbn_dac vbp_dac vdd vss zinap_bus_clamp
* next stage: a kit inverter
xsample cmp_sample cmp_out vdd vss sg13g2_inv_1

.control
save v(cmp_out) v(bus) v(park) v(vref)

* ------------------------------------------------------------------------------
* trim search, MSB first with the half-LSB sink on
* ------------------------------------------------------------------------------
set code = 0
set weight = 8
alterparam half = 1
alterparam iin_na = 0
while $weight >= 1
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam code_bits = $trial
  reset
  tran 4n 200n
  let decision = -10
  meas tran decision find v(cmp_out) at=195n
  if decision < -5
    echo "error: cmp_out not read in the search"
    quit 1
  end
  if decision < 0.5*v(vdd)[0]
    set code = $trial
  end
  let next = floor($weight/2)
  set weight = "$&next"
end
echo "trim_code = $code"

* ------------------------------------------------------------------------------
* offset: input current where cmp_out flips, by bisection
* ------------------------------------------------------------------------------
* The search leaves the flip at code 8 within 80 nA of (code - 8) x 150 nA, and
* the flip after trim within one DAC step error of that result less the same
* amount. The bisections start in those windows, 5 steps over +-80 nA and 4 over
* +-40 nA (5 nA each). A result in an edge step is redone over +-1.5 uA in
* 10 steps (2.9 nA).
alterparam half = 0
foreach pass 0 1
  if $pass = 0
    alterparam code_bits = 8
    let centre = ($code - 8)*150
    let width = 80
    set steps = 5
  else
    alterparam code_bits = $code
    let centre = $offset_before - ($code - 8)*150
    let width = 40
    set steps = 4
  end
  let edge = centre - width
  set low_na = "$&edge"
  let edge = centre + width
  set high_na = "$&edge"
  set window = 0
  while $window < 2
    if $window = 1
      echo "flip in an edge step of the window, widening"
      set low_na = -1500
      set high_na = 1500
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
      tran 4n 200n
      let decision = -10
      meas tran decision find v(cmp_out) at=195n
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
    if margin > 3
      let next = 2
    end
    set window = "$&next"
  end
  let flip = $flip_na
  if $pass = 0
    set offset_before = "$&flip"
  else
    let flip = abs(flip)
    set offset_after = "$&flip"
  end
end
echo "offset_before_na = $offset_before"
echo "offset_after_na = $offset_after"
.endc
.end
