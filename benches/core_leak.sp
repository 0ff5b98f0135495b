* Core leakage in power-down, each supply on its own source
.include ../circuits/lna.spice

* core supply and drain at the same potential, measured apart
vvdd vdd 0 {vdd}
vdrn drn 0 {vdd}
.include parts/core_leak.inc

xcore gin src drn pdcore fccore vdd 0 lna_core

.save i(vvdd) i(vdrn)
.control
wrdata leak.txt i(vvdd) i(vdrn) i(vsrc) i(vgin) i(vpd) i(vfc)
.endc
.end
