* Bias reference and distribution

.subckt bias v_lna v_gm v_lo shift sf v_sf vdd vss

* Beta multiplier core
* Every PMOS on pb is the unit w=48u l=2u, so each output is a whole
* multiple of Iref. The unit is wide to hold its source-gate drop to 0.5 to
* 0.66 V, which leaves xmdegen 0.15 V or more above its saturation voltage
* at 1.08 V and 85 C, even with the low-resistance rppd corner. The NMOS use
* L = 2 um for a low threshold at ss and -40 C and for little DIBL between
* the reference and its mirrors.
xmpdiode pb pb vdd vdd sg13_lv_pmos w=48u l=2u ng=12
xmpref nb pb vdd vdd sg13_lv_pmos w=48u l=2u ng=12
* W/L = 10 keeps nb near 0.4 V, leaving xmpref 0.65 V at 1.08 V
xmref nb nb vss vss sg13_lv_nmos w=20u l=2u ng=4
* K = 4 against xmref
xmdegen pb nb degen vss sg13_lv_nmos w=80u l=2u ng=16
* 1.92 kohm sets Iref near 50 uA at tt
xrdegen degen vss vss rppd w=2u l=14.8u

* Start-up
* The pull-up is always on and costs 1 to 3 uA. Once nb rises, xmsense
* pulls start to vss and xmstart is cut off with its gate below its source.
xmpullup start vss vdd vdd sg13_lv_pmos w=0.5u l=10u
* Sinks several times the pull-up current at the running nb
xmsense start nb vss vss sg13_lv_nmos w=2u l=1u
xmstart pb start nb vss sg13_lv_nmos w=1u l=1u

* LNA gate bias, 2 x Iref sourced
xmlna1 v_lna pb vdd vdd sg13_lv_pmos w=48u l=2u ng=12
xmlna2 v_lna pb vdd vdd sg13_lv_pmos w=48u l=2u ng=12

* Level-shift sink, 1 x Iref
xmshift shift nref vss vss sg13_lv_nmos w=25u l=2u ng=5

* IF buffer reference, 2 x Iref sunk
xmsf1 sf nb vss vss sg13_lv_nmos w=20u l=2u ng=4
xmsf2 sf nb vss vss sg13_lv_nmos w=20u l=2u ng=4

* IF buffer gate bias
* Iref times 1.6 kohm gives about 80 mV at tt. It falls with Iref at ss and
* -40 C, where the follower's source-gate drop is largest, and so holds the
* buffer output within 0.58 to 0.67 V over the corners.
xmvsf v_sf pb vdd vdd sg13_lv_pmos w=48u l=2u ng=12
xrvsf v_sf vss vss rppd w=1u l=6u

* NMOS reference
* Wide for an overdrive near 0.16 V, so every copy stays saturated at the
* four corners. The level-shift sink keeps the least, about 33 mV at ss_hot.
xmpnref nref pb vdd vdd sg13_lv_pmos w=48u l=2u ng=12
xmnref nref nref vss vss sg13_lv_nmos w=25u l=2u ng=5

* Transconductor gate bias
* One transconductor finger under a quad-type device gated at v_lo, both
* near the core's current density, so s_b sits near the core's s nodes at
* rest. At 1.32 V v_lo rises above v_gm and the quad-type device leaves
* saturation, and the stack then acts as a plain diode.
* The loop servoes v_gm until the stack carries 2.75 reference units.
xmpqr v_gm pb vdd vdd sg13_lv_pmos w=132u l=2u ng=33
xmnqr v_gm v_lo s_b vss sg13_lv_nmos w=25u l=0.13u ng=5
xmngr s_b v_gm vss vss sg13_lv_nmos w=10u l=0.13u ng=1
* dominant pole of the loop, 0.9 pF
xcgm v_gm vss cap_cmim w=25u l=25u

* LO common mode
* v_lo sits 0.43 of a load replica's source-gate drop below vdd, so s follows
* the load and the quad keeps about 0.35 V of drain-source voltage with the
* LO running at the four corners.
xmnlo lo_ref nref vss vss sg13_lv_nmos w=25u l=2u ng=5
xmplo lo_ref lo_ref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
xrlot vdd v_lo vss rppd w=0.5u l=46u
xrlom v_lo lo_ref vss rppd w=0.5u l=61.5u
xclo v_lo vss cap_cmim w=25u l=25u

.ends bias
