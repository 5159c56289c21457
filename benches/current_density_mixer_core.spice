* MACWIN mixer core port currents at the highest-current crossing
* macwin.current_density runs this deck from the project's root after it has
* written the two files under build/current_density/mixer_core: the kit's ff models with
* low-resistance passives, and the core renamed mixer_core_drawn.
.include build/current_density/mixer_core/osdi.spice
.include build/current_density/mixer_core/models.spice
.include build/current_density/mixer_core/mixer_core_drawn.spice
.include circuits/inductor.spice
.include circuits/bias.spice
.include circuits/lna_core.spice
.include circuits/lna.spice
.include circuits/interconnect.spice
.include circuits/if_buffer.spice
.include circuits/mixer.spice
.include circuits/macwin.spice
.include benches/fixture.spice

* Core with a 0 V probe on every port
* Each probe reads the current into the core at its port.
.subckt mixer_core gm_p gm_n lo_p lo_n s_p s_n mix_p mix_n cm_sense cm_tap cm_gate shift gm_cm vdd vdd_load vss
vprobe_gm_p gm_p core_gm_p 0
vprobe_gm_n gm_n core_gm_n 0
vprobe_lo_p lo_p core_lo_p 0
vprobe_lo_n lo_n core_lo_n 0
vprobe_s_p s_p core_s_p 0
vprobe_s_n s_n core_s_n 0
vprobe_mix_p mix_p core_mix_p 0
vprobe_mix_n mix_n core_mix_n 0
vprobe_cm_sense cm_sense core_cm_sense 0
vprobe_cm_tap cm_tap core_cm_tap 0
vprobe_cm_gate cm_gate core_cm_gate 0
vprobe_shift shift core_shift 0
vprobe_gm_cm gm_cm core_gm_cm 0
vprobe_vdd vdd core_vdd 0
vprobe_vdd_load vdd_load core_vdd_load 0
vprobe_vss vss core_vss 0
xcore core_gm_p core_gm_n core_lo_p core_lo_n core_s_p core_s_n core_mix_p core_mix_n
+ core_cm_sense core_cm_tap core_cm_gate core_shift core_gm_cm core_vdd core_vdd_load core_vss mixer_core_drawn
.ends mixer_core

* Supply ramp, high gain, RF and LO at rest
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
+ v.xdut.xmixer.xopen.xcore.vprobe_gm_p#branch v.xdut.xmixer.xopen.xcore.vprobe_gm_n#branch
+ v.xdut.xmixer.xopen.xcore.vprobe_lo_p#branch v.xdut.xmixer.xopen.xcore.vprobe_lo_n#branch
+ v.xdut.xmixer.xopen.xcore.vprobe_s_p#branch v.xdut.xmixer.xopen.xcore.vprobe_s_n#branch
+ v.xdut.xmixer.xopen.xcore.vprobe_mix_p#branch v.xdut.xmixer.xopen.xcore.vprobe_mix_n#branch
+ v.xdut.xmixer.xopen.xcore.vprobe_cm_sense#branch v.xdut.xmixer.xopen.xcore.vprobe_cm_tap#branch
+ v.xdut.xmixer.xopen.xcore.vprobe_cm_gate#branch v.xdut.xmixer.xopen.xcore.vprobe_shift#branch
+ v.xdut.xmixer.xopen.xcore.vprobe_gm_cm#branch v.xdut.xmixer.xopen.xcore.vprobe_vdd#branch
+ v.xdut.xmixer.xopen.xcore.vprobe_vdd_load#branch v.xdut.xmixer.xopen.xcore.vprobe_vss#branch
tran 5n 3u 0 10n
let vdd = v(vdd)
let supply_current = -i(vdd)
let gm_p_port = v.xdut.xmixer.xopen.xcore.vprobe_gm_p#branch
let gm_n_port = v.xdut.xmixer.xopen.xcore.vprobe_gm_n#branch
let lo_p_port = v.xdut.xmixer.xopen.xcore.vprobe_lo_p#branch
let lo_n_port = v.xdut.xmixer.xopen.xcore.vprobe_lo_n#branch
let s_p_port = v.xdut.xmixer.xopen.xcore.vprobe_s_p#branch
let s_n_port = v.xdut.xmixer.xopen.xcore.vprobe_s_n#branch
let mix_p_port = v.xdut.xmixer.xopen.xcore.vprobe_mix_p#branch
let mix_n_port = v.xdut.xmixer.xopen.xcore.vprobe_mix_n#branch
let cm_sense_port = v.xdut.xmixer.xopen.xcore.vprobe_cm_sense#branch
let cm_tap_port = v.xdut.xmixer.xopen.xcore.vprobe_cm_tap#branch
let cm_gate_port = v.xdut.xmixer.xopen.xcore.vprobe_cm_gate#branch
let shift_port = v.xdut.xmixer.xopen.xcore.vprobe_shift#branch
let gm_cm_port = v.xdut.xmixer.xopen.xcore.vprobe_gm_cm#branch
let vdd_port = v.xdut.xmixer.xopen.xcore.vprobe_vdd#branch
let vdd_load_port = v.xdut.xmixer.xopen.xcore.vprobe_vdd_load#branch
let vss_port = v.xdut.xmixer.xopen.xcore.vprobe_vss#branch
wrdata build/current_density/mixer_core/ports.txt vdd supply_current gm_p_port gm_n_port lo_p_port lo_n_port s_p_port
+ s_n_port mix_p_port mix_n_port cm_sense_port cm_tap_port cm_gate_port shift_port gm_cm_port vdd_port
+ vdd_load_port vss_port
.endc
.end
