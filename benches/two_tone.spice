* MACWIN low-gain two-tone testbench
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

* Supply, mode pin low
vdd vdd 0 {vdd}
rhg hg 0 1k

* Two tones 10 MHz apart, each at -27 dBm available
.param tone=28.3m
vrf emf 0 sin(0 {tone} 2.4g)
vrf2 emf2 emf sin(0 {tone} 2.41g)
xrf emf2 rf_p rf_n rf_balun

* LO, IF load and circuit
xlo lo_p lo_n lo_src_p lo_src_n lo_drive
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) i(v.xsupply.vbias) v(bias_units)
+ v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmixer.s_p) v(xdut.xmixer.s_n)
tran 2p 140n 0 4p
let iref = i(v.xsupply.vbias) / v(bias_units)
let quad_vds_pp = v(xdut.mix_p) - v(xdut.xmixer.s_p)
let quad_vds_pn = v(xdut.mix_n) - v(xdut.xmixer.s_p)
let quad_vds_np = v(xdut.mix_p) - v(xdut.xmixer.s_n)
let quad_vds_nn = v(xdut.mix_n) - v(xdut.xmixer.s_n)
wrdata two_tone.txt v(rf_p) v(rf_n) v(if_p) v(if_n) iref quad_vds_pp quad_vds_pn quad_vds_np quad_vds_nn
.endc
.end
