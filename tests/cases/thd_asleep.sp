* bench: thd
* expect: fails
* expect: thd_dbc = 0
* expect: gain = 0

* 0.1 V differential at 100 kHz at the source
vvmid vmid 0 {vmid}
vsp srcp vmid sin(0 0.05 100k)
vsn srcn vmid sin(0 -0.05 100k)

* both outputs clamped to vmid
voutp outp vmid 0
voutn outn vmid 0
