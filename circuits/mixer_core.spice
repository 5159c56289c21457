* Mixer core

.subckt mixer_core gm_p gm_n lo_p lo_n s_p s_n mix_p mix_n cm_sense cm_tap cm_gate shift gm_cm vdd vdd_load vss

* Transconductor pair
* About 2.4 mA per side at tt, wide so the drain still works down to 0.2 V
xmgp s_p gm_p vss vss sg13_lv_nmos w=160u l=0.13u ng=16
xmgn s_n gm_n vss vss sg13_lv_nmos w=160u l=0.13u ng=16

* Injection mirror
* Each output is 12 diode widths. The diode carries the replica's quad
* current, so the injection is 1.5 times the quad's and 60% of the
* transconductor's current at any bias.
xminj inj inj vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmip s_p inj vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24
xmin s_n inj vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24

* Switching quad
* 0.4 of the transconductor current, 0.62 to 1.05 mA a side with the LO
* running at the four corners, in moderate inversion. The LO divider gives
* the gates about 0.85 of the LO, and this width keeps the overdrive low
* enough that 320 mV of LO already steers the whole current.
xmq1 mix_p lo_p s_p vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq2 mix_n lo_n s_p vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq3 mix_n lo_p s_n vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq4 mix_p lo_n s_n vss sg13_lv_nmos w=80u l=0.13u ng=16

* Replica, one eighth of a side
* Its quad pair is gated by the running LO, so s_rep rises with the LO as s
* does, and its transconductor finger sees the core's drain voltage and the
* common mode of the core's gates (gm_cm). Its quad current drives the
* injection diode through the sense mirrors, which makes the quad current a
* fixed share of the transconductor's own current instead of the difference
* of two currents at different drain voltages.
xmgr s_rep gm_cm vss vss sg13_lv_nmos w=20u l=0.13u ng=2
xmqr1 d_rep lo_p s_rep vss sg13_lv_nmos w=10u l=0.13u ng=2
xmqr2 d_rep lo_n s_rep vss sg13_lv_nmos w=10u l=0.13u ng=2
xmir s_rep inj vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3

* Replica sense mirrors
* The diode runs at an eighth of the injection's density, so d_rep sits
* 0.1 to 0.2 V below the mix nodes and the replica quad stays saturated
* near the core's drain-source voltage.
xmrd d_rep d_rep vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
xmrm sense d_rep vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
xmnd sense sense vss vss sg13_lv_nmos w=10u l=1u ng=2
xmnm inj sense vss vss sg13_lv_nmos w=10u l=1u ng=2

* Active load
* On its own supply, so that its current is the quad's
xmlp mix_p cm_gate vdd_load vdd_load sg13_lv_pmos w=320u l=0.5u ng=32
xmln mix_n cm_gate vdd_load vdd_load sg13_lv_pmos w=320u l=0.5u ng=32

* Common-mode feedback resistors
* about 190 ohm each, the differential load that sets the mixer's gain
xrcp mix_p cm_sense vss rppd w=3u l=1.9u
xrcn mix_n cm_sense vss rppd w=3u l=1.9u

* Level shift
* The load's gates sit 6/13 of a PMOS source-gate drop below the sensed
* common mode. The diode is a load-type device at low density with its own
* n-well, so the shift follows the load's threshold and leaves the load
* about as far from saturation at ss_hot as at ss_cold. The bias block sinks
* one reference unit from shift.
xmshift shift shift cm_tap cm_tap sg13_lv_pmos w=40u l=0.5u ng=4

* Level-shift divider
* Both legs are chains of one 8 um unit segment, so the ratio holds
* whatever the sheet and head resistance.
xrshift1 cm_tap shift_a vss rppd w=0.5u l=8u
xrshift2 shift_a shift_b vss rppd w=0.5u l=8u
xrshift3 shift_b shift_c vss rppd w=0.5u l=8u
xrshift4 shift_c shift_d vss rppd w=0.5u l=8u
xrshift5 shift_d shift_e vss rppd w=0.5u l=8u
xrshift6 shift_e cm_gate vss rppd w=0.5u l=8u
xrreturn1 cm_gate return_a vss rppd w=0.5u l=8u
xrreturn2 return_a return_b vss rppd w=0.5u l=8u
xrreturn3 return_b return_c vss rppd w=0.5u l=8u
xrreturn4 return_c return_d vss rppd w=0.5u l=8u
xrreturn5 return_d return_e vss rppd w=0.5u l=8u
xrreturn6 return_e return_f vss rppd w=0.5u l=8u
xrreturn7 return_f shift vss rppd w=0.5u l=8u

.ends mixer_core
