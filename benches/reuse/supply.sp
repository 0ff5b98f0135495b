* Supply current of the current-reuse version, enabled then powered down
.include ../../circuits/lna_reuse.spice
.include ../parts/supply.inc

xdut rfin rfout pd fc vdd 0 lna_reuse

.end
