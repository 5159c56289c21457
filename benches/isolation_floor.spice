* MACWIN LO-to-RF isolation floor record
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

* RF port terminated, no tone
vrf emf 0 0
xrf emf balun_p balun_n rf_balun
vpin_p balun_p rf_p 0
vpin_n balun_n rf_n 0

* LO, IF load and circuit
xlo lo_p lo_n lo_src_p lo_src_n lo_drive
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xdut rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load 0 macwin
xload if_p if_n if_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(lo_src_p) v(lo_src_n) i(v.xsupply.vbias) v(bias_units)

* Run at the isolation testbench's tolerances, then at tighter ones
foreach tolerance bench tight tighter
  strcmp bench "$tolerance" "bench"
  strcmp tight "$tolerance" "tight"
  if $bench <> 0
    if $tight = 0
      option reltol=1e-5 vntol=1e-9 abstol=1e-15
    else
      option reltol=1e-6 vntol=1e-10 abstol=1e-16
    end
  end
  tran 2p 40n 0 4p
  let iref = i(v.xsupply.vbias) / v(bias_units)
  wrdata isolation_{$tolerance}.txt v(lo_src_p) v(lo_src_n) v(rf_p) v(rf_n) iref
end
.endc
.end
