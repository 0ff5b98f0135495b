* Noise figure of the dual-band LNA
.include ../circuits/lna.spice
.include parts/enabled.inc
.include parts/noise.inc

xdut rfin rfout pd fc vdd 0 lna

.end
