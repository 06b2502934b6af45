* bench: cm
* expect: out_cm_neg_mv = 5 +- 0.01
* expect: out_cm_pos_mv = -15 +- 0.01
* expect: out_cm_max_mv = 15 +- 0.01

* as cm_odd_negative with the slope reversed, largest at positive full scale
vvmid vmid 0 {vmid}
vsp srcp vmid dc 0
bsn srcn 0 v = 2 * v(vmid) - v(srcp)
bin in 0 v = v(srcp) - v(srcn)
boutp outp 0 v = v(vmid) - 0.005 - 0.1 * v(in) + 2 * v(in)
boutn outn 0 v = v(vmid) - 0.005 - 0.1 * v(in) - 2 * v(in)
