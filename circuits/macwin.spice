* MACWIN top level
.subckt macwin rf_p rf_n lo_p lo_n if_p if_n hg vdd vss
xbias v_lna v_gm v_lo inj sf v_sf vdd vss bias
xlna rf_p rf_n lna_p lna_n hg v_lna vdd vss lna
xmixer lna_p lna_n lo_p lo_n mix_p mix_n v_gm v_lo inj vdd vss mixer
xbuffer mix_p mix_n if_p if_n v_sf sf vdd vss if_buffer
.ends macwin
