* bench: wake
* expect: fails
* expect: wake_us = 1000

* sequencer outputs
vldo_en xdut.ldo_en 0 pwl(0 0 1.1u 0 1.101u {vdd} 3.6u {vdd} 3.601u 0 13.6u 0 13.601u {vdd} 16.1u {vdd} 16.101u 0)
vcore_en xdut.core_en 0 pwl(0 0 1.1u 0 1.101u {vdd} 3.6u {vdd} 3.601u 0 13.6u 0 13.601u {vdd} 16.1u {vdd} 16.101u 0)
vclamp xdut.clamp 0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0 3.6u 0 3.601u {vdd} 14.1u {vdd} 14.101u 0 16.1u 0 16.101u {vdd})
vready ready 0 pwl(0 0 2u 0 2.001u {vdd} 3.6u {vdd} 3.601u 0 14.5u 0 14.501u {vdd} 16.1u {vdd} 16.101u 0)

* differential output, split around vmid
vout out 0 pwl(0 0 1.5u 0 1.7u 0.365 2.5u 0.365 2.55u 0.375 2.65u 0.365 3.6u 0.365 3.7u 0 14u 0 14.2u 0.435 15.3u 0.435 15.35u 0.445 15.45u 0.435 16.1u 0.435 16.2u 0)
eoutp outp vmid out 0 0.5
eoutn outn vmid out 0 -0.5

* pins: 1.5 mA awake and 2 uA asleep from vdd, 1 uA into vmid with a pulse of
* 0.8 mA out of it at the clamp, 0.5 uA out of vref
vsup vdd_bench 0 {vdd}
isup vdd_bench 0 pwl(0 2u 1.2u 2u 1.201u 1.5m 3.6u 1.5m 3.601u 2u 13.7u 2u 13.701u 1.5m 16.1u 1.5m 16.101u 2u)
vvmid vmid 0 {vmid}
ivmid 0 vmid pwl(0 1u 3.6u 1u 3.65u -0.8m 3.7u 1u)
vvref vref 0 {vref}
ivref vref 0 0.5u
