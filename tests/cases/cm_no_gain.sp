* bench: cm
* expect: fails
* expect: out_cm_max_mv = 1000

* outputs held at vmid whatever the input
vvmid vmid 0 {vmid}
vsp srcp vmid dc 0
bsn srcn 0 v = 2 * v(vmid) - v(srcp)
routp outp vmid 1k
routn outn vmid 1k
