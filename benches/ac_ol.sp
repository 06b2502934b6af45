umbra_drive open-loop differential gain, loaded, measured in the closed loop
.include ../spice/umbra_drive.spice
.include fixture.spice

* supplies and bench pins
vsup vdd_bench 0 {vdd}
xpkg vdd_bench vdd package
vvref vref 0 {vref}
vvmid vmid 0 {vmid}
xtie vdd 0 ldo_en core_en clamp tie_active

* 1 kohm source per side
vsp srcp 0 dc {vmid} ac 0.5
vsn srcn 0 dc {vmid} ac 0.5 180
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdd 0 vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog
xloadp outp adc_load
xloadn outn adc_load

.control
set num_threads=1
save outp outn xdut.in1p xdut.in1n xdut.xcore.o1p xdut.xcore.o1n vmid
op
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vmid))
let stage1_cm_v = (v(xdut.xcore.o1p) + v(xdut.xcore.o1n)) / 2
print out_cm_mv stage1_cm_v
ac lin 1 1k 1k
let in1 = v(xdut.in1p) - v(xdut.in1n)
let out1 = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)
let out2 = v(outp) - v(outn)
let ol_gain_db = db(out2 / in1)
let stage1_db = db(out1 / in1)
let stage2_db = db(out2 / out1)
print ol_gain_db stage1_db stage2_db
.endc
.end
