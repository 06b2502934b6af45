* bench: stb
* expect: loop_dc_db = 32.041 +- 0.01
* expect: crossover_mhz = 34.63 +- 0.2
* expect: pm_deg = 61.66 +- 0.3
* expect: cm_loop_gain = 0.3098 +- 0.002
* expect: overshoot_pct = 8.6 +- 0.5
* expect: loop_100k = 39.801 +- 0.02
* expect: return_300k = 39.270 +- 0.05

* 1 kohm source per side with the bench's step
vvmid vmid 0 {vmid}
vsp srcp 0 pulse({vmid} {vmid+0.005} 50n 1n 1n 1u 2u)
vsn srcn 0 pulse({vmid} {vmid-0.005} 50n 1n 1n 1u 2u)
rsp srcp inp 1k
rsn srcn inn 1k

* feedback network, a sixth of the output back at the stage-1 inputs
rinp inp fbp 4k
rinn inn fbn 4k
rfp outp fbp 20k
rfn outn fbn 20k
rgatep in1p vmid 20k $ loads the probe, so its current is not zero
rgaten in1n vmid 20k

* differential path: 24 with a pole at 1 MHz, then 10 with a pole at 60 MHz, inverting
bdm1 dm1 0 v = -24 * (v(in1p) - v(in1n))
rdm1 dm1 dm2 1k
cdm1 dm2 0 159.155p
edm2 dm3 0 dm2 0 10
rdm2 dm3 dm4 1k
cdm2 dm4 0 2.65258p

* common-mode path: 0.9, second order with Q = 2 and its peak at 10 MHz
bcm1 cm1 0 v = 0.9 * ((v(in1p) + v(in1n)) / 2 - v(vmid))
lcm cm1 cm2 22.164u
rcm cm2 cm3 744.38
ccm cm3 0 10p

* outputs around vmid
boutp outp 0 v = v(vmid) + v(dm4) / 2 + v(cm3)
boutn outn 0 v = v(vmid) - v(dm4) / 2 + v(cm3)

* tian probes as in the bench
.param vacp=0 vacn=0 iacp=0 iacn=0
vprobep in1p fbp dc 0 ac {vacp}
iprobep 0 in1p dc 0 ac {iacp}
vproben in1n fbn dc 0 ac {vacn}
iproben 0 in1n dc 0 ac {iacn}
