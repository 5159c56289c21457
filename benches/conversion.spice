* MACWIN conversion testbench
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

* RF tone at -40 dBm available, 2.4 GHz
vrf emf 0 sin(0 6.325m 2.4g)
xrf emf balun_p balun_n rf_balun
vpin_p balun_p rf_p 0
vpin_n balun_n rf_n 0

* LO, IF load and circuit
xlo lo_p lo_n lo_src_p lo_src_n lo_drive
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

* Saturation probes
.include benches/saturation_probes.spice

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) i(vdd)
+ v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmixer.s_p) v(xdut.xmixer.s_n)
+ i(v.xsupply.vbias) v(bias_units) i(v.xsupply.vload)
+ @n.xprobe_load_p.nsg13_lv_pmos[vds] @n.xprobe_load_p.nsg13_lv_pmos[vdss]
+ @n.xprobe_load_n.nsg13_lv_pmos[vds] @n.xprobe_load_n.nsg13_lv_pmos[vdss]
+ @n.xprobe_q1.nsg13_lv_nmos[vds] @n.xprobe_q1.nsg13_lv_nmos[vdss]
+ @n.xprobe_q2.nsg13_lv_nmos[vds] @n.xprobe_q2.nsg13_lv_nmos[vdss]
+ @n.xprobe_q3.nsg13_lv_nmos[vds] @n.xprobe_q3.nsg13_lv_nmos[vdss]
+ @n.xprobe_q4.nsg13_lv_nmos[vds] @n.xprobe_q4.nsg13_lv_nmos[vdss]

* Run high gain, then low gain
foreach mode hg lg
  strcmp high "$mode" "hg"
  if $high <> 0
    alter vhg dc = 0
  end
  tran 2p 40n 0 4p
  let iref = i(v.xsupply.vbias) / v(bias_units)
  let supply_power = v(vdd) * i(vdd)

  * Take a side's quad current from the load supply
  * The load also feeds the level shift, which the bias block sinks as one
  * reference unit.
  let quad_proxy = (i(v.xsupply.vload) - iref) / 2

  * Saturation margins of the load and the quad
  let load_margin_p = @n.xprobe_load_p.nsg13_lv_pmos[vds] - @n.xprobe_load_p.nsg13_lv_pmos[vdss]
  let load_margin_n = @n.xprobe_load_n.nsg13_lv_pmos[vds] - @n.xprobe_load_n.nsg13_lv_pmos[vdss]
  let quad_margin_1 = @n.xprobe_q1.nsg13_lv_nmos[vds] - @n.xprobe_q1.nsg13_lv_nmos[vdss]
  let quad_margin_2 = @n.xprobe_q2.nsg13_lv_nmos[vds] - @n.xprobe_q2.nsg13_lv_nmos[vdss]
  let quad_margin_3 = @n.xprobe_q3.nsg13_lv_nmos[vds] - @n.xprobe_q3.nsg13_lv_nmos[vdss]
  let quad_margin_4 = @n.xprobe_q4.nsg13_lv_nmos[vds] - @n.xprobe_q4.nsg13_lv_nmos[vdss]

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
+ load_margin_p load_margin_n quad_margin_1 quad_margin_2 quad_margin_3 quad_margin_4
end
.endc
.end
