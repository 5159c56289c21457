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
     - The conversion, isolation and startup benches print the quad current on
       each side at every corner, with the LO running and at rest.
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
     - Open.
   * - R7
     - Kind models runs no DRC or LVS, so a drawn core with an open would pass.
     - serious
     - The drawn core gets a configuration of kind analog, with the layout
       fault aimed at it.
     - Open, with the layout.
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
     - The whole CI run's time, recorded in the design notes.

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
       gain, an offset keeps its sign). The IIP3 test comes with the model
       and is open.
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
       kept. The model's IIP3 row is open.
   * - S3
     - A sample whose bias did not start shows high isolation, because only
       parasitic coupling is left, and its offset enters the sigma.
     - serious
     - Every bench post refuses to print figures, and exits with an error,
       when its reference current is below 10 uA.
     - The test of an unbiased run, and the project's own row isolation_bias
       on every isolation sample.
