* MACWIN LNA gain and noise testbench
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

* RF port
vrf emf 0 dc 0 ac 1
xrf emf rf_p rf_n rf_balun

* LO held at its bias, IF load and circuit
xlo lo_p lo_n lo_rest
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

.control
set wr_singlescale
set wr_vecnames

* Noise at high gain, referred to the 50 ohm source
op
let iref_op = i(v.xsupply.vbias) / v(bias_units)
  set iref_value = "$&iref_op"
noise v(xdut.xmixer.xopen.gm_p, xdut.xmixer.xopen.gm_n) vrf lin 41 2.2g 2.6g
setplot noise1
let iref = $iref_value
wrdata lna_noise.txt inoise_spectrum onoise_spectrum iref

* Gain from the pins to the transconductor gates, both modes
foreach mode hg lg
  strcmp high "$mode" "hg"
  if $high <> 0
    alter vhg dc = 0
  end
  op
  let iref_op = i(v.xsupply.vbias) / v(bias_units)
  set iref_value = "$&iref_op"
  ac lin 41 2.2g 2.6g
  let iref = $iref_value
  let vin = v(rf_p) - v(rf_n)
  let vout = v(xdut.xmixer.xopen.gm_p) - v(xdut.xmixer.xopen.gm_n)
  wrdata lna_{$mode}.txt real(vin) imag(vin) real(vout) imag(vout) iref
end
.endc
.end
