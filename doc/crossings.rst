Crossing runs
=============

The four corners of the specification tie the process to its own passive
corner and to one supply and temperature. The crossing runs take each
block's shortest testbench to the other combinations that the ranges
allow, once, outside CI. You run them with ``make crossings``, which calls
``python3 -m macwin.crossings -j N`` (``make crossings JOBS=8`` sets N). It
writes the table below to ``build/crossings.rst`` and exits with status 1
when any figure fails its limit or target. ``python3 -m macwin.crossings
--collect`` rebuilds the table from the last runs without simulating.

The corners are defined in ``benches/crossings.toml``, which includes the
locked limits, so every figure is judged against its own row. Every leaf
block is the drawn and extracted one, as in CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - Supply
     - Temperature
     - Purpose
   * - ss_1v08_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
     - slow and cold at the low supply (the same conditions as ss_cold)
   * - ss_1v32_cold
     - ss
     - wcs
     - 1.32 V
     - -40 C
     - slow and cold at the high supply
   * - ff_1v08_hot
     - ff
     - bcs
     - 1.08 V
     - 85 C
     - fast and hot at the low supply
   * - ff_1v32_hot
     - ff
     - bcs
     - 1.32 V
     - 85 C
     - the highest bias current
   * - ss_bcs_1v08_cold
     - ss
     - bcs
     - 1.08 V
     - -40 C
     - slow devices with low-resistance passives at the ss_cold headroom conditions
   * - ss_bcs_1v08_hot
     - ss
     - bcs
     - 1.08 V
     - 85 C
     - slow devices with low-resistance passives at the ss_hot gain conditions
   * - ff_wcs_1v32_cold
     - ff
     - wcs
     - 1.32 V
     - -40 C
     - fast devices with high-resistance passives at the ff_cold match and
       loop-bandwidth conditions

Each process is crossed with the opposite passive corner at the supply and
temperature of its own CI corners, because those are the conditions for
which each CI corner was chosen. The low-resistance rppd lowers the LNA tank
shunt and the mixer's load resistors, so ss with bcs passives is tried hot,
where ss_hot already gives the least gain, and cold, where ss_cold has the
least headroom. The high-resistance rppd gives the lowest reference current
for ff, so ff with wcs passives is tried at ff_cold's 1.32 V and -40 C.

Results
-------

The figures below come from one run of ``make crossings JOBS=3`` with every
leaf block drawn and extracted. Every locked limit holds at every crossing.
The least high-gain conversion gain is 18.82 dB at ss_1v08_cold (19.12 dB at
ss_bcs_1v08_cold), against a limit of 16 dB. The gain step spans 9.68 to
10.56 dB, the highest at ff_1v32_hot, against 8 to 12 dB. The worst S11 is
-12.78 dB in high gain at ff_wcs_1v32_cold and -14.86 dB in low gain at
ss_1v08_cold, against -10 dB. Start-up succeeds after both supply ramps at
every crossing, and the common-mode loop keeps 83.9 degrees of phase margin
or more.

The supply power reaches 34.7 mW at ff_1v32_hot. Its row holds at the
typical corner and 1.2 V only, so the figure is reported here and not
judged.

Three of the project's targets are missed, and each stands in
``signoff/pending``:

- The quad current a side is 0.62 to 1.52 mA with the LO running and 0.55
  to 1.44 mA after the supply ramps, above its 0.5 to 1.1 mA window at the
  three hot crossings with low-resistance rppd. The quad current is 0.4 of
  the transconductor current, which the constant-gm reference sets, and the
  reference spans 31.1 to 77.3 uA over the crossings.
- The load and quad saturation margins miss half the low-gain IF swing plus
  50 mV at ff_1v08_hot and ff_1v32_hot, the least being 29.2 mV (load, high
  gain, ff_1v32_hot). Every other crossing keeps 95 mV or more.
- The level-shift sink keeps 84.6 mV above saturation at ss_bcs_1v08_cold
  and is 34.4 mV below it at ss_bcs_1v08_hot, against the record's 100 mV
  target. Every other copy of the reference keeps 100 mV or more at every
  crossing. The transconductor gate-bias stack's margins are printed
  beside them but not held to the target.

These misses make the target exit with status 1.

Table
-----

================  =============  ====================  ======  ===================  ========
Crossing          Bench          Figure                Value   Limit                Result
================  =============  ====================  ======  ===================  ========
ss_1v08_cold      startup        iref_ua               31.09   >= 10                pass
ss_1v08_cold      startup        quad_proxy_fast_ma    0.5532  0.5 to 1.1 (target)  pass
ss_1v08_cold      startup        supply_fast_ma        9.066                        reported
ss_1v08_cold      s11            s11_hg_db             -13.47  <= -10               pass
ss_1v08_cold      s11            s11_lg_db             -14.86  <= -10               pass
ss_1v08_cold      cmfb           phase_margin_deg      83.89   >= 45                pass
ss_1v08_cold      cmfb           loop_gain_dc_db       29.95                        reported
ss_1v08_cold      conversion     gain_hg_db            18.82   >= 16                pass
ss_1v08_cold      conversion     gain_lg_db            9.136                        reported
ss_1v08_cold      conversion     gain_step_db          9.684   8 to 12              pass
ss_1v08_cold      conversion     power_hg_mw           10.15   <= 26 (tt only)      reported
ss_1v08_cold      conversion     quad_proxy_hg_ma      0.6209  0.5 to 1.1 (target)  pass
ss_1v08_cold      conversion     quad_vds_min_hg_mv    222.8                        reported
ss_1v08_cold      conversion     quad_vds_min_lg_mv    233.1                        reported
ss_1v08_cold      conversion     margin_needed_mv      56.23                        reported
ss_1v08_cold      conversion     load_margin_hg_mv     162.4   >= 56.23 (target)    pass
ss_1v08_cold      conversion     load_margin_lg_mv     174.8   >= 56.23 (target)    pass
ss_1v08_cold      conversion     quad_margin_hg_mv     200.4   >= 56.23 (target)    pass
ss_1v08_cold      conversion     quad_margin_lg_mv     215.8   >= 56.23 (target)    pass
ss_1v08_cold      bias_headroom  iref_ua               31.09                        reported
ss_1v08_cold      bias_headroom  margin_min_mv         122.8   >= 100 (target)      pass
ss_1v08_cold      bias_headroom  degen_margin_mv       344                          reported
ss_1v08_cold      bias_headroom  shift_sink_margin_mv  122.8                        reported
ss_1v08_cold      bias_headroom  gm_quad_margin_mv     237.1                        reported
ss_1v08_cold      bias_headroom  gm_finger_margin_mv   112.8                        reported
ss_1v32_cold      startup        iref_ua               35.29   >= 10                pass
ss_1v32_cold      startup        quad_proxy_fast_ma    0.5939  0.5 to 1.1 (target)  pass
ss_1v32_cold      startup        supply_fast_ma        11.22                        reported
ss_1v32_cold      s11            s11_hg_db             -13.56  <= -10               pass
ss_1v32_cold      s11            s11_lg_db             -16.32  <= -10               pass
ss_1v32_cold      cmfb           phase_margin_deg      84.14   >= 45                pass
ss_1v32_cold      cmfb           loop_gain_dc_db       30.16                        reported
ss_1v32_cold      conversion     gain_hg_db            20.92   >= 16                pass
ss_1v32_cold      conversion     gain_lg_db            10.98                        reported
ss_1v32_cold      conversion     gain_step_db          9.934   8 to 12              pass
ss_1v32_cold      conversion     power_hg_mw           15.2    <= 26 (tt only)      reported
ss_1v32_cold      conversion     quad_proxy_hg_ma      0.6534  0.5 to 1.1 (target)  pass
ss_1v32_cold      conversion     quad_vds_min_hg_mv    259                          reported
ss_1v32_cold      conversion     quad_vds_min_lg_mv    272.3                        reported
ss_1v32_cold      conversion     margin_needed_mv      57.87                        reported
ss_1v32_cold      conversion     load_margin_hg_mv     151.1   >= 57.87 (target)    pass
ss_1v32_cold      conversion     load_margin_lg_mv     167.2   >= 57.87 (target)    pass
ss_1v32_cold      conversion     quad_margin_hg_mv     224.8   >= 57.87 (target)    pass
ss_1v32_cold      conversion     quad_margin_lg_mv     245.1   >= 57.87 (target)    pass
ss_1v32_cold      bias_headroom  iref_ua               35.29                        reported
ss_1v32_cold      bias_headroom  margin_min_mv         269.5   >= 100 (target)      pass
ss_1v32_cold      bias_headroom  degen_margin_mv       567.6                        reported
ss_1v32_cold      bias_headroom  shift_sink_margin_mv  345.9                        reported
ss_1v32_cold      bias_headroom  gm_quad_margin_mv     33.9                         reported
ss_1v32_cold      bias_headroom  gm_finger_margin_mv   306.1                        reported
ff_1v08_hot       startup        iref_ua               71.02   >= 10                pass
ff_1v08_hot       startup        quad_proxy_fast_ma    1.305   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       startup        supply_fast_ma        22.02                        reported
ff_1v08_hot       s11            s11_hg_db             -14.18  <= -10               pass
ff_1v08_hot       s11            s11_lg_db             -16.91  <= -10               pass
ff_1v08_hot       cmfb           phase_margin_deg      88.2    >= 45                pass
ff_1v08_hot       cmfb           loop_gain_dc_db       24.46                        reported
ff_1v08_hot       conversion     gain_hg_db            22.07   >= 16                pass
ff_1v08_hot       conversion     gain_lg_db            11.8                         reported
ff_1v08_hot       conversion     gain_step_db          10.28   8 to 12              pass
ff_1v08_hot       conversion     power_hg_mw           24.24   <= 26 (tt only)      reported
ff_1v08_hot       conversion     quad_proxy_hg_ma      1.406   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       conversion     quad_vds_min_hg_mv    151.9                        reported
ff_1v08_hot       conversion     quad_vds_min_lg_mv    174.9                        reported
ff_1v08_hot       conversion     margin_needed_mv      59.19                        reported
ff_1v08_hot       conversion     load_margin_hg_mv     37.85   >= 59.19 (target)    FAIL
ff_1v08_hot       conversion     load_margin_lg_mv     56.12   >= 59.19 (target)    FAIL
ff_1v08_hot       conversion     quad_margin_hg_mv     35.27   >= 59.19 (target)    FAIL
ff_1v08_hot       conversion     quad_margin_lg_mv     59.6    >= 59.19 (target)    pass
ff_1v08_hot       bias_headroom  iref_ua               71.02                        reported
ff_1v08_hot       bias_headroom  margin_min_mv         108.3   >= 100 (target)      pass
ff_1v08_hot       bias_headroom  degen_margin_mv       246                          reported
ff_1v08_hot       bias_headroom  shift_sink_margin_mv  108.3                        reported
ff_1v08_hot       bias_headroom  gm_quad_margin_mv     -42.68                       reported
ff_1v08_hot       bias_headroom  gm_finger_margin_mv   142.2                        reported
ff_1v32_hot       startup        iref_ua               77.3    >= 10                pass
ff_1v32_hot       startup        quad_proxy_fast_ma    1.435   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       startup        supply_fast_ma        25.93                        reported
ff_1v32_hot       s11            s11_hg_db             -14.81  <= -10               pass
ff_1v32_hot       s11            s11_lg_db             -16.3   <= -10               pass
ff_1v32_hot       cmfb           phase_margin_deg      88.59   >= 45                pass
ff_1v32_hot       cmfb           loop_gain_dc_db       24.61                        reported
ff_1v32_hot       conversion     gain_hg_db            23.62   >= 16                pass
ff_1v32_hot       conversion     gain_lg_db            13.06                        reported
ff_1v32_hot       conversion     gain_step_db          10.56   8 to 12              pass
ff_1v32_hot       conversion     power_hg_mw           34.72   <= 26 (tt only)      reported
ff_1v32_hot       conversion     quad_proxy_hg_ma      1.52    0.5 to 1.1 (target)  FAIL
ff_1v32_hot       conversion     quad_vds_min_hg_mv    182.1                        reported
ff_1v32_hot       conversion     quad_vds_min_lg_mv    209.3                        reported
ff_1v32_hot       conversion     margin_needed_mv      60.9                         reported
ff_1v32_hot       conversion     load_margin_hg_mv     29.24   >= 60.9 (target)     FAIL
ff_1v32_hot       conversion     load_margin_lg_mv     51.61   >= 60.9 (target)     FAIL
ff_1v32_hot       conversion     quad_margin_hg_mv     54.22   >= 60.9 (target)     FAIL
ff_1v32_hot       conversion     quad_margin_lg_mv     84.65   >= 60.9 (target)     pass
ff_1v32_hot       bias_headroom  iref_ua               77.3                         reported
ff_1v32_hot       bias_headroom  margin_min_mv         124.8   >= 100 (target)      pass
ff_1v32_hot       bias_headroom  degen_margin_mv       465.3                        reported
ff_1v32_hot       bias_headroom  shift_sink_margin_mv  322.6                        reported
ff_1v32_hot       bias_headroom  gm_quad_margin_mv     -201.8                       reported
ff_1v32_hot       bias_headroom  gm_finger_margin_mv   249.9                        reported
ss_bcs_1v08_cold  startup        iref_ua               40.61   >= 10                pass
ss_bcs_1v08_cold  startup        quad_proxy_fast_ma    0.7338  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  startup        supply_fast_ma        11.67                        reported
ss_bcs_1v08_cold  s11            s11_hg_db             -13.87  <= -10               pass
ss_bcs_1v08_cold  s11            s11_lg_db             -16.8   <= -10               pass
ss_bcs_1v08_cold  cmfb           phase_margin_deg      83.96   >= 45                pass
ss_bcs_1v08_cold  cmfb           loop_gain_dc_db       29.52                        reported
ss_bcs_1v08_cold  conversion     gain_hg_db            19.12   >= 16                pass
ss_bcs_1v08_cold  conversion     gain_lg_db            9.123                        reported
ss_bcs_1v08_cold  conversion     gain_step_db          9.999   8 to 12              pass
ss_bcs_1v08_cold  conversion     power_hg_mw           13      <= 26 (tt only)      reported
ss_bcs_1v08_cold  conversion     quad_proxy_hg_ma      0.811   0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  conversion     quad_vds_min_hg_mv    227.6                        reported
ss_bcs_1v08_cold  conversion     quad_vds_min_lg_mv    242                          reported
ss_bcs_1v08_cold  conversion     margin_needed_mv      56.44                        reported
ss_bcs_1v08_cold  conversion     load_margin_hg_mv     161.4   >= 56.44 (target)    pass
ss_bcs_1v08_cold  conversion     load_margin_lg_mv     174.1   >= 56.44 (target)    pass
ss_bcs_1v08_cold  conversion     quad_margin_hg_mv     200.4   >= 56.44 (target)    pass
ss_bcs_1v08_cold  conversion     quad_margin_lg_mv     217     >= 56.44 (target)    pass
ss_bcs_1v08_cold  bias_headroom  iref_ua               40.61                        reported
ss_bcs_1v08_cold  bias_headroom  margin_min_mv         84.59   >= 100 (target)      FAIL
ss_bcs_1v08_cold  bias_headroom  degen_margin_mv       310.4                        reported
ss_bcs_1v08_cold  bias_headroom  shift_sink_margin_mv  84.59                        reported
ss_bcs_1v08_cold  bias_headroom  gm_quad_margin_mv     271.4                        reported
ss_bcs_1v08_cold  bias_headroom  gm_finger_margin_mv   83.42                        reported
ss_bcs_1v08_hot   startup        iref_ua               67.62   >= 10                pass
ss_bcs_1v08_hot   startup        quad_proxy_fast_ma    1.302   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   startup        supply_fast_ma        19.47                        reported
ss_bcs_1v08_hot   s11            s11_hg_db             -15.09  <= -10               pass
ss_bcs_1v08_hot   s11            s11_lg_db             -15.86  <= -10               pass
ss_bcs_1v08_hot   cmfb           phase_margin_deg      86.9    >= 45                pass
ss_bcs_1v08_hot   cmfb           loop_gain_dc_db       25.26                        reported
ss_bcs_1v08_hot   conversion     gain_hg_db            21.52   >= 16                pass
ss_bcs_1v08_hot   conversion     gain_lg_db            11.35                        reported
ss_bcs_1v08_hot   conversion     gain_step_db          10.17   8 to 12              pass
ss_bcs_1v08_hot   conversion     power_hg_mw           21.56   <= 26 (tt only)      reported
ss_bcs_1v08_hot   conversion     quad_proxy_hg_ma      1.434   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   conversion     quad_vds_min_hg_mv    194.5                        reported
ss_bcs_1v08_hot   conversion     quad_vds_min_lg_mv    216                          reported
ss_bcs_1v08_hot   conversion     margin_needed_mv      58.69                        reported
ss_bcs_1v08_hot   conversion     load_margin_hg_mv     99.07   >= 58.69 (target)    pass
ss_bcs_1v08_hot   conversion     load_margin_lg_mv     116.3   >= 58.69 (target)    pass
ss_bcs_1v08_hot   conversion     quad_margin_hg_mv     109.5   >= 58.69 (target)    pass
ss_bcs_1v08_hot   conversion     quad_margin_lg_mv     131.9   >= 58.69 (target)    pass
ss_bcs_1v08_hot   bias_headroom  iref_ua               67.62                        reported
ss_bcs_1v08_hot   bias_headroom  margin_min_mv         -34.44  >= 100 (target)      FAIL
ss_bcs_1v08_hot   bias_headroom  degen_margin_mv       150.9                        reported
ss_bcs_1v08_hot   bias_headroom  shift_sink_margin_mv  -34.44                       reported
ss_bcs_1v08_hot   bias_headroom  gm_quad_margin_mv     201.7                        reported
ss_bcs_1v08_hot   bias_headroom  gm_finger_margin_mv   42.18                        reported
ff_wcs_1v32_cold  startup        iref_ua               37.23   >= 10                pass
ff_wcs_1v32_cold  startup        quad_proxy_fast_ma    0.6371  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  startup        supply_fast_ma        12.93                        reported
ff_wcs_1v32_cold  s11            s11_hg_db             -12.78  <= -10               pass
ff_wcs_1v32_cold  s11            s11_lg_db             -15.78  <= -10               pass
ff_wcs_1v32_cold  cmfb           phase_margin_deg      85.73   >= 45                pass
ff_wcs_1v32_cold  cmfb           loop_gain_dc_db       28.41                        reported
ff_wcs_1v32_cold  conversion     gain_hg_db            21.4    >= 16                pass
ff_wcs_1v32_cold  conversion     gain_lg_db            11.42                        reported
ff_wcs_1v32_cold  conversion     gain_step_db          9.986   8 to 12              pass
ff_wcs_1v32_cold  conversion     power_hg_mw           17.45   <= 26 (tt only)      reported
ff_wcs_1v32_cold  conversion     quad_proxy_hg_ma      0.6965  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  conversion     quad_vds_min_hg_mv    201.6                        reported
ff_wcs_1v32_cold  conversion     quad_vds_min_lg_mv    215.3                        reported
ff_wcs_1v32_cold  conversion     margin_needed_mv      58.37                        reported
ff_wcs_1v32_cold  conversion     load_margin_hg_mv     95.82   >= 58.37 (target)    pass
ff_wcs_1v32_cold  conversion     load_margin_lg_mv     113.1   >= 58.37 (target)    pass
ff_wcs_1v32_cold  conversion     quad_margin_hg_mv     143.8   >= 58.37 (target)    pass
ff_wcs_1v32_cold  conversion     quad_margin_lg_mv     165.5   >= 58.37 (target)    pass
ff_wcs_1v32_cold  bias_headroom  iref_ua               37.24                        reported
ff_wcs_1v32_cold  bias_headroom  margin_min_mv         192.4   >= 100 (target)      pass
ff_wcs_1v32_cold  bias_headroom  degen_margin_mv       658                          reported
ff_wcs_1v32_cold  bias_headroom  shift_sink_margin_mv  476.2                        reported
ff_wcs_1v32_cold  bias_headroom  gm_quad_margin_mv     -162.3                       reported
ff_wcs_1v32_cold  bias_headroom  gm_finger_margin_mv   328                          reported
================  =============  ====================  ======  ===================  ========
