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
modes, which together cost about 1.2 dB of the ideal 9.5 dB. The first
release made the steering device three times the main one, and the lna
testbench then gave a step of 9.2 to 10.0 dB over the four corners. Later
releases changed the width again for the low-gain compression point and
for the step at the hot crossings (see below).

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

Unequal coupling at the quad straps
-----------------------------------

The fourth release's core ran the quad's straps vss, s_p, s_n, mix_p, mix_n
from the bottom up. That put s_n beside mix_p, and its extraction gave 19.13
fF from mix_p to s_n against 11.87 fF from mix_n to s_p, and 45.0 fF from
s_p to vss against 36.1 fF from s_n. Such differences turn the LO and the
common mode into a differential error at the quad. The straps now run mix_p,
s_p, s_n, mix_n between two vss shields. The first extraction of the redrawn
core (``signoff extract signoff/mixer_core.toml``) showed three more:
cm_gate coupled 17.3 fF into mix_p against 9.9 fF into mix_n, because mix_p
lay next to the gate strap in both load rows; inj coupled 11.1 fF into s_n
against 5.0 fF into s_p, because s_n lay next to the injection row's gate
strap; and mix_n coupled 1.5 fF more into s_p than mix_p into s_n, because
an s_p vertical stood outermost on both sides, beside a mix vertical. The
second load row now has mix_n next to its gate strap, thin vdd straps lie
above and below the injection row's s straps, and the transconductor's
halves are no longer mirror images, so that the outermost s verticals are
s_n on the left and s_p on the right.

The extracted netlist of ``signoff extract signoff/mixer_core.toml`` on this
layout gives these couplings, each the sum of every capacitor between the
two nets:

.. list-table::
   :header-rows: 1

   * - Nets
     - Coupling (fF)
     - Nets
     - Coupling (fF)
   * - mix_p to s_n
     - 12.19
     - mix_n to s_p
     - 12.28
   * - mix_p to s_p
     - 18.89
     - mix_n to s_n
     - 18.82
   * - s_p to vss
     - 37.40
     - s_n to vss
     - 36.88
   * - lo_p to mix_p
     - 1.017
     - lo_n to mix_p
     - 1.018
   * - lo_p to mix_n
     - 0.938
     - lo_n to mix_n
     - 0.939
   * - lo_p to s_p
     - 1.334
     - lo_n to s_p
     - 1.340
   * - lo_p to s_n
     - 1.318
     - lo_n to s_n
     - 1.325
   * - cm_gate to mix_p
     - 13.36
     - cm_gate to mix_n
     - 13.90
   * - inj to s_p
     - 4.76
     - inj to s_n
     - 4.92

Each mix net and each s net takes alike from both LO straps, within 0.01 fF,
so the LO's differential coupling cancels at each of them. gm_n carries 0.84
fF more to vss than gm_p (8.83 against 7.99 fF) and lo_n 1.16 fF more than
lo_p (13.73 against 12.57 fF), because each is the farther of its pair from
its row and nearer a vss strap.

Dummy resistors left floating
-----------------------------

The fourth release's core shorted each CMFB dummy's heads on a Metal1 bar of
its own, so the two dummies floated. LVS passed, because it drops shorted
dummies. Every dummy resistor, the divider's too, now has its heads joined
and tied to a substrate tie under the resistor band, and the extracted
netlist shows each with every terminal on vss.

Level-shift divider at the core's edges
---------------------------------------

The fourth release's core drew the level-shift divider as two resistors, 44
and 52 um long, upright at the core's two side edges, 52 um apart and
without dummies, so the ratio that sets the load's gate bias rested on two
resistors that nothing matched. The divider is now 13 unit segments (rppd
w=0.5u l=8u) in one row with a dummy at each end, the two legs interleaved
in a palindromic order, and the matching check holds both legs to one
centroid.

Current density over the limit at the rails
-------------------------------------------

On the fourth release's core ``make current_density`` found four elements
over the assumed 1 mA/um: the vss rail beside its label (3.37 mA on 2.4 um
of Metal2), the vdd and vdd_load rails beside theirs (1.74 mA on 1.6 um
each) and the Metal1 ties of the transconductor row's end dummies (0.195 mA
on 0.16 um), which carried vss current in parallel with the row's own
straps. The rails are now 4.8, 3.2 and 2.0 um wide, and the end dummies are
tied on 0.63 um strips and no longer land on the row's vss straps, so they
carry no current. The redrawn core injects 12 times the replica's quad
current a side, so a source stripe between two injection fingers carries
0.168 mA at the fast hot crossing, more than its 0.16 um of Metal1 may.
Those stripes are now covered with 0.3 um of Metal1 over their whole length.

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
the corners, from the same runs). About 19 nH would have centred the tank.
The third release left Lres as it was, and the fourth replaced the tank
(see below).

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

Quad multiplying instead of switching
-------------------------------------

The third release's capacitive divider halved the LO, so each quad gate saw
about 0.1 V, and the quad (0.45 mA in 40/0.13 um) sat in moderate
inversion. ``make lo_drive`` on that release's extracted core
(``doc/records/lo_drive_release3.csv``) gives a high-gain gain that rises by
2.1 to 3.5 dB from 320 to 500 mV of LO over the corners, and 100 ps edges
cost 0.5 to 0.6 dB. A quad of twice the width with the same divider did not
help: one-off conversion runs on the schematic core at tt and ss_hot still
rose by 3.2 to 3.3 dB. The shunt MIM is gone and the series MIM is 1.7 pF, so
the gates see about 0.85 of the LO (a fundamental of 431 to 443 mV peak
differential at the gates against 509 mV from the source, in the model
testbench's LO runs of ``make model_records``), and the quad is 80/0.13 um. On the
fourth release's extracted core ``make lo_drive`` gave a rise of 0.54 to
0.80 dB from 320 to 500 mV at the four corners, and 100 ps edges cost 0.02
to 0.22 dB. With the quad current as a share of the transconductor's, the
present ``doc/records/lo_drive.csv`` gives 0.43 to 0.72 dB and 0.01 to
0.18 dB.

Gain too high once the quad switched
------------------------------------

With the quad switching fully, the high-gain gain rose to about 26 dB and
the low-gain gain to about 16 dB in one-off conversion runs on the
schematic core at tt and ss_hot, which would have cost the low-gain
compression point 4 dB. The CMFB resistors are now 3 um wide (about 190 ohm
a side, from 280 ohm), which brings the gain back to 22.2 to 22.8 dB at
400 mV of LO on the extracted core, except at ss_cold (19.9 to 20.5 dB),
where the reference current is lowest (``make lo_drive``).

Level shift that did not fit the supply
---------------------------------------

The first level shift hung a load-density PMOS diode and a second PMOS
diode from vdd and took the shift from a divider between the sensed common
mode and the foot of that stack. In an operating point of the schematic at
tt the foot sat at 0.125 V, so its sink (one 5/2 um NMOS unit) was in triode
and the stack carried 50 uA of the 150 uA meant for it, and at ss_cold two
source-gate drops of about 0.62 V exceed the 1.08 V supply. The shift is
now a divider across one PMOS diode whose source is the sensed common mode.
With the diode's n-well on vdd_load the body effect raised its drop to
0.56 V and left the sink at 0.137 V at ss_hot and ss_cold. The diode now has
its own n-well on its source and is 40 um wide, which leaves the sink at
0.22 V at ss_hot and ss_cold, and the shift is 0.180 to 0.204 V over the four
corners (operating points of the schematic).

Low-gain compression and the stack
----------------------------------

The target of -14 dBm comes from the stack at ss_hot. From the third
release's runs, 1.08 V less the s node at the LO crest (about 0.335 V), the
load's saturation voltage (0.218 V) and the quad's (0.176 V) leaves about
0.35 V, so each side can swing about 0.175 V before a device leaves
saturation, 0.35 V peak differential at the mix nodes. With 12 dB of
low-gain gain from the RF pins, 0.35 V peak differential is reached at
about -14 dBm available, so no level shift could take the low-gain input
P1dB past about -14 dBm at that gain. The level shift hands about 0.19 V
from the load to the quad, and the fourth release made the steering
cascodes four times the main ones' width (from three), which lowered the
low-gain gain and moved the gain step from about 9.7 to 11.2 to 11.5 dB.
They are now 3.5 times (see the gain step at one crossing below). The
quad's larger LO lifts the
s node at the crest, so the stack bound is a guide only, and ``make
compression`` judges the target on the extracted core.

Buffer current source near triode
---------------------------------

At ss_hot the buffer's current sources had 0.331 V of drain-source voltage
against a saturation voltage of 0.282 V, and bias.spice gave the output as
0.64 to 0.70 V where ss_hot gave 0.749 V. The sources are now 360 um wide
(from 240 um, with the diode widened to keep the ratio) and the gate-bias
resistor is half as long (about 1.6 kohm). In operating points of the
schematic, the sources keep 0.410 V against 0.247 V at ss_hot, and the
output sits at 0.59 to 0.67 V over the corners.

Source tank centred with a lossy inductor
-----------------------------------------

The redrawn core's s nodes carry 607 to 670 fF each on the extracted core
(the wider quad adds to them), from the model testbench at the four
corners. 20 nH with 0.66 pF in series centred the tank at 2.38 GHz at tt,
but the high-gain gain fell by 0.19 dB against the same inductor with
1.35 pF, tuned low to 2.17 GHz. The inductor's series loss at Q = 10 shunts
the s nodes with about ωL_eff Q L_eff/L, where L_eff is the part of Lres
left to cancel the s-node capacitance, so a small MIM wastes inductance.
Lres is now 15 nH with the 3 pF MIM. The model testbench gives a resonance
of 2.34 to 2.46 GHz over the corners, and at tt a high-gain gain of
22.82 dB against 22.66 dB with 33 nH in the same circuit (``signoff sim
signoff/macwin.toml model`` at the four corners, extracted core).

Tank-shunt fault no longer caught
---------------------------------

The planted fault that swaps the LNA tank shunts' width and length raises
the LNA gain by about 9 dB. On the third release it took the model's
low-gain IIP3 to -15.4 to -17.0 dBm, below the row's -15 dBm. With the
headroom of the fourth release the same fault gives -8.1 to -13.2 dBm
(``signoff run signoff/macwin.toml``, its fault check), so the row no longer
catches it. The design was not made weaker to catch it again. The fault
stays in as a listed miss in ``signoff/pending``, and a second circuit fault
that moves a model figure was added: the LNA input pair drawn with
l=1.3u instead of 0.13u, which the noise-figure row catches.

Operating point lost with the level shift
-----------------------------------------

Once the level shift was in, ngspice's operating point failed gmin and
source stepping in the cmfb testbench and in the second mode of the
transient testbenches, and fell back to a transient operating point, which
signoff noted at tt and ss_cold. A controlled source in the bench fixture
that computed the reference current from the bias supply's current made it
worse: with it, even the s11 testbench's operating point failed, and without
it the same deck converged. The fixture now carries the count of reference
units as a plain source that the testbenches divide by (10.55 V then,
9.75 V since the replica moved into the core), and
``.option rshunt=1e12`` puts 1 Tohm from every node to ground. Every
operating point then converges directly, and the conversion gain, S11,
start-up and phase margin at tt and ss_cold came out unchanged to the
printed digits (one-off ``signoff sim`` runs before and after).

Gain step past its limit at one crossing
----------------------------------------

The steering cascodes at four times the main ones gave a gain step of 10.6
to 11.5 dB over the four corners, but ``make crossings`` gave 12.04 dB at
ff, 1.32 V and 85 C with low-resistance passives, against at most 12 dB.
The step rises with the reference current, which is highest there. One-off
``signoff sim benches/crossings.toml conversion`` runs at that crossing on
the schematic core gave 12.07 dB at four times, 11.37 dB at 3.5 times and
10.58 dB at three times the main width. The steering cascodes are now 3.5
times the main ones, which centres the step near 10.5 dB at the four
corners.

Quad current set by the difference of two currents
--------------------------------------------------

The quad current was the transconductor current less the injection, each
mirrored from the bias block. The replica that set v_gm held its quad finger
at twice the core's current density and gated it at v_lo at rest, so its
drain sat at 362 mV while the core's s nodes sat at 415 mV at rest and
498 mV with the LO running. With the kit's DIBL (6.7% more drain current
for 85 mV more drain voltage in a 10/0.13 um device at the transconductor's
gate voltage), the transconductor carried 2.25 mA a side against the 2.04 mA
that the replica set, and the quad 1.16 mA against 0.94 mA at tt. These
figures come from one-off ngspice runs of the whole schematic circuit at tt,
averaged over 160 to 200 ns after the LO starts, because the 40 ns
conversion testbench has not settled the transconductor gates by its window.

Four fixes were tried in the same runs before the present one:

- The replica quad finger at the core's density lifted the replica's drain
  to 401 mV at rest, and the quad current fell only to 1.12 mA, because the
  running LO lifts the s nodes by about 85 mV.
- A replica of one eighth of a side inside the core, with its quad pair on
  the running LO gates, followed the lift, but its quad pair's drains sat on
  v_gm (524 mV), 58 mV above its source, so the pair entered triode and the
  quad current was still 10% high. With an ideal 0.34 V between the pair's
  drains and v_gm the quad current was within 0.4% of its target, so the
  drain level was the only error left.
- A sense diode on the replica's drains, mirrored into v_gm, closed a loop
  that held the quad current within 2 to 6% of its target at tt and ss_cold,
  but the loop had poles near 100 MHz and 1 GHz and no room for a
  dominant-pole capacitor of sensible size.
- The replica's drains on the injection diode itself made the injection a
  fixed share of the replica's current, but that diode runs at the
  injection's density and sat about 0.3 V below the mix nodes, so the
  replica quad left saturation and the share drifted to 0.42 to 0.45.

The core now holds the replica of one eighth of a side (xmgr, xmqr1,
xmqr2, xmir), and a low-density PMOS diode on the replica's quad drains
(xmrd) is mirrored through xmrm, xmnd and xmnm into the injection diode. The
replica's quad pair keeps its drains within 0.15 to 0.18 V of the mix nodes,
and every injection device mirrors the replica's quad current, so the core's
quad current is 0.4 of its own transconductor current at any bias, with no
difference of independent currents left. In the same one-off runs the
ratio was 0.40 at tt, 0.41 at ss_cold, 0.38 at ff_cold and 0.40 at ff,
1.32 V and 85 C with low-resistance passives. v_gm now comes from a
transconductor finger under a quad-type device at the core's density,
gated at v_lo, and its error only scales the whole mixer current.

Transconductor gates slow after a mode switch
---------------------------------------------

A mode switch steps the LNA's output level by about 12 mV, because Ld's
series resistance carries 3.5 mA in one mode and 0.7 mA in the other, and the
coupling MIMs pass the step to the transconductor gates. With 10 kohm gate
bias resistors ``signoff sim benches/records.toml mode_switch`` on the
schematic core at tt gave a quad-current step of 0.18 mA to low gain and
-0.23 mA to high gain, 1% settling after 84 and 82 ns, and a mix common mode
that jumped 176 mV within about 1 ns of the switch to high gain, which left
the load 46 mV inside triode for about 2 ns. The bias resistors are now
2.7 kohm, and the replica's transconductor finger takes the common mode of
the core's gates (gm_cm), so the injection follows the step. The same record
then gives 1% settling after 38 and 33 ns. The 1 ns jump of the mix common
mode is set by the common-mode loop's bandwidth and is about the same
(170 mV), so the load still leaves saturation for about 2 ns after a switch
to high gain.

The lower resistance costs 0.1 dB of LNA gain and 0.37 dB of the model's
noise estimate at tt (one-off ``signoff sim signoff/macwin.toml model`` runs
on the schematic core, 3.23 against 2.86 dB at 2.7 and 10 kohm), and taking
gm_cm from the gates rather than from v_gm adds 0.06 dB (3.23 against
3.17 dB). The frozen-phase estimate counts the resistors' noise near the IF
at the gates in every LO phase, although a balanced quad carries none of it
to the differential IF, so the real cost is likely smaller, and the
estimate stays far inside the 7 dB row.

The final record on the extracted core (``make mode_switch`` at the four
corners) gives 1% settling after 27 to 45 ns and a least load margin of
-56.2 mV at ff_cold and -29.7 mV at tt after a switch to high gain. Both
miss the aims of two IF periods and of half the low-gain IF swing plus
50 mV, after the three attempts above, and stand in ``signoff/pending``.

Reference copies out of saturation when hot
-------------------------------------------

The NMOS reference and its copies were 5/2 um, strongly inverted, and at
1.08 V and 85 C the level-shift sink sat 140 mV below its saturation voltage
at ss_hot, so it carried 19% less than the reference. They are now 25/2 um.
``make bias_headroom`` probes every copy through a one-finger device outside
the circuit on the copy's nets, and ``make crossings`` runs it at every
crossing. The level-shift sink now keeps 84.6 mV at ss, 1.08 V and -40 C with
low-resistance passives and -34.4 mV at the same crossing at 85 C, where the
reference is 67.6 uA, the shift diode's drop leaves the sink's drain at
188 mV and the kit's model gives a saturation voltage of 223 mV even at this
width. That crossing stands in ``signoff/pending``. The transconductor gate
bias stack is printed beside the copies but kept out of their least margin:
its quad-type device (xmnqr) is gated at v_lo, which rises with the supply
above v_gm, so at 1.32 V it leaves saturation (-202 mV at ff, 85 C with
low-resistance passives) and the stack then holds its transconductor finger
near v_gm, as a plain diode would.

Quad current above its window at the hot crossings
--------------------------------------------------

The quad current is 0.4 of a transconductor current that a constant-gm
reference sets, and the reference spans 31.1 uA (ss, 1.08 V, -40 C) to
77.3 uA (ff, 1.32 V, 85 C, low-resistance passives) over the crossings, 2.5
to 1, while the 0.5 to 1.1 mA window spans 2.2 to 1, so no fixed share of
the reference can hold both ends. Three designs were run at ff, 1.32 V and
85 C with low-resistance passives: the fourth release's difference of
mirrored currents gave 1.89 mA (extracted core), the present share at 2.5
reference units of gate bias 1.40 mA (schematic core, one-off ``signoff sim
benches/crossings.toml conversion``), and at 2.75 units 1.52 mA (extracted
core, ``make crossings``). The least, 0.62 mA, is at ss, 1.08 V and -40 C.
The 2.75 units keep the high-gain gain at 20 dB or more at every corner.
The load and quad margins miss half the low-gain IF swing plus 50 mV at the
two fast hot crossings (27.1 and 31.7 mV the least), because every current
there is about 1.5 times its typical value, which raises the load's and the
quad's saturation voltages. These stand in ``signoff/pending`` with the
window.

Testbenches broken by the LNA split
-----------------------------------

Once the LNA became a level above its drawn core, ``signoff sim
signoff/mixer_core.toml cmfb`` stopped with "unknown subckt ... lna_core",
because that configuration lists the mixer core alone and the cmfb testbench
included only the blocks it wired itself. Every testbench now includes the
schematics of all four leaf blocks. signoff drops its copy of any block that
a configuration lists and supplies its own, so the same testbench serves the
whole circuit and each block's configuration. The model testbench composes
its own decks and leaves out its include of any block that the cell netlist
already defines, so its block simulations use the extracted cells.

LNA bias current high with wider input fingers
----------------------------------------------

The input pair was first redrawn as 40 fingers of 9.75 um against the
replica's three 4 um fingers. An operating point of the lna testbench gave
4.23 mA a side at tt instead of 3.49 mA, and ``signoff sim
signoff/macwin.toml lna`` gave 0.7 dB more gain, because the narrow-width
effect sets the mirror ratio as well as the width. The input pair now has 52
fingers of 7.5 um and the replica two of 6 um, which gives 3.57 mA a side at
tt.

LNA core current density over the limit when first drawn
--------------------------------------------------------

``python3 -m macwin.current_density build/gds/lna_core.gds --cell lna_core``
first found 27 elements over the limit. Single Via1 cuts carried up to 0.2 mA
a stripe, the cascode straps took 1.75 mA to one track, the source and output
labels sat in the middle of a bus landing, and the tanks' TopMetal1 tabs
formed a parallel path on the output buses. Each stripe now lands with a
column of up to three vias, each cascode row has a second landing track
joined on Metal4, the labels sit at the landing's edge, the buses are 3.6 um
wide and the tanks land on a dead end of the bus. The check passes with a
worst use of 95%, which counts the steering device with the whole input
current so that both modes are covered.

Input match lost on the drawn LNA core
--------------------------------------

With the drawn LNA core extracted and Lg at 8 nH, the high-gain S11 fell from
-17.0 dB on the schematic to -11.4 to -12.1 dB over the corners (``signoff
run signoff/lna_core.toml``). The extraction adds about 280 fF at each
cascode node and 106 fF at each source, and the input impedance at 2.4 GHz
rose to 98.8 + j36.4 ohm in high gain and 86.9 + j11.8 ohm in low gain at tt
(``signoff sim benches/records.toml s11_pads``). Lg had first been centred at
8.4 nH on the schematic, where the reactance was lower, and on the drawn core
that left the high-gain S11 at -9.8 dB at ss_cold and ff_cold. Lg is now
7.6 nH, chosen from runs at 7.4, 7.6, 8.0, 8.2, 8.4 and 8.6 nH with 0, 100
and 200 fF a pin at the four corners. At 7.6 nH the two modes' worst S11
over the pads and corners are about equal, -13.5 dB in high gain (no pad)
and -13.4 dB in low gain (200 fF a pin), where 7.4 nH gave -14.7 and
-12.2 dB and 8.0 nH -11.4 and -12.8 dB.

IF buffer diode over the current-density limit
----------------------------------------------

In the first drawing the buffer's diode carried its whole 0.164 mA (ff,
1.32 V, 85 C) through a 0.16 um drain stripe and one Via1 to sf, 103% of the
assumed 1 mA/um (``python3 -m macwin.current_density build/gds/if_buffer.gds
--cell if_buffer``). The drain stripe is now 0.3 um wide over its whole length
and reaches sf through two vias, which gives 55% and 41%.

Bias well tie too far from the PMOS array
-----------------------------------------

With only the vdd rail's tie at its top, the 27 um tall PMOS array of the
bias block gave 18 LU.a errors in its lower rows (``signoff run
signoff/bias.toml --only drc,lvs,pex``). A tie strip now runs along the
array's foot as well, at a cost of 1.6 um of height.

Bias replica finger over the current-density limit
--------------------------------------------------

xmngr (10 x 0.13 um, one finger) carries its 2.75 reference units, 0.213 mA
at the fast hot crossing, in one drain and one source stripe. Drawn with
0.16 um of Metal1 and one Via1 each, they were at 133% and 107% of the limit.
Both stripes are now 0.3 um wide over the finger and land through via
arrays, and the worst element there is at 71%.

Doubled vias at the bias block's vss rail
-----------------------------------------

The side vss verticals of the first bias drawing ran into the rail, so their
Via2 arrays overlapped the rail's own and the kit's DRC reported V2.a, V2.b
and V2.b1 errors. The verticals now stop at the rail's edge.

Conversion gain lower with the drawn LNA core
---------------------------------------------

With every block drawn and extracted the high-gain conversion gain is
21.8 dB at tt and 18.8 dB at ss_cold (``make datasheet_records``), against
22.9 and 20.3 dB with the mixer core alone drawn. The LNA's own high-gain
gain fell from 15.9 to 14.8 dB at tt (``signoff sim signoff/macwin.toml
lna``), because the extraction adds about 280 fF at each cascode node,
106 fF at each source and 96 fF at each output. The row's 16 dB holds at
every corner, and the 20 dB stretch row is missed at ss_cold. The LNA was
not resized for it.

Model testbench past its time-out
---------------------------------

With every block extracted, ``signoff sim signoff/macwin.toml model`` at the
four corners on a loaded machine stopped at tt and ss_cold after the
testbench's 20 minutes. Run alone, the corner tt took 19.5 minutes
(1,128 CPU seconds): 2 for the frozen phases, 4 for the LNA's two-tone runs,
5.5 for the mixer's two-tone run and 8 for its own conversion run, about
four times the time with the mixer core alone extracted. The testbench's time-out is now
45 minutes, and the runs at tt and ss_cold were made again.
