umbra_core open-loop differential DC gain, 1 pF per output, biased through inductors

* ideal rails, vdda at the LDO's setting
vvdda vdda 0 {vref*1.4/0.9}
vvssa vssa 0 0
vvss vss 0 0
vclamp clamp 0 0

* vcore from an ideal trip-point regulator, which holds the replica at vmid below vdda
bvcore vcore 0 v = min(v(vdda), max(0.9, v(vdda) - 1000 * (v(vm) - {vmid})))

xdut in1p in1n outp outn vcore vssa vss clamp vm vdda umbra_core
cloadp outp 0 1p
cloadn outn 0 1p

* DC bias through the 1:4 divider of the feedback network from vmid, crossed because
* outp is in phase with in1p. Outputs tied straight to the inputs close the common-mode
* loop of both stages at full gain, which moved the inputs to 0.44 V at fast. At 1 Hz the
* inductors and the 1 F couplings leave the inputs to the source.
vvmid vmid 0 {vmid}
rinp vmid fbp 1G
rinn vmid fbn 1G
rfp outn fbp 4G
rfn outp fbn 4G
lfbp fbp in1p 1G
lfbn fbn in1n 1G

* differential drive through large capacitors
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
cinp srcp in1p 1
cinn srcn in1n 1

.control
set num_threads=1
save in1p in1n outp outn vcore vm
op
let in_dc_mv = 1000 * (v(in1p) + v(in1n)) / 2
let vcore_v = v(vcore)
print in_dc_mv vcore_v
ac lin 1 1 1
let ol_gain_db = db((v(outp) - v(outn)) / (v(in1p) - v(in1n)))
print ol_gain_db
.endc
.end
