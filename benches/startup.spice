* MACWIN bias start-up testbench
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

* Supply ramp from 0 V
.param ramp=10n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
rhg vdd hg 1k

* RF and LO off, IF load and circuit
vrf emf 0 0
xrf emf rf_p rf_n rf_balun
xlo lo_p lo_n lo_rest
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* Ramp in 10 ns, then in 10 us, with no initial condition
foreach ramp fast slow
  strcmp fast "$ramp" "fast"
  if $fast <> 0
    alterparam ramp=10u
    reset
  end

  * Save again, because reset drops the list
  save i(vdd) i(v.xsupply.vbias) v(bias_units) i(v.xsupply.vlna) i(v.xsupply.vmixer) i(v.xsupply.vbuffer) i(v.xsupply.vload)
  if $fast <> 0
    tran 10n 12u 0 20n
  else
    tran 1n 2u 0 1n
  end
  let iref = i(v.xsupply.vbias) / v(bias_units)
  let lna = i(v.xsupply.vlna)
  let mixer = i(v.xsupply.vmixer) + i(v.xsupply.vload)
  let buffer = i(v.xsupply.vbuffer)
  let supply = -i(vdd)

  * Take a side's quad current from the load supply, as in the conversion testbench
  let quad_proxy = (i(v.xsupply.vload) - iref) / 2
  wrdata startup_{$ramp}.txt iref lna mixer buffer supply quad_proxy
end
.endc
.end
