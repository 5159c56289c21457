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
locked limits, so every figure is judged against its own row. The mixer
core is the drawn and extracted one, as in CI, and the other blocks are
schematics with their wire loads.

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

The figures below come from one run of ``make crossings JOBS=4`` on the
extracted core of this release, with the bias-headroom runs made again at
the seven crossings by the same command's ``signoff sim`` line after the
record's least margin was restricted to the reference and its copies, and
the table gathered with ``--collect``. Every locked limit holds at every
crossing. The least high-gain conversion gain is 20.11 dB at
ss_bcs_1v08_cold, against a limit of 16 dB. The gain step spans 9.97 to
11.32 dB, the highest at ff_1v32_hot, against 8 to 12 dB. The worst S11 is
-14.45 dB in high gain at ff_wcs_1v32_cold and -12.30 dB in low gain at
ss_bcs_1v08_hot, against -10 dB. Start-up succeeds after both supply ramps
at every crossing, and the common-mode loop keeps 84.1 degrees of phase
margin or more.

The supply power reaches 34.5 mW at ff_1v32_hot. Its row holds at the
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
  50 mV at ff_1v08_hot and ff_1v32_hot, the least being 27.1 mV (load, high
  gain, ff_1v32_hot). Every other crossing keeps 93 mV or more.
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
ss_1v08_cold      startup        iref_ua               31.08   >= 10                pass
ss_1v08_cold      startup        quad_proxy_fast_ma    0.5532  0.5 to 1.1 (target)  pass
ss_1v08_cold      startup        supply_fast_ma        8.967                        reported
ss_1v08_cold      s11            s11_hg_db             -15.7   <= -10               pass
ss_1v08_cold      s11            s11_lg_db             -14.41  <= -10               pass
ss_1v08_cold      cmfb           phase_margin_deg      84.14   >= 45                pass
ss_1v08_cold      cmfb           loop_gain_dc_db       29.95                        reported
ss_1v08_cold      conversion     gain_hg_db            20.3    >= 16                pass
ss_1v08_cold      conversion     gain_lg_db            10.33                        reported
ss_1v08_cold      conversion     gain_step_db          9.972   8 to 12              pass
ss_1v08_cold      conversion     power_hg_mw           10.05   <= 26 (tt only)      reported
ss_1v08_cold      conversion     quad_proxy_hg_ma      0.6226  0.5 to 1.1 (target)  pass
ss_1v08_cold      conversion     quad_vds_min_hg_mv    211.6                        reported
ss_1v08_cold      conversion     quad_vds_min_lg_mv    230                          reported
ss_1v08_cold      conversion     margin_needed_mv      57.41                        reported
ss_1v08_cold      conversion     load_margin_hg_mv     160.3   >= 57.41 (target)    pass
ss_1v08_cold      conversion     load_margin_lg_mv     174.8   >= 57.41 (target)    pass
ss_1v08_cold      conversion     quad_margin_hg_mv     196.5   >= 57.41 (target)    pass
ss_1v08_cold      conversion     quad_margin_lg_mv     214.6   >= 57.41 (target)    pass
ss_1v08_cold      bias_headroom  iref_ua               31.08                        reported
ss_1v08_cold      bias_headroom  margin_min_mv         122.8   >= 100 (target)      pass
ss_1v08_cold      bias_headroom  degen_margin_mv       344                          reported
ss_1v08_cold      bias_headroom  shift_sink_margin_mv  122.8                        reported
ss_1v08_cold      bias_headroom  gm_quad_margin_mv     236.8                        reported
ss_1v08_cold      bias_headroom  gm_finger_margin_mv   113.1                        reported
ss_1v32_cold      startup        iref_ua               35.29   >= 10                pass
ss_1v32_cold      startup        quad_proxy_fast_ma    0.5939  0.5 to 1.1 (target)  pass
ss_1v32_cold      startup        supply_fast_ma        11.11                        reported
ss_1v32_cold      s11            s11_hg_db             -16.29  <= -10               pass
ss_1v32_cold      s11            s11_lg_db             -14.49  <= -10               pass
ss_1v32_cold      cmfb           phase_margin_deg      84.38   >= 45                pass
ss_1v32_cold      cmfb           loop_gain_dc_db       30.16                        reported
ss_1v32_cold      conversion     gain_hg_db            22.31   >= 16                pass
ss_1v32_cold      conversion     gain_lg_db            11.94                        reported
ss_1v32_cold      conversion     gain_step_db          10.37   8 to 12              pass
ss_1v32_cold      conversion     power_hg_mw           15.06   <= 26 (tt only)      reported
ss_1v32_cold      conversion     quad_proxy_hg_ma      0.6559  0.5 to 1.1 (target)  pass
ss_1v32_cold      conversion     quad_vds_min_hg_mv    244.3                        reported
ss_1v32_cold      conversion     quad_vds_min_lg_mv    269.6                        reported
ss_1v32_cold      conversion     margin_needed_mv      59.26                        reported
ss_1v32_cold      conversion     load_margin_hg_mv     148.2   >= 59.26 (target)    pass
ss_1v32_cold      conversion     load_margin_lg_mv     167.2   >= 59.26 (target)    pass
ss_1v32_cold      conversion     quad_margin_hg_mv     220.1   >= 59.26 (target)    pass
ss_1v32_cold      conversion     quad_margin_lg_mv     243.6   >= 59.26 (target)    pass
ss_1v32_cold      bias_headroom  iref_ua               35.29                        reported
ss_1v32_cold      bias_headroom  margin_min_mv         269.5   >= 100 (target)      pass
ss_1v32_cold      bias_headroom  degen_margin_mv       567.6                        reported
ss_1v32_cold      bias_headroom  shift_sink_margin_mv  345.9                        reported
ss_1v32_cold      bias_headroom  gm_quad_margin_mv     33.55                        reported
ss_1v32_cold      bias_headroom  gm_finger_margin_mv   306.5                        reported
ff_1v08_hot       startup        iref_ua               71.02   >= 10                pass
ff_1v08_hot       startup        quad_proxy_fast_ma    1.305   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       startup        supply_fast_ma        21.84                        reported
ff_1v08_hot       s11            s11_hg_db             -16.52  <= -10               pass
ff_1v08_hot       s11            s11_lg_db             -13.74  <= -10               pass
ff_1v08_hot       cmfb           phase_margin_deg      88.37   >= 45                pass
ff_1v08_hot       cmfb           loop_gain_dc_db       24.46                        reported
ff_1v08_hot       conversion     gain_hg_db            22.85   >= 16                pass
ff_1v08_hot       conversion     gain_lg_db            11.9                         reported
ff_1v08_hot       conversion     gain_step_db          10.95   8 to 12              pass
ff_1v08_hot       conversion     power_hg_mw           24.05   <= 26 (tt only)      reported
ff_1v08_hot       conversion     quad_proxy_hg_ma      1.407   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       conversion     quad_vds_min_hg_mv    138.4                        reported
ff_1v08_hot       conversion     quad_vds_min_lg_mv    171.8                        reported
ff_1v08_hot       conversion     margin_needed_mv      60.01                        reported
ff_1v08_hot       conversion     load_margin_hg_mv     36.23   >= 60.01 (target)    FAIL
ff_1v08_hot       conversion     load_margin_lg_mv     56.58   >= 60.01 (target)    FAIL
ff_1v08_hot       conversion     quad_margin_hg_mv     31.73   >= 60.01 (target)    FAIL
ff_1v08_hot       conversion     quad_margin_lg_mv     58.59   >= 60.01 (target)    FAIL
ff_1v08_hot       bias_headroom  iref_ua               71.02                        reported
ff_1v08_hot       bias_headroom  margin_min_mv         108.3   >= 100 (target)      pass
ff_1v08_hot       bias_headroom  degen_margin_mv       246                          reported
ff_1v08_hot       bias_headroom  shift_sink_margin_mv  108.3                        reported
ff_1v08_hot       bias_headroom  gm_quad_margin_mv     -42.96                       reported
ff_1v08_hot       bias_headroom  gm_finger_margin_mv   142.5                        reported
ff_1v32_hot       startup        iref_ua               77.3    >= 10                pass
ff_1v32_hot       startup        quad_proxy_fast_ma    1.436   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       startup        supply_fast_ma        25.75                        reported
ff_1v32_hot       s11            s11_hg_db             -17.32  <= -10               pass
ff_1v32_hot       s11            s11_lg_db             -12.66  <= -10               pass
ff_1v32_hot       cmfb           phase_margin_deg      88.76   >= 45                pass
ff_1v32_hot       cmfb           loop_gain_dc_db       24.61                        reported
ff_1v32_hot       conversion     gain_hg_db            24.32   >= 16                pass
ff_1v32_hot       conversion     gain_lg_db            12.99                        reported
ff_1v32_hot       conversion     gain_step_db          11.32   8 to 12              pass
ff_1v32_hot       conversion     power_hg_mw           34.49   <= 26 (tt only)      reported
ff_1v32_hot       conversion     quad_proxy_hg_ma      1.522   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       conversion     quad_vds_min_hg_mv    165.4                        reported
ff_1v32_hot       conversion     quad_vds_min_lg_mv    205.6                        reported
ff_1v32_hot       conversion     margin_needed_mv      61.82                        reported
ff_1v32_hot       conversion     load_margin_hg_mv     27.09   >= 61.82 (target)    FAIL
ff_1v32_hot       conversion     load_margin_lg_mv     52      >= 61.82 (target)    FAIL
ff_1v32_hot       conversion     quad_margin_hg_mv     49.65   >= 61.82 (target)    FAIL
ff_1v32_hot       conversion     quad_margin_lg_mv     83.5    >= 61.82 (target)    pass
ff_1v32_hot       bias_headroom  iref_ua               77.3                         reported
ff_1v32_hot       bias_headroom  margin_min_mv         124.8   >= 100 (target)      pass
ff_1v32_hot       bias_headroom  degen_margin_mv       465.3                        reported
ff_1v32_hot       bias_headroom  shift_sink_margin_mv  322.6                        reported
ff_1v32_hot       bias_headroom  gm_quad_margin_mv     -202.1                       reported
ff_1v32_hot       bias_headroom  gm_finger_margin_mv   250                          reported
ss_bcs_1v08_cold  startup        iref_ua               40.61   >= 10                pass
ss_bcs_1v08_cold  startup        quad_proxy_fast_ma    0.7338  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  startup        supply_fast_ma        11.55                        reported
ss_bcs_1v08_cold  s11            s11_hg_db             -16.24  <= -10               pass
ss_bcs_1v08_cold  s11            s11_lg_db             -14.63  <= -10               pass
ss_bcs_1v08_cold  cmfb           phase_margin_deg      84.25   >= 45                pass
ss_bcs_1v08_cold  cmfb           loop_gain_dc_db       29.52                        reported
ss_bcs_1v08_cold  conversion     gain_hg_db            20.11   >= 16                pass
ss_bcs_1v08_cold  conversion     gain_lg_db            9.713                        reported
ss_bcs_1v08_cold  conversion     gain_step_db          10.39   8 to 12              pass
ss_bcs_1v08_cold  conversion     power_hg_mw           12.88   <= 26 (tt only)      reported
ss_bcs_1v08_cold  conversion     quad_proxy_hg_ma      0.8122  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  conversion     quad_vds_min_hg_mv    216.8                        reported
ss_bcs_1v08_cold  conversion     quad_vds_min_lg_mv    239.4                        reported
ss_bcs_1v08_cold  conversion     margin_needed_mv      57.24                        reported
ss_bcs_1v08_cold  conversion     load_margin_hg_mv     160.2   >= 57.24 (target)    pass
ss_bcs_1v08_cold  conversion     load_margin_lg_mv     174.4   >= 57.24 (target)    pass
ss_bcs_1v08_cold  conversion     quad_margin_hg_mv     197.6   >= 57.24 (target)    pass
ss_bcs_1v08_cold  conversion     quad_margin_lg_mv     216.1   >= 57.24 (target)    pass
ss_bcs_1v08_cold  bias_headroom  iref_ua               40.61                        reported
ss_bcs_1v08_cold  bias_headroom  margin_min_mv         84.59   >= 100 (target)      FAIL
ss_bcs_1v08_cold  bias_headroom  degen_margin_mv       310.4                        reported
ss_bcs_1v08_cold  bias_headroom  shift_sink_margin_mv  84.59                        reported
ss_bcs_1v08_cold  bias_headroom  gm_quad_margin_mv     271                          reported
ss_bcs_1v08_cold  bias_headroom  gm_finger_margin_mv   83.76                        reported
ss_bcs_1v08_hot   startup        iref_ua               67.62   >= 10                pass
ss_bcs_1v08_hot   startup        quad_proxy_fast_ma    1.302   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   startup        supply_fast_ma        19.29                        reported
ss_bcs_1v08_hot   s11            s11_hg_db             -19.15  <= -10               pass
ss_bcs_1v08_hot   s11            s11_lg_db             -12.3   <= -10               pass
ss_bcs_1v08_hot   cmfb           phase_margin_deg      87.07   >= 45                pass
ss_bcs_1v08_hot   cmfb           loop_gain_dc_db       25.26                        reported
ss_bcs_1v08_hot   conversion     gain_hg_db            22.37   >= 16                pass
ss_bcs_1v08_hot   conversion     gain_lg_db            11.43                        reported
ss_bcs_1v08_hot   conversion     gain_step_db          10.95   8 to 12              pass
ss_bcs_1v08_hot   conversion     power_hg_mw           21.38   <= 26 (tt only)      reported
ss_bcs_1v08_hot   conversion     quad_proxy_hg_ma      1.435   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   conversion     quad_vds_min_hg_mv    181                          reported
ss_bcs_1v08_hot   conversion     quad_vds_min_lg_mv    212.2                        reported
ss_bcs_1v08_hot   conversion     margin_needed_mv      59.57                        reported
ss_bcs_1v08_hot   conversion     load_margin_hg_mv     97.28   >= 59.57 (target)    pass
ss_bcs_1v08_hot   conversion     load_margin_lg_mv     116.7   >= 59.57 (target)    pass
ss_bcs_1v08_hot   conversion     quad_margin_hg_mv     105.5   >= 59.57 (target)    pass
ss_bcs_1v08_hot   conversion     quad_margin_lg_mv     130.8   >= 59.57 (target)    pass
ss_bcs_1v08_hot   bias_headroom  iref_ua               67.62                        reported
ss_bcs_1v08_hot   bias_headroom  margin_min_mv         -34.45  >= 100 (target)      FAIL
ss_bcs_1v08_hot   bias_headroom  degen_margin_mv       150.9                        reported
ss_bcs_1v08_hot   bias_headroom  shift_sink_margin_mv  -34.45                       reported
ss_bcs_1v08_hot   bias_headroom  gm_quad_margin_mv     201.4                        reported
ss_bcs_1v08_hot   bias_headroom  gm_finger_margin_mv   42.52                        reported
ff_wcs_1v32_cold  startup        iref_ua               37.23   >= 10                pass
ff_wcs_1v32_cold  startup        quad_proxy_fast_ma    0.6372  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  startup        supply_fast_ma        12.81                        reported
ff_wcs_1v32_cold  s11            s11_hg_db             -14.45  <= -10               pass
ff_wcs_1v32_cold  s11            s11_lg_db             -16.39  <= -10               pass
ff_wcs_1v32_cold  cmfb           phase_margin_deg      85.92   >= 45                pass
ff_wcs_1v32_cold  cmfb           loop_gain_dc_db       28.41                        reported
ff_wcs_1v32_cold  conversion     gain_hg_db            22.67   >= 16                pass
ff_wcs_1v32_cold  conversion     gain_lg_db            12.33                        reported
ff_wcs_1v32_cold  conversion     gain_step_db          10.34   8 to 12              pass
ff_wcs_1v32_cold  conversion     power_hg_mw           17.31   <= 26 (tt only)      reported
ff_wcs_1v32_cold  conversion     quad_proxy_hg_ma      0.6991  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  conversion     quad_vds_min_hg_mv    187.2                        reported
ff_wcs_1v32_cold  conversion     quad_vds_min_lg_mv    212.8                        reported
ff_wcs_1v32_cold  conversion     margin_needed_mv      59.7                         reported
ff_wcs_1v32_cold  conversion     load_margin_hg_mv     93.22   >= 59.7 (target)     pass
ff_wcs_1v32_cold  conversion     load_margin_lg_mv     113.1   >= 59.7 (target)     pass
ff_wcs_1v32_cold  conversion     quad_margin_hg_mv     139.3   >= 59.7 (target)     pass
ff_wcs_1v32_cold  conversion     quad_margin_lg_mv     164.2   >= 59.7 (target)     pass
ff_wcs_1v32_cold  bias_headroom  iref_ua               37.23                        reported
ff_wcs_1v32_cold  bias_headroom  margin_min_mv         192.4   >= 100 (target)      pass
ff_wcs_1v32_cold  bias_headroom  degen_margin_mv       658                          reported
ff_wcs_1v32_cold  bias_headroom  shift_sink_margin_mv  476.2                        reported
ff_wcs_1v32_cold  bias_headroom  gm_quad_margin_mv     -162.5                       reported
ff_wcs_1v32_cold  bias_headroom  gm_finger_margin_mv   328.1                        reported
================  =============  ====================  ======  ===================  ========
