* Wake-up with the sequencer driving pd and fc, current-reuse version
.include ../../circuits/lna_reuse.spice
.include ../parts/wakeup_seq.inc

xdut rfin rfout pdcore fc vdd 0 lna_reuse

* M1's gate under 1 mV before the enable edge
.save v(xdut.xcore.g1)
.control
wrdata wakeup.txt v(rfout) v(pdcore) v(fc)
meas tran t_g1_down when v(xdut.xcore.g1)=1m fall=1
let reset_down_ns = (t_wake - t_g1_down) * 1e9
print reset_down_ns
.endc
.end
