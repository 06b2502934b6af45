* bench: trip_stb
* expect: regulating = 0 +- 0
* expect: gate_v = 1.4 +- 0.001
* expect: pm_deg = 0 +- 0

* The amplifier's output inverted with vm at full vdda below vmid: the gate
* runs to its high rail and holds the header off, and the loop has no crossover
* The gate is a logistic of the amplifier's output between 0 and 1.4 V, so that
* the loop gain at the rail is small but not zero, as in a transistor stage

.param wake = 0

* rails: vdda fixed, meters at the regulator's pins, the header bypass
vvdda vdda 0 1.4
vvmid vmid 0 {vmid}
vmeter_vdda vdda vdda_trip 0
vmeter_vcore vcore_trip vcore 0
rbypass vdda vcore 1g
rvssa vssa 0 1

* the core's load on vcore, 1 kohm and a pole at 1 MHz, and the bench's step
rcore vcore 0 1k
ccore vcore 0 159.155p
iload vcore 0 pwl(0 0 100n 0 110n {100u * (1 - wake)})

* replica: vm a fixed fraction of vcore, through 1 kohm
evm vmx 0 vcore 0 0.45
rvm vmx vm 1k

* tian probe, as in the bench
vprobe vm_amp vm dc 0 ac 0
iprobe 0 vm dc 0 ac 0

* error amplifier of gain 100 with its pole at 10 kHz, and a 1 mS header
.subckt trip_model vdda_trip vcore_trip vm_amp vmid
rin vm_amp 0 1g
eamp a 0 vm_amp vmid 100
ramp a g1 1k
camp g1 0 15.9155n
bgate gate 0 v = 1.4 / (1 + exp(2 * v(g1)))
gheader vdda_trip vcore_trip value = {1m * (1.4 - v(gate))}
.ends trip_model
xtrip vdda_trip vcore_trip vm_amp vmid trip_model
