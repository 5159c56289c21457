* MACWIN bias headroom record
.include circuits/bias.spice
.include circuits/lna_core.spice
.include circuits/mixer_core.spice
.include circuits/if_buffer.spice
.include circuits/inductor.spice
.include circuits/lna.spice
.include circuits/interconnect.spice
.include circuits/mixer.spice
.include circuits/macwin.spice
.include benches/fixture.spice

* Supply ramp from 0 V and mode pin
vdd vdd 0 pwl(0 0 10n {vdd})
vhg hg_source 0 {vdd}
rhg hg_source hg 1k

* RF and LO at rest, IF load and circuit
vrf emf 0 0
xrf emf rf_p rf_n rf_balun
xlo lo_p lo_n lo_rest
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

* Saturation probes
* One finger of each reference device and copy, outside the circuit, with
* its terminals copied from the bias block's nets, so that no line reads a
* device inside the circuit.
evdd probe_vdd 0 vdd_bias 0 1
epb probe_pb 0 xdut.xbias.pb 0 1
enb probe_nb 0 xdut.xbias.nb 0 1
enref probe_nref 0 xdut.xbias.nref 0 1
edegen probe_degen 0 xdut.xbias.degen 0 1
elo_ref probe_lo_ref 0 xdut.xbias.lo_ref 0 1
es_b probe_s_b 0 xdut.xbias.s_b 0 1
ev_lo probe_v_lo 0 xdut.v_lo 0 1
ev_lna probe_v_lna 0 xdut.v_lna 0 1
ev_gm probe_v_gm 0 xdut.v_gm 0 1
ev_sf probe_v_sf 0 xdut.v_sf 0 1
eshift probe_shift 0 xdut.shift 0 1
esf probe_sf 0 xdut.sf 0 1

* Beta multiplier
xprobe_pdiode probe_pb probe_pb probe_vdd probe_vdd sg13_lv_pmos w=4u l=2u
xprobe_pref probe_nb probe_pb probe_vdd probe_vdd sg13_lv_pmos w=4u l=2u
xprobe_ref probe_nb probe_nb 0 0 sg13_lv_nmos w=5u l=2u
xprobe_degen probe_pb probe_nb probe_degen 0 sg13_lv_nmos w=5u l=2u

* PMOS copies on pb
xprobe_lna_source probe_v_lna probe_pb probe_vdd probe_vdd sg13_lv_pmos w=4u l=2u
xprobe_vsf_source probe_v_sf probe_pb probe_vdd probe_vdd sg13_lv_pmos w=4u l=2u
xprobe_nref_source probe_nref probe_pb probe_vdd probe_vdd sg13_lv_pmos w=4u l=2u
xprobe_gm_source probe_v_gm probe_pb probe_vdd probe_vdd sg13_lv_pmos w=4u l=2u

* NMOS reference and copies
xprobe_nref probe_nref probe_nref 0 0 sg13_lv_nmos w=5u l=2u
xprobe_shift_sink probe_shift probe_nref 0 0 sg13_lv_nmos w=5u l=2u
xprobe_lo_sink probe_lo_ref probe_nref 0 0 sg13_lv_nmos w=5u l=2u
xprobe_sf_sink probe_sf probe_nb 0 0 sg13_lv_nmos w=5u l=2u

* LO common-mode diode and transconductor gate bias stack
xprobe_lo_diode probe_lo_ref probe_lo_ref probe_vdd probe_vdd sg13_lv_pmos w=10u l=0.5u
xprobe_gm_quad probe_v_gm probe_v_lo probe_s_b 0 sg13_lv_nmos w=5u l=0.13u
xprobe_gm_finger probe_s_b probe_v_gm 0 0 sg13_lv_nmos w=10u l=0.13u

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(v.xsupply.vbias) v(bias_units)
+ @n.xprobe_pdiode.nsg13_lv_pmos[vds] @n.xprobe_pdiode.nsg13_lv_pmos[vdss]
+ @n.xprobe_pref.nsg13_lv_pmos[vds] @n.xprobe_pref.nsg13_lv_pmos[vdss]
+ @n.xprobe_ref.nsg13_lv_nmos[vds] @n.xprobe_ref.nsg13_lv_nmos[vdss]
+ @n.xprobe_degen.nsg13_lv_nmos[vds] @n.xprobe_degen.nsg13_lv_nmos[vdss]
+ @n.xprobe_lna_source.nsg13_lv_pmos[vds] @n.xprobe_lna_source.nsg13_lv_pmos[vdss]
+ @n.xprobe_vsf_source.nsg13_lv_pmos[vds] @n.xprobe_vsf_source.nsg13_lv_pmos[vdss]
+ @n.xprobe_nref_source.nsg13_lv_pmos[vds] @n.xprobe_nref_source.nsg13_lv_pmos[vdss]
+ @n.xprobe_gm_source.nsg13_lv_pmos[vds] @n.xprobe_gm_source.nsg13_lv_pmos[vdss]
+ @n.xprobe_nref.nsg13_lv_nmos[vds] @n.xprobe_nref.nsg13_lv_nmos[vdss]
+ @n.xprobe_shift_sink.nsg13_lv_nmos[vds] @n.xprobe_shift_sink.nsg13_lv_nmos[vdss]
+ @n.xprobe_lo_sink.nsg13_lv_nmos[vds] @n.xprobe_lo_sink.nsg13_lv_nmos[vdss]
+ @n.xprobe_sf_sink.nsg13_lv_nmos[vds] @n.xprobe_sf_sink.nsg13_lv_nmos[vdss]
+ @n.xprobe_lo_diode.nsg13_lv_pmos[vds] @n.xprobe_lo_diode.nsg13_lv_pmos[vdss]
+ @n.xprobe_gm_quad.nsg13_lv_nmos[vds] @n.xprobe_gm_quad.nsg13_lv_nmos[vdss]
+ @n.xprobe_gm_finger.nsg13_lv_nmos[vds] @n.xprobe_gm_finger.nsg13_lv_nmos[vdss]

* Ramp the supply, so the reference starts as in the startup testbench
tran 1n 1u 0 2n

* Collect each probe's drain-source and saturation voltages
let iref = i(v.xsupply.vbias) / v(bias_units)
let bias_supply = i(v.xsupply.vbias)
let pdiode_vds = @n.xprobe_pdiode.nsg13_lv_pmos[vds]
let pdiode_vdsat = @n.xprobe_pdiode.nsg13_lv_pmos[vdss]
let pref_vds = @n.xprobe_pref.nsg13_lv_pmos[vds]
let pref_vdsat = @n.xprobe_pref.nsg13_lv_pmos[vdss]
let ref_vds = @n.xprobe_ref.nsg13_lv_nmos[vds]
let ref_vdsat = @n.xprobe_ref.nsg13_lv_nmos[vdss]
let degen_vds = @n.xprobe_degen.nsg13_lv_nmos[vds]
let degen_vdsat = @n.xprobe_degen.nsg13_lv_nmos[vdss]
let lna_source_vds = @n.xprobe_lna_source.nsg13_lv_pmos[vds]
let lna_source_vdsat = @n.xprobe_lna_source.nsg13_lv_pmos[vdss]
let vsf_source_vds = @n.xprobe_vsf_source.nsg13_lv_pmos[vds]
let vsf_source_vdsat = @n.xprobe_vsf_source.nsg13_lv_pmos[vdss]
let nref_source_vds = @n.xprobe_nref_source.nsg13_lv_pmos[vds]
let nref_source_vdsat = @n.xprobe_nref_source.nsg13_lv_pmos[vdss]
let gm_source_vds = @n.xprobe_gm_source.nsg13_lv_pmos[vds]
let gm_source_vdsat = @n.xprobe_gm_source.nsg13_lv_pmos[vdss]
let nref_vds = @n.xprobe_nref.nsg13_lv_nmos[vds]
let nref_vdsat = @n.xprobe_nref.nsg13_lv_nmos[vdss]
let shift_sink_vds = @n.xprobe_shift_sink.nsg13_lv_nmos[vds]
let shift_sink_vdsat = @n.xprobe_shift_sink.nsg13_lv_nmos[vdss]
let lo_sink_vds = @n.xprobe_lo_sink.nsg13_lv_nmos[vds]
let lo_sink_vdsat = @n.xprobe_lo_sink.nsg13_lv_nmos[vdss]
let sf_sink_vds = @n.xprobe_sf_sink.nsg13_lv_nmos[vds]
let sf_sink_vdsat = @n.xprobe_sf_sink.nsg13_lv_nmos[vdss]
let lo_diode_vds = @n.xprobe_lo_diode.nsg13_lv_pmos[vds]
let lo_diode_vdsat = @n.xprobe_lo_diode.nsg13_lv_pmos[vdss]
let gm_quad_vds = @n.xprobe_gm_quad.nsg13_lv_nmos[vds]
let gm_quad_vdsat = @n.xprobe_gm_quad.nsg13_lv_nmos[vdss]
let gm_finger_vds = @n.xprobe_gm_finger.nsg13_lv_nmos[vds]
let gm_finger_vdsat = @n.xprobe_gm_finger.nsg13_lv_nmos[vdss]
wrdata bias_headroom.txt iref bias_supply pdiode_vds pdiode_vdsat pref_vds pref_vdsat ref_vds
+ ref_vdsat degen_vds degen_vdsat lna_source_vds lna_source_vdsat vsf_source_vds vsf_source_vdsat
+ nref_source_vds nref_source_vdsat gm_source_vds gm_source_vdsat nref_vds nref_vdsat shift_sink_vds
+ shift_sink_vdsat lo_sink_vds lo_sink_vdsat sf_sink_vds sf_sink_vdsat lo_diode_vds lo_diode_vdsat
+ gm_quad_vds gm_quad_vdsat gm_finger_vds gm_finger_vdsat
.endc
.end
