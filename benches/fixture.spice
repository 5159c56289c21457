* Bench fixture

* RF source balun
* A 50 ohm source drives the primary, and the centre-tapped secondary gives
* 100 ohm differential at the pins. The primary's 300 nH is about 4.5 kohm at
* 2.4 GHz, so the magnetising current is small beside the 50 ohm source.
.subckt rf_balun emf out_p out_n
rsource emf primary 50
lprimary primary 0 300n
lhalf_p out_p tap 150n
lhalf_n tap out_n 150n
kp lprimary lhalf_p 0.9999
kn lprimary lhalf_n 0.9999
ks lhalf_p lhalf_n 0.9999
rtap tap 0 1m
.ends rf_balun

* LO source
* Two antiphase 50 ohm sources of trapezoids with 50 ps edges, 400 mV peak
* differential by default. Each starts at its zero crossing, so the operating
* point sees 0 V and the coupling capacitors start charged to their mean.
* src_p and src_n are the open-circuit nodes.
.subckt lo_drive out_p out_n src_p src_n amplitude=0.2 frequency=2.3g edge=50p
vsource_p src_p 0 pwl(0 0 {edge/2} {amplitude} {0.5/frequency-edge/2} {amplitude}
+ {0.5/frequency+edge/2} {-amplitude} {1/frequency-edge/2} {-amplitude} {1/frequency} 0 r=0)
esource_n src_n 0 src_p 0 -1
rsource_p src_p out_p 50
rsource_n src_n out_n 50
.ends lo_drive

* LO port at rest
* The LO pins through the bench's 50 ohm with no source, for runs that hold
* the LO at its bias. A zero-amplitude trapezoid would still place four
* breakpoints every LO period.
.subckt lo_rest out_p out_n
rsource_p out_p 0 50
rsource_n out_n 0 50
.ends lo_rest

* Next stage
* The receiver's next stage, 1 pF and 10 kohm on each side.
.subckt if_load out_p out_n
cload_p out_p 0 1p
rload_p out_p 0 10k
cload_n out_n 0 1p
rload_n out_n 0 10k
.ends if_load

* Supply pads
* The block supplies meet at the pads. Each has its own 0 V source, so a
* bench reads every block's current as a supply current.
.subckt supplies vdd vdd_bias vdd_lna vdd_mixer vdd_buffer vdd_load bias_units
vbias vdd vdd_bias 0
vlna vdd vdd_lna 0
vmixer vdd vdd_mixer 0
vbuffer vdd vdd_buffer 0
vload vdd vdd_load 0

* Reference units on the bias supply
* The bias supply feeds 9.75 reference units: the PMOS diode and its pair,
* two LNA units, the buffer gate bias, the NMOS reference, the LO
* common-mode branch and the 2.75-unit transconductor gate bias. The
* start-up pull-up adds 1 to 3 uA. The count is a node voltage,
* so every testbench divides by the same number. A controlled source that
* computed the reference inside the circuit stopped the operating point
* from converging.
vunits bias_units 0 9.75
.ends supplies

* Operating point aid
* With the level-shifted common-mode loop, gmin and source stepping failed
* in the cmfb testbench and in the second mode of the transient testbenches,
* and ngspice fell back to a transient operating point. 1 Tohm from every
* node to ground lets the operating point converge directly.
.option rshunt=1e12
