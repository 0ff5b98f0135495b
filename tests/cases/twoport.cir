* Two-port test network for the S-parameter reader: a transconductance stage with feedback
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in g 20
c1 g 0 0.3p
cf g out 20f
g1 out 0 g 0 40m
r2 out 0 300
l2 out 0 2n
c2 out 0 1p
.csparam Rbase=50
.control
sp lin 1191 0.1e9 12e9
wrs2p lna.s2p
.endc
.end
