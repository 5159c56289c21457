* MACWIN input match testbench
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

* RF port with pin current meters
vrf emf 0 dc 0 ac 1
xrf emf balun_p balun_n rf_balun
vpin_p balun_p rf_p 0
vpin_n balun_n rf_n 0

* Pad and ESD capacitance at each pin, none unless a record sets it
.param pad=0
cpad_p rf_p 0 {pad}
cpad_n rf_n 0 {pad}

* LO held at its bias, IF load and circuit
xlo lo_p lo_n lo_rest
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

.control
set wr_singlescale
set wr_vecnames

* Sweep high gain, then low gain
foreach mode hg lg
  strcmp high "$mode" "hg"
  if $high <> 0
    alter vhg dc = 0
  end
  op
  let iref_op = i(v.xsupply.vbias) / v(bias_units)
  set iref_value = "$&iref_op"
  ac lin 81 2.2g 2.6g
  let iref = $iref_value
  let vin = v(rf_p) - v(rf_n)
  let iin = (i(vpin_p) - i(vpin_n)) / 2
  wrdata s11_{$mode}.txt real(vin) imag(vin) real(iin) imag(iin) iref
end
.endc
.end
