* MACWIN model testbench, LNA two-tone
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

* Two tones 50 MHz apart, each at -30 dBm available in high gain
* The products at 2.35 and 2.5 GHz stay inside the LNA's band, and the
* 50 MHz spacing keeps the window at 20 ns.
.param tone=20m
vrf emf 0 sin(0 {tone} 2.4g)
vrf2 emf2 emf sin(0 {tone} 2.45g)
xrf emf2 rf_p rf_n rf_balun

* LO held at its bias, IF load and circuit
xlo lo_p lo_n lo_rest
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(xdut.xmixer.xopen.gm_p) v(xdut.xmixer.xopen.gm_n) i(v.xsupply.vbias) v(bias_units)

* Run high gain, then low gain
* Low gain takes -20 dBm tones, because at -30 dBm its products fall near
* the simulator's numerical floor.
foreach mode hg lg
  strcmp high "$mode" "hg"
  if $high <> 0
    alter vhg dc = 0
    alter @vrf[sin] = [ 0 0.06325 2.4e9 ]
    alter @vrf2[sin] = [ 0 0.06325 2.45e9 ]
  end
  tran 2p 30n 0 4p
  let iref = i(v.xsupply.vbias) / v(bias_units)
  wrdata model_lna_{$mode}.txt v(rf_p) v(rf_n) v(xdut.xmixer.xopen.gm_p) v(xdut.xmixer.xopen.gm_n) iref
end
.endc
.end
