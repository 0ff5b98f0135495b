* Two -30 dBm tones at 2.44 and 5.25 GHz together, current-reuse version
.include ../../circuits/lna_reuse.spice
.include ../parts/enabled.inc
.include ../parts/tones.inc

xdut rfin rfout pd fc vdd 0 lna_reuse

* M3's drain with both tones
.save v(xdut.y)
.control
setplot tran1
wrdata tones.txt v(rfout) v(xdut.y)
.endc
.end
