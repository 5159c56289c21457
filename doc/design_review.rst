Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it by hand and
ran no simulation. The table keeps each fault that they could show, the fix
that went into the plan, and the run that covers it now. "Open" means that
the part which covers it is not built yet, and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The quad current is the difference of two mirrored currents. A
       transconductor biased from a plain diode replica at about 0.7 V
       drain-source, while its drain sits near 0.25 V, runs 5 to 30% low
       through DIBL, and the quad current falls to between 0.3 mA and nothing
       at ss_cold or ff_cold.
     - serious
     - Injection share 60%. v_gm comes from a replica stack in the bias block
       (scaled transconductor under a scaled quad device at v_lo with a scaled
       injection source). Injection devices have L of 0.5 um or more.
     - The conversion, isolation and startup testbenches print the quad
       current a side at every corner, since the fourth release from the
       load's own supply (see T1 and U6).
   * - R2
     - At ss_cold with 0.2 V peak of LO on each gate, the on quad device keeps
       only its saturation voltage at the LO crest, and the low-gain swing
       drives it into triode. Lres then joins the outputs through the triode
       quad.
     - serious
     - A capacitive divider leaves about 0.1 V peak of LO on each gate, and a
       MIM capacitor in series with Lres keeps s_p and s_n apart at DC and IF.
     - The conversion bench prints the least quad drain-source voltage over the
       LO cycle in both modes, and ``make two_tone`` runs the transistor
       two-tone record at tt and ss_cold.
   * - R3
     - The common-mode loop was one net inside the core, so no probe could
       break it on the extracted core.
     - serious
     - cm_sense and cm_gate are ports of mixer_core, joined at the mixer level.
     - The cmfb bench breaks the loop between them with a Tian probe at every
       corner.
   * - R4
     - The Ld tank alone at Q = 10 gives 26 to 35 dB of LNA gain, which breaks
       the low-gain IIP3.
     - serious
     - A wide shunt rppd across each tank sets the LNA gain.
     - The lna bench (``make lna``) prints the gain from the RF pins to the
       transconductor gates in both modes at every corner.
   * - R5
     - The steering cascode's gate reaches its rail only through an inverter's
       on-resistance, so the gain step falls to about 8 dB.
     - serious
     - Both cascode gates are decoupled to their rail by at least 2 pF of MIM.
     - gain_step and gain_step_typical at every corner, and the lna bench.
   * - R6
     - No crossing runs were planned, and the highest bias current lies inside
       no CI corner.
     - serious
     - ``make crossings`` runs each block's shortest bench at the crossings.
     - ``make crossings``, recorded in ``doc/crossings.rst``.
   * - R7
     - Kind models runs no DRC or LVS, so a drawn core with an open would pass.
     - serious
     - The drawn core gets a configuration of kind analog, with the layout
       fault aimed at it.
     - ``signoff run signoff/mixer_core.toml`` (DRC, LVS, extraction and the
       cmfb row on the extracted core) and the layout fault in it.
   * - R8
     - The start-up bench ran the bias block without its real loads.
     - minor
     - The startup bench ramps the whole circuit with the LO and RF off, at
       10 ns and 10 us.
     - bias_startup at every corner.
   * - R9
     - A failed operating point can leave the beta multiplier off.
     - minor
     - Every bench prints iref_ua. (The plan's other fix, printing figures as
       magnitudes, was withdrawn by the second review's case 1.)
     - The measurement tests, and iref_ua in every bench log.
   * - R10
     - The CI budget left out the fault that must move a model figure.
     - minor
     - CI budget restated at about 85 CPU minutes.
     - The whole CI run's time, recorded in ``doc/ci.rst``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Figures printed as magnitudes meet the signed locked rows falsely. An
       IIP3 of -25 dBm would print 25 and meet min = -15, a conversion loss
       would meet the gain row, and the sigma of magnitudes of a zero-mean
       offset reads about 40% low.
     - serious
     - Every figure is printed signed, as its row expects.
     - Tests of the measurement code (a conversion loss prints a negative
       gain, an offset keeps its sign) and of the model (an IIP3 of -25 dBm
       prints -25). The model's agreement row reads the magnitude of the
       gain difference, because it holds the model within 1 dB either way,
       and the signed difference is printed beside it.
   * - S2
     - At ss_cold the 0.3 V peak differential low-gain swing leaves the quad
       about 50 mV of drain-source voltage, and the quad cuts off near 0.2 V
       peak. The conversion bench's small tone does not show it.
     - serious
     - A transistor run of the mixer and buffer at ss_cold with the LO and the
       full low-gain swing, before layout.
     - The case held in a run at ss_cold: near the full low-gain swing the
       least quad drain-source voltage falls below zero and the gain drops by
       1 dB (see the design notes). The transistor two-tone record,
       ``make two_tone``, gives -7.8 dBm of low-gain IIP3 at ss_cold, 7 dB
       above the limit, so the injection share and headroom targets were
       kept. The model's low-gain IIP3 is -8.8 to -7.6 dBm over the corners
       (``signoff run signoff/macwin.toml``), 0.7 dB below the transistor
       two-tone at tt and ss_cold (``make model_records``).
   * - S3
     - A sample whose bias did not start shows high isolation, because only
       parasitic coupling is left, and its offset enters the sigma.
     - serious
     - Every bench post refuses to print figures, and exits with an error,
       when its reference current is below 10 uA.
     - The test of an unbiased run, and the project's own row isolation_bias
       on every isolation sample.

Third review
------------

The plan for the drawn core, the model and the datasheet was reviewed after
the first release, by reading and hand calculation against the first
release's netlists. T1 and T3 were then checked against the first release's
runs. The items that belonged to the model and the datasheet are covered by
the third release's runs, named in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Three testbenches read device currents inside the mixer core. signoff
       renumbers the devices of an extracted netlist, so once the core has
       its layout those lines would void every run of conversion, isolation
       and startup, and the start-up fault would go uncaught. Dropping the
       probes alone would leave the quad current unwatched.
     - serious
     - No testbench that a configuration runs reads a device inside the core.
       They print a quad-current proxy from the bias block's replica quad
       finger, which stays schematic, scaled to a side, and the s and mix net
       voltages. The fourth release replaced the proxy with the load
       supply's current (U6).
     - Every testbench of ``signoff/macwin.toml`` on the extracted core at
       every corner, the start-up fault caught with the core drawn, and
       ``tests/test_decks.py``.
   * - T2
     - Nothing fails on a common-centroid slip. Two quad halves swapped in
       the placement list move two centroids 2.5 um apart, yet DRC is
       clean, LVS matches, extraction moves by under 1 fF and the kit's
       mismatch model has no position term.
     - serious
     - Every device in the layout carries a name text on a non-mask layer, and
       a matching check of the project's own reads the GDS and requires equal
       centroids within one grid step and dummies at the row ends for every
       matched group. The layout fault is a swapped pair of quad halves.
     - The matching test in CI and the layout fault in
       ``signoff/mixer_core.toml``.
   * - T3
     - The IF offset was the mean of the IF output over 20 to 40 ns with the
       LO starting at 0 ns. The buffer is AC coupled with a time constant of
       about 125 ns, so that figure was the tail of the step the mix nodes
       take when the LO starts, not an offset. The plan also named the wrong
       pairs as its source.
     - serious
     - ``if_offset_mv`` is the settled IF offset, and a new figure,
       ``mix_offset_mv``, is the mean of mix_p - mix_n with the LO running.
       The quad pairs set the DC offset at mix, and the transconductor and
       injection pairs set the LO feedthrough there.
     - The isolation testbench's 10 samples at every corner, on the
       extracted core.
   * - T4
     - ``.noise`` holds the source at the corner's temperature, and dividing
       by that source's noise scales F - 1 by 290 K over the simulation
       temperature. At ss_hot a true 7.4 dB would read 6.7 dB, and the error
       changes sign at ss_cold, so the worst corner can be mis-ranked.
     - serious
     - The noise factor is referred to 290 K,
       F = 1 + (N_total - N_source at T) / N_source at 290 K.
     - The LNA record (``make lna``) and its test at -40, 27 and 85 C, and
       the model's tests at the same temperatures (a noiseless chain gives
       0 dB DSB and 3.01 dB SSB, and added noise equal to a 50 ohm source
       at 290 K gives 3.01 dB). The model testbench refers every noise
       factor to 290 K.
   * - T5
     - An isolation of about 106 dB is a leak of about 1 uV at the pins, the
       size of ngspice's default voltage tolerance, so it cannot be quoted
       without the testbench's own floor.
     - minor
     - The floor is found from a run without mismatch and with tighter
       tolerances, and an isolation within 10 dB of it is quoted as a bound.
     - ``make isolation_floor``, recorded.
   * - T6
     - 33 nH with its 3 pF series MIM resonates about 0.28 pF a side at
       2.4 GHz, but the s node carries about 0.31 to 0.34 pF, so the tank
       sits near 2.2 GHz. Nothing measures it, and extraction moves it. The
       cost is at most 0.5 dB.
     - minor
     - The model testbench prints the s-node capacitance and the tank's
       resonance on the extracted core.
     - The model testbench at every corner. The case held and is larger
       than found: 471 to 510 fF a side and a resonance of 1.84 to
       1.91 GHz on the extracted core, at an estimated cost of 0.2 to
       0.3 dB. Lres was left at 33 nH (see the design notes).
   * - T7
     - With the quad placed as q1 q2 q3 q4 q4 q3 q2 q1, no mirror maps the
       lo_p devices onto the lo_n devices, so mirror-image LO wires are
       impossible.
     - minor
     - The LO wires to each quad pair have equal length and equal crossings
       over s_p and s_n.
     - The layout script, the matching test and the isolation run on the
       extracted core.
   * - T8
     - The wire from the mixer to the buffer was counted twice, in
       ``mixer.spice`` and in the buffer's input load.
     - minor
     - It is counted once, in the buffer's input.
     - The conversion testbench.
   * - T9
     - The model testbench's time left out its two two-tone runs and its own
       conversion run, about 5.5 minutes a corner in all.
     - minor
     - The CI budget is restated at about 105 CPU minutes.
     - The release's CI run on 8 cores, recorded in ``doc/ci.rst``: 730 s
       and 70 CPU minutes with the model testbench at four corners and its
       fault. The model testbench took about 4 CPU minutes a corner, less
       than the 5.5 estimated.
   * - T10
     - Once the core has its layout, CI judges S11 with the extracted core,
       so no CI run gives the datasheet's schematic column.
     - minor
     - The datasheet's schematic column comes from recorded ``--schematic``
       runs.
     - ``make datasheet_records`` runs the datasheet's testbenches at the
       four corners with ``--schematic`` and on the extracted core, and the
       datasheet gives a table for each.

Fourth review
-------------

After the third release, the drawn core and its GDS, the circuits and their
runs, and the project as a new user meets it were reviewed, together with the
plan for the next three releases. The review made short simulations at tt
and ss_hot of its own, and a held-out run of the conversion testbench with
the LO at 320 and 500 mV and with 100 ps edges gave the figures in U1. No
limit was eased. U7 and U14 belong to later releases and stand open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The quad multiplied rather than switched. The high-gain gain on the
       extracted core was 20.78, 22.64 and 24.17 dB with the LO at 320, 400
       and 500 mV peak differential at tt, about 0.9 dB for every dB of LO,
       and 100 ps edges cost 0.6 dB. The divider left 0.1 V of LO on each
       gate of a quad at 0.45 mA in 40/0.13 um, in moderate inversion, while
       the comment beside the quad said weak inversion.
     - serious
     - A 1.7 pF series MIM without the shunt MIM passes about 0.85 of the LO
       to the gates, and the quad is twice as wide (80/0.13 um). The comment
       says what the quad does now.
     - ``make lo_drive``, before (``doc/records/lo_drive_release3.csv``) and
       after (``doc/records/lo_drive.csv``), at the four corners.
   * - U2
     - The low-gain input P1dB was -17.5 dBm at tt. The resistive CMFB put
       the load's whole source-gate drop across the load, and the quad kept
       about 0.18 V with the LO running, so both modes compressed at about
       0.23 V peak differential of IF. The buffer's current source had 49 mV
       of room at ss_hot.
     - serious
     - A level shift between the sensed common mode and the load's gates
       hands about 0.19 V from the load to the quad. The gain step is 11.4 dB
       at tt, so the low-gain gain is lower. The buffer's sources are wider
       and its gate bias lower.
     - ``make compression``, before and after, at the four corners, and the
       load and quad margins that the conversion testbench prints at every
       corner.
   * - U3
     - A shift of the reference current times a resistor would give 0.151 V
       at ss_cold and 0.256 V at ss_hot, the wrong way round for the load,
       whose saturation voltage rises with temperature.
     - serious
     - The shift is a divider across a low-density PMOS diode, so it follows
       the PMOS threshold, and the targets are saturation margins rather than
       a voltage.
     - The conversion testbench's margins at every corner.
   * - U4
     - The drawn core carried up to 2 mA through single vias and 0.3 um
       lines, and 1.2 to 1.4 mA/um on the PCell stripes at tt, with no check
       of current density anywhere.
     - serious
     - Via arrays at every landing, straps and verticals sized to their
       current at the fast hot crossing, three vias a transconductor stripe.
     - ``make current_density`` and its test in CI, with a narrowed strap
       that it must catch.
   * - U5
     - The matching check read the name texts only, so a device moved 4 um
       with its text left in place passed.
     - serious
     - Centroids come from the PCell instances under the texts, and a text
       on no instance fails.
     - ``tests/test_layout.py`` (a moved instance) and the layout fault.
   * - U6
     - Once more blocks are drawn, every testbench that read Iref, the
       quad-current proxy or the block currents as device currents would
       fail, because extraction renumbers devices.
     - serious
     - One supply port a block (vdd_bias, vdd_lna, vdd_mixer, vdd_buffer,
       vdd_load), joined in the testbench fixture. The reference is the bias
       supply's current over its count of units (9.75 now), and the quad
       current comes from the load supply.
     - ``tests/test_decks.py``, which fails on any device-current probe in a
       deck, and every testbench of ``signoff/macwin.toml``.
   * - U7
     - A 1 us wake time after power-down fails at three corners, because
       the LNA's gate bias settles through 20 kohm and about 7.2 pF.
     - serious
     - The wake row is 2 us, and a faster wake must show its noise cost.
     - Open: the power-down mode comes later.
   * - U8
     - The testbenches that wire blocks themselves would lose the wire loads
       between blocks once those loads leave the drawn blocks.
     - medium
     - One interconnect subcircuit that every testbench instantiates.
     - circuits/interconnect.spice, instantiated by the top level and by
       the cmfb testbench and the model's frozen-phase and mixer two-tone
       testbenches. The buffer's n-well load stays in it, because the
       extracted netlist holds no well capacitance. The model_agreement and
       cmfb rows of ``signoff run signoff/macwin.toml`` judge the fully
       extracted circuit.
   * - U9
     - The source tank resonated at 1.84 to 1.91 GHz, and its 33 nH would
       be a winding that self-resonates near 2.8 GHz.
     - medium
     - 15 nH with a 3 pF series MIM, which leaves most of the inductance to
       cancel the s nodes' capacitance and keeps the tank's loss low.
     - The model testbench's resonance, printed at every corner.
   * - U10
     - With 200 fF of pad capacitance a pin the low-gain S11 at ss_hot was
       -10.6 dB, and the input impedance moves between the modes.
     - medium
     - Lg centred between the modes, and S11 recorded with pad capacitance.
     - Lg is 7.6 nH on the drawn LNA core. ``make s11_pads`` records the
       S11 in both modes with 0, 100 and 200 fF a pin at the four corners
       (doc/records/s11_pads.md).
   * - U11
     - The s straps ran about 58 um of 0.3 um Metal2 (about 20 ohm a side),
       a third of the core's box was empty, and each LO strap coupled 1.47 fF
       to its own side's mix strap against 0.57 fF to the other.
     - medium
     - The core is redrawn with the load folded into two rows, every row on
       one axis, short wide s verticals, and the LO straps between vss
       shields under the quad.
     - The area and the extracted couplings in the design notes.
   * - U12
     - The comments on the buffer's output level and on its sources'
       saturation did not hold at ss_hot.
     - minor
     - The buffer was mended (U2) and its comments give the simulated range.
     - The operating points in the design notes.
   * - U13
     - Damaged inputs gave figures or tracebacks: a waveform cut inside its
       last field, a missing ngspice, an unset PDK_ROOT and a garbled
       low-gain file for the plot.
     - minor
     - Each refuses with one clear line and prints no figure, and the model
       testbench reads back its LO run and checks it.
     - ``tests/test_measure.py``, ``tests/test_model.py`` and
       ``tests/test_makefile.py``.
   * - U14
     - Without image rejection a low-IF receiver gets the SSB noise figure,
       not the DSB one.
     - noted
     - A quadrature LO path, which the specification names as later work.
     - Open. The model prints the SSB figure at every corner.
   * - U15
     - Extraction gives one device a finger, so every drawn block adds CPU
       time to CI.
     - minor
     - Time one conversion run with every block extracted before the
       blocks land.
     - The timed run and the CI times in doc/ci.rst.

Fifth review
------------

After the fourth release, its circuits and their waveforms, the redrawn core
(with a copy extracted with wire resistance and planted layout changes
against the project's own checks) and the project as a new user meets it
were reviewed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The current-density check measured only the boxes that the layout
       script listed about itself, so a copy with the vdd and vdd_load tie
       arrays cut to one via each and an s vertical narrowed between two
       listed boxes passed it, DRC and LVS.
     - serious
     - The check traces the nets of the GDS through metal and vias, puts
       the branch currents that the port currents give on the device
       terminals, solves each net's resistive mesh, and holds every via and
       every metal cross-section to the limits. The layout script writes
       nothing about itself.
     - ``make current_density`` and ``tests/test_current_density.py``,
       with the planted single tie via (``tests/faults/tie_single_via.patch``)
       and a narrowed s vertical that it must catch.
   * - V2
     - The quad strap order put s_n beside mix_p (19.13 against 11.87 fF),
       and the notes gave couplings of an older layout.
     - medium
     - The straps are mirrored, and the notes give this layout's extracted
       couplings.
     - The extracted couplings in the design notes.
   * - V3
     - The level-shift resistors that set the shift's ratio stood 52 um
       apart, without dummies and outside the matching check.
     - medium
     - Both legs are chains of one 8 um unit segment, interleaved in one row
       in a palindromic order with end dummies.
     - The matching check.
   * - V4
     - The matching check passed a text moved onto another device, did not
       require one text a device, compared no sizes or orientation and
       credited a column with another row's dummies.
     - medium
     - One text a device and one device a text, sizes and orientation
       compared within a group, and each row judged on its own ends.
     - ``tests/test_layout.py`` with each case.
   * - V5
     - Two CMFB dummy resistors floated.
     - minor
     - Every dummy resistor is tied to vss.
     - LVS and the extracted netlist.
   * - V6
     - The quad current was the difference of two mirrored currents at
       different drain voltages, 1.19 mA a side at tt against a
       0.5 to 1.1 mA window, because the replica's drain sat below the
       running s nodes.
     - serious
     - A replica of one eighth of a side in the core, its quad pair on the
       running LO, drives the injection diode, so the quad current is 0.4
       of the transconductor's own current: 0.62 to 1.05 mA at the four
       corners. The constant-gm reference still takes it above 1.1 mA at
       the three hot crossings with low-resistance rppd, which stands in
       ``signoff/pending``.
     - The quad current and margins that the conversion testbench prints at
       every corner and ``make crossings`` at every crossing.
   * - V7
     - The long NMOS copies of the reference left saturation at 1.08 V and
       85 C.
     - serious
     - The NMOS reference and its copies are five times wider, and every
       copy's margin is probed. The level-shift sink stays saturated at the
       four corners but keeps less than the record's 100 mV when hot, and is
       34 mV inside triode at the slow hot crossing with low-resistance
       rppd, which stands in ``signoff/pending``.
     - ``make bias_headroom`` and ``make crossings``.
   * - V8
     - The gain step was 12.04 dB at ff, 1.32 V, 85 C with low-resistance
       passives.
     - medium
     - Steering cascodes 3.5 times the main ones.
     - ``make crossings``.
   * - V9
     - A mode switch stepped the transconductor gates by about 12 mV, and
       the quad current recovered over about 100 ns.
     - medium
     - The gates return through 2.7 kohm, and the replica follows their
       common mode. The quad current settles within 1% in 27 to 45 ns, not
       the two IF periods aimed at, and the load still leaves saturation for
       about 2 ns after a switch to high gain at tt and ff_cold. Both stand
       in ``signoff/pending``.
     - ``make mode_switch``, before and after, in the design notes.
   * - V10
     - ``make datasheet`` wrote a page without a deleted figure and printed
       a failing value unmarked.
     - serious
     - A missing figure is refused before any file is written, and a value
       that fails its limit is marked.
     - ``tests/test_datasheet.py``.
   * - V11
     - A waveform with rows missing inside the window, and a model LO file
       cut on a whole line, were accepted.
     - serious
     - Every transient that a post reads is refused if a step exceeds its
       deck's largest step or it ends short of the deck's stop time.
     - ``tests/test_measure.py``, ``tests/test_model.py`` and the
       tran-line test in ``tests/test_decks.py``.
   * - V12
     - The pending row for the quad current and the notes on the steering
       width gave figures of earlier releases.
     - minor
     - The pending rows give this release's figures with their runs, and the
       notes give each steering width with its run.
     - Reading.
   * - V13
     - The faults take 648 s of the 1165 s CI run, each rerunning the model
       testbench at every corner.
     - minor
     - Fewer frozen LO phases were measured against the full run and save
       too little to keep, because the transients take 81% of the
       testbench. The faults stay, and the CI time is recorded: 23 minutes
       on 8 cores with the redrawn core, not the 12 aimed at.
     - ``doc/ci.rst``.
