Crossing runs
=============

The four corners of the specification tie the process to its own passive
corner and to one supply and temperature. The crossing runs take each
block's shortest testbench to the other combinations that the ranges
allow, once, outside CI. You run them with ``make crossings``, which calls
``python3 -m macwin.crossings -j 2``. It takes about 1.5 minutes on 2 cores,
writes the table below to ``build/crossings.rst`` and exits with status 1
when any figure fails its limit or target. ``python3 -m macwin.crossings
--collect`` rebuilds the table from the last runs without simulating.

The corners are defined in ``benches/crossings.toml``, which includes the
locked limits, so every figure is judged against its own row.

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

Every locked row that these benches print is met at every crossing. The
least high-gain conversion gain is 19.7 dB at ss_bcs_1v08_hot, followed by
20.6 dB at ff_1v08_hot, against a limit of 16 dB. The worst S11 is -14.2 dB
in high gain at ff_wcs_1v32_cold and -12.6 dB in low gain at
ss_bcs_1v08_hot, against -10 dB.

The supply power reaches 32.0 mW at ff_1v32_hot. Its row holds at the
typical corner and 1.2 V only, so the figure is reported here and not
judged.

The quad current at rest goes above its 0.5 to 1.1 mA design target at the
three hot crossings with low-resistance rppd: 1.17 mA at ss_bcs_1v08_hot,
1.29 mA at ff_1v08_hot and 1.57 mA at ff_1v32_hot. The reference is a
constant-gm source, so its current rises with temperature and as the rppd
resistance falls (31 to 77 uA over the crossings), and every current in the
circuit follows it. The conversion gain, the gain step and the quad's least
drain-source voltage (165 mV at ff_1v08_hot) still hold there. No locked row
holds the quad current.

The least drain-source voltage above saturation among the beta
multiplier's devices is 132 mV (the NMOS diode at ff_1v08_hot), and the
degenerated NMOS keeps 151 mV or more at every crossing (the least at
ss_bcs_1v08_hot). A 32 um bias unit PMOS left it 85 mV there, so the unit
is 48 um wide.

Table
-----

================  =============  ==================  ======  ===================  ========
Crossing          Bench          Figure              Value   Limit                Result
================  =============  ==================  ======  ===================  ========
ss_1v08_cold      startup        iref_ua             30.92   >= 10                pass
ss_1v08_cold      startup        quad_p_fast_ma      0.5491  0.5 to 1.1 (target)  pass
ss_1v08_cold      startup        quad_n_fast_ma      0.5491  0.5 to 1.1 (target)  pass
ss_1v08_cold      startup        supply_fast_ma      8.385                        reported
ss_1v08_cold      s11            s11_hg_db           -15.35  <= -10               pass
ss_1v08_cold      s11            s11_lg_db           -14.72  <= -10               pass
ss_1v08_cold      cmfb           phase_margin_deg    60.19   >= 45                pass
ss_1v08_cold      cmfb           loop_gain_dc_db     33.36                        reported
ss_1v08_cold      conversion     gain_hg_db          22.2    >= 16                pass
ss_1v08_cold      conversion     gain_lg_db          13.01                        reported
ss_1v08_cold      conversion     gain_step_db        9.197   8 to 12              pass
ss_1v08_cold      conversion     power_hg_mw         9.19    <= 26 (tt only)      reported
ss_1v08_cold      conversion     quad_p_hg_ma        0.6087  0.5 to 1.1 (target)  pass
ss_1v08_cold      conversion     quad_vds_min_hg_mv  194.7                        reported
ss_1v08_cold      conversion     quad_vds_min_lg_mv  233.9                        reported
ss_1v08_cold      bias_headroom  iref_ua             30.92                        reported
ss_1v08_cold      bias_headroom  margin_min_mv       272.7   >= 100 (target)      pass
ss_1v08_cold      bias_headroom  degen_margin_mv     344                          reported
ss_1v32_cold      startup        iref_ua             34.71   >= 10                pass
ss_1v32_cold      startup        quad_p_fast_ma      0.6415  0.5 to 1.1 (target)  pass
ss_1v32_cold      startup        quad_n_fast_ma      0.6415  0.5 to 1.1 (target)  pass
ss_1v32_cold      startup        supply_fast_ma      10.54                        reported
ss_1v32_cold      s11            s11_hg_db           -16.02  <= -10               pass
ss_1v32_cold      s11            s11_lg_db           -14.86  <= -10               pass
ss_1v32_cold      cmfb           phase_margin_deg    59.48   >= 45                pass
ss_1v32_cold      cmfb           loop_gain_dc_db     34.07                        reported
ss_1v32_cold      conversion     gain_hg_db          24.34   >= 16                pass
ss_1v32_cold      conversion     gain_lg_db          14.77                        reported
ss_1v32_cold      conversion     gain_step_db        9.565   8 to 12              pass
ss_1v32_cold      conversion     power_hg_mw         14.06   <= 26 (tt only)      reported
ss_1v32_cold      conversion     quad_p_hg_ma        0.6971  0.5 to 1.1 (target)  pass
ss_1v32_cold      conversion     quad_vds_min_hg_mv  202.9                        reported
ss_1v32_cold      conversion     quad_vds_min_lg_mv  254.4                        reported
ss_1v32_cold      bias_headroom  iref_ua             34.71                        reported
ss_1v32_cold      bias_headroom  margin_min_mv       276.2   >= 100 (target)      pass
ss_1v32_cold      bias_headroom  degen_margin_mv     567.6                        reported
ff_1v08_hot       startup        iref_ua             70.67   >= 10                pass
ff_1v08_hot       startup        quad_p_fast_ma      1.286   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       startup        quad_n_fast_ma      1.286   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       startup        supply_fast_ma      20.24                        reported
ff_1v08_hot       s11            s11_hg_db           -16.39  <= -10               pass
ff_1v08_hot       s11            s11_lg_db           -14.07  <= -10               pass
ff_1v08_hot       cmfb           phase_margin_deg    63.3    >= 45                pass
ff_1v08_hot       cmfb           loop_gain_dc_db     28.28                        reported
ff_1v08_hot       conversion     gain_hg_db          20.61   >= 16                pass
ff_1v08_hot       conversion     gain_lg_db          10.43                        reported
ff_1v08_hot       conversion     gain_step_db        10.18   8 to 12              pass
ff_1v08_hot       conversion     power_hg_mw         21.99   <= 26 (tt only)      reported
ff_1v08_hot       conversion     quad_p_hg_ma        1.347   0.5 to 1.1 (target)  FAIL
ff_1v08_hot       conversion     quad_vds_min_hg_mv  164.6                        reported
ff_1v08_hot       conversion     quad_vds_min_lg_mv  205.9                        reported
ff_1v08_hot       bias_headroom  iref_ua             70.67                        reported
ff_1v08_hot       bias_headroom  margin_min_mv       131.9   >= 100 (target)      pass
ff_1v08_hot       bias_headroom  degen_margin_mv     246                          reported
ff_1v32_hot       startup        iref_ua             76.51   >= 10                pass
ff_1v32_hot       startup        quad_p_fast_ma      1.572   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       startup        quad_n_fast_ma      1.572   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       startup        supply_fast_ma      24.15                        reported
ff_1v32_hot       s11            s11_hg_db           -17.29  <= -10               pass
ff_1v32_hot       s11            s11_lg_db           -12.97  <= -10               pass
ff_1v32_hot       cmfb           phase_margin_deg    62.27   >= 45                pass
ff_1v32_hot       cmfb           loop_gain_dc_db     29.25                        reported
ff_1v32_hot       conversion     gain_hg_db          21.63   >= 16                pass
ff_1v32_hot       conversion     gain_lg_db          11.07                        reported
ff_1v32_hot       conversion     gain_step_db        10.56   8 to 12              pass
ff_1v32_hot       conversion     power_hg_mw         32.03   <= 26 (tt only)      reported
ff_1v32_hot       conversion     quad_p_hg_ma        1.628   0.5 to 1.1 (target)  FAIL
ff_1v32_hot       conversion     quad_vds_min_hg_mv  176.9                        reported
ff_1v32_hot       conversion     quad_vds_min_lg_mv  224.9                        reported
ff_1v32_hot       bias_headroom  iref_ua             76.51                        reported
ff_1v32_hot       bias_headroom  margin_min_mv       136     >= 100 (target)      pass
ff_1v32_hot       bias_headroom  degen_margin_mv     465.3                        reported
ss_bcs_1v08_cold  startup        iref_ua             40.51   >= 10                pass
ss_bcs_1v08_cold  startup        quad_p_fast_ma      0.7139  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  startup        quad_n_fast_ma      0.7139  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  startup        supply_fast_ma      10.76                        reported
ss_bcs_1v08_cold  s11            s11_hg_db           -15.98  <= -10               pass
ss_bcs_1v08_cold  s11            s11_lg_db           -14.95  <= -10               pass
ss_bcs_1v08_cold  cmfb           phase_margin_deg    61.02   >= 45                pass
ss_bcs_1v08_cold  cmfb           loop_gain_dc_db     32.73                        reported
ss_bcs_1v08_cold  conversion     gain_hg_db          21.25   >= 16                pass
ss_bcs_1v08_cold  conversion     gain_lg_db          11.65                        reported
ss_bcs_1v08_cold  conversion     gain_step_db        9.608   8 to 12              pass
ss_bcs_1v08_cold  conversion     power_hg_mw         11.76   <= 26 (tt only)      reported
ss_bcs_1v08_cold  conversion     quad_p_hg_ma        0.7796  0.5 to 1.1 (target)  pass
ss_bcs_1v08_cold  conversion     quad_vds_min_hg_mv  206.1                        reported
ss_bcs_1v08_cold  conversion     quad_vds_min_lg_mv  243.7                        reported
ss_bcs_1v08_cold  bias_headroom  iref_ua             40.51                        reported
ss_bcs_1v08_cold  bias_headroom  margin_min_mv       281     >= 100 (target)      pass
ss_bcs_1v08_cold  bias_headroom  degen_margin_mv     310.4                        reported
ss_bcs_1v08_hot   startup        iref_ua             67.63   >= 10                pass
ss_bcs_1v08_hot   startup        quad_p_fast_ma      1.167   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   startup        quad_n_fast_ma      1.167   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   startup        supply_fast_ma      17.44                        reported
ss_bcs_1v08_hot   s11            s11_hg_db           -18.97  <= -10               pass
ss_bcs_1v08_hot   s11            s11_lg_db           -12.58  <= -10               pass
ss_bcs_1v08_hot   cmfb           phase_margin_deg    63.42   >= 45                pass
ss_bcs_1v08_hot   cmfb           loop_gain_dc_db     28.16                        reported
ss_bcs_1v08_hot   conversion     gain_hg_db          19.71   >= 16                pass
ss_bcs_1v08_hot   conversion     gain_lg_db          9.541                        reported
ss_bcs_1v08_hot   conversion     gain_step_db        10.17   8 to 12              pass
ss_bcs_1v08_hot   conversion     power_hg_mw         19      <= 26 (tt only)      reported
ss_bcs_1v08_hot   conversion     quad_p_hg_ma        1.242   0.5 to 1.1 (target)  FAIL
ss_bcs_1v08_hot   conversion     quad_vds_min_hg_mv  201.8                        reported
ss_bcs_1v08_hot   conversion     quad_vds_min_lg_mv  238.2                        reported
ss_bcs_1v08_hot   bias_headroom  iref_ua             67.63                        reported
ss_bcs_1v08_hot   bias_headroom  margin_min_mv       150.9   >= 100 (target)      pass
ss_bcs_1v08_hot   bias_headroom  degen_margin_mv     150.9                        reported
ff_wcs_1v32_cold  startup        iref_ua             36.38   >= 10                pass
ff_wcs_1v32_cold  startup        quad_p_fast_ma      0.7629  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  startup        quad_n_fast_ma      0.7629  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  startup        supply_fast_ma      12.2                         reported
ff_wcs_1v32_cold  s11            s11_hg_db           -14.24  <= -10               pass
ff_wcs_1v32_cold  s11            s11_lg_db           -16.81  <= -10               pass
ff_wcs_1v32_cold  cmfb           phase_margin_deg    59.81   >= 45                pass
ff_wcs_1v32_cold  cmfb           loop_gain_dc_db     32.68                        reported
ff_wcs_1v32_cold  conversion     gain_hg_db          24.17   >= 16                pass
ff_wcs_1v32_cold  conversion     gain_lg_db          14.63                        reported
ff_wcs_1v32_cold  conversion     gain_step_db        9.543   8 to 12              pass
ff_wcs_1v32_cold  conversion     power_hg_mw         16.24   <= 26 (tt only)      reported
ff_wcs_1v32_cold  conversion     quad_p_hg_ma        0.8173  0.5 to 1.1 (target)  pass
ff_wcs_1v32_cold  conversion     quad_vds_min_hg_mv  173.5                        reported
ff_wcs_1v32_cold  conversion     quad_vds_min_lg_mv  224.9                        reported
ff_wcs_1v32_cold  bias_headroom  iref_ua             36.38                        reported
ff_wcs_1v32_cold  bias_headroom  margin_min_mv       199     >= 100 (target)      pass
ff_wcs_1v32_cold  bias_headroom  degen_margin_mv     658                          reported
================  =============  ==================  ======  ===================  ========
