* on-resistance of sg13_lv switches at W = 1 um, terminals at 0.55 V, gate at the rail
.lib cornerMOSlv.lib {corner}
.param lch=0.13u
.temp {temp}
vdd vdd 0 {vdd}
vt t 0 0.55
va a 0 0.56
xmn a vdd t 0 sg13_lv_nmos w=1u l={lch} as=0.34p ad=0.34p ps=2.68u pd=2.68u
vb b 0 0.56
xmp b 0 t vdd sg13_lv_pmos w=1u l={lch} as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
foreach len {lengths}
  alterparam lch = {$len}u
  reset
  op
  let rn = 0.01 / abs(i(va))
  let rp = 0.01 / abs(i(vb))
  echo "ron $len $&rn $&rp"
end
.endc
.end
