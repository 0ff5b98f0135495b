* S-parameters of the dual-band LNA, current-reuse version
.include ../../circuits/lna_reuse.spice
.include ../parts/enabled.inc

* print the reference switch's drop, the stack's middle node, M1's drain-source voltage and the
* core's current
.control
op
let ref_switch_drop_mv = (v(vdd) - v(xdut.xcore.ref)) * 1000
let m_v = v(xdut.m)
let m1_vds_v = v(xdut.d1) - v(xdut.src)
let idd_op_ma = -i(vdd) * 1000
print ref_switch_drop_mv m_v m1_vds_v idd_op_ma
.endc

.include ../parts/ports.inc

xdut rfin rfout pd fc vdd 0 lna_reuse

* first stage's gain A1 = v(d1) / (v(g1) - v(src)) at both centres, driven from port 1 alone
.control
alter vp2 acmag = 0
ac lin 1 2.44e9 2.44e9
let a1_2g44 = mag(v(xdut.d1) / (v(xdut.xcore.g1) - v(xdut.src)))
let y_2g44 = mag(v(xdut.y))
let g3_2g44 = mag(v(xdut.xcore.g3))
print a1_2g44
ac lin 1 5.25e9 5.25e9
let a1_5g25 = mag(v(xdut.d1) / (v(xdut.xcore.g1) - v(xdut.src)))
let y_5g25 = mag(v(xdut.y))
let g3_5g25 = mag(v(xdut.xcore.g3))
print a1_5g25
let a1_max = (ac1.a1_2g44 + a1_5g25 + abs(ac1.a1_2g44 - a1_5g25)) / 2
print a1_max

* drive on M3's gate of a -35 dBm tone (11.25 mV from the 50 ohm source) at both centres, which
* sets the stack's IIP3, and the low band's drive over the high band's
let g3_2g44_mv = 11.2468 * ac1.g3_2g44
let g3_5g25_mv = 11.2468 * g3_5g25
let g3_drive_ratio = ac1.g3_2g44 / g3_5g25
print g3_2g44_mv g3_5g25_mv g3_drive_ratio

* estimate the peak swing at y with two -30 dBm tones: the port's source is 1 V behind 50 ohm
* and each tone 20 mV, so the swing is 0.02 times the sum of the two gains to y
let y_swing_est_v = 0.02 * (ac1.y_2g44 + y_5g25)
print y_swing_est_v
.endc

.end
