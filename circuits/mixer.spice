* Current-injection mixer

.subckt mixer_open in_p in_n lo_p lo_n mix_p mix_n v_gm lo_bias_p lo_bias_n shift cm_sense cm_tap s_p s_n vdd vdd_load vss

xcore gm_p gm_n lo_gate_p lo_gate_n s_p s_n mix_p mix_n cm_sense cm_tap cm_gate shift gm_cm vdd vdd_load vss mixer_core

* Source resonator
* 15 nH in series with 3 pF resonates the s nodes' capacitance, about 0.66 pF
* each on the extracted core, at 2.4 GHz while the quad switches. A large MIM
* leaves most of the inductance to cancel that capacitance, which keeps the
* tank's loss low. The MIM keeps s_p and s_n apart at DC and at the IF.
xlres s_p s_res inductor l=15n
xcres s_res s_n cap_cmim w=45u l=45u

* Transconductor input coupling and bias
* 3 pF against about 0.2 pF of gate. 2.7 kohm returns the gates to v_gm
* with a time constant of about 9 ns after a mode switch steps the LNA's
* output level. Against 10 kohm it costs 0.1 dB of LNA gain and raises the
* model's noise estimate by about 0.37 dB at tt.
xcinp in_p gm_p cap_cmim w=45u l=45u
xcinn in_n gm_n cap_cmim w=45u l=45u
xrgp v_gm gm_p vss rppd w=0.5u l=5u
xrgn v_gm gm_n vss rppd w=0.5u l=5u

* Gate common mode for the core's replica
* The replica's transconductor finger follows the gates' level through a
* step, so the injection follows the transconductor current.
xrcm_p gm_p gm_cm vss rppd w=0.5u l=38u
xrcm_n gm_n gm_cm vss rppd w=0.5u l=38u

* LO coupling and bias
* The 1.7 pF series MIM against two quad gates and the wire passes about 0.85
* of the LO to the gates, so the quad switches fully at 320 mV. The gate bias
* returns are separate ports, so the model testbench can hold the quad at a
* frozen LO phase through the real coupling.
xclop lo_p lo_gate_p cap_cmim w=34u l=34u
xclon lo_n lo_gate_n cap_cmim w=34u l=34u
xrlp lo_bias_p lo_gate_p vss rppd w=0.5u l=38u
xrln lo_bias_n lo_gate_n vss rppd w=0.5u l=38u

* Wire loads
* The mix wires to the buffer, about 150 um, are part of the buffer's input
* load and are not repeated here.
* s nets, about 150 um out to Lres
xcw_s_p s_p vss cparasitic c=20f
xcw_s_n s_n vss cparasitic c=20f
* LO gate nets, about 100 um from the divider to the quad
xcw_lo_gate_p lo_gate_p vss cparasitic c=15f
xcw_lo_gate_n lo_gate_n vss cparasitic c=15f

.ends mixer_open

* Closed common-mode loop
* The cmfb testbench opens the loop with mixer_open alone.
.subckt mixer in_p in_n lo_p lo_n mix_p mix_n v_gm v_lo shift vdd vdd_load vss
xopen in_p in_n lo_p lo_n mix_p mix_n v_gm v_lo v_lo shift cm cm s_p s_n vdd vdd_load vss mixer_open
.ends mixer
