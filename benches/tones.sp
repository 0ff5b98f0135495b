* Two -30 dBm tones at 2.44 and 5.25 GHz together
.include ../circuits/lna.spice
.include parts/enabled.inc
.include parts/tones.inc

xdut rfin rfout pd fc vdd 0 lna

* drain and cascode source with both tones
.save v(xdut.drn) v(xdut.xcore.mid)
.control
setplot tran1
wrdata tones.txt v(rfout) v(xdut.drn) v(xdut.xcore.mid)
.endc
.end
