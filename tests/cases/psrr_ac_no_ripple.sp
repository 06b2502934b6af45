* bench: psrr_ac
* expect: fails
* expect: psrr_1mhz_db = 0

* a package that leaves 1 % of the bench ripple at the pin
.param ripple=1 signal=0
vsup vdd_bench 0 dc {vdd} ac {ripple}
rpkg vdd_bench vdd 1k
rpin vdd 0 10.1
vvmid vmid 0 {vmid}
vsp srcp 0 dc {vmid} ac {signal}
vsn srcn 0 dc {vmid} ac {signal} 180
bin in 0 v = v(srcp) - v(srcn)
boutp outp 0 v = v(vmid) + 2 * v(in) + 0.002 * v(vdd)
boutn outn 0 v = v(vmid) - 2 * v(in) - 0.002 * v(vdd)
