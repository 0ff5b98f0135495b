* 50 ohm ports, pads and the S-parameter sweep, shared by both versions' benches

* ports and pads
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
cpadi rfin 0 100f
cpado rfout 0 100f

* reference impedance for the Touchstone file
.csparam Rbase=50

.control
sp lin 1191 0.1e9 12e9
wrs2p lna.s2p
.endc
