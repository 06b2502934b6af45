* bench: thd
* expect: gain = 4 +- 0.002
* expect: thd_dbc = -120 +- 0.1
* expect: out_cm_mv = 0 +- 0.01

* 0.1 V differential at 100 kHz at the source
vvmid vmid 0 {vmid}
vsp srcp vmid sin(0 0.05 100k)
vsn srcn vmid sin(0 -0.05 100k)

* 0.4 V sine on a 20 mV differential offset
vfirst out 0 sin(20m 0.4 100k 0 0 -30)
eoutp outp vmid out 0 0.5
eoutn outn vmid out 0 -0.5
