CI runs
=======

CI runs ``bash .ci/run`` on a clean clone. It installs the packages, runs the
pytest suite and then ``signoff run`` on every configuration in
``signoff/``. The table keeps the time of each recorded run, because the
whole run is aimed at 30 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Release
     - Machine
     - What ran
     - Wall time
     - CPU time
   * - 1
     - 8 cores
     - ``signoff run signoff/macwin.toml`` alone, in the work tree
     - 53 s
     - 6.3 min
   * - 1
     - 8 cores
     - ``bash .ci/run`` on a clean clone with an empty HOME: packages,
       26 pytest tests, ``signoff run signoff/macwin.toml`` with its one fault
     - 96 s
     - 10 min
   * - 2
     - 8 cores
     - ``bash .ci/run`` on a clean clone with an empty HOME: packages, the
       GDS, 85 pytest tests, ``signoff run signoff/macwin.toml`` on the
       extracted core with the start-up fault, and
       ``signoff run signoff/mixer_core.toml`` with the layout fault
     - 235 s
     - 28 min
   * - 3
     - 8 cores
     - ``bash .ci/run`` on a clean clone with an empty HOME: packages, the
       GDS, 200 pytest tests, ``signoff run signoff/macwin.toml`` with the
       model testbench and both circuit faults, and
       ``signoff run signoff/mixer_core.toml`` with the layout fault
     - 730 s
     - 70 min
   * - 4
     - 8 cores
     - ``bash .ci/run`` on a clean clone with an empty HOME: packages, the
       GDS, 271 pytest tests (the current-density test among them),
       ``signoff run signoff/macwin.toml`` with the model testbench and three
       circuit faults, and ``signoff run signoff/mixer_core.toml`` with the
       layout fault
     - 1084 s
     - 86 min
   * - 4, repaired
     - 8 cores
     - ``bash .ci/run`` on a clean clone with an empty HOME: packages, the
       GDS, 376 pytest tests (the GDS-tracing current-density test with its
       planted single tie via among them), ``signoff run signoff/macwin.toml``
       with the model testbench and three circuit faults, and
       ``signoff run signoff/mixer_core.toml`` with the layout fault
     - 1362 s
     - 119 min
   * - 5
     - 8 cores
     - ``bash .ci/run`` on a clean clone with an empty HOME: packages, the
       four GDS, 421 pytest tests, ``signoff run`` on the bias, IF buffer,
       LNA core and mixer core configurations with their faults, and
       ``signoff run signoff/macwin.toml`` with every block extracted, the
       model testbench and three circuit faults
     - 4109 s
     - 366 min

The extracted core costs most of the growth from the first release. Its
netlist holds 186 device instances and 81 capacitors where the schematic holds
13 devices, and ``signoff run signoff/macwin.toml`` alone took 7 CPU minutes
on the schematic core and 26 CPU minutes on the extracted core, both on
8 cores in the work tree.

The model testbench takes about 4 CPU minutes a corner, and the fault that
moves its low-gain IIP3 runs it again at every corner, so the model adds
about 32 CPU minutes to the second release's 28. The 70 CPU minutes stay
inside the 105 that the budget allows. On 8 cores the run took 12 minutes.
On 2 cores it would take about 35 minutes, past the 30-minute aim, which no
run has measured.

The fourth release's run adds a third circuit fault, which runs the model
testbench at every corner again, and its redrawn core extracts to 230
devices. Its 86 CPU minutes stay inside the 105 of the budget, and its
18 minutes on 8 cores inside the 30-minute aim. The CPU time is the user
time that ``time`` printed for the whole of ``.ci/run``.

The repaired fourth release's core holds the replica and the unit-segment
divider and extracts to more devices, and its run took 119 CPU minutes and
23 minutes on 8 cores, inside the 30-minute aim but about twice the 12
minutes aimed at before the remaining blocks are drawn. In that run the
specification's rows took 562 s and the three faults 714 s, of which the
two that rerun the model testbench at every corner take most. The 40
isolation samples and the model testbench are set by locked rows and by the
faults, which stay, and fewer frozen phases save little (below), so no part
of the run was cut. After a clean-up of the layout script, the decks'
saturation probes and the mode-switch post, which left the GDS and the
conversion figures at tt unchanged, ``bash .ci/run`` passed once more on a
clean clone in 1483 s (126 CPU minutes), while a record run shared the
machine for its first ten minutes. The commit that records it here changes
only this page.

Every block drawn
-----------------

The fifth release draws the bias block, the LNA core and the IF buffer, so
every testbench of ``signoff/macwin.toml`` simulates four extracted blocks,
and three block configurations join CI. Before the blocks' layout keys were
committed, one conversion run at tt was timed with all four blocks extracted
(``signoff sim signoff/macwin.toml conversion --corner tt`` in a copy of the
tree). It took 375 CPU seconds (6 minutes 15 seconds), against about
2 minutes with the mixer core alone extracted and 3 minutes with the mixer
core and the IF buffer. The LNA's and the buffer's fingers had already been
widened for it, which took the LNA core's transistors from 487 fingers to
270 and the buffer's from 266 to 102, dummies not counted.

.. list-table::
   :header-rows: 1

   * - Run, every block extracted, alone on the machine
     - CPU time
   * - Model testbench at tt
     - 1,128 s (19.5 minutes wall)
   * - Conversion testbench at tt
     - 375 s
   * - Isolation testbench, one mismatch sample at tt
     - about 156 s
   * - Startup testbench at tt
     - 64 s
   * - ``signoff run`` of the four block configurations
     - 29 s (mixer core), 141 s (bias), 43 s (LNA core), 288 s (IF buffer)

The whole-circuit configuration runs the model testbench at the four
corners and again under two faults, and the isolation testbench in 40
samples, so those runs add up to about 380 CPU minutes, past the 30-minute
aim on 8 cores. The model testbench's time-out is 45 minutes for it. The
runs are set by locked rows and planted faults, which stay, so no part of
the run was cut, and the CI time stands in ``signoff/pending``.

The CI run of this release took 4,109 s (68.5 minutes) and 366 CPU minutes
on a clean clone, with nothing else on the machine. In
``signoff run signoff/macwin.toml`` the specification's rows took 1,617 s
and the three faults 2,273 s, during which signoff ran about four
simulations at a time, so half the cores stood idle. The four block
configurations took 105 s together. Under the tank-shunt fault the model's
low-gain IIP3 is -9.0 dBm at tt, -8.4 dBm at ss_cold, -9.6 dBm at ss_hot and
-13.9 dBm at ff_cold, above the row's -15 dBm, so that fault stays a listed
miss. Under the input-pair fault the model's noise figure is 15.3 to
19.2 dB, and the row catches it at every corner.

Model testbench cost
--------------------

The model testbench freezes the LO at 32 phases, because fewer phases save
little time and move the model's gain. On the fourth release's circuit,
``signoff sim signoff/macwin.toml model --corner tt,ss_cold,ss_hot,ff_cold
-j 2 --out build/model_32`` took 1,095 CPU seconds (9.8 minutes on 2 cores).
The times of the run folders' logs split it into the testbench's own
conversion run (350 s), the mixer's two-tone run (311 s), the LNA's two-tone
runs (226 s), the LO transient (85 s) and the 32 frozen phases (112 s), so
the transients take 81% of it.

Each corner's frozen-phase deck (``model_frozen.sp`` in the run folder) was
then run again with ``ngspice -b`` in a copy of its folder, as it stands and
with its phase list cut to every second and every fourth phase of the same
LO record. The testbench's figures were taken from each copy with the phase
list cut to match, and set against every figure that the signoff run
printed.

.. list-table::
   :header-rows: 1

   * - Frozen LO phases
     - Frozen-phase decks, four corners
     - Largest change from the signoff run
   * - 32
     - 179 CPU s
     - None beyond the printed digits
   * - 16
     - 132 CPU s
     - Model gain in both modes, and so gain_error_db, 0.050 dB (ss_cold).
       Noise figures 0.006 dB or less, nf_dsb_db 0.001 dB. s-node
       capacitance 1.3 fF and resonance 2.2 MHz (tt). IIP3 unchanged.
   * - 8
     - 97 CPU s
     - Model gain 0.20 dB (ss_hot), low-gain DSB noise figure 0.03 dB
       (ss_cold), s-node capacitance 4.3 fF and resonance 7.4 MHz (ss_hot).

Sixteen phases would save 47 CPU seconds in each model run of four
corners, about 4% of it, or about 95 CPU seconds in a CI run, whose two
model faults rerun the testbench at every corner. The gain moves because
the LO's higher harmonics alias onto the first Fourier coefficient, and the
odd half of the signoff run's own phases moves it the other way (-0.047 dB
at ss_cold), so the saving does not pay for the error.

Release runs
------------

The fourth release ran no ``signoff run --release``, because
``signoff/pending`` is not empty, so the release bars cannot pass. The
table below keeps the third release's runs.

``signoff run --release`` was run once on each configuration, in the work
tree on 8 cores. Between those runs and the commit that the CI run above
checked, only documents, tests, the records' own scripts and the pending
list changed, and the CI run gave the same verdicts.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Wall time
   * - ``signoff/macwin.toml``
     - SIGNOFF PASS (lock, spec with 14 rows, and both circuit faults)
     - 621 s
   * - ``signoff/mixer_core.toml``
     - SIGNOFF PASS (lock, DRC, LVS, extraction, spec and the layout fault)
     - 10 s
