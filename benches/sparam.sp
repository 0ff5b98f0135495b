* S-parameters of the dual-band LNA
.include ../circuits/lna.spice

* supplies, the logic drivers have their own
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* pd and fc held low through kit buffers
vpdin pdin 0 0
vfcin fcin 0 0
xbpd pd pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4

* ports and pads
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cpadi rfin 0 100f
cpado rfout 0 100f

xdut rfin rfout pd fc vdd 0 lna

* reference impedance for the Touchstone file
.csparam Rbase=50

.control
op
let ref_switch_drop_mv = (v(vdd) - v(xdut.xcore.ref)) * 1000
print ref_switch_drop_mv
sp lin 1191 0.1e9 12e9
wrs2p lna.s2p
.endc
.end
