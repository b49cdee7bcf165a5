* ------------------------------------------------------------------------------
* harness.sp   supplies, bias, controller, port and the core
* ------------------------------------------------------------------------------
* The deck that includes this file supplies s0..s17, spha and sphb (ideal ICW
* and phase edges), iin (input in uA) and read (read-out enable).
.include benches/include/controller.sp
.include spice/zinap_core.sp

* supplies and bias
vdd    vdd    0 {vdd}
vdd_b  vdd_b  0 {vdd}
xibias ibias vdd zinap_bias_source

* controller buffers
xctl s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 spha sphb
+ icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10 icw11 icw12 icw13
+ icw14 icw15 icw16 icw17 pha phb vdd_b 0 zinap_controller

* trim at code 8, search sink off
vtrim0 trim0     0 0
vtrim1 trim1     0 0
vtrim2 trim2     0 0
vtrim3 trim3     0 {vdd}
vhalf  trim_half 0 0

* port and read-out ammeter
* The ammeter and the input's return are fixed sources at vref's operating
* point, so io may sit away from the internal vref. A deck shifts the ammeter
* by redefining ammeter_shift after this file. ammeter_v starts at 0 V, so a
* deck that does not save v(vref) reads nonsense and fails.
.param ammeter_v     = 0
.param ammeter_shift = 0
.csparam ammeter_shift_v = {ammeter_shift}
xport  io ret iin read meter zinap_port
vret   ret   0 {ammeter_v}
vhold  hold  0 {ammeter_v + ammeter_shift}
vmeter meter hold 0

* processing element
xcore io ibias vref icw0 icw1 icw2 icw3 icw4 icw5 icw6 icw7 icw8 icw9 icw10
+ icw11 icw12 icw13 icw14 icw15 icw16 icw17 pha phb cmp_out trim0 trim1 trim2
+ trim3 trim_half vdd 0 zinap_core

* ------------------------------------------------------------------------------
* ammeter at vref's operating point
* ------------------------------------------------------------------------------
* Runs ahead of the deck's own control section. alterparam survives the
* resets of a deck that steps its input. The deck's section starts in the
* const plot again, where the noise bench keeps its vectors.
.control
op
let ammeter_dc = v(vref)
alterparam ammeter_v = $&ammeter_dc
reset
let ammeter_mv = ammeter_dc * 1e3
let meter_mv = (ammeter_dc + ammeter_shift_v) * 1e3
echo "ammeter: vref at the operating point $&ammeter_mv mV, ammeter at $&meter_mv mV"
setplot const
.endc

