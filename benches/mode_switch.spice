* MACWIN mode switch record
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
* High gain until 80 ns, low gain until 200 ns, then high gain again, each
* edge 1 ns through the pin's 1 kohm
vdd vdd 0 {vdd}
vhg hg_source 0 pwl(0 {vdd} 80n {vdd} 81n 0 200n 0 201n {vdd})
rhg hg_source hg 1k

* RF port terminated, LO running
vrf emf 0 0
xrf emf rf_p rf_n rf_balun
xlo lo_p lo_n lo_src_p lo_src_n lo_drive
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

* Saturation probes
.include benches/saturation_probes.spice

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hg) i(v.xsupply.vbias) v(bias_units) i(v.xsupply.vload)
+ v(xdut.mix_p) v(xdut.mix_n) v(xdut.lna_p) v(xdut.lna_n)
+ @n.xprobe_load_p.nsg13_lv_pmos[vds] @n.xprobe_load_p.nsg13_lv_pmos[vdss]
+ @n.xprobe_load_n.nsg13_lv_pmos[vds] @n.xprobe_load_n.nsg13_lv_pmos[vdss]
+ @n.xprobe_q1.nsg13_lv_nmos[vds] @n.xprobe_q1.nsg13_lv_nmos[vdss]
+ @n.xprobe_q2.nsg13_lv_nmos[vds] @n.xprobe_q2.nsg13_lv_nmos[vdss]
+ @n.xprobe_q3.nsg13_lv_nmos[vds] @n.xprobe_q3.nsg13_lv_nmos[vdss]
+ @n.xprobe_q4.nsg13_lv_nmos[vds] @n.xprobe_q4.nsg13_lv_nmos[vdss]
tran 4p 320n 0 4p

* Quad current from the load supply, as in the conversion testbench
let iref = i(v.xsupply.vbias) / v(bias_units)
let quad_proxy = (i(v.xsupply.vload) - iref) / 2
let mix_cm = (v(xdut.mix_p) + v(xdut.mix_n)) / 2
let lna_cm = (v(xdut.lna_p) + v(xdut.lna_n)) / 2
let load_margin_p = @n.xprobe_load_p.nsg13_lv_pmos[vds] - @n.xprobe_load_p.nsg13_lv_pmos[vdss]
let load_margin_n = @n.xprobe_load_n.nsg13_lv_pmos[vds] - @n.xprobe_load_n.nsg13_lv_pmos[vdss]
let quad_margin_1 = @n.xprobe_q1.nsg13_lv_nmos[vds] - @n.xprobe_q1.nsg13_lv_nmos[vdss]
let quad_margin_2 = @n.xprobe_q2.nsg13_lv_nmos[vds] - @n.xprobe_q2.nsg13_lv_nmos[vdss]
let quad_margin_3 = @n.xprobe_q3.nsg13_lv_nmos[vds] - @n.xprobe_q3.nsg13_lv_nmos[vdss]
let quad_margin_4 = @n.xprobe_q4.nsg13_lv_nmos[vds] - @n.xprobe_q4.nsg13_lv_nmos[vdss]
wrdata mode_switch.txt v(hg) iref quad_proxy mix_cm lna_cm load_margin_p load_margin_n
+ quad_margin_1 quad_margin_2 quad_margin_3 quad_margin_4
.endc
.end
