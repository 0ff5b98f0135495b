* Wake-up from power-down with a 2.44 GHz tone
.include ../circuits/lna.spice
.include parts/wakeup.inc

xdut rfin rfout pdcore fc vdd 0 lna

* the cascode gate at the fast charge's release
.save v(xdut.xcore.vcas)
.control
wrdata wakeup.txt v(rfout) v(pdcore) v(xdut.xcore.vcas) v(fc)
.endc
.end
