* bench: idd
* expect: idd_low_ma = 1.2 +- 0.001
* expect: idd_mid_ma = 1.3 +- 0.001
* expect: idd_high_ma = 1.4 +- 0.001

* 1.8 kohm on the supply, 0.2 mA into vmid and 0.1 mA out of vref, outputs 0.4 V apart
vsup vdd_bench 0 {vdd}
rload vdd_bench 0 1.8k
vvmid vmid 0 {vmid}
ivmid vmid 0 0.2m
vvref vref 0 {vref}
ivref 0 vref 0.1m
voutp outp 0 0.9
voutn outn 0 0.5
