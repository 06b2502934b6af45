* bench: idd
* expect: fails
* expect: idd_low_ma = 1000
* expect: idd_mid_ma = 1000
* expect: idd_high_ma = 1000

* outputs at vmid with the supply below 1.8 V, 0.4 V apart above it
vsup vdd_bench 0 {vdd}
rload vdd_bench 0 1.8k
vvmid vmid 0 {vmid}
vvref vref 0 {vref}
boutp outp 0 v = v(vmid) + 0.2 * u(v(vdd_bench) - 1.8)
boutn outn 0 v = v(vmid) - 0.2 * u(v(vdd_bench) - 1.8)
