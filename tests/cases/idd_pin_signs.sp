* bench: idd
* expect: idd_low_ma = 1.2 +- 0.001
* expect: idd_mid_ma = 1.3 +- 0.001
* expect: idd_high_ma = 1.4 +- 0.001

* as idd_known with the vmid and vref currents reversed
vsup vdd_bench 0 {vdd}
rload vdd_bench 0 1.8k
vvmid vmid 0 {vmid}
ivmid 0 vmid 0.2m
vvref vref 0 {vref}
ivref vref 0 0.1m
voutp outp 0 0.9
voutn outn 0 0.5
