umbra_drive closed-loop bandwidth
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
save outp outn
ac dec 50 1k 1g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=10k
meas ac bw_hz when gain=gain_db-3 fall=1
meas ac peak_db max gain
let bw_mhz = bw_hz / 1e6
let peaking_db = peak_db - gain_db
print bw_mhz peaking_db
wrdata ac_cl.dat gain
.endc
.end
