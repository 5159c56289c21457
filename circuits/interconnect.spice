* Loads between the blocks
* The drawn blocks carry their own wires in their extraction, so the wires
* that join one block to another are here, in one subcircuit that the top
* level and every testbench that wires the blocks itself instantiates. The
* wire estimates are about 0.2 fF/um.

.subckt interconnect rf_p rf_n lna_p lna_n mix_p mix_n if_p if_n v_lna v_gm v_lo shift sf v_sf vss

* RF pins to the LNA's input MIMs, about 200 um
xcw_rf_p rf_p vss cparasitic c=40f
xcw_rf_n rf_n vss cparasitic c=40f

* LNA outputs to the load inductors and the mixer's coupling MIMs, about 150 um
xcw_lna_p lna_p vss cparasitic c=30f
xcw_lna_n lna_n vss cparasitic c=30f

* Mixer outputs to the IF buffer's coupling MIMs, about 100 um
xcw_mix_p mix_p vss cparasitic c=20f
xcw_mix_n mix_n vss cparasitic c=20f

* IF buffer outputs to the pins, about 250 um
xcw_if_p if_p vss cparasitic c=50f
xcw_if_n if_n vss cparasitic c=50f

* Bias outputs, each about 500 um across to its block
xcw_v_lna v_lna vss cparasitic c=100f
xcw_v_gm v_gm vss cparasitic c=100f
xcw_v_lo v_lo vss cparasitic c=100f
xcw_shift shift vss cparasitic c=100f
xcw_sf sf vss cparasitic c=100f
xcw_v_sf v_sf vss cparasitic c=100f

* Device parasitic that the extraction does not report
* The IF buffer's followers sit in n-wells tied to the outputs, 228 um2 a
* side as drawn, whose junction to the substrate is not extracted.
xcwell_p if_p vss cparasitic c=40f
xcwell_n if_n vss cparasitic c=40f

.ends interconnect
