* Wake-up with the sequencer driving pd and fc
.include ../circuits/lna.spice
.include parts/wakeup_seq.inc

xdut rfin rfout pdcore fc vdd 0 lna

* the cascode gate at the release, and under 1 mV before the enable edge
.save v(xdut.xcore.vcas)
.control
wrdata wakeup.txt v(rfout) v(pdcore) v(xdut.xcore.vcas) v(fc)
meas tran t_vcas_down when v(xdut.xcore.vcas)=1m fall=1
let reset_down_ns = (t_wake - t_vcas_down) * 1e9
print reset_down_ns
.endc
.end
