* Wake-up from power-down with a 2.44 GHz tone, current-reuse version
.include ../../circuits/lna_reuse.spice
.include ../parts/wakeup.inc

xdut rfin rfout pdcore fc vdd 0 lna_reuse

.control
wrdata wakeup.txt v(rfout) v(pdcore) v(fc)
.endc
.end
