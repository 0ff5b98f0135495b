* LNA core, cascode pair with bias and power-down

.subckt lna_core gin src drn pd fc vdd vss

* input device and cascode
xm1 mid g1 src vss sg13_lv_nmos w=192u l=0.13u ng=48 pre_layout=0    ; 4 um fingers, smallest width whose input coils stay under 6 nH
xm2 drn vcas mid vss sg13_lv_nmos w=192u l=0.13u ng=48 pre_layout=0  ; as wide as M1, halves the Miller gain on M1's overlap

* input DC block and gate feed
xcdc g1 gin cap_cmim w=40u l=40u                        ; 2.4 pF, ten times the gate capacitance; bottom plate on gin
xrg vb g1 vss rhigh w=0.5u l=3.6u                       ; about 10 kohm, isolates the gate from the mirror

* bias mirror, reference opened at vdd in power-down
* The core's MOS take pre_layout=0, the gate overlap that the extracted core is simulated with.
xmpref ref pd vdd vdd sg13_lv_pmos w=40u l=0.25u ng=1 pre_layout=0   ; drops 36 mV, so Rref sets the current; one wide finger leaks under 1 nA at ff_hot
xrref ref vb vss rppd w=1.04u l=9.6u                        ; 2.4 kohm, 0.18 mA, so M1 carries 8.35 mA and 10 mA sits at least 4.5 sigma above the mean
xmb vb vb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0     ; M1 / 48, one of its fingers
xcvb vb vss cap_cmim w=30u l=30u                        ; 1.35 pF, quiets the mirror noise

* cascode gate divider, opened at vdd in power-down
* Two of each of the switch, Rtop and Rbot in parallel halve the divider's impedance at the same
* ratio, so vcas charges in a few ns while fc is high.
xmpdiv divp pd vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2 pre_layout=0   ; two 2 um fingers, long to leak under 10 nA at ff_hot
xrtop1 divp vdiv vss rhigh w=1u l=1u                    ; about 1.5 kohm, one square, so vcas lifts mid and M1 stays saturated at 1.08 V
xrtop2 divp vdiv vss rhigh w=1u l=1u
xrbot1 vdiv vss vss rhigh w=0.5u l=12.5u               ; about 34 kohm, vcas near 0.92 vdd
xrbot2 vdiv vss vss rhigh w=0.5u l=12.5u
xrc vdiv vcas vss rhigh w=0.5u l=3.6u                   ; about 10 kohm, isolates the cascode gate
xcvcas vcas vss cap_cmim w=50u l=50u                    ; 3.75 pF, AC ground for M2 up to 12 GHz

* power-down pull-downs
xmnvb vb pd vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
xmng1 g1 pd vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
xmnvc vcas pd vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0

* local fc inverter
xmpi fcb fc vdd vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
xmni fcb fc vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0

* fast charge, transmission gates across RG and RC
xmntg vb fc g1 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
xmptg vb fcb g1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 pre_layout=0
xmnfc vdiv fc vcas vss sg13_lv_nmos w=4u l=0.13u pre_layout=0        ; carries vcas up from 0 V, where the PMOS is off
xmpfc vdiv fcb vcas vdd sg13_lv_pmos w=8u l=0.13u ng=2 pre_layout=0  ; carries vcas above what the NMOS passes

.ends lna_core
