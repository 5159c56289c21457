* MACWIN bias headroom record
.include circuits/inductor.spice
.include circuits/mixer.spice
.include circuits/macwin.spice
.include benches/fixture.spice

* Supply ramp from 0 V and mode pin
vdd vdd 0 pwl(0 0 10n {vdd})
vhg hg_source 0 {vdd}
rhg hg_source hg 1k

* RF and LO at rest, IF load and circuit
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
save i(v.xsupply.vbias) v(bias_units)
+ @n.xdut.xbias.xmpdiode.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpdiode.nsg13_lv_pmos[vdss]
+ @n.xdut.xbias.xmpref.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpref.nsg13_lv_pmos[vdss]
+ @n.xdut.xbias.xmref.nsg13_lv_nmos[vds] @n.xdut.xbias.xmref.nsg13_lv_nmos[vdss]
+ @n.xdut.xbias.xmdegen.nsg13_lv_nmos[vds] @n.xdut.xbias.xmdegen.nsg13_lv_nmos[vdss]

* Ramp the supply, so the reference starts as in the startup testbench
tran 1n 1u 0 2n

* Collect the reference devices' drain-source and saturation voltages
let iref = i(v.xsupply.vbias) / v(bias_units)
let bias_supply = i(v.xsupply.vbias)
let pdiode_vds = @n.xdut.xbias.xmpdiode.nsg13_lv_pmos[vds]
let pdiode_vdsat = @n.xdut.xbias.xmpdiode.nsg13_lv_pmos[vdss]
let pref_vds = @n.xdut.xbias.xmpref.nsg13_lv_pmos[vds]
let pref_vdsat = @n.xdut.xbias.xmpref.nsg13_lv_pmos[vdss]
let ref_vds = @n.xdut.xbias.xmref.nsg13_lv_nmos[vds]
let ref_vdsat = @n.xdut.xbias.xmref.nsg13_lv_nmos[vdss]
let degen_vds = @n.xdut.xbias.xmdegen.nsg13_lv_nmos[vds]
let degen_vdsat = @n.xdut.xbias.xmdegen.nsg13_lv_nmos[vdss]
wrdata bias_headroom.txt iref bias_supply pdiode_vds pdiode_vdsat pref_vds pref_vdsat
+ ref_vds ref_vdsat degen_vds degen_vdsat
.endc
.end
