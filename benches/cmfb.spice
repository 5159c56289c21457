* MACWIN common-mode loop testbench
.include circuits/bias.spice
.include circuits/lna_core.spice
.include circuits/mixer_core.spice
.include circuits/if_buffer.spice
.include circuits/inductor.spice
.include circuits/lna.spice
.include circuits/interconnect.spice
.include circuits/mixer.spice
.include benches/fixture.spice

* Supply and mode pin
vdd vdd 0 {vdd}
vhg hg_source 0 {vdd}
rhg hg_source hg 1k

* RF port terminated, LO held at its bias
vrf emf 0 0
xrf emf rf_p rf_n rf_balun
xlo lo_p lo_n lo_rest

* Blocks as in the top level, with the mixer's common-mode loop open
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xbias v_lna v_gm v_lo shift sf v_sf vdd_bias 0 bias
xlna rf_p rf_n lna_p lna_n hg v_lna vdd_lna 0 lna
xmixer lna_p lna_n lo_p lo_n mix_p mix_n v_gm v_lo v_lo shift cm_sense cm_tap s_p s_n vdd_mixer vdd_load 0 mixer_open
xbuffer mix_p mix_n if_p if_n v_sf sf vdd_buffer 0 if_buffer
xwires rf_p rf_n lna_p lna_n mix_p mix_n if_p if_n v_lna v_gm v_lo shift sf v_sf 0 interconnect
xload if_p if_n if_load

* Tian probe from the resistor midpoint (return) to the level shift
vtian cm_sense cm_tap dc 0 ac 1
itian 0 cm_tap dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let iref_op = i(v.xsupply.vbias) / v(bias_units)
set iref_value = "$&iref_op"
ac dec 20 1e4 1e11
alter vtian ac = 0
alter itian ac = 1
ac dec 20 1e4 1e11
let iref = $iref_value
let v1 = ac1.v(cm_tap)
let i1 = ac1.i(vtian)
let v2 = ac2.v(cm_tap)
let i2 = ac2.i(vtian)
wrdata cmfb.txt real(v1) imag(v1) real(i1) imag(i1) real(v2) imag(v2) real(i2) imag(i2) iref
.endc
.end
