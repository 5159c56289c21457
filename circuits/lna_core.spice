* Differential LNA core
* The LNA's transistors, MIM capacitors and resistors, drawn as one block.
* The inductors are lumped models outside it, so their terminals are ports:
* Lg from in to gate, Ls from source to vss, Ld from vdd to out.

.subckt lna_core rf_p rf_n in_p in_n gate_p gate_n source_p source_n out_p out_n hg v_lna vdd vss

* Gate bias replica
* 1/32.5 of the input device, so 100 uA on v_lna gives 3.5 mA a side with
* the input device's drain at the cascode node. Its 6 um fingers stay near
* the input pair's 7.5 um because the narrow-width effect moves the ratio,
* and 4 um fingers gave 3.9 mA a side at tt.
xm_replica v_lna v_lna vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xc_replica v_lna vss cap_cmim w=37u l=37u

* Mode inverters
* Kept small, because the gate capacitors below hold the AC ground
xm_mode_n_p steer_p hg vss vss sg13_lv_nmos w=2u l=0.13u
xm_mode_p_p steer_p hg vdd vdd sg13_lv_pmos w=4u l=0.13u
xm_mode_n_n steer_n hg vss vss sg13_lv_nmos w=2u l=0.13u
xm_mode_p_n steer_n hg vdd vdd sg13_lv_pmos w=4u l=0.13u

* Cascode gate decoupling
* The inverter's on-resistance alone leaves the steering gate no AC ground
* at 2.4 GHz and cuts the gain step. Every cascode gate gets at least 2 pF,
* even at the low capacitor corner. The main cascode gates sit on vdd, so
* their capacitor decouples vdd at the devices.
xc_main_gate vdd vss cap_cmim w=39u l=39u
xc_steer_p steer_p vss cap_cmim w=39u l=39u
xc_steer_n steer_n vss cap_cmim w=39u l=39u

* Positive side input
* 4,489 um2 of MIM keeps the series reactance near 10 ohm. The 20 kohm bias
* resistor joins on the MIM side of Lg, where the source impedance is low,
* so it adds under 0.05 dB of noise.
xc_in_p rf_p in_p cap_cmim w=67u l=67u
xr_bias_p in_p v_lna vss rppd w=0.5u l=38.5u
* 390 um resonates with Lg near 2.4 GHz, and 0.55 nH then gives 50 ohm.
* The layout contacts each 7.5 um finger at both ends, which gives 0.65 ohm
* of gate resistance at 7 ohm/sq, less than 5 um fingers contacted at one
* end, in 52 fingers instead of 78.
xm_in_p cascode_p gate_p source_p vss sg13_lv_nmos w=390u l=0.13u ng=52

* Positive side cascodes and load
* The main cascode is wide to hold the cascode node's impedance down, which
* limits the input's Miller shift between modes. The steering device is
* 3.5 times the main one. The step rises with the reference current, so
* this width keeps it under 12 dB at ff, 1.32 V and 85 C with
* low-resistance passives and takes the low-gain gain down for its
* compression point. Their 9 and 10.5 um fingers, contacted at one end,
* give 8 and 3 ohm of gate resistance, well below the 33 ohm of the 2 pF
* that holds each gate at 2.4 GHz.
xm_main_p out_p vdd cascode_p vss sg13_lv_nmos w=180u l=0.13u ng=20
xm_steer_p vdd steer_p cascode_p vss sg13_lv_nmos w=630u l=0.13u ng=60
* 1 pF of MIM tunes Ld to 2.4 GHz with the output's parasitics, and the
* 97 ohm shunt sets the gain near 16 dB
xc_tank_p out_p vdd cap_cmim w=26u l=26u
xr_shunt_p out_p vdd vss rppd w=14u l=5u

* Negative side, a mirror of the positive side
xc_in_n rf_n in_n cap_cmim w=67u l=67u
xr_bias_n in_n v_lna vss rppd w=0.5u l=38.5u
xm_in_n cascode_n gate_n source_n vss sg13_lv_nmos w=390u l=0.13u ng=52
xm_main_n out_n vdd cascode_n vss sg13_lv_nmos w=180u l=0.13u ng=20
xm_steer_n vdd steer_n cascode_n vss sg13_lv_nmos w=630u l=0.13u ng=60
xc_tank_n out_n vdd cap_cmim w=26u l=26u
xr_shunt_n out_n vdd vss rppd w=14u l=5u

.ends lna_core
