* Mixer core

.subckt mixer_core gm_p gm_n lo_p lo_n s_p s_n mix_p mix_n cm_sense cm_tap cm_gate shift inj vdd vdd_load vss

* Transconductor pair
* 2.0 mA per side at tt, wide so the drain still works down to 0.2 V
xmgp s_p gm_p vss vss sg13_lv_nmos w=160u l=0.13u ng=16
xmgn s_n gm_n vss vss sg13_lv_nmos w=160u l=0.13u ng=16

* Injection mirror
* The bias block sinks 100 uA from inj. Each output is 11 diode widths
* (1.1 mA) rather than 12, so that the quad current stays inside 0.5 to
* 1.1 mA while the reference spans 30 to 60 uA.
xminj inj inj vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmip s_p inj vdd vdd sg13_lv_pmos w=110u l=0.5u ng=22
xmin s_n inj vdd vdd sg13_lv_pmos w=110u l=0.5u ng=22

* Switching quad
* About 0.5 mA per device at rest, in moderate inversion. The LO divider
* gives the gates about 0.85 of the LO, and this width keeps the overdrive low
* enough that 320 mV of LO already steers the whole current.
xmq1 mix_p lo_p s_p vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq2 mix_n lo_n s_p vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq3 mix_n lo_p s_n vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq4 mix_p lo_n s_n vss sg13_lv_nmos w=80u l=0.13u ng=16

* Active load
* On its own supply, so that its current is the quad's
xmlp mix_p cm_gate vdd_load vdd_load sg13_lv_pmos w=320u l=0.5u ng=32
xmln mix_n cm_gate vdd_load vdd_load sg13_lv_pmos w=320u l=0.5u ng=32

* Common-mode feedback resistors
* about 190 ohm each, the differential load that sets the mixer's gain
xrcp mix_p cm_sense vss rppd w=3u l=1.9u
xrcn mix_n cm_sense vss rppd w=3u l=1.9u

* Level shift
* The load's gates sit 0.46 of a PMOS source-gate drop below the sensed
* common mode. The diode is a load-type device at low density with its own
* n-well, so the shift follows the load's threshold (0.18 to 0.20 V over the
* corners) and leaves the load about as far from saturation at ss_hot as at
* ss_cold. The bias block sinks one reference unit from shift.
xmshift shift shift cm_tap cm_tap sg13_lv_pmos w=40u l=0.5u ng=4
xrshift cm_tap cm_gate vss rppd w=0.5u l=44u
xrreturn cm_gate shift vss rppd w=0.5u l=52u

.ends mixer_core
