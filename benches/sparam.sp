* S-parameters of the dual-band LNA
.include ../circuits/lna.spice
.include parts/enabled.inc

* drop across the reference's power-down switch, ahead of the sweep
.control
op
let ref_switch_drop_mv = (v(vdd) - v(xdut.xcore.ref)) * 1000
print ref_switch_drop_mv
.endc

.include parts/ports.inc

xdut rfin rfout pd fc vdd 0 lna

.end
