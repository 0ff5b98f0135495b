* S-parameters with twice the estimated wire load outside the core
.include ../circuits/lna.spice
.include parts/enabled.inc
.include parts/ports.inc

xdut rfin rfout pd fc vdd 0 lna wires=2

.end
