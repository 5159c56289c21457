* MACWIN LNA core port currents at the highest-current crossing
* macwin.current_density runs this deck from the project's root after it has
* written the three files under build/current_density/lna_core: the kit's compiled
* models, its ff models with low-resistance passives, and the core renamed lna_core_drawn.
.include build/current_density/lna_core/osdi.spice
.include build/current_density/lna_core/models.spice
.include build/current_density/lna_core/lna_core_drawn.spice
.include circuits/inductor.spice
.include circuits/bias.spice
.include circuits/mixer_core.spice
.include circuits/lna.spice
.include circuits/interconnect.spice
.include circuits/if_buffer.spice
.include circuits/mixer.spice
.include circuits/macwin.spice
.include benches/fixture.spice

* Core with a 0 V probe on every port
* Each probe reads the current into the core at its port.
.subckt lna_core rf_p rf_n in_p in_n gate_p gate_n source_p source_n out_p out_n hg v_lna vdd vss
vprobe_rf_p rf_p core_rf_p 0
vprobe_rf_n rf_n core_rf_n 0
vprobe_in_p in_p core_in_p 0
vprobe_in_n in_n core_in_n 0
vprobe_gate_p gate_p core_gate_p 0
vprobe_gate_n gate_n core_gate_n 0
vprobe_source_p source_p core_source_p 0
vprobe_source_n source_n core_source_n 0
vprobe_out_p out_p core_out_p 0
vprobe_out_n out_n core_out_n 0
vprobe_hg hg core_hg 0
vprobe_v_lna v_lna core_v_lna 0
vprobe_vdd vdd core_vdd 0
vprobe_vss vss core_vss 0
xcore core_rf_p core_rf_n core_in_p core_in_n core_gate_p core_gate_n core_source_p core_source_n
+ core_out_p core_out_n core_hg core_v_lna core_vdd core_vss lna_core_drawn
.ends lna_core

* Supply ramp, high gain, RF and LO at rest
* The steering devices are off in high gain, so each input device's current
* passes through its main cascode.
.param supply=1.32
vdd vdd 0 pwl(0 0 10n {supply})
rhg vdd hg 1k
vrf emf 0 0
xrf emf rf_p rf_n rf_balun
xlo lo_p lo_n lo_rest
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

.temp 85
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Settle from a supply ramp, because a failed operating point would leave
* the bias loop wherever it fell
save v(vdd) i(vdd)
+ v.xdut.xlna.xcore.vprobe_rf_p#branch v.xdut.xlna.xcore.vprobe_rf_n#branch
+ v.xdut.xlna.xcore.vprobe_in_p#branch v.xdut.xlna.xcore.vprobe_in_n#branch
+ v.xdut.xlna.xcore.vprobe_gate_p#branch v.xdut.xlna.xcore.vprobe_gate_n#branch
+ v.xdut.xlna.xcore.vprobe_source_p#branch v.xdut.xlna.xcore.vprobe_source_n#branch
+ v.xdut.xlna.xcore.vprobe_out_p#branch v.xdut.xlna.xcore.vprobe_out_n#branch
+ v.xdut.xlna.xcore.vprobe_hg#branch v.xdut.xlna.xcore.vprobe_v_lna#branch
+ v.xdut.xlna.xcore.vprobe_vdd#branch v.xdut.xlna.xcore.vprobe_vss#branch
tran 5n 3u 0 10n
let vdd = v(vdd)
let supply_current = -i(vdd)
let rf_p_port = v.xdut.xlna.xcore.vprobe_rf_p#branch
let rf_n_port = v.xdut.xlna.xcore.vprobe_rf_n#branch
let in_p_port = v.xdut.xlna.xcore.vprobe_in_p#branch
let in_n_port = v.xdut.xlna.xcore.vprobe_in_n#branch
let gate_p_port = v.xdut.xlna.xcore.vprobe_gate_p#branch
let gate_n_port = v.xdut.xlna.xcore.vprobe_gate_n#branch
let source_p_port = v.xdut.xlna.xcore.vprobe_source_p#branch
let source_n_port = v.xdut.xlna.xcore.vprobe_source_n#branch
let out_p_port = v.xdut.xlna.xcore.vprobe_out_p#branch
let out_n_port = v.xdut.xlna.xcore.vprobe_out_n#branch
let hg_port = v.xdut.xlna.xcore.vprobe_hg#branch
let v_lna_port = v.xdut.xlna.xcore.vprobe_v_lna#branch
let vdd_port = v.xdut.xlna.xcore.vprobe_vdd#branch
let vss_port = v.xdut.xlna.xcore.vprobe_vss#branch
wrdata build/current_density/lna_core/ports.txt vdd supply_current rf_p_port rf_n_port in_p_port in_n_port gate_p_port gate_n_port
+ source_p_port source_n_port out_p_port out_n_port hg_port v_lna_port vdd_port vss_port
.endc
.end
