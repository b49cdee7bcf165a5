* ------------------------------------------------------------------------------
* ammeter.sp   read-out ammeter and input return at vref's operating point
* ------------------------------------------------------------------------------
* The including deck supplies iin (input in uA) and read (read-out enable),
* and saves v(vref).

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

* The tester holds io on the ammeter through the reset and lets it go 20 ns
* before t0, because the input source alone (100 Mohm, 0.5 pF) would take tens
* of microseconds to bring io up from where the supply ramp left it.
vio_hold io_hold 0 pwl(0 1 {t0-20n} 1 {t0-19n} 0)
sio_hold io meter io_hold 0 pin_driver
.model pin_driver sw vt=0.5 vh=0.1 ron=1 roff=1e13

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

