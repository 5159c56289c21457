* MACWIN model testbench, mixer and buffer two-tone
.include circuits/bias.spice
.include circuits/lna_core.spice
.include circuits/mixer_core.spice
.include circuits/if_buffer.spice
.include circuits/inductor.spice
.include circuits/lna.spice
.include circuits/interconnect.spice
.include circuits/mixer.spice
.include benches/fixture.spice

* Supply, mode pin low
vdd vdd 0 {vdd}
rhg hg 0 1k

* Two tones 20 MHz apart at the mixer input
* Each side is driven through 80 ohm, about the LNA tank's resistance at
* 2.4 GHz. The products fall at 80 and 140 MHz, where the IF is flat.
.param tone=25m
vtone_p tone_p 0 sin(0 {tone} 2.4g)
vtone2_p tone2_p tone_p sin(0 {tone} 2.42g)
etone_n tone2_n 0 tone2_p 0 -1
rtone_p tone2_p in_p 80
rtone_n tone2_n in_n 80

* Front end, wired as the top level with the LNA's outputs left apart
* The LNA stays in for its share of the bias and supply.
vrf emf 0 0
xrf emf rf_p rf_n rf_balun
xsupply vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units supplies
xbias v_lna v_gm v_lo shift sf v_sf vdd_bias 0 bias
xlna rf_p rf_n lna_p lna_n hg v_lna vdd_lna 0 lna
xmixer in_p in_n lo_p lo_n mix_p mix_n v_gm v_lo shift vdd_mixer vdd_load 0 mixer
xbuffer mix_p mix_n if_p if_n v_sf sf vdd_buffer 0 if_buffer
xwires rf_p rf_n lna_p lna_n mix_p mix_n if_p if_n v_lna v_gm v_lo shift sf v_sf 0 interconnect
xlo lo_p lo_n lo_src_p lo_src_n lo_drive
xload if_p if_n if_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(xmixer.xopen.gm_p) v(xmixer.xopen.gm_n) v(if_p) v(if_n) i(v.xsupply.vbias) v(bias_units)
tran 2p 70n 0 4p
let iref = i(v.xsupply.vbias) / v(bias_units)
wrdata model_mixer.txt v(xmixer.xopen.gm_p) v(xmixer.xopen.gm_n) v(if_p) v(if_n) iref
.endc
.end
