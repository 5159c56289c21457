* Differential LNA
* The drawn core with its lumped inductors, and the wires out to them

.subckt lna rf_p rf_n out_p out_n hg v_lna vdd vss

xcore rf_p rf_n in_p in_n gate_p gate_n source_p source_n out_p out_n hg v_lna vdd vss lna_core

* Gate inductors, from the input MIM to the gates
* The drawn core's input reactance is about 24 ohm higher in high gain than
* in low gain, and pad capacitance lowers both. 7.6 nH gives the two modes
* about the same worst S11 over 0 to 200 fF of pad a pin.
xl_gate_p in_p gate_p inductor l=7.6n
xl_gate_n in_n gate_n inductor l=7.6n
* About 150 um of wire from the winding to the input device's gates
xcw_gate_p gate_p vss cparasitic c=30f
xcw_gate_n gate_n vss cparasitic c=30f

* Source inductors, 0.55 nH, which set the real part of the input at 50 ohm
xl_source_p source_p vss inductor l=0.55n
xl_source_n source_n vss inductor l=0.55n

* Load inductors, 3 nH, tuned by the core's 1 pF MIM
xl_load_p vdd out_p inductor l=3n
xl_load_n vdd out_n inductor l=3n

.ends lna
