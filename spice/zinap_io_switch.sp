* ------------------------------------------------------------------------------
* zinap_io_switch.sp   S_IO transmission gate to the analogue port
* ------------------------------------------------------------------------------
* Junction areas follow the kit's multi-finger rule (shared inner drains).
* Both halves use L = 0.3 um: at L = 0.13 um the NMOS threshold rises so far at
* ss_cold that the switch is nearly off with its terminals near vref.

.subckt zinap_io_switch io bus sio sio_n vdd vss
* 19 kohm um at ss_cold, L 0.3 (switch_ron): 40 um gives 475 ohm
XMn io sio   bus vss sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 78 kohm um at ss_cold, L 0.3 (switch_ron): 20 um in parallel takes it to about 425 ohm
XMp io sio_n bus vdd sg13_lv_pmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends zinap_io_switch
