* bench: thd
* expect: fails
* expect: thd_dbc = 0

* 0.1 V differential at 100 kHz at the source
vvmid vmid 0 {vmid}
vsp srcp vmid sin(0 0.05 100k)
vsn srcn vmid sin(0 -0.05 100k)

* 0.4 V out of phase with the input, 1 mV third harmonic
vfirst first 0 sin(0 0.4 100k 0 0 180)
vthird out first sin(0 1m 300k)
eoutp outp vmid out 0 0.5
eoutn outn vmid out 0 -0.5
