* MACWIN IF buffer port currents at the highest-current crossing
* macwin.current_density runs this deck from the project's root after it has
* written the two files under build/current_density/if_buffer: the kit's ff models with
* low-resistance passives, and the buffer renamed if_buffer_drawn.
.include build/current_density/if_buffer/osdi.spice
.include build/current_density/if_buffer/models.spice
.include build/current_density/if_buffer/if_buffer_drawn.spice
.include circuits/inductor.spice
.include circuits/bias.spice
.include circuits/lna_core.spice
.include circuits/lna.spice
.include circuits/interconnect.spice
.include circuits/mixer_core.spice
.include circuits/mixer.spice
.include circuits/macwin.spice
.include benches/fixture.spice

* Buffer with a 0 V probe on every port
* Each probe reads the current into the buffer at its port.
.subckt if_buffer in_p in_n out_p out_n v_sf sf vdd vss
vprobe_in_p in_p buffer_in_p 0
vprobe_in_n in_n buffer_in_n 0
vprobe_out_p out_p buffer_out_p 0
vprobe_out_n out_n buffer_out_n 0
vprobe_v_sf v_sf buffer_v_sf 0
vprobe_sf sf buffer_sf 0
vprobe_vdd vdd buffer_vdd 0
vprobe_vss vss buffer_vss 0
xbuffer buffer_in_p buffer_in_n buffer_out_p buffer_out_n buffer_v_sf buffer_sf buffer_vdd buffer_vss
+ if_buffer_drawn
.ends if_buffer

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
+ v.xdut.xbuffer.vprobe_in_p#branch v.xdut.xbuffer.vprobe_in_n#branch
+ v.xdut.xbuffer.vprobe_out_p#branch v.xdut.xbuffer.vprobe_out_n#branch
+ v.xdut.xbuffer.vprobe_v_sf#branch v.xdut.xbuffer.vprobe_sf#branch
+ v.xdut.xbuffer.vprobe_vdd#branch v.xdut.xbuffer.vprobe_vss#branch
tran 5n 3u 0 10n
let vdd = v(vdd)
let supply_current = -i(vdd)
let in_p_port = v.xdut.xbuffer.vprobe_in_p#branch
let in_n_port = v.xdut.xbuffer.vprobe_in_n#branch
let out_p_port = v.xdut.xbuffer.vprobe_out_p#branch
let out_n_port = v.xdut.xbuffer.vprobe_out_n#branch
let v_sf_port = v.xdut.xbuffer.vprobe_v_sf#branch
let sf_port = v.xdut.xbuffer.vprobe_sf#branch
let vdd_port = v.xdut.xbuffer.vprobe_vdd#branch
let vss_port = v.xdut.xbuffer.vprobe_vss#branch
wrdata build/current_density/if_buffer/ports.txt vdd supply_current in_p_port in_n_port out_p_port out_n_port
+ v_sf_port sf_port vdd_port vss_port
.endc
.end
