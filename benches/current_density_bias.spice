* MACWIN bias block port currents at the highest-current crossing
* macwin.current_density runs this deck from the project's root after it has
* written the two files under build/current_density/bias: the kit's ff models with
* low-resistance passives, and the block renamed bias_drawn.
.include build/current_density/bias/osdi.spice
.include build/current_density/bias/models.spice
.include build/current_density/bias/bias_drawn.spice
.include circuits/inductor.spice
.include circuits/lna_core.spice
.include circuits/lna.spice
.include circuits/mixer_core.spice
.include circuits/mixer.spice
.include circuits/interconnect.spice
.include circuits/if_buffer.spice
.include circuits/macwin.spice
.include benches/fixture.spice

* Bias block with a 0 V probe on every port
* Each probe reads the current into the block at its port.
.subckt bias v_lna v_gm v_lo shift sf v_sf vdd vss
vprobe_v_lna v_lna block_v_lna 0
vprobe_v_gm v_gm block_v_gm 0
vprobe_v_lo v_lo block_v_lo 0
vprobe_shift shift block_shift 0
vprobe_sf sf block_sf 0
vprobe_v_sf v_sf block_v_sf 0
vprobe_vdd vdd block_vdd 0
vprobe_vss vss block_vss 0
xblock block_v_lna block_v_gm block_v_lo block_shift block_sf block_v_sf block_vdd block_vss bias_drawn
.ends bias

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
+ v.xdut.xbias.vprobe_v_lna#branch v.xdut.xbias.vprobe_v_gm#branch v.xdut.xbias.vprobe_v_lo#branch
+ v.xdut.xbias.vprobe_shift#branch v.xdut.xbias.vprobe_sf#branch v.xdut.xbias.vprobe_v_sf#branch
+ v.xdut.xbias.vprobe_vdd#branch v.xdut.xbias.vprobe_vss#branch
tran 5n 3u 0 10n
let vdd = v(vdd)
let supply_current = -i(vdd)
let v_lna_port = v.xdut.xbias.vprobe_v_lna#branch
let v_gm_port = v.xdut.xbias.vprobe_v_gm#branch
let v_lo_port = v.xdut.xbias.vprobe_v_lo#branch
let shift_port = v.xdut.xbias.vprobe_shift#branch
let sf_port = v.xdut.xbias.vprobe_sf#branch
let v_sf_port = v.xdut.xbias.vprobe_v_sf#branch
let vdd_port = v.xdut.xbias.vprobe_vdd#branch
let vss_port = v.xdut.xbias.vprobe_vss#branch
wrdata build/current_density/bias/ports.txt vdd supply_current v_lna_port v_gm_port v_lo_port shift_port
+ sf_port v_sf_port vdd_port vss_port
.endc
.end
