* bench: thd
* expect: fails

* outputs with no source nodes to compare them with
vvmid vmid 0 {vmid}
vfirst out 0 sin(0 0.4 100k)
eoutp outp vmid out 0 0.5
eoutn outn vmid out 0 -0.5
