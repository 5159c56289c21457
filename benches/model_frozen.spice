* MACWIN model testbench, frozen LO phases
.include circuits/bias.spice
.include circuits/lna_core.spice
.include circuits/mixer_core.spice
.include circuits/if_buffer.spice
.include circuits/inductor.spice
.include circuits/lna.spice
.include circuits/interconnect.spice
.include circuits/mixer.spice
.include benches/fixture.spice

* Supply and mode pin
vdd vdd 0 {vdd}
vhg hg_source 0 {vdd}
rhg hg_source hg 1k

* RF port
vrf emf 0 dc 0 ac 0
xrf emf rf_p rf_n rf_balun

* Front end, wired as the top level
* The quad gates' bias returns are apart, so a DC offset on each holds the
* quad at one LO phase while the gates keep the real divider at RF.
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xbias v_lna v_gm v_lo shift sf v_sf vdd_bias 0 bias
xlna rf_p rf_n lna_p lna_n hg v_lna vdd_lna 0 lna
xmixer lna_p lna_n lo_p lo_n mix_p mix_n v_gm lo_bias_p lo_bias_n shift cm cm s_p s_n vdd_mixer vdd_load 0 mixer_open
xbuffer mix_p mix_n if_p if_n v_sf sf vdd_buffer 0 if_buffer
xwires rf_p rf_n lna_p lna_n mix_p mix_n if_p if_n v_lna v_gm v_lo shift sf v_sf 0 interconnect
xlo lo_p lo_n lo_src_p lo_src_n lo_drive
xload if_p if_n if_load
vphase_p lo_bias_p v_lo dc 0
vphase_n lo_bias_n v_lo dc 0

* Test currents, differential, AC only
imix mix_n mix_p dc 0 ac 0
isource s_n s_p dc 0 ac 0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* Record the LO at the quad gates
* The time step is a 32nd of the LO period, so the linearized run holds
* 32 phases in its last period.
save v(xmixer.lo_gate_p) v(xmixer.lo_gate_n) v(v_lo) i(v.xsupply.vbias) v(bias_units)
tran 13.5870p 6.08696n 0 1p
let iref = i(v.xsupply.vbias) / v(bias_units)
wrdata model_lo.txt v(xmixer.lo_gate_p) v(xmixer.lo_gate_n) v(v_lo) iref
linearize v(xmixer.lo_gate_p) v(xmixer.lo_gate_n) v(v_lo)
set lo_plot = $curplot
let offset_p = v(xmixer.lo_gate_p)[416,447] - v(v_lo)[416,447]
let offset_n = v(xmixer.lo_gate_n)[416,447] - v(v_lo)[416,447]
delete all

* Frozen LO phases, high gain
foreach phase 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let offset = {$lo_plot}.offset_p[$phase]
  alter vphase_p dc = $&offset
  let offset = {$lo_plot}.offset_n[$phase]
  alter vphase_n dc = $&offset
  op
  let iref_op = i(v.xsupply.vbias) / v(bias_units)
  set iref_value = "$&iref_op"

  * Drive the RF port
  alter vrf acmag = 1
  ac lin 241 100meg 2.5g
  alter vrf acmag = 0
  let iref = $iref_value
  let vin = v(rf_p) - v(rf_n)
  let vgate = v(xmixer.gm_p) - v(xmixer.gm_n)
  let vmix = v(mix_p) - v(mix_n)
  wrdata model_phase{$phase}_rf.txt real(vin) imag(vin) real(vgate) imag(vgate) real(vmix) imag(vmix) iref

  * Drive the mix nodes
  alter imix acmag = 1
  ac lin 241 100meg 2.5g
  alter imix acmag = 0
  let iref = $iref_value
  let vmix = v(mix_p) - v(mix_n)
  let vout = v(if_p) - v(if_n)
  wrdata model_phase{$phase}_mix.txt real(vmix) imag(vmix) real(vout) imag(vout) iref

  * Drive the s nodes
  alter isource acmag = 1
  ac lin 33 1.6g 3.2g
  alter isource acmag = 0
  let iref = $iref_value
  let vs = v(s_p) - v(s_n)
  let vlres = v(s_p) - v(xmixer.s_res)
  wrdata model_phase{$phase}_s.txt real(vs) imag(vs) real(vlres) imag(vlres) iref

  * Output noise at the IF
  noise v(if_p, if_n) vrf lin 1 100meg 100meg
  let iref = $iref_value
  wrdata model_phase{$phase}_noise.txt onoise_spectrum iref
end

* Front end with the LO at rest, both modes
alter vphase_p dc = 0
alter vphase_n dc = 0
foreach mode hg lg
  strcmp high "$mode" "hg"
  if $high <> 0
    alter vhg dc = 0
  end
  op
  let iref_op = i(v.xsupply.vbias) / v(bias_units)
  set iref_value = "$&iref_op"
  alter vrf acmag = 1
  ac lin 31 2.2g 2.5g
  alter vrf acmag = 0
  let iref = $iref_value
  let vin = v(rf_p) - v(rf_n)
  let vgate = v(xmixer.gm_p) - v(xmixer.gm_n)
  wrdata model_rest_{$mode}.txt real(vin) imag(vin) real(vgate) imag(vgate) iref

  * Noise at the gates in the signal and image sidebands
  noise v(xmixer.gm_p, xmixer.gm_n) vrf lin 1 2.4g 2.4g
  let iref = $iref_value
  wrdata model_rest_{$mode}_noise_signal.txt inoise_spectrum onoise_spectrum iref
  noise v(xmixer.gm_p, xmixer.gm_n) vrf lin 1 2.2g 2.2g
  let iref = $iref_value
  wrdata model_rest_{$mode}_noise_image.txt inoise_spectrum onoise_spectrum iref
end
.endc
.end
