* MACWIN LO-to-RF isolation testbench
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

* Supply and mode pin
vdd vdd 0 {vdd}
vhg hg_source 0 {vdd}
rhg hg_source hg 1k

* RF port terminated, no tone
vrf emf 0 0
xrf emf balun_p balun_n rf_balun
vpin_p balun_p rf_p 0
vpin_n balun_n rf_n 0

* LO, IF load and circuit
xlo lo_p lo_n lo_src_p lo_src_n lo_drive
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(lo_src_p) v(lo_src_n) v(if_p) v(if_n)
+ v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmixer.s_p) v(xdut.xmixer.s_n)
+ i(v.xsupply.vbias) v(bias_units) i(v.xsupply.vload)

* Take the settled IF offset from the operating point
* The buffer's coupling settles in about 125 ns, far past the window. The
* buffer is AC coupled, so its settled offset does not depend on the LO.
op
let if_offset_op = v(if_p) - v(if_n)
let iref_op = i(v.xsupply.vbias) / v(bias_units)
set if_offset_value = "$&if_offset_op"
set iref_op_value = "$&iref_op"

* Run the LO alone
tran 2p 40n 0 4p
let iref = i(v.xsupply.vbias) / v(bias_units)
let iref_op = $iref_op_value
let if_offset = $if_offset_value
let mix_diff = v(xdut.mix_p) - v(xdut.mix_n)
let s_p = v(xdut.xmixer.s_p)
let s_n = v(xdut.xmixer.s_n)

* Take a side's quad current from the load supply, as in the conversion testbench
let quad_proxy = (i(v.xsupply.vload) - iref) / 2
wrdata isolation.txt v(lo_src_p) v(lo_src_n) v(rf_p) v(rf_n) iref iref_op if_offset mix_diff
+ s_p s_n quad_proxy
.endc
.end
