* MACWIN quad current record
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
.param lo_amplitude=0.2
xlo lo_p lo_n lo_src_p lo_src_n lo_drive amplitude={lo_amplitude}
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd 0 macwin
xload if_p if_n if_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* Run with the LO switching, then with the LO at rest
foreach state lo rest
  strcmp running "$state" "lo"
  if $running <> 0
    alterparam lo_amplitude=0
    reset
  end

  * Save again, because reset drops the list of device currents
  save @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
  + @n.xdut.xbias.xmnqr.nsg13_lv_nmos[ids] @n.xdut.xbias.xmngr.nsg13_lv_nmos[ids]
  + @n.xdut.xbias.xminj1.nsg13_lv_nmos[ids] @n.xdut.xbias.xminj2.nsg13_lv_nmos[ids]
  + @n.xdut.xmixer.xopen.xcore.xmq1.nsg13_lv_nmos[ids] @n.xdut.xmixer.xopen.xcore.xmq2.nsg13_lv_nmos[ids]
  + @n.xdut.xmixer.xopen.xcore.xmq4.nsg13_lv_nmos[ids] @n.xdut.xmixer.xopen.xcore.xmq3.nsg13_lv_nmos[ids]
  + @n.xdut.xmixer.xopen.xcore.xmgp.nsg13_lv_nmos[ids] @n.xdut.xmixer.xopen.xcore.xmgn.nsg13_lv_nmos[ids]
  tran 2p 40n 0 4p
  let iref = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
  let quad_p = @n.xdut.xmixer.xopen.xcore.xmq1.nsg13_lv_nmos[ids] + @n.xdut.xmixer.xopen.xcore.xmq2.nsg13_lv_nmos[ids]
  let quad_n = @n.xdut.xmixer.xopen.xcore.xmq4.nsg13_lv_nmos[ids] + @n.xdut.xmixer.xopen.xcore.xmq3.nsg13_lv_nmos[ids]
  let mixer = @n.xdut.xmixer.xopen.xcore.xmgp.nsg13_lv_nmos[ids] + @n.xdut.xmixer.xopen.xcore.xmgn.nsg13_lv_nmos[ids]
  let replica_quad = @n.xdut.xbias.xmnqr.nsg13_lv_nmos[ids]
  let replica_gm = @n.xdut.xbias.xmngr.nsg13_lv_nmos[ids]
  let injection = @n.xdut.xbias.xminj1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xminj2.nsg13_lv_nmos[ids]
  wrdata quad_current_{$state}.txt iref quad_p quad_n mixer replica_quad replica_gm injection
end
.endc
.end
