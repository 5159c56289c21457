CI runs
=======

CI runs ``bash .ci/run`` on a clean clone. It installs the packages, runs the
pytest suite and then ``signoff run`` on every configuration in
``signoff/``. The table keeps the time of each recorded run, because the
whole run is budgeted at about 85 CPU minutes, 15 minutes on 8 cores.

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
