Design notes
============

Each note below is a design failure met while building the circuit, with
its cause and the fix. Figures come from the schematic, from
``signoff sim signoff/macwin.toml BENCH --corner CORNER`` runs or from the
block's own sizing runs, as each note says.

LNA gain step short at the cold corners
---------------------------------------

With the steering cascode at twice the main one's width, the gain step from
the RF pins to the transconductor gates was 8.2 dB at tt, 7.5 dB at ss_cold
and 8.0 dB at ff_cold in the LNA's sizing runs, against 8 to 12 dB. The
capacitance at the cascode node takes more of the high-gain current than of
the low-gain split, and the input's Miller capacitance changes between the
modes, which together cost about 1.2 dB of the ideal 9.5 dB. The steering
device is now three times the main one. The lna testbench gives a step of
9.2 to 10.0 dB over the four corners.

LNA input resistance low
------------------------

With Ls at 0.4 nH, Re(Zin) was 38 to 44 ohm a side, short of the 50 ohm less
the 12 ohm of Lg that the match needs. Ls is now 0.55 nH. The s11 testbench
gives -12.0 dB or better at every corner in both modes.

LNA gain low with the planned tank shunt
----------------------------------------

A 50 to 60 ohm shunt across each tank left the LNA near 12 dB, because the
input stage delivers less current than the hand estimate. The shunt is now
about 97 ohm (rppd w=14u l=5u), which gives 14.3 to 15.9 dB from the RF pins
to the transconductor gates over the corners in the lna testbench.

Quad current low at ss_cold with 60% injection
----------------------------------------------

Every current follows the reference, which spans 30 to 60 uA over the
corners, so the quad current spans about 2 to 1. With exactly 60% injection
the quad current at rest was 0.48 mA at ss_cold in the mixer's sizing runs.
The core's mirror ratio is 11 (55% injection), and the replica's injection
finger is 3% wider than the scaled value. The startup testbench gives
0.53 mA at ss_cold and 0.94 mA at ff_cold at rest, and the conversion
testbench 0.59 to 1.00 mA with the LO running.

Beta multiplier out of headroom at 1.08 V and 85 C
--------------------------------------------------

The bias unit PMOS (w=8u l=2u) needs a source-gate drop of about 0.9 V, which
leaves the degenerated NMOS under 0.1 V of drain-source voltage at 1.08 V and
85 C. It runs in triode there, so the reference is 41 uA at ss_hot, lower
than at tt, and moves by 25% over the supply range. The circuit meets its rows
at ss_hot with this current, so the unit was left as it is in this release.
A wider unit PMOS is the fix to try when the crossings are run.

LO source charging the divider
------------------------------

An LO trapezoid that starts at -0.2 V charges the LO divider's capacitors at
the operating point, and the gates then carry a 0.1 V offset that decays over
about 16 ns, inside the measurement window. The bench LO is a repeating PWL
that starts at its zero crossing, so the operating point sees 0 V.

Slow start-up runs
------------------

With the LO held at rest as a zero-amplitude PWL, the source still placed
four breakpoints every LO period, and a 1 us start-up run took 57,000 time
points. The testbenches that hold the LO at its bias now terminate the LO
pins in the bench's 50 ohm with no source, and the startup run takes about
4 s at tt.

Quad headroom at the full low-gain swing
----------------------------------------

At ss_cold in low gain, the conversion testbench with the RF tone raised
from -40 dBm to about -17 dBm available (an IF of about 0.24 V peak
differential) showed the least quad drain-source voltage falling from 233 mV
to -44 mV, so the on device leaves saturation at the LO crest, and the gain
fell by 1.0 dB. At -22 dBm the gain fell by 0.3 dB and the quad kept 98 mV.
These were one-off runs of the conversion deck with the tone amplitude
changed. The transistor two-tone record (``make two_tone``) gives the
low-gain IIP3 as -7.3 dBm at tt and -7.8 dBm at ss_cold, at about -27 dBm
a tone, against the specification's -15 dBm, which the model must still show.
