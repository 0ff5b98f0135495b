* Core leakage in power-down, each supply on its own source, current-reuse version
.include ../../circuits/lna_reuse.spice

* core supply and the stack's nodes at the same potential, each measured apart
* In power-down the stack's nodes sit under vdd by M3's diode drop at M1's leakage, so holding
* them at vdd gives M1 its highest leakage.
vvdd vdd 0 {vdd}
vd1 d1 0 {vdd}
vm m 0 {vdd}
vy y 0 {vdd}
.include ../parts/core_leak.inc

xcore gin src d1 m y pdcore fccore vdd 0 lna_reuse_core

.save i(vvdd) i(vd1) i(vm) i(vy)
.control
wrdata leak.txt i(vvdd) i(vd1) i(vm) i(vy) i(vsrc) i(vgin) i(vpd) i(vfc)
.endc
.end
