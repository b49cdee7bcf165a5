* ------------------------------------------------------------------------------
* power_up.sp   supplies from zero, ICW drive, port and the core
* ------------------------------------------------------------------------------
* The deck that includes this file sets tramp and supplies s0..s17, spha, sphb,
* iin and read as for harness.sp. Nothing starts from an operating point: vdd,
* ibias and the trim levels rise from zero over tramp, and every hold node goes
* where the ramp takes it.
.include benches/include/controller.sp
.include spice/zinap_core.sp

.option method=trap

* supplies and bias from zero
vdd    vdd    0 dc {vdd} pwl(0 0 {tramp} {vdd})
ibias  vdd    ibias dc 10u pwl(0 0 {tramp} 10u)
rbias  vdd    ibias 100meg

* ICW and phase drive
xdrive s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 spha sphb
+ icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10 icw11 icw12 icw13
+ icw14 icw15 icw16 icw17 pha phb zinap_drive

* trim at code 8, search sink off
vtrim0 trim0     0 0
vtrim1 trim1     0 0
vtrim2 trim2     0 0
vtrim3 trim3     0 dc {vdd} pwl(0 0 {tramp} {vdd})
vhalf  trim_half 0 0

* port and read-out ammeter
.include benches/include/ammeter.sp

* processing element
xcore io ibias vref icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10
+ icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb cmp_out trim0 trim1 trim2
+ trim3 trim_half vdd 0 zinap_core
