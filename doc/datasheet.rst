MACWIN datasheet
================

MACWIN is a differential LNA-mixer for the 2.4 GHz band on IHP SG13G2, the
first stage of a low-IF IEEE 802.11b/g receiver. It converts the antenna
signal to a 100 MHz IF and drives the next stage directly. A mode pin selects
a high-gain, low-noise mode or a low-gain, high-linearity mode.

Function
--------

A differential, inductively degenerated cascode LNA drives a Gilbert mixer
through AC coupling. PMOS sources inject 60% of the transconductor current
into the quad's common-source nodes, so the quad switches a small current
with a small overdrive, and a lumped inductor in series with a MIM capacitor
resonates out the capacitance at those nodes. The quad drives a PMOS active
load with resistive common-mode feedback, and PMOS source followers drive
the IF pins. A beta multiplier with a start-up circuit biases every block,
so the IP needs no reference current or bias voltage from you.

::

   rf_p/rf_n --C--Lg--[LNA]--C--[mixer core]--C--[IF buffer]-- if_p/if_n
                       |            |    |
                 hg -> steering     |    +-- lo_p/lo_n (series MIM)
                                    |
                       Lres + C ----+ s_p, s_n
   bias: beta multiplier + start-up -> every block

The RF and LO inputs are AC coupled on chip, so you apply no bias to them
and need no DC blocks. The IF outputs sit at the source followers' DC level
and drive the next stage's resistance to vss directly.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_p, rf_n
     - in
     - RF input, 100 ohm differential, AC coupled on chip
   * - lo_p, lo_n
     - in
     - LO input, 400 mV peak differential from 2 x 50 ohm, AC coupled on chip
   * - if_p, if_n
     - out
     - IF output, for 1 pF and 10 kohm to vss on each side
   * - hg
     - in
     - Mode, CMOS level: high selects high gain, low selects low gain
   * - vdd_bias
     - supply
     - Bias block, 1.2 V nominal
   * - vdd_lna
     - supply
     - LNA, 1.2 V nominal
   * - vdd_mixer
     - supply
     - Mixer core's injection sources, 1.2 V nominal
   * - vdd_load
     - supply
     - Mixer core's PMOS load and level shift, 1.2 V nominal
   * - vdd_buffer
     - supply
     - IF buffer, 1.2 V nominal
   * - vss
     - supply
     - Ground, shared by every block

Join the five supply pins at the pads. Each block has its own pin so that
its current can be measured alone, and the testbenches join them through
0 V sources in the bench fixture.

Operating conditions
--------------------

Every figure in this datasheet was simulated under the conditions below.
Outside them the IP is not characterized.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply (every vdd pin to vss)
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -40 to 85 C
   * - RF source
     - 100 ohm differential (a 50 ohm source through a balun in the
       testbenches)
   * - RF frequency
     - 2.4 GHz in the conversion testbench, matched from 2.3 to 2.5 GHz
   * - LO drive
     - 2.3 GHz, 400 mV peak differential from 2 x 50 ohm, trapezoids with
       50 ps edges
   * - IF frequency
     - 100 MHz
   * - IF load
     - 1 pF and 10 kohm to vss on each side
   * - Mode pin (hg)
     - CMOS level, vdd or vss, held static

The results are given at four corners, each with the passives (rppd, rsil
and MIM) at the matching worst or best case.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Passives
     - Supply
     - Temperature
   * - tt
     - typical
     - typical
     - 1.2 V
     - 27 C
   * - ss_cold
     - slow
     - worst case
     - 1.08 V
     - -40 C
   * - ss_hot
     - slow
     - worst case
     - 1.08 V
     - 85 C
   * - ff_cold
     - fast
     - best case
     - 1.32 V
     - -40 C

Input match and pads
--------------------

The RF pins meet pads and ESD protection, whose capacitance to vss lowers
the input reactance. Lg (7.6 nH) gives the two modes about the same worst
S11 over 0 to 200 fF a pin, and the match holds over that whole range, so you
can place up to 200 fF of pad and ESD capacitance on each RF pin. The table
gives the worst S11 from 2.3 to 2.5 GHz in each mode, referred to 100 ohm
differential, with every block extracted, from ``make s11_pads``
(``doc/records/s11_pads.md`` holds every run and the input impedance at
2.4 GHz).

.. list-table::
   :header-rows: 1

   * - Pad a pin
     - High gain, tt
     - High gain, worst
     - Low gain, tt
     - Low gain, worst
   * - 0
     - -14.0 dB
     - -13.5 dB (ss_cold, ff_cold)
     - -17.0 dB
     - -14.9 dB (ss_cold)
   * - 100 fF
     - -15.8 dB
     - -15.1 dB (ff_cold)
     - -15.4 dB
     - -14.6 dB (ss_hot)
   * - 200 fF
     - -17.9 dB
     - -17.0 dB (ff_cold)
     - -14.0 dB
     - -13.4 dB (ss_hot)

At tt the input impedance at 2.4 GHz is 95.8 + j23.9 ohm in high gain and
84.2 - j0.2 ohm in low gain with no pad, and 100.8 + j9.7 ohm and
82.8 - j10.7 ohm with 200 fF a pin.

Using the modes
---------------

Tie hg to vdd for the high-gain mode, which gives the lowest noise figure
and the most conversion gain. Tie it to vss for the low-gain mode, which
gives up the gain step listed in the results for a higher IIP3. You choose
the low-gain mode when a strong signal at the antenna would otherwise
compress the receiver.

In low-gain mode, steering cascodes take most of the LNA's signal current to
the supply. The LNA's input devices are the same in both modes, so the input
match holds in both, and the S11 results show it. The mode pin drives two
inverters inside the IP. Every CI testbench holds hg at one level through
1 kohm for a whole run. The time that the IP takes to settle after a mode
change is given by ``make mode_switch``, outside CI, at the four corners on
the fourth release's circuit with the mixer core alone extracted: the quad
current settles within 1% of its final value
27 to 45 ns after the switch, and the load leaves saturation for about 2 ns
after a switch to high gain at tt and ff_cold. Allow 50 ns after a mode
change before you rely on the gain.

The bias starts by itself. The startup testbench ramps the supply from 0 V in
10 ns and in 10 us with the LO and RF off, and the least reference current
after both ramps is listed in the results.

Views
-----

Each figure comes from one of three views of the circuit, and the results
give a table for each.

.. list-table::
   :header-rows: 1

   * - View
     - What is simulated
     - Run
   * - Schematic
     - Every block is its hand-written transistor schematic. The leaf
       blocks carry no wire load, because their schematics are also the
       reference for LVS. The wires between the blocks and out to the
       inductors carry the PDK's wire-load estimates (cparasitic).
     - ``signoff sim signoff/macwin.toml BENCH --schematic``, recorded by
       ``make datasheet_records``
   * - Extracted
     - The bias block, the LNA core, the mixer core and the IF buffer are
       their drawn layouts, extracted with capacitance only. The inductors,
       the mixer's coupling and tank parts and the wires between the blocks
       are as in the schematic view. CI judges every row of the
       specification on this view.
     - ``signoff sim signoff/macwin.toml BENCH``, recorded by
       ``make datasheet_records``
   * - Model
     - The Python model composes gain, noise and IIP3 from block simulations
       at the same corner, so its figures are estimates. Its noise figure
       comes from .noise at frozen LO phases, averaged over the LO cycle,
       because ngspice has no periodic noise analysis. The noise factor is
       referred to a source at 290 K.
     - ``signoff sim signoff/macwin.toml model``, recorded by
       ``make model_records``

``make datasheet_records`` runs the conversion, s11, startup, cmfb and
isolation testbenches at the four corners, once in each view. The isolation
testbench runs in its 10 mismatch samples at each corner, with the same
seeds as the specification's rows. The recorded run used three simulations
at a time (``JOBS=3``). The target then gathers the figures into ``doc/records/schematic.csv`` and
``doc/records/extracted.csv``. It reads the view of every run from the
netlist that the run simulated, so a run of the wrong view, or one with only
some blocks extracted, is refused, and
it checks every figure against the value that signoff printed for its row.
``make datasheet`` writes the tables below from those two files in a few
seconds.

Results
-------

Each table gives a figure's least and greatest value over the four corners,
with the corner where it occurs, and its value at tt. The limit is the
specification's. The isolation is the worst of the 10 mismatch samples at
each corner, and the offsets are the standard deviation over those samples.
The isolation lies far above the isolation testbench's numerical floor,
which ``make isolation_floor`` records. The supply power excludes the LO
drive, and its limit holds at tt.

A value that fails a binding limit at its own corner is followed by "fails
the limit", and a failing corner that no cell of the table shows is named in
the limit cell. Stretch limits mark nothing. ``make datasheet`` refuses a
table that lacks any figure of its view at any corner, and then writes no
file.

.. include:: datasheet_results.rst

The model's table comes from ``make model_records``, which ran the model
testbench at the four corners on the fourth release's circuit, with the
mixer core alone extracted in its block simulations. It has not been run
again with every block drawn. The README gives the model's figures of
``signoff sim signoff/macwin.toml model`` at the four corners with every
block extracted. The same target sets the model beside transistor runs at tt for
gain compression, low-gain IIP3 over tone level and conversion gain from 2.4
to 2.5 GHz, and the Model records document keeps those records. The
recorded run used four simulations at a time (``JOBS=4``).

LO drive and compression
------------------------

``make lo_drive`` and ``make compression`` ran the transistors at the four
corners on the fourth release's circuit, with the mixer core alone extracted,
and have not been run again with every block drawn. They ran with the RF at 2.4 GHz and the LO at
2.3 GHz. The tables are ``doc/records/lo_drive.csv`` and
``doc/records/compression_transistor.csv``.

.. list-table:: Conversion gain (dB) over the LO drive, high gain, from ``make lo_drive``
   :header-rows: 1

   * - Corner
     - 320 mV, 50 ps
     - 400 mV, 50 ps
     - 500 mV, 50 ps
     - 400 mV, 100 ps
   * - tt
     - 22.59
     - 22.93
     - 23.16
     - 22.80
   * - ss_cold
     - 20.06
     - 20.30
     - 20.53
     - 20.29
   * - ss_hot
     - 22.54
     - 22.97
     - 23.26
     - 22.79
   * - ff_cold
     - 21.97
     - 22.22
     - 22.41
     - 22.16

The low-gain gain moves by the same 0.43 to 0.71 dB from 320 to 500 mV. An
LO between 320 and 500 mV peak differential therefore moves the gain by less
than 1 dB at every corner.

.. list-table:: Input 1 dB compression point (dBm available), from ``make compression``
   :header-rows: 1

   * - Corner
     - High gain
     - Low gain
   * - tt
     - -22.3
     - -11.8
   * - ss_cold
     - -18.3
     - -7.5
   * - ss_hot
     - -23.3
     - -13.2
   * - ff_cold
     - -21.5
     - -10.3

Mixer core layout
-----------------

The drawn mixer core is 60.8 x 82.1 um (4,988 um2), from ``signoff run
signoff/mixer_core.toml``. ``make current_density`` takes the core's port
currents at ff, 85 C and 1.32 V with low-resistance passives and solves the
nets of the GDS for them, against 1 mA per um of width and 0.2 mA a via,
which are assumed limits because the kit's process specification cannot be
read here. No element is over. The highest is the injection row's s_p strap,
1.09 mA on 1.15 um of Metal2 (95% of the limit), and the vss rail beside its
label, where the supply is assumed to enter, carries 4.03 mA on 4.8 um
(84%).

Plots
-----

.. figure:: datasheet_s11.png

   S11 referred to 100 ohm differential in both modes at the four corners,
   every block extracted, from the s11 runs of ``make datasheet_records``. The
   shaded band is 2.3 to 2.5 GHz, where the specification holds S11 to
   -10 dB (dashed).

.. figure:: datasheet_if_spectrum.png

   Differential IF spectrum in both modes at tt, every block extracted, with a
   2.4 GHz tone at -40 dBm against a 2.3 GHz LO, from the conversion run of
   ``make datasheet_records``.

.. figure:: datasheet_gain.png

   Conversion gain over the corners in both modes, schematic, extracted and
   model (the fourth release's record), drawn by ``make datasheet`` from the tables of
   ``make datasheet_records`` and ``make model_records``. The dotted line is
   the specification's 16 dB in high-gain mode.

.. figure:: datasheet_noise.png

   The model's DSB noise figure over the corners in both modes, an estimate
   from .noise at frozen LO phases, drawn by ``make datasheet_plots`` from
   the table of ``make model_records``. The dashed line is the
   specification's 7 dB in high-gain mode.

.. figure:: datasheet_compression.png

   The model's conversion gain over input power at tt in both modes, referred
   to 100 ohm at the RF pins, drawn by ``make datasheet_plots`` from the
   table of ``make model_records``. The model's input 1 dB compression
   points, beside the transistor runs of the same record, are in the Model
   records document.

.. figure:: mixer_core_layout.png

   The drawn mixer core, rendered from the GDS by ``make layout_png``.

.. figure:: lna_core_layout.png

   The drawn LNA core, rendered by ``make layout_png``.

.. figure:: bias_layout.png

   The drawn bias block, rendered by ``make layout_png``.

.. figure:: if_buffer_layout.png

   The drawn IF buffer, rendered by ``make layout_png``.
