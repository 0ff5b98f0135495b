* LNA core, current-reuse version: NMOS and PMOS common-source stages stacked on one current

.subckt lna_reuse_core gin src d1 m y pd fc vdd vss

* first stage, NMOS common source with inductive degeneration
xm1 d1 g1 src vss sg13_lv_nmos w=192u l=0.13u ng=48 pre_layout=0    ; the cascode version's 4 um fingers at half its current: gm/Id rises, fT stays above 40 GHz

* second stage, PMOS common source stacked on M1's current, a diode at DC through RG3
xm3 y g3 vdd vdd sg13_lv_pmos w=192u l=0.13u ng=48 pre_layout=0     ; 4.1 mA at VSG 0.66 V, so m sits at 0.54 V at tt; wider lifts m but costs gain

* AC ground at m, split into plates of at most 75 by 75 um (MIM.g)
xcma m vss cap_cmim w=60.1u l=60.1u                     ; 5.4 pF, half of the 10.8 pF that holds m for the interstage and the output coil
xcmb m vss cap_cmim w=60.1u l=60.1u

* damper beside Cm, each half with its own resistor
xcmda m mda cap_cmim w=60.1u l=60.1u                    ; 5.4 pF, half of the 10.8 pF that damps Cm against the coils near 1.2 GHz
xrmda mda vss vss rppd w=10u l=0.5u                     ; about 14 ohm, two in parallel make the 7 ohm damper
xcmdb m mdb cap_cmim w=60.1u l=60.1u
xrmdb mdb vss vss rppd w=10u l=0.5u

* interstage coupling, bottom plate on d1
xcc g3 d1 cap_cmim w=30u l=30u                          ; 1.35 pF, about ten times M3's gate, passes d1 to g3
xrg3 m g3 vss rhigh w=0.5u l=3.6u                       ; about 10 kohm, the DC diode that isolates g3 from m

* input DC block and gate feed
xcdc g1 gin cap_cmim w=40u l=40u                        ; 2.4 pF, four times the gate capacitance with Miller; bottom plate on gin
xrg vb g1 vss rhigh w=0.5u l=3.6u                       ; about 10 kohm, isolates the gate from the mirror

* bias mirror, reference opened at vdd in power-down
xmpref ref pd vdd vdd sg13_lv_pmos w=40u l=0.25u ng=1 pre_layout=0   ; the cascode version's switch, 15 mV at half its current
xrref ref vb vss rppd w=0.5u l=12u                      ; 6.3 kohm, 0.09 mA, so M1 carries about 4 mA
xmb vb vb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 pre_layout=0     ; M1 / 48, one of its fingers
xcvb vb vss cap_cmim w=30u l=30u                        ; 1.35 pF, quiets the mirror noise

* power-down pull-downs
xmnvb vb pd vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
xmng1 g1 pd vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0

* local fc inverter
xmpi fcb fc vdd vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
xmni fcb fc vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0

* fast charge, transmission gates across RG and RG3
xmntg vb fc g1 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
xmptg vb fcb g1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 pre_layout=0
xmnfc m fc g3 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0         ; g3 follows m down at the enable edge
xmpfc m fcb g3 vdd sg13_lv_pmos w=8u l=0.13u ng=2 pre_layout=0   ; passes g3 near vdd, where the NMOS is off

.ends lna_reuse_core
