* S-parameters of the current-reuse version with twice the estimated wire load outside the core
.include ../../circuits/lna_reuse.spice
.include ../parts/enabled.inc
.include ../parts/ports.inc

xdut rfin rfout pd fc vdd 0 lna_reuse wires=2

.end
