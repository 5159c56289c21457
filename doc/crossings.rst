Crossing runs
=============

The four corners of the specification tie the process to its own passive
corner and to one supply and temperature. The crossing runs take each
block's shortest testbench to the other combinations that the ranges
allow, once, outside CI. You run them with ``make crossings``, which calls
``python3 -m macwin.crossings -j N`` (``make crossings JOBS=8`` sets N). It
writes the table below to ``build/crossings.rst`` and exits with status 1
when any figure fails its limit or target. The run recorded here took
1 min 44 s of wall time and 10 CPU minutes on 8 cores. ``python3 -m macwin.crossings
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

The figures below come from one run of ``make crossings JOBS=8`` on the
extracted core. Every locked row that these testbenches print is met at
every crossing. The least high-gain conversion gain is 19.4 dB at
ss_bcs_1v08_hot, followed by 20.3 dB at ff_1v08_hot, against a limit of
16 dB. The low-resistance rppd lowers the LNA tank shunt and the mixer's load
resistors, so the loss is a passive effect rather than a bias one. The worst
S11 is -14.3 dB in high gain at ff_wcs_1v32_cold and -12.6 dB in low gain at
ss_bcs_1v08_hot, against -10 dB.

The supply power reaches 32.0 mW at ff_1v32_hot. Its row holds at the
typical corner and 1.2 V only, so the figure is reported here and not
judged.

The quad current goes above its 0.5 to 1.1 mA design target at the three hot
crossings with low-resistance rppd: 1.23 mA at ss_bcs_1v08_hot, 1.29 mA at
ff_1v08_hot and 1.42 mA at ff_1v32_hot (the bias-block proxy, with the LO
running). The reference is a constant-gm source, so its current rises with
temperature and as the rppd resistance falls (31 to 77 uA over the
crossings), and every current in the circuit follows it. The conversion
gain, the gain step and the quad's least drain-source voltage (168 mV at
ff_1v08_hot) still hold there, and no row of the specification holds the
quad current, so the target miss is recorded and the design was left as it
is. These three lines are the failures that make the target exit with
status 1.

The least drain-source voltage above saturation among the beta
multiplier's devices is 132 mV (the NMOS diode at ff_1v08_hot), against the
record's own 100 mV target. Start-up succeeds after both supply ramps at
every crossing, and the common-mode loop keeps 59.5 degrees of phase margin
or more.

No block stopped working and no row was missed at a crossing, so no crossing
row was added to ``signoff/macwin.toml``.

Table
-----

================  =============  ==================  ======  ===================  ========
Crossing          Bench          Figure              Value   Limit                Result
================  =============  ==================  ======  ===================  ========
ss_1v08_cold      startup        iref_ua             30.92   >= 10                pass
ss_1v08_cold      startup        quad_proxy_fast_ma  0.5743  0.5 to 1.1 (target)  pass
ss_1v08_cold      startup        supply_fast_ma      8.385                        reported
ss_1v08_cold      s11            s11_hg_db           -15.39  <= -10               pass
ss_1v08_cold      s11            s11_lg_db           -14.72  <= -10               pass
ss_1v08_cold      cmfb           phase_margin_deg    60.19   >= 45                pass
ss_1v08_cold      cmfb           loop_gain_dc_db     33.36                        reported
ss_1v08_cold      conversion     gain_hg_db          21.74   >= 16                pass
ss_1v08_cold      conversion     gain_lg_db          12.54                        reported
ss_1v08_cold      conversion     gain_step_db        9.192   8 to 12              pass
ss_1v08_cold      conversion     power_hg_mw         9.189   <= 26 (tt only)      reported
ss_1v08_cold      conversion     quad_proxy_hg_ma    0.5753  0.5 to 1.1 (target)  pass
ss_1v08_cold      conversion     quad_vds_min_hg_mv  199.2                        reported
ss_1v08_cold      conversion     quad_vds_min_lg_mv  236                          reported
ss_1v08_cold      bias_headroom  iref_ua             30.92                        reported
ss_1v08_cold      bias_headroom  margin_min_mv       272.7   >= 100 (target)      pass
ss_1v08_cold      bias_headroom  degen_margin_mv     344                          reported
ss_1v32_cold      startup        iref_ua             34.71   >= 10                pass
ss_1v32_cold      startup        quad_proxy_fast_ma  0.6526  0.5 to 1.1 (target)  pass
ss_1v32_cold      startup        supply_fast_ma      10.54                        reported
ss_1v32_cold      s11            s11_hg_db           -16.09  <= -10               pass
ss_1v32_cold      s11            s11_lg_db           -14.86  <= -10               pass
ss_1v32_cold      cmfb           phase_margin_deg    59.45   >= 45                pass
ss_1v32_cold      cmfb           loop_gain_dc_db     34.07                        reported
ss_1v32_cold      conversion     gain_hg_db          23.86   >= 16                pass
ss_1v32_cold      conversion     gain_lg_db          14.3                         reported
ss_1v32_cold      conversion     gain_step_db        9.556   8 to 12              pass
ss_1v32_cold      conversion     power_hg_mw         14.06   <= 26 (tt only)      reported
ss_1v32_cold      conversion     quad_proxy_hg_ma    0.6536  0.5 to 1.1 (target)  pass
ss_1v32_cold      conversion     quad_vds_min_hg_mv  208.3                        reported
ss_1v32_cold      conversion     quad_vds_min_lg_mv  256.8                        reported
ss_1v32_cold      bias_headroom  iref_ua             34.71                        reported
ss_1v32_cold      bias_headroom  margin_min_mv       276.2   >= 100 (target)      pass
ss_1v32_cold      bias_headroom  degen_margin_mv     567.6                        reported
ff_1v08_hot       startup        iref_ua             70.67   >= 10                pass
ff_1v08_hot       startup        quad_proxy_fast_ma  1.292   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       startup        supply_fast_ma      20.24                        reported
ff_1v08_hot       s11            s11_hg_db           -16.44  <= -10               pass
ff_1v08_hot       s11            s11_lg_db           -14.07  <= -10               pass
ff_1v08_hot       cmfb           phase_margin_deg    63.17   >= 45                pass
ff_1v08_hot       cmfb           loop_gain_dc_db     28.28                        reported
ff_1v08_hot       conversion     gain_hg_db          20.29   >= 16                pass
ff_1v08_hot       conversion     gain_lg_db          10.13                        reported
ff_1v08_hot       conversion     gain_step_db        10.16   8 to 12              pass
ff_1v08_hot       conversion     power_hg_mw         21.99   <= 26 (tt only)      reported
ff_1v08_hot       conversion     quad_proxy_hg_ma    1.293   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       conversion     quad_vds_min_hg_mv  167.6                        reported
ff_1v08_hot       conversion     quad_vds_min_lg_mv  207.1                        reported
ff_1v08_hot       bias_headroom  iref_ua             70.67                        reported
ff_1v08_hot       bias_headroom  margin_min_mv       131.9   >= 100 (target)      pass
ff_1v08_hot       bias_headroom  degen_margin_mv     246                          reported
ff_1v32_hot       startup        iref_ua             76.51   >= 10                pass
ff_1v32_hot       startup        quad_proxy_fast_ma  1.422   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       startup        supply_fast_ma      24.15                        reported
ff_1v32_hot       s11            s11_hg_db           -17.31  <= -10               pass
ff_1v32_hot       s11            s11_lg_db           -12.97  <= -10               pass
ff_1v32_hot       cmfb           phase_margin_deg    62.05   >= 45                pass
ff_1v32_hot       cmfb           loop_gain_dc_db     29.25                        reported
ff_1v32_hot       conversion     gain_hg_db          21.32   >= 16                pass
ff_1v32_hot       conversion     gain_lg_db          10.78                        reported
ff_1v32_hot       conversion     gain_step_db        10.53   8 to 12              pass
ff_1v32_hot       conversion     power_hg_mw         32.03   <= 26 (tt only)      reported
ff_1v32_hot       conversion     quad_proxy_hg_ma    1.422   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       conversion     quad_vds_min_hg_mv  180                          reported
ff_1v32_hot       conversion     quad_vds_min_lg_mv  226.1                        reported
ff_1v32_hot       bias_headroom  iref_ua             76.51                        reported
ff_1v32_hot       bias_headroom  margin_min_mv       136     >= 100 (target)      pass
ff_1v32_hot       bias_headroom  degen_margin_mv     465.3                        reported
ss_bcs_1v08_cold  startup        iref_ua             40.51   >= 10                pass
ss_bcs_1v08_cold  startup        quad_proxy_fast_ma  0.7486  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  startup        supply_fast_ma      10.76                        reported
ss_bcs_1v08_cold  s11            s11_hg_db           -16.01  <= -10               pass
ss_bcs_1v08_cold  s11            s11_lg_db           -14.95  <= -10               pass
ss_bcs_1v08_cold  cmfb           phase_margin_deg    61.01   >= 45                pass
ss_bcs_1v08_cold  cmfb           loop_gain_dc_db     32.73                        reported
ss_bcs_1v08_cold  conversion     gain_hg_db          20.88   >= 16                pass
ss_bcs_1v08_cold  conversion     gain_lg_db          11.28                        reported
ss_bcs_1v08_cold  conversion     gain_step_db        9.597   8 to 12              pass
ss_bcs_1v08_cold  conversion     power_hg_mw         11.76   <= 26 (tt only)      reported
ss_bcs_1v08_cold  conversion     quad_proxy_hg_ma    0.7496  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  conversion     quad_vds_min_hg_mv  209.9                        reported
ss_bcs_1v08_cold  conversion     quad_vds_min_lg_mv  245.7                        reported
ss_bcs_1v08_cold  bias_headroom  iref_ua             40.51                        reported
ss_bcs_1v08_cold  bias_headroom  margin_min_mv       281     >= 100 (target)      pass
ss_bcs_1v08_cold  bias_headroom  degen_margin_mv     310.4                        reported
ss_bcs_1v08_hot   startup        iref_ua             67.63   >= 10                pass
ss_bcs_1v08_hot   startup        quad_proxy_fast_ma  1.225   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   startup        supply_fast_ma      17.44                        reported
ss_bcs_1v08_hot   s11            s11_hg_db           -19.02  <= -10               pass
ss_bcs_1v08_hot   s11            s11_lg_db           -12.58  <= -10               pass
ss_bcs_1v08_hot   cmfb           phase_margin_deg    63.47   >= 45                pass
ss_bcs_1v08_hot   cmfb           loop_gain_dc_db     28.16                        reported
ss_bcs_1v08_hot   conversion     gain_hg_db          19.36   >= 16                pass
ss_bcs_1v08_hot   conversion     gain_lg_db          9.205                        reported
ss_bcs_1v08_hot   conversion     gain_step_db        10.15   8 to 12              pass
ss_bcs_1v08_hot   conversion     power_hg_mw         19      <= 26 (tt only)      reported
ss_bcs_1v08_hot   conversion     quad_proxy_hg_ma    1.226   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   conversion     quad_vds_min_hg_mv  204.9                        reported
ss_bcs_1v08_hot   conversion     quad_vds_min_lg_mv  239.8                        reported
ss_bcs_1v08_hot   bias_headroom  iref_ua             67.63                        reported
ss_bcs_1v08_hot   bias_headroom  margin_min_mv       150.9   >= 100 (target)      pass
ss_bcs_1v08_hot   bias_headroom  degen_margin_mv     150.9                        reported
ff_wcs_1v32_cold  startup        iref_ua             36.38   >= 10                pass
ff_wcs_1v32_cold  startup        quad_proxy_fast_ma  0.691   0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  startup        supply_fast_ma      12.2                         reported
ff_wcs_1v32_cold  s11            s11_hg_db           -14.3   <= -10               pass
ff_wcs_1v32_cold  s11            s11_lg_db           -16.81  <= -10               pass
ff_wcs_1v32_cold  cmfb           phase_margin_deg    59.55   >= 45                pass
ff_wcs_1v32_cold  cmfb           loop_gain_dc_db     32.68                        reported
ff_wcs_1v32_cold  conversion     gain_hg_db          23.75   >= 16                pass
ff_wcs_1v32_cold  conversion     gain_lg_db          14.21                        reported
ff_wcs_1v32_cold  conversion     gain_step_db        9.534   8 to 12              pass
ff_wcs_1v32_cold  conversion     power_hg_mw         16.24   <= 26 (tt only)      reported
ff_wcs_1v32_cold  conversion     quad_proxy_hg_ma    0.6919  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  conversion     quad_vds_min_hg_mv  177.9                        reported
ff_wcs_1v32_cold  conversion     quad_vds_min_lg_mv  226.8                        reported
ff_wcs_1v32_cold  bias_headroom  iref_ua             36.38                        reported
ff_wcs_1v32_cold  bias_headroom  margin_min_mv       199     >= 100 (target)      pass
ff_wcs_1v32_cold  bias_headroom  degen_margin_mv     658                          reported
================  =============  ==================  ======  ===================  ========
