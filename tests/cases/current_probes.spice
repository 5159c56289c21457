* deck with device-current probes
vdd vdd 0 1.2
.control
save @n.xdut.xbias.xmref.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[vdss]
tran 1p 10n
let iref = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
let gate = @M2[IG] + @m3[ibd]
+ + @rload[i]
let margin = @n.xm1.nsg13_lv_nmos[vds] - @n.xm1.nsg13_lv_nmos[vdss]
.endc
.end
