* MACWIN conversion testbench at one level, mode and frequency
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

* Drive, mode and frequencies, set with signoff sim --at
* tone is the source's EMF peak, so 6.325m is -40 dBm available from 50 ohm.
.param tone=6.325m high_gain=1 rf_hz=2.4g lo_hz=2.3g
* lo_peak is the LO's open-circuit peak differential, twice the drive's
* amplitude on each side, and lo_edge its rise and fall time.
.param lo_peak=0.4 lo_edge=50p

* Supply and mode pin
vdd vdd 0 {vdd}
vhg hg_source 0 {vdd * high_gain}
rhg hg_source hg 1k

* RF tone
vrf emf 0 sin(0 {tone} {rf_hz})
xrf emf rf_p rf_n rf_balun

* LO, IF load and circuit
xlo lo_p lo_n lo_src_p lo_src_n lo_drive frequency={lo_hz} amplitude={lo_peak / 2} edge={lo_edge}
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

* Settings as node voltages
* The post reads the run's own level, mode and frequencies from these nodes,
* because a parameter set by --at is not visible to the control block.
vsetting_tone setting_tone 0 {tone}
vsetting_mode setting_mode 0 {high_gain}
vsetting_rf setting_rf 0 {rf_hz / 1e9}
vsetting_lo setting_lo 0 {lo_hz / 1e9}
vsetting_lo_peak setting_lo_peak 0 {lo_peak}
vsetting_lo_edge setting_lo_edge 0 {lo_edge * 1e12}

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) i(v.xsupply.vbias) v(bias_units)
+ v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmixer.s_p) v(xdut.xmixer.s_n)
+ v(setting_tone) v(setting_mode) v(setting_rf) v(setting_lo) v(setting_lo_peak) v(setting_lo_edge)
tran 2p 40n 0 4p
let iref = i(v.xsupply.vbias) / v(bias_units)
let tone = v(setting_tone)
let high_gain = v(setting_mode)
let rf_ghz = v(setting_rf)
let lo_ghz = v(setting_lo)
let lo_mv = 1e3 * v(setting_lo_peak)
let lo_edge_ps = v(setting_lo_edge)
let quad_vds_pp = v(xdut.mix_p) - v(xdut.xmixer.s_p)
let quad_vds_pn = v(xdut.mix_n) - v(xdut.xmixer.s_p)
let quad_vds_np = v(xdut.mix_p) - v(xdut.xmixer.s_n)
let quad_vds_nn = v(xdut.mix_n) - v(xdut.xmixer.s_n)
wrdata conversion_point.txt v(rf_p) v(rf_n) v(if_p) v(if_n) iref tone high_gain rf_ghz lo_ghz lo_mv lo_edge_ps
+ quad_vds_pp quad_vds_pn quad_vds_np quad_vds_nn
.endc
.end
