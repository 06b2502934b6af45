* bench: thd
* expect: gain = 4 +- 0.002
* expect: thd_dbc = -38.819 +- 0.05
* expect: out_cm_mv = 10 +- 0.01

* 0.1 V differential at 100 kHz at the source
vvmid vmid 0 {vmid}
vsp srcp vmid sin(0 0.05 100k)
vsn srcn vmid sin(0 -0.05 100k)

* 0.4 V fundamental, 4 mV second, 2 mV third, 1 mV fifth and 4 mV sixth harmonic
vfirst first 0 sin(0 0.4 100k 0 0 20)
vsecond second first sin(0 4m 200k 0 0 40)
vthird third second sin(0 2m 300k 0 0 -70)
vfifth fifth third sin(0 1m 500k 0 0 10)
vsixth sixth fifth sin(0 4m 600k 0 0 30)

* a start-up step of 0.3 V that is over by 1.52 us
vstart out sixth pulse(0 0.3 0 10n 10n 1.5u 20u)

* split around a common mode 10 mV above vmid
vcm cm vmid 10m
eoutp outp cm out 0 0.5
eoutn outn cm out 0 -0.5
