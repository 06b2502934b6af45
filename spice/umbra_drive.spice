* umbra_drive top level
.include ../build/seq/umbra_seq.spice

* analog part, enables as ports
.subckt umbra_analog vdd vss vref vmid inp inn outp outn ldo_en core_en clamp
xldo vdd vss vref vdda vdda ldo_en umbra_ldo
xrnet inp inn in1p in1n outp outn vss umbra_rnet
xtrip vdda vcore vm vmid core_en vss umbra_trip
xcore in1p in1n outp outn vcore vssa vss clamp vm vdda umbra_core
xpd outp outn vmid vssa vss core_en clamp umbra_pd
.ends umbra_analog

* macro
.subckt umbra_drive vdd vss vref vmid inp inn outp outn clk en rst_n ready
xanalog vdd vss vref vmid inp inn outp outn ldo_en core_en clamp umbra_analog
xseq clk en rst_n ldo_en core_en clamp ready vdd vss umbra_seq
.ends umbra_drive
