* Mixer core

.subckt mixer_core gm_p gm_n lo_p lo_n s_p s_n mix_p mix_n cm_sense cm_gate inj vdd vss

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
* about 0.45 mA per device at rest, near weak inversion, so 0.1 V of LO steers it
xmq1 mix_p lo_p s_p vss sg13_lv_nmos w=40u l=0.13u ng=8
xmq2 mix_n lo_n s_p vss sg13_lv_nmos w=40u l=0.13u ng=8
xmq3 mix_n lo_p s_n vss sg13_lv_nmos w=40u l=0.13u ng=8
xmq4 mix_p lo_n s_n vss sg13_lv_nmos w=40u l=0.13u ng=8

* Active load
* wide, so mix holds 0.5 V at ss and -40 C
xmlp mix_p cm_gate vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32
xmln mix_n cm_gate vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32

* Common-mode feedback resistors
* about 280 ohm each, the differential load that sets the 8 dB gain
xrcp mix_p cm_sense vss rppd w=2u l=1.9u
xrcn mix_n cm_sense vss rppd w=2u l=1.9u

.ends mixer_core
