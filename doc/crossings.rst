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

The figures below come from one run of ``make crossings JOBS=2`` on the
extracted core of the fourth release. The least high-gain conversion gain is
19.97 dB at ss_bcs_1v08_cold, against a limit of 16 dB. The worst S11 is
-14.6 dB in high gain at ff_wcs_1v32_cold and -12.1 dB in low gain at
ss_bcs_1v08_hot, against -10 dB.

One locked row is missed at a crossing. The gain step is 12.04 dB at
ff_1v32_hot, against at most 12 dB, and 11.6 to 11.7 dB at the other two hot
crossings with low-resistance rppd. The fourth release widened the steering
cascodes to four times the main ones to lower the low-gain gain, which moved
the step from 9.2 to 10.0 dB up to 10.6 to 11.5 dB over the corners. The miss
stands in ``signoff/pending`` until the step is brought back, for example
with slightly narrower steering cascodes, and the records are run again.

The supply power reaches 33.0 mW at ff_1v32_hot. Its row holds at the
typical corner and 1.2 V only, so the figure is reported here and not
judged.

The quad current goes above its 0.5 to 1.1 mA design target at the three hot
crossings with low-resistance rppd: 1.54 mA at ss_bcs_1v08_hot, 1.62 mA at
ff_1v08_hot and 1.89 mA at ff_1v32_hot (from the load supply, with the LO
running), and 1.33 to 1.71 mA after the supply ramps. The reference is a
constant-gm source, so its current rises with temperature and as the rppd
resistance falls (31 to 76 uA over the crossings), and every current in the
circuit follows it. Since the fourth release the figure is taken from the
load supply, which counts the whole load current, where the third release's
bias-block proxy read about 15% lower. No row of the specification holds the
quad current, so the target miss is recorded and the design was left as it
is.

The least drain-source voltage above saturation among the beta
multiplier's devices is 132 mV at ff_1v08_hot, against the record's own
100 mV target. Start-up succeeds after both supply ramps at every crossing,
and the common-mode loop keeps 84.3 degrees of phase margin or more. The gain step
and the quad-current lines are the failures that make the target exit with
status 1.

Table
-----

================  =============  ==================  ======  ===================  ========
Crossing          Bench          Figure              Value   Limit                Result
================  =============  ==================  ======  ===================  ========
ss_1v08_cold      startup        iref_ua             30.67   >= 10                pass
ss_1v08_cold      startup        quad_proxy_fast_ma  0.6048  0.5 to 1.1 (target)  pass
ss_1v08_cold      startup        supply_fast_ma      8.576                        reported
ss_1v08_cold      s11            s11_hg_db           -16.01  <= -10               pass
ss_1v08_cold      s11            s11_lg_db           -14.16  <= -10               pass
ss_1v08_cold      cmfb           phase_margin_deg    84.38   >= 45                pass
ss_1v08_cold      cmfb           loop_gain_dc_db     30.31                        reported
ss_1v08_cold      conversion     gain_hg_db          20.22   >= 16                pass
ss_1v08_cold      conversion     gain_lg_db          9.592                        reported
ss_1v08_cold      conversion     gain_step_db        10.63   8 to 12              pass
ss_1v08_cold      conversion     power_hg_mw         9.588   <= 26 (tt only)      reported
ss_1v08_cold      conversion     quad_proxy_hg_ma    0.7578  0.5 to 1.1 (target)  pass
ss_1v08_cold      conversion     quad_vds_min_hg_mv  197.7                        reported
ss_1v08_cold      conversion     quad_vds_min_lg_mv  222.2                        reported
ss_1v08_cold      bias_headroom  iref_ua             30.67                        reported
ss_1v08_cold      bias_headroom  margin_min_mv       272.7   >= 100 (target)      pass
ss_1v08_cold      bias_headroom  degen_margin_mv     344                          reported
ss_1v32_cold      startup        iref_ua             35.08   >= 10                pass
ss_1v32_cold      startup        quad_proxy_fast_ma  0.6934  0.5 to 1.1 (target)  pass
ss_1v32_cold      startup        supply_fast_ma      10.72                        reported
ss_1v32_cold      s11            s11_hg_db           -16.48  <= -10               pass
ss_1v32_cold      s11            s11_lg_db           -14.18  <= -10               pass
ss_1v32_cold      cmfb           phase_margin_deg    84.75   >= 45                pass
ss_1v32_cold      cmfb           loop_gain_dc_db     30.58                        reported
ss_1v32_cold      conversion     gain_hg_db          22.38   >= 16                pass
ss_1v32_cold      conversion     gain_lg_db          11.33                        reported
ss_1v32_cold      conversion     gain_step_db        11.05   8 to 12              pass
ss_1v32_cold      conversion     power_hg_mw         14.53   <= 26 (tt only)      reported
ss_1v32_cold      conversion     quad_proxy_hg_ma    0.8363  0.5 to 1.1 (target)  pass
ss_1v32_cold      conversion     quad_vds_min_hg_mv  225.3                        reported
ss_1v32_cold      conversion     quad_vds_min_lg_mv  259                          reported
ss_1v32_cold      bias_headroom  iref_ua             35.08                        reported
ss_1v32_cold      bias_headroom  margin_min_mv       276.2   >= 100 (target)      pass
ss_1v32_cold      bias_headroom  degen_margin_mv     567.6                        reported
ff_1v08_hot       startup        iref_ua             69.25   >= 10                pass
ff_1v08_hot       startup        quad_proxy_fast_ma  1.426   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       startup        supply_fast_ma      20.74                        reported
ff_1v08_hot       s11            s11_hg_db           -16.53  <= -10               pass
ff_1v08_hot       s11            s11_lg_db           -13.48  <= -10               pass
ff_1v08_hot       cmfb           phase_margin_deg    88.79   >= 45                pass
ff_1v08_hot       cmfb           loop_gain_dc_db     24.48                        reported
ff_1v08_hot       conversion     gain_hg_db          22.56   >= 16                pass
ff_1v08_hot       conversion     gain_lg_db          10.9                         reported
ff_1v08_hot       conversion     gain_step_db        11.65   8 to 12              pass
ff_1v08_hot       conversion     power_hg_mw         22.81   <= 26 (tt only)      reported
ff_1v08_hot       conversion     quad_proxy_hg_ma    1.619   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       conversion     quad_vds_min_hg_mv  122.1                        reported
ff_1v08_hot       conversion     quad_vds_min_lg_mv  161.4                        reported
ff_1v08_hot       bias_headroom  iref_ua             69.25                        reported
ff_1v08_hot       bias_headroom  margin_min_mv       131.9   >= 100 (target)      pass
ff_1v08_hot       bias_headroom  degen_margin_mv     246                          reported
ff_1v32_hot       startup        iref_ua             76.29   >= 10                pass
ff_1v32_hot       startup        quad_proxy_fast_ma  1.707   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       startup        supply_fast_ma      24.63                        reported
ff_1v32_hot       s11            s11_hg_db           -17.23  <= -10               pass
ff_1v32_hot       s11            s11_lg_db           -12.41  <= -10               pass
ff_1v32_hot       cmfb           phase_margin_deg    89.19   >= 45                pass
ff_1v32_hot       cmfb           loop_gain_dc_db     25.31                        reported
ff_1v32_hot       conversion     gain_hg_db          24.1    >= 16                pass
ff_1v32_hot       conversion     gain_lg_db          12.06                        reported
ff_1v32_hot       conversion     gain_step_db        12.04   8 to 12              FAIL
ff_1v32_hot       conversion     power_hg_mw         32.96   <= 26 (tt only)      reported
ff_1v32_hot       conversion     quad_proxy_hg_ma    1.887   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       conversion     quad_vds_min_hg_mv  144.4                        reported
ff_1v32_hot       conversion     quad_vds_min_lg_mv  192.8                        reported
ff_1v32_hot       bias_headroom  iref_ua             76.29                        reported
ff_1v32_hot       bias_headroom  margin_min_mv       136     >= 100 (target)      pass
ff_1v32_hot       bias_headroom  degen_margin_mv     465.3                        reported
ss_bcs_1v08_cold  startup        iref_ua             39.97   >= 10                pass
ss_bcs_1v08_cold  startup        quad_proxy_fast_ma  0.79    0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  startup        supply_fast_ma      11.02                        reported
ss_bcs_1v08_cold  s11            s11_hg_db           -16.45  <= -10               pass
ss_bcs_1v08_cold  s11            s11_lg_db           -14.37  <= -10               pass
ss_bcs_1v08_cold  cmfb           phase_margin_deg    84.35   >= 45                pass
ss_bcs_1v08_cold  cmfb           loop_gain_dc_db     29.61                        reported
ss_bcs_1v08_cold  conversion     gain_hg_db          19.97   >= 16                pass
ss_bcs_1v08_cold  conversion     gain_lg_db          8.903                        reported
ss_bcs_1v08_cold  conversion     gain_step_db        11.06   8 to 12              pass
ss_bcs_1v08_cold  conversion     power_hg_mw         12.27   <= 26 (tt only)      reported
ss_bcs_1v08_cold  conversion     quad_proxy_hg_ma    0.9628  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  conversion     quad_vds_min_hg_mv  202.8                        reported
ss_bcs_1v08_cold  conversion     quad_vds_min_lg_mv  230.1                        reported
ss_bcs_1v08_cold  bias_headroom  iref_ua             39.97                        reported
ss_bcs_1v08_cold  bias_headroom  margin_min_mv       281     >= 100 (target)      pass
ss_bcs_1v08_cold  bias_headroom  degen_margin_mv     310.4                        reported
ss_bcs_1v08_hot   startup        iref_ua             64.76   >= 10                pass
ss_bcs_1v08_hot   startup        quad_proxy_fast_ma  1.329   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   startup        supply_fast_ma      18.07                        reported
ss_bcs_1v08_hot   s11            s11_hg_db           -19.18  <= -10               pass
ss_bcs_1v08_hot   s11            s11_lg_db           -12.07  <= -10               pass
ss_bcs_1v08_hot   cmfb           phase_margin_deg    88.13   >= 45                pass
ss_bcs_1v08_hot   cmfb           loop_gain_dc_db     24.89                        reported
ss_bcs_1v08_hot   conversion     gain_hg_db          21.96   >= 16                pass
ss_bcs_1v08_hot   conversion     gain_lg_db          10.32                        reported
ss_bcs_1v08_hot   conversion     gain_step_db        11.64   8 to 12              pass
ss_bcs_1v08_hot   conversion     power_hg_mw         19.97   <= 26 (tt only)      reported
ss_bcs_1v08_hot   conversion     quad_proxy_hg_ma    1.543   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   conversion     quad_vds_min_hg_mv  159.3                        reported
ss_bcs_1v08_hot   conversion     quad_vds_min_lg_mv  195                          reported
ss_bcs_1v08_hot   bias_headroom  iref_ua             64.76                        reported
ss_bcs_1v08_hot   bias_headroom  margin_min_mv       150.9   >= 100 (target)      pass
ss_bcs_1v08_hot   bias_headroom  degen_margin_mv     150.9                        reported
ff_wcs_1v32_cold  startup        iref_ua             37.21   >= 10                pass
ff_wcs_1v32_cold  startup        quad_proxy_fast_ma  0.8209  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  startup        supply_fast_ma      12.41                        reported
ff_wcs_1v32_cold  s11            s11_hg_db           -14.56  <= -10               pass
ff_wcs_1v32_cold  s11            s11_lg_db           -16.04  <= -10               pass
ff_wcs_1v32_cold  cmfb           phase_margin_deg    86.38   >= 45                pass
ff_wcs_1v32_cold  cmfb           loop_gain_dc_db     28.94                        reported
ff_wcs_1v32_cold  conversion     gain_hg_db          22.84   >= 16                pass
ff_wcs_1v32_cold  conversion     gain_lg_db          11.82                        reported
ff_wcs_1v32_cold  conversion     gain_step_db        11.02   8 to 12              pass
ff_wcs_1v32_cold  conversion     power_hg_mw         16.74   <= 26 (tt only)      reported
ff_wcs_1v32_cold  conversion     quad_proxy_hg_ma    0.9644  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  conversion     quad_vds_min_hg_mv  168.6                        reported
ff_wcs_1v32_cold  conversion     quad_vds_min_lg_mv  203.3                        reported
ff_wcs_1v32_cold  bias_headroom  iref_ua             37.21                        reported
ff_wcs_1v32_cold  bias_headroom  margin_min_mv       199     >= 100 (target)      pass
ff_wcs_1v32_cold  bias_headroom  degen_margin_mv     658                          reported
================  =============  ==================  ======  ===================  ========
