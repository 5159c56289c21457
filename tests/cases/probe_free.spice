* deck without device-current probes
.include circuits/bias.spice
.include circuits/lna_core.spice
.include circuits/mixer_core.spice
.include circuits/if_buffer.spice
.include circuits/inductor.spice
.include circuits/lna.spice
.include circuits/interconnect.spice
vdd vdd 0 1.2
vrf rf 0 sin(0 10m 2.4g)
* a commented probe reads nothing: @n.xm1.nsg13_lv_nmos[ids]
rload rf out 1k
cload out 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(out) i(vdd) @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[vth]
tran 1p 10n
alter @vrf[sin] = [ 0 20m 2.4g ]
let supply = -i(vdd)
let margin = @n.xm1.nsg13_lv_nmos[vds] - @n.xm1.nsg13_lv_nmos[vdss]
wrdata probe_free.txt v(out) supply margin
.endc
.end
