* Lumped inductor

* Q of 10 at 2.4 GHz, as the specification sets for every inductor. The
* series resistance is fixed, so Q rises with frequency below the band.
.subckt inductor a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.4e9*l/10}
.ends inductor
