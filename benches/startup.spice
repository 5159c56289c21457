* MACWIN bias start-up testbench
.include circuits/inductor.spice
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
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd 0 macwin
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

  * Save again, because reset drops the list of device currents
  save i(vdd)
  + @n.xdut.xbias.xmref.nsg13_lv_nmos[ids] @n.xdut.xbias.xmstart.nsg13_lv_nmos[ids]
  + @n.xdut.xlna.xm_in_p.nsg13_lv_nmos[ids] @n.xdut.xlna.xm_in_n.nsg13_lv_nmos[ids]
  + @n.xdut.xbias.xmngr.nsg13_lv_nmos[ids]
  + @n.xdut.xbias.xminj1.nsg13_lv_nmos[ids] @n.xdut.xbias.xminj2.nsg13_lv_nmos[ids]
  + @n.xdut.xbuffer.xmfollow_p.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xmfollow_n.nsg13_lv_pmos[ids]
  if $fast <> 0
    tran 10n 12u 0 20n
  else
    tran 1n 2u 0 1n
  end
  let iref = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
  let startup = @n.xdut.xbias.xmstart.nsg13_lv_nmos[ids]
  let lna = @n.xdut.xlna.xm_in_p.nsg13_lv_nmos[ids] + @n.xdut.xlna.xm_in_n.nsg13_lv_nmos[ids]
  let buffer = abs(@n.xdut.xbuffer.xmfollow_p.nsg13_lv_pmos[ids]) + abs(@n.xdut.xbuffer.xmfollow_n.nsg13_lv_pmos[ids])
  let supply = -i(vdd)

  * Estimate the mixer's currents from the bias block, as in the conversion testbench
  * The transconductor pair is 32 replica fingers.
  let mixer = 32 * @n.xdut.xbias.xmngr.nsg13_lv_nmos[ids]
  let quad_injection = 11 * (@n.xdut.xbias.xminj1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xminj2.nsg13_lv_nmos[ids])
  let quad_proxy = mixer / 2 - quad_injection
  wrdata startup_{$ramp}.txt iref startup lna mixer buffer supply quad_proxy
end
.endc
.end
