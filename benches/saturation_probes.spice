* Saturation probes for the mixer's load and quad
* One finger of each load half and each quad device, outside the circuit,
* with its terminals copied from the core's nets, so that its saturation
* voltage is the drawn device's whatever the extraction names it. A deck
* that instantiates the whole circuit as xdut includes this file at its top
* level.
eload_source load_source 0 vdd_load 0 1
eload_gate load_gate 0 xdut.xmixer.xopen.cm_gate 0 1
emix_p mix_p_copy 0 xdut.mix_p 0 1
emix_n mix_n_copy 0 xdut.mix_n 0 1
elo_p lo_p_copy 0 xdut.xmixer.xopen.lo_gate_p 0 1
elo_n lo_n_copy 0 xdut.xmixer.xopen.lo_gate_n 0 1
es_p s_p_copy 0 xdut.xmixer.s_p 0 1
es_n s_n_copy 0 xdut.xmixer.s_n 0 1
xprobe_load_p mix_p_copy load_gate load_source load_source sg13_lv_pmos w=10u l=0.5u
xprobe_load_n mix_n_copy load_gate load_source load_source sg13_lv_pmos w=10u l=0.5u
xprobe_q1 mix_p_copy lo_p_copy s_p_copy 0 sg13_lv_nmos w=5u l=0.13u
xprobe_q2 mix_n_copy lo_n_copy s_p_copy 0 sg13_lv_nmos w=5u l=0.13u
xprobe_q3 mix_n_copy lo_p_copy s_n_copy 0 sg13_lv_nmos w=5u l=0.13u
xprobe_q4 mix_p_copy lo_n_copy s_n_copy 0 sg13_lv_nmos w=5u l=0.13u
