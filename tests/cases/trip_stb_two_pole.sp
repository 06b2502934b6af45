* bench: trip_stb
* expect: regulating = 1 +- 0
* expect: pm_deg = 63.16 +- 0.5
* expect: crossover_hz = 530040 +- 5000

* A regulating loop of 60 at DC with poles at 10 kHz and 1 MHz: it crosses
* 0 dB at 530.0 kHz with 63.16 degrees of margin (from the transfer function)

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
evm vmx 0 vcore 0 0.6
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
bgate gate 0 v = 0.7 + v(g1)
gheader vdda_trip vcore_trip value = {1m * (1.4 - v(gate))}
.ends trip_model
xtrip vdda_trip vcore_trip vm_amp vmid trip_model
