* MACWIN conversion testbench
.include circuits/inductor.spice
.include circuits/mixer.spice
.include circuits/macwin.spice
.include benches/fixture.spice

* Supply and mode pin
vdd vdd 0 {vdd}
vhg hg_source 0 {vdd}
rhg hg_source hg 1k

* RF tone at -40 dBm available, 2.4 GHz
vrf emf 0 sin(0 6.325m 2.4g)
xrf emf balun_p balun_n rf_balun
vpin_p balun_p rf_p 0
vpin_n balun_n rf_n 0

* LO, IF load and circuit
xlo lo_p lo_n lo_src_p lo_src_n lo_drive
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd 0 macwin
xload if_p if_n if_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) i(vdd)
+ v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmixer.s_p) v(xdut.xmixer.s_n)
+ @n.xdut.xbias.xmref.nsg13_lv_nmos[ids] @n.xdut.xbias.xmngr.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xminj1.nsg13_lv_nmos[ids] @n.xdut.xbias.xminj2.nsg13_lv_nmos[ids]

* Run high gain, then low gain
foreach mode hg lg
  strcmp high "$mode" "hg"
  if $high <> 0
    alter vhg dc = 0
  end
  tran 2p 40n 0 4p
  let iref = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
  let supply_power = v(vdd) * i(vdd)

  * Estimate a side's quad current from the bias block, which stays schematic
  * The core holds 16 transconductor replicas and mirrors 11 times the inj
  * current. The replica's own quad finger is not used, because its wider
  * injection finger puts it about 15% below the core's quad.
  let quad_gm = 16 * @n.xdut.xbias.xmngr.nsg13_lv_nmos[ids]
  let quad_injection = 11 * (@n.xdut.xbias.xminj1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xminj2.nsg13_lv_nmos[ids])
  let quad_proxy = quad_gm - quad_injection

  * Read the nets around the quad
  let s_p = v(xdut.xmixer.s_p)
  let s_n = v(xdut.xmixer.s_n)
  let mix_p = v(xdut.mix_p)
  let mix_n = v(xdut.mix_n)
  let quad_vds_pp = mix_p - s_p
  let quad_vds_pn = mix_n - s_p
  let quad_vds_np = mix_p - s_n
  let quad_vds_nn = mix_n - s_n
  wrdata conversion_{$mode}.txt v(rf_p) v(rf_n) v(if_p) v(if_n) iref supply_power quad_proxy
+ s_p s_n mix_p mix_n quad_vds_pp quad_vds_pn quad_vds_np quad_vds_nn
end
.endc
.end
