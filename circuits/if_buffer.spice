* IF output buffer

.subckt if_buffer in_p in_n out_p out_n v_sf sf vdd vss

* Current reference from the bias block
* Its fingers are 12 um wide like the sources', so the mirror keeps its ratio.
xmdiode sf sf vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2

* Current sources, 15 x the diode
* Wide, for a saturation voltage of 0.16 to 0.25 V, which leaves at least
* 0.16 V of drain-source room at ss_hot for the output's swing.
* Their gates carry no signal, so the fingers are 12 um wide to keep the
* extracted device count low.
xmsource_p out_p sf vdd vdd sg13_lv_pmos w=360u l=0.5u ng=30
xmsource_n out_n sf vdd vdd sg13_lv_pmos w=360u l=0.5u ng=30

* Followers
* The n-well is tied to the source, so there is no body effect and the
* output sits one source-gate drop above v_sf. W of 200 um gives 13 to
* 16 mS, so the follower loses about 0.6 dB into 10 kohm and 1 pF.
* Fingers are 10 um wide, because their gate resistance is still negligible
* at 100 MHz and half as many fingers halve the extracted devices.
xmfollow_p vss gate_p out_p out_p sg13_lv_pmos w=200u l=0.13u ng=20
xmfollow_n vss gate_n out_n out_n sg13_lv_pmos w=200u l=0.13u ng=20

* Input coupling, 2.4 pF, about 0.3 dB against the gate's own capacitance
* The bottom plate faces the driven input to keep its parasitic off the
* gate.
xccouple_p gate_p in_p cap_cmim w=40u l=40u
xccouple_n gate_n in_n cap_cmim w=40u l=40u

* Gate bias, 52 kohm for a high-pass corner of 1.3 MHz
xrgate_p gate_p v_sf vss rppd w=0.5u l=100u
xrgate_n gate_n v_sf vss rppd w=0.5u l=100u

.ends if_buffer
