Design notes
============

Each note below is a design failure met while building the circuit or
drawing its core, with its cause and the fix. Figures come from
``signoff sim`` and ``signoff run`` runs, from the make records or from the
block's own sizing runs, and each note says which, and whether the mixer
core was the schematic or the extracted layout where that matters.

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
about 97 ohm (rppd w=14u l=5u), which gives 14.2 to 15.8 dB from the RF pins
to the transconductor gates over the corners in the lna testbench
(``make lna``, with the present bias).

Quad current low at ss_cold with 60% injection
----------------------------------------------

Every current follows the reference, which spans 30 to 60 uA over the
corners, so the quad current spans about 2 to 1. With exactly 60% injection
the quad current at rest was 0.48 mA at ss_cold in the mixer's sizing runs.
The core's mirror ratio is 11 (55% injection), and the replica's injection
finger is 3% wider than the scaled value. With the third release's bias,
its quad-current record (since removed, because it read devices inside the
core) gave 0.55 mA at ss_cold and 0.95 mA at ff_cold at rest inside the
schematic core, and 0.61 to 1.00 mA with the LO running.

Beta multiplier out of headroom at 1.08 V and 85 C
--------------------------------------------------

With a unit PMOS of w=8u l=2u on pb, the source-gate drop was about 0.9 V,
which left the degenerated NMOS (xmdegen) about 85 mV below its saturation
voltage at 1.08 V and 85 C. The reference was clipped to 41 uA at ss_hot
and moved by 31% over the supply at 85 C. Every PMOS on pb is now
w=48u l=2u ng=12, so each mirror ratio holds, and xrdegen is 14.8 um long
(about 1.92 kohm) to bring the reference back to 50 uA at tt. The source-gate
drop is now 0.5 to 0.66 V. A first try at w=32u met the four corners, but
the crossing of the ss process with low-resistance rppd at 1.08 V and 85 C
left xmdegen only 85 mV above saturation, because the reference rises to
about 67 uA there.

``make bias_headroom`` gives the reference and the least margin
(drain-source voltage less the saturation voltage) of xmpdiode, xmpref, xmref
and xmdegen, each process with its own passive corner, on the schematic:

.. list-table::
   :header-rows: 1

   * - Process
     - 1.08 V, -40 C
     - 1.32 V, -40 C
     - 1.08 V, 85 C
     - 1.32 V, 85 C
   * - tt
     - 36.4 uA
     - 40.4 uA
     - 59.9 uA
     - 65.3 uA
   * - ss, wcs passives
     - 30.9 uA
     - 34.7 uA
     - 51.3 uA
     - 56.4 uA
   * - ff, bcs passives
     - 43.1 uA
     - 47.5 uA
     - 70.7 uA
     - 76.5 uA

The least margin over these twelve points is 132 mV (xmref at ff, 85 C and
1.08 V), and xmdegen keeps 210 mV or more. The reference now moves by 8 to
11% between 1.08 and 1.32 V, through the mirrors' DIBL and channel-length
modulation. The first release's sizing gives -86 mV in the same record.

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
changed. The transistor two-tone record (``make two_tone``) on the extracted
core gives the low-gain IIP3 as -7.4 dBm at tt and -8.1 dBm at ss_cold, at
about -27 dBm a tone, against the specification's -15 dBm, which the model
must still show.

PMOS implant spacing in the load row
------------------------------------

The pmos PCell draws pSD 0.18 um past its Activ, so units placed 0.6 um
apart left 0.24 um gaps between their pSD shapes, against 0.31 um (pSD.b,
14 markers). One pSD rectangle now covers the whole top row. The outer
dummy resistor's pSD and EXTBlock also came 0.29 um from the tie ring's pSD
(pSD.b, EXTB.c), so the ring's side now stands 2.5 um past the last
resistor.

Dummies left floating
---------------------

The gate Metal1 strip that the layout script draws spans only the gates, so
the dummies' source and drain stripes never reached it. DRC reported M1.d
and M1.b at the dummies, and LVS saw 10 NMOS against 6 and 7 PMOS against 5,
because the dummies were not shorted and were not dropped. A Metal1 bar now
joins each dummy's stripes at the gate strip.

Tie ring seams
--------------

Abutting ptap1 or ntap1 pieces broke the contact spacing at their seams, and
gaps between them broke the nBuLay spacing (NBL.b, 1.5 um). The pieces now
stand 0.5 um apart, and the script closes each gap with its own Activ,
Metal1 and pSD or nBuLay.

Unequal coupling in the first layout
------------------------------------

The first extraction (``signoff run signoff/mixer_core.toml``) showed lo_p
coupling 1.91 fF into s_p against 0.51 fF from lo_n, cm_gate coupling 11.5
fF into mix_p against 8.4 fF into mix_n, and inj coupling 4.9 fF into s_p
against 3.6 fF into s_n. Such differences turn the LO and the common mode
into a differential error at the quad. The quad straps are now ordered
mix_p, s_p, s_n, mix_n, the CMFB resistors are drawn lower, and vdd shield
straps run on both sides of the mix straps in the load and of the s straps
in the injection row. A single shield was tried first and put 11 fF more on
mix_p than on mix_n. The same run's extracted netlist now gives 0.57 and
0.52 fF from lo_p and lo_n into s_p, 7.44 and 7.45 fF from cm_gate into
mix_p and mix_n, and 3.13 and 3.09 fF from inj into s_p and s_n. The lo_p to
s_n coupling is still 0.86 fF against 0.52 fF from lo_n, and gm_n carries
0.85 fF more than gm_p, because its gate strap is the farther one.

Device currents lost after a reset
----------------------------------

After ``reset`` in an ngspice control block, a ``let`` on a device current
such as ``@n.xdut.xbias.xmref.nsg13_lv_nmos[ids]`` silently reads the
device's last value as a single number, because ``reset`` drops the save
list. A first quad-current record showed 1.165 and 0.653 mA on the two sides
at rest, which was one instant of the RF current. The first release's
startup testbench read its slow-ramp currents the same way, harmlessly,
because they had settled. The startup and quad-current testbenches now
repeat the ``save`` after every ``reset``.

Replica quad finger as a quad-current proxy
-------------------------------------------

The extracted core has no device that a testbench can read, so CI watches
the quad current through the bias block. Sixteen times the replica quad
finger (xmnqr) read 12 to 24% low, because the replica's injection finger is
7.75 um against the core's 5 um unit, so its injection share is not the
core's. The testbenches now print sixteen times the replica transconductor
finger (xmngr) less eleven times the injection reference (xminj1 and
xminj2), which is what the core's own mirrors set. Since the fourth release
the load has a supply of its own, and the testbenches take the quad current
from that supply's current instead, so no testbench reads a device.

IF offset larger than expected
------------------------------

The settled IF offset from the operating point has a sigma of 0.6 to 3.7 mV
over the corners (10 samples each, ``signoff run signoff/macwin.toml``),
where well under 1 mV was expected of the buffer alone. In a one-off
operating point of tt sample 6, the two followers' gate-source voltages
differ by 7.0 mV while their thresholds differ by 1.3 mV and their currents
by 0.25%. The kit's mismatch model appears to draw a length variation that
does not scale with area, which weighs most on the followers' 0.13 um
channel. A longer follower is the change to try. The offset is a reported
figure with no limit, so the buffer was left as it is.

Source tank below the band on the extracted core
------------------------------------------------

Lres (33 nH) with its 3.04 pF series MIM resonates 0.28 pF a side at
2.4 GHz. The model testbench drives the s nodes at every frozen LO phase and
takes the tank's own current out, and on the extracted core it finds 471 to
510 fF a side at 2.4 GHz, averaged over the LO cycle (``signoff sim
signoff/macwin.toml model`` at the four corners). The quad's gate-source
capacitance, the injection drains and the drawn wires all add to the
estimate the plan used. The tank therefore resonates at 1.84 to 1.91 GHz,
below the band. At 2.4 GHz the averaged admittance at the s nodes is
7.5 mS of quad conductance and 1.7 mS of capacitive susceptance at tt, so
about 0.2 dB of signal current is lost to the capacitance (0.2 to 0.3 dB over
the corners, from the same runs). About 19 nH would centre the tank. Lres
was not changed, because every row holds with margin and a new Lres would
move every recorded figure. The testbench prints both figures at every
corner, so a later change to the core or to Lres shows up there.

LNA two-tone products at the simulator's floor
----------------------------------------------

The model testbench first ran the LNA two-tone at -30 dBm a tone in both
modes. In low gain the LNA's intercept then moved from -1.8 to +9.0 dBm over
the corners, so its products lay 65 to 80 dB below the tones. In a one-off
run at tt with -25 dBm tones the lower and upper products differed by 9 dB.
Both point to the numerical floor of a transient at reltol 1e-4, not to the
LNA. The low-gain tones are now at
-20 dBm, which gives -2.0 to +2.5 dBm over the corners, and the high-gain
tones stay at -30 dBm, where the products are near -40 dBc. The testbench
takes the larger of the two products, so an uneven pair errs low. Note that
the high-gain LNA's intercept depends on the tone level in a way that a
cubic does not explain (-6.3 dBm at -25 dBm a tone against -10.2 dBm at
-30 dBm, one-off runs at tt), so the high-gain IIP3 is quoted at -30 dBm
a tone and binds nothing.
