* Supply current, enabled then powered down
.include ../circuits/lna.spice
.include parts/supply.inc

xdut rfin rfout pd fc vdd 0 lna

.end
