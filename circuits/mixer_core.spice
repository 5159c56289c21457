* Mixer core

.subckt mixer_core gm_p gm_n lo_p lo_n s_p s_n mix_p mix_n cm_sense cm_tap cm_gate shift inj vdd vdd_load vss

* Transconductor pair
xmgp s_p gm_p vss vss sg13_lv_nmos w=160u l=0.13u ng=16
xmgn s_n gm_n vss vss sg13_lv_nmos w=160u l=0.13u ng=16

* Injection mirror
xminj inj inj vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmip s_p inj vdd vdd sg13_lv_pmos w=110u l=0.5u ng=22
xmin s_n inj vdd vdd sg13_lv_pmos w=110u l=0.5u ng=22

* Switching quad (size provisional: may become 60u to 80u, ng 12 to 16)
xmq1 mix_p lo_p s_p vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq2 mix_n lo_n s_p vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq3 mix_n lo_p s_n vss sg13_lv_nmos w=80u l=0.13u ng=16
xmq4 mix_p lo_n s_n vss sg13_lv_nmos w=80u l=0.13u ng=16

* Active load, on its own supply and n-well
xmlp mix_p cm_gate vdd_load vdd_load sg13_lv_pmos w=320u l=0.5u ng=32
xmln mix_n cm_gate vdd_load vdd_load sg13_lv_pmos w=320u l=0.5u ng=32

* Common-mode feedback resistors
xrcp mix_p cm_sense vss rppd w=2u l=1.9u
xrcn mix_n cm_sense vss rppd w=2u l=1.9u

* Level shift (sizes provisional)
xrshift cm_tap cm_gate vss rppd w=1u l=10u
xrreturn cm_gate shift vss rppd w=1u l=20u
xmrep_load rep rep vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xmrep_shift shift shift rep vdd sg13_lv_pmos w=20u l=0.5u ng=2

.ends mixer_core
