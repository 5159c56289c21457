* MACWIN top level
.subckt macwin rf_p rf_n lo_p lo_n if_p if_n hg vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load vss
xbias v_lna v_gm v_lo shift sf v_sf vdd_bias vss bias
xlna rf_p rf_n lna_p lna_n hg v_lna vdd_lna vss lna
xmixer lna_p lna_n lo_p lo_n mix_p mix_n v_gm v_lo shift vdd_mixer vdd_load vss mixer
xbuffer mix_p mix_n if_p if_n v_sf sf vdd_buffer vss if_buffer
xwires rf_p rf_n lna_p lna_n mix_p mix_n if_p if_n v_lna v_gm v_lo shift sf v_sf vss interconnect
.ends macwin
