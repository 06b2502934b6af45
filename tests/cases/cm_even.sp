* bench: cm
* expect: dc_gain = 4 +- 0.001
* expect: out_cm_zero_mv = 10 +- 0.01
* expect: out_cm_neg_mv = 11 +- 0.01
* expect: out_cm_pos_mv = 11 +- 0.01
* expect: out_cm_max_mv = 11 +- 0.01

* gain of four, common mode 10 mV above vmid plus 0.1 V per V squared of input,
* 11.44 mV at the ends of the sweep, outside full scale
vvmid vmid 0 {vmid}
vsp srcp vmid dc 0
bsn srcn 0 v = 2 * v(vmid) - v(srcp)
bin in 0 v = v(srcp) - v(srcn)
boutp outp 0 v = v(vmid) + 0.01 + 0.1 * v(in)^2 + 2 * v(in)
boutn outn 0 v = v(vmid) + 0.01 + 0.1 * v(in)^2 - 2 * v(in)
