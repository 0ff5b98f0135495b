* Noise figure of the dual-band LNA, current-reuse version
.include ../../circuits/lna_reuse.spice
.include ../parts/enabled.inc
.include ../parts/noise.inc

xdut rfin rfout pd fc vdd 0 lna_reuse

.end
