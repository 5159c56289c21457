CI runs
=======

CI runs ``bash .ci/run`` on a clean clone. It installs the packages, runs the
pytest suite and then ``signoff run`` on every configuration in
``signoff/``. The table keeps the time of each recorded run, because the
whole run is budgeted at about 105 CPU minutes, 15 minutes on 8 cores, once
the model testbench and its fault are in.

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
