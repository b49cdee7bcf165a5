* fan-out-of-4 delay of a minimum sg13_lv inverter (Wn 0.5 um, Wp 1 um, L 0.13 um)
.lib cornerMOSlv.lib {corner}
.temp {temp}
.subckt inv a y vdd
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
x0 in a vdd inv
x1 a b vdd inv m=4
x2 b c vdd inv m=16
x3 c d vdd inv m=64

.control
tran 5p 12n
meas tran tr trig v(a) val={vhalf} fall=1 targ v(b) val={vhalf} rise=1
meas tran tf trig v(a) val={vhalf} rise=1 targ v(b) val={vhalf} fall=1
echo "fo4 $&tr $&tf"
.endc
.end
