* bench: psrr_ac
* expect: psrr_1mhz_db = 62.04 +- 0.02

* three quarters of the bench ripple at the pin, reaching the output through a
* 1 MHz pole at 4 mV per V, and a gain of four with a 2 MHz pole
.param ripple=1 signal=0
vsup vdd_bench 0 dc {vdd} ac {ripple}
rpkg vdd_bench vdd 1k
rpin vdd 0 3k
rripple vdd ripple 1k
cripple ripple 0 159.155p
vvmid vmid 0 {vmid}
vsp srcp 0 dc {vmid} ac {signal}
vsn srcn 0 dc {vmid} ac {signal} 180
bin in 0 v = v(srcp) - v(srcn)
rgain in gain 1k
cgain gain 0 79.577p
boutp outp 0 v = v(vmid) + 2 * v(gain) + 0.002 * v(ripple)
boutn outn 0 v = v(vmid) - 2 * v(gain) - 0.002 * v(ripple)
