* ------------------------------------------------------------------------------
* harness.sp   power-up, reset, ICW drive, port and the core
* ------------------------------------------------------------------------------
* The deck that includes this file supplies s0..s17, spha and sphb (ICW and
* phase edges of 1 ns), iin (input in uA) and read (read-out enable), each with
* its times counted from t0. Before t0 every source holds its first level,
* which is the clear word with pha high: the reset of the datasheet, held for
* treset after vdd and ibias have risen from zero.
.include benches/include/controller.sp
.include spice/zinap_core.sp

* Trap in place of the configuration's gear cuts a run's Newton iterations by
* about a quarter (design notes, 10.1). The pattern deck and the program at
* 10 MHz set gear again.
.option method=trap

* ------------------------------------------------------------------------------
* power-up and reset
* ------------------------------------------------------------------------------
* vdd, ibias and the trim levels rise from zero over tramp. The controller's
* outputs rise with vdd, or stay low for tidle (a deck sets it) before the
* reset starts.
.param tramp  = 200n
.param tidle  = 0
.param treset = 1u
.param t0     = {tramp + tidle + treset}
.csparam t0   = {t0}

vdd    vdd    0 dc {vdd} pwl(0 0 {tramp} {vdd})
xibias ibias vdd zinap_bias_source
vlevel level  0 dc 1 pwl(0 0 {tramp + tidle} {tidle > 0 ? 0 : 1} {tramp + tidle + 1n} 1)

* ICW and phase drive
xdrive s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 spha sphb
+ level icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10 icw11 icw12 icw13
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
