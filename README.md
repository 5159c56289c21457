# MACWIN

MACWIN is a differential 2.4 GHz LNA-mixer on IHP SG13G2, the first stage of
a low-IF IEEE 802.11b/g receiver. It converts the antenna signal to a 100 MHz
IF with a mode pin that selects a high-gain, low-noise mode or a low-gain,
high-linearity mode. The supply is 1.08 to 1.32 V over -40 to 85 C.

A differential, inductively degenerated cascode LNA drives a Gilbert mixer
through AC coupling. The mixer uses current injection: PMOS sources feed
60% of the transconductor current into the quad's common-source nodes, so
the quad switches a small current with a small overdrive, and a lumped
inductor in series with a MIM capacitor resonates out the capacitance at
those nodes. This is the technique of "A CMOS low-noise amplifier-mixer with
low noise figure and high conversion gain for WLAN applications" (Zandian and
Bijari, University of Birjand, in Persian), section 3. The quad drives a PMOS
active load with resistive common-mode feedback, and PMOS source followers
drive the next stage. A beta multiplier with start-up biases every block.

The injection is mirrored from a replica of one eighth of a side inside the
core. Its quad pair is driven by the running LO and its transconductor
finger follows the core's gates, so it sits at the core's own drain
voltages, and its quad current drives the injection diode. The quad current
is therefore a fixed share (0.4) of the transconductor's own current, not
the difference of two currents mirrored at different drain voltages.

```
 rf_p/rf_n --C--Lg--[LNA]-- lna_p/lna_n --C--[mixer core]-- mix_p/mix_n --C--[IF buffer]-- if_p/if_n
  (100 ohm)        Ld tank  |              | Gm pair    |                      PMOS followers
                   hg --> steering          | injection  |<-- lo_p/lo_n (series MIM)
                                            | quad       |
                             Lres + C ======| s_p, s_n   |  PMOS load + CMFB resistors + level shift
 bias: beta multiplier + start-up --> v_lna, v_gm (replica stack), v_lo, shift, v_sf, sf
```

In low-gain mode, steering cascodes of 3.5 times the main cascodes' width
take most of the signal current to the supply. The LNA's input devices do not
change between modes, so the input match holds in both.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | RF input, 100 ohm differential, AC coupled on chip |
| lo_p, lo_n | in | LO input, 400 mV peak differential from 2 x 50 ohm, AC coupled on chip |
| if_p, if_n | out | IF output, for 1 pF and 10 kohm to vss on each side |
| hg | in | Mode, CMOS level: high selects high gain, low selects low gain |
| vdd_bias | supply | Bias block, 1.2 V nominal |
| vdd_lna | supply | LNA, 1.2 V nominal |
| vdd_mixer | supply | Mixer core's injection sources and its replica's sense mirrors, 1.2 V nominal |
| vdd_load | supply | Mixer core's PMOS load, which also feeds the level shift, 1.2 V nominal |
| vdd_buffer | supply | IF buffer, 1.2 V nominal |
| vss | supply | Ground, shared by every block |

Each block has its own supply pin, and you join them at the pads. The
testbenches join them in the bench fixture through 0 V sources, so that
every current is read as a supply current: the bias reference is the bias
supply's current over the 9.75 reference units it feeds, and the quad
current a side is half the load supply's current less the level shift's one
unit. No testbench reads a device current, because extraction renumbers
devices, and `tests/test_decks.py` fails on any deck that does.

## Results

Every row of the specification that the transistors hold is judged by
`signoff run signoff/macwin.toml` at the four corners: tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C),
with the passives at their worst or best case to match. In that run the bias
block, the LNA core, the mixer core and the IF buffer are their drawn
layouts, extracted with capacitance only, and the inductors, the mixer's
coupling parts and the wires between the blocks are schematics with the
kit's wire-load estimates. The figures below come from runs of the same
testbenches with the same seeds, named in the "Run" column, and the CI run
gave the same verdicts. For a user of the IP, the
[datasheet](doc/datasheet.rst) gives the ports, the operating conditions, the
input match with pad capacitance and every figure at the four corners on the
schematics and with every block extracted, each with the run that made it.

| Figure | Limit | Result | Worst at | View | Run |
|---|---|---|---|---|---|
| Conversion gain, high gain | at least 16 dB | 18.8 to 21.8 dB | ss_cold | extracted | `make datasheet_records` |
| Gain step between modes | 8 to 12 dB | 9.7 to 10.3 dB | ss_cold | extracted | `make datasheet_records` |
| S11 from 2.3 to 2.5 GHz, high gain | at most -10 dB | -14.5 to -13.5 dB | ss_cold | extracted | `make datasheet_records` |
| S11 from 2.3 to 2.5 GHz, low gain | at most -10 dB | -18.4 to -14.9 dB | ss_cold | extracted | `make datasheet_records` |
| S11 with 200 fF of pad a pin, both modes | at most -10 dB (the project's aim) | -18.7 to -13.4 dB | ss_hot, low gain | extracted | `make s11_pads` |
| LO-to-RF isolation at 2.3 GHz, worst of 10 mismatch samples | at least 40 dB | 107.4 dB | ss_hot, sample 9 | extracted | `make datasheet_records` |
| Supply power, high gain, every supply, tt | at most 26 mW | 19.7 mW | tt | extracted | `make datasheet_records` |
| Bias reference after supply ramps of 10 ns and 10 us | at least 10 uA | 31.1 to 51.4 uA | ss_cold | extracted | `make datasheet_records` |
| Common-mode loop phase margin, whole circuit | at least 45 deg | 83.9 to 86.3 deg | ss_cold | extracted | `make datasheet_records` |
| Load saturation margin, LO running, against half the low-gain IF swing plus 50 mV (56 to 59 mV) | none (the project's aim) | 92.1 to 174.8 mV | tt | extracted | `make datasheet_records` |
| Quad saturation margin, LO running, against the same | none (the project's aim) | 114.2 to 215.8 mV | ss_hot | extracted | `make datasheet_records` |
| Quad current a side, LO running, from the load supply | 0.5 to 1.1 mA (the project's window) | 0.62 to 1.05 mA | ss_hot | extracted | `make datasheet_records` |
| IF offset, sigma of 10 mismatch samples | reported | 0.42 to 0.61 mV | ff_cold | extracted | `make datasheet_records` |
| Mix offset, sigma of 10 mismatch samples | reported | 0.38 to 0.49 mV | ss_hot | extracted | `make datasheet_records` |
| S11, drawn LNA core alone, high gain | at most -10 dB | -14.4 to -13.4 dB | ff_cold | LNA core extracted | `signoff run signoff/lna_core.toml` |
| S11, drawn LNA core alone, low gain | at most -10 dB | -18.4 to -14.9 dB | ss_cold | LNA core extracted | `signoff run signoff/lna_core.toml` |
| Bias reference, drawn bias block alone | at least 10 uA | 31.1 to 51.4 uA | ss_cold | bias extracted | `signoff run signoff/bias.toml` |
| Common-mode loop phase margin, drawn mixer core alone | at least 45 deg | 84.4 to 86.7 deg | ss_cold | mixer core extracted | `signoff run signoff/mixer_core.toml` |
| Conversion gain, high gain, drawn IF buffer alone | at least 16 dB | 20.8 to 23.4 dB | ss_cold | IF buffer extracted | `signoff run signoff/if_buffer.toml` |
| Block areas | reported | bias 4,982 um2, LNA core 27,011 um2, mixer core 4,988 um2, IF buffer 7,104 um2 |  | layout | `signoff run` of each block's configuration |
| Current density at ff, 85 C, 1.32 V, low-resistance passives, every drawn block | 1 mA/um and 0.2 mA a via (assumed) | none over, highest 95% (the LNA's cascode strap and the mixer core's injection s_p strap) |  | layout and schematic | `make current_density` |
| LNA gain, RF pins to transconductor gates, high gain | none | 12.8 to 14.8 dB | ss_cold | extracted | `signoff sim signoff/macwin.toml lna` |
| LNA spot noise figure at 2.4 GHz, referred to 290 K, from .noise | none | 1.6 to 2.6 dB | ss_hot | extracted | `signoff sim signoff/macwin.toml lna` |
| DSB noise figure, high gain, estimate from .noise | at most 7 dB (stretch 5.5 dB) | 3.1 to 3.9 dB | ss_hot | model | `signoff sim signoff/macwin.toml model` |
| SSB noise figure, high gain, estimate from .noise | none | 6.1 to 7.3 dB | ss_hot | model | `signoff sim signoff/macwin.toml model` |
| IIP3, low gain, referred to 100 ohm | at least -15 dBm | -3.4 to -1.1 dBm | ss_cold | model | `signoff sim signoff/macwin.toml model` |
| Model conversion gain less the transistors', high gain | within 1 dB | -0.20 to -0.09 dB | ss_cold | model against extracted | `signoff sim signoff/macwin.toml model` |
| DSB noise figure, low gain, estimate from .noise | none | 10.5 to 11.6 dB | ss_cold | model | `signoff sim signoff/macwin.toml model` |
| IIP3, high gain, referred to 100 ohm | none | -14.1 to -11.3 dBm | ff_cold | model | `signoff sim signoff/macwin.toml model` |
| Source tank resonance, averaged over the LO cycle | within 5% of 2.4 GHz (the project's aim) | 2.32 to 2.43 GHz | ss_hot | model against extracted | `signoff sim signoff/macwin.toml model` |

The LO drive and compression records and the isolation floor are below.

The isolation is a real leak, not the simulator's floor. `make
isolation_floor` runs the isolation testbench at tt without mismatch and in
its 10 samples, each at the testbench's tolerances and at two tighter sets,
and takes the leak's change between them as the floor. On the fourth
release's circuit, with the mixer core alone extracted, it gave 178.4 dB
without mismatch over a floor of 204.7 dB, and every sample lay 46 dB or more
above its floor. It has not been run again with every block drawn. The worst
sample with every block extracted is 107.4 dB at ss_hot (`make
datasheet_records`).

The IF outputs are AC coupled, so the IF offset is the buffer's own. It is
the settled differential output at the operating point, and its sigma over
the 10 samples is 0.56 mV at tt, 0.42 mV at ss_cold, 0.44 mV at ss_hot and
0.61 mV at ff_cold with every block extracted. The mix offset is the mean of
mix_p - mix_n with the LO running, which the quad pairs set. Its sigma is
0.43, 0.39, 0.49 and 0.38 mV at the same corners.

### Model

The DSB noise figure, the low-gain IIP3 and the model's agreement with the
transistors are judged on the Python model, `macwin/model.py`. The model
testbench, `python3 -m macwin.model_bench`, is one command bench of
`signoff/macwin.toml` that simulates the blocks at the corner with every
block extracted and composes them:

| Parameter | Block simulation |
|---|---|
| LNA gain and noise at the transconductor gates, both modes, in the signal (2.4 GHz) and image (2.2 GHz) sidebands | AC and .noise of the front end with the LO at rest |
| Conversion transconductance, the first Fourier coefficient of the gates-to-mix transconductance over the LO cycle | operating point and AC at 32 frozen LO phases taken from a transient of the LO at the quad gates |
| Load at the IF and buffer gain | AC at the same phases with a test current into the mix nodes |
| Mixer and buffer output noise, averaged over the LO cycle | .noise at the same phases |
| s-node capacitance and source tank resonance | AC at the same phases with a test current into the s nodes |
| LNA third-order term, both modes | two-tone transient of the front end with the LO at rest |
| Mixer and buffer third-order term | two-tone transient of the mixer and buffer with the LO running |

A frozen phase holds each quad gate at its LO value through a DC offset on
its bias return (the lo_bias_p and lo_bias_n ports of mixer_open), so the
gates keep the real LO divider at RF. ngspice has no periodic noise analysis
and its devices are silent in transient, so the noise figure is an estimate
from .noise at frozen LO phases, and every noise factor is referred to a
source at 290 K. The conversion gain is the LNA gain times the conversion
transconductance times the load times the buffer gain, and the testbench
compares it with its own transistor conversion run at the same corner.
`gain_error_db` is the magnitude of the difference, because the row holds
the model within 1 dB either way, and `gain_difference_hg_db` prints it
signed (model less transistors). The IIP3 adds the stages' third-order
terms in voltage, referred to 100 ohm at the RF pins. With every block
extracted the testbench takes about 19 CPU minutes at tt, most of it
in its transient runs (about 4.5 minutes with the mixer core alone
extracted). It keeps
32 frozen phases, because fewer save little of that time and move the
model's gain, as the Model testbench cost section of the
[CI runs](doc/ci.rst) shows.

`make model_records` set the model beside transistor runs at tt on the
fourth release's circuit, with the mixer core alone extracted, and has not
been run again with every block drawn. The [model records](doc/model_records.rst) give every
figure. The input 1 dB compression point is -23.2 dBm (model) against
-22.3 dBm (transistors) in high gain and -11.6 against -11.8 dBm in low gain,
so in high gain the model lies 0.95 dB below the transistors, inside the
1 dB that the gain is held to. Over 2.4 to 2.5 GHz the model's gain lies
0.07 to 0.16 dB below the transistors' in high gain. Its low-gain IIP3 lies
0.03 dB (tt) and 2.37 dB (ss_cold) above the transistor two-tone of `make
two_tone`, and between 0.54 dB below and 0.66 dB above the transistors over
tone levels of -33 to -17 dBm at tt. At ss_cold the quad keeps 129 mV of
drain-source voltage in that two-tone run, so the gap is not the quad
leaving saturation, and no run here has found its cause. The model is
optimistic there, and the transistor two-tone at ss_cold (-5.4 dBm) still
lies 9.6 dB inside the specification's -15 dBm.

`make lo_drive` and `make compression` ran the transistors at the four
corners on the fourth release's circuit, with the mixer core alone
extracted, outside CI, and have not been run again with every block drawn. `python3 -m macwin.drive_records
summary lo_drive TABLE` (or `compression`) prints the summary of either
table.

| Record | Third release | Fourth release | Aim |
|---|---|---|---|
| High-gain gain rise from 320 to 500 mV of LO | 2.1 (ss_cold) to 3.5 dB (ss_hot) | 0.43 (ff_cold) to 0.72 dB (ss_hot) | within 1 dB at every corner |
| Gain lost to 100 ps LO edges at 400 mV, high gain | 0.5 to 0.6 dB | 0.01 to 0.18 dB | none |
| Low-gain input P1dB | -18.3 (ss_hot) to -16.9 dBm (ff_cold) | -13.2 (ss_hot) to -7.5 dBm (ss_cold) | -14 dBm or more at every corner |
| High-gain input P1dB | -27.5 (ss_hot) to -26.9 dBm (ss_cold) | -23.3 (ss_hot) to -18.3 dBm (ss_cold) | none |

The third release's tables are kept as `doc/records/lo_drive_release3.csv`
and `doc/records/compression_transistor_release3.csv`, and the fourth
release's are `doc/records/lo_drive.csv` and
`doc/records/compression_transistor.csv`. Both aims were met at every corner
in the fourth release.

![IF spectrum at tt](doc/datasheet_if_spectrum.png)

The IF spectrum above comes from the conversion run at tt of `make
datasheet_records`, with every block extracted. The IF tone at 100 MHz is
21.8 dB above the RF at the pins in high gain and 11.8 dB in low gain.

### Crossings

`make crossings` runs the startup, s11, cmfb, conversion and bias headroom
testbenches once at seven crossings of the supply, temperature and passive
ranges with every block extracted, outside CI, and `doc/crossings.rst`
records every figure. Every locked limit holds at every crossing. The least
conversion gain, 18.8 dB, comes at ss, 1.08 V and -40 C, the gain step spans
9.7 to 10.6 dB, and the worst S11 is -12.8 dB in high gain at ff with
high-resistance rppd, 1.32 V and -40 C, and -14.9 dB in low gain at ss,
1.08 V and -40 C. Three of the project's own targets are missed there, and
each stands in `signoff/pending`: the quad current rises to 1.41 to 1.52 mA
at the three hot crossings with low-resistance rppd, above its 1.1 mA
window, the load and quad margins fall to 29 to 56 mV at the two fast hot
crossings, and the level-shift sink is 34 mV inside triode at ss, 1.08 V and
85 C with low-resistance rppd.

### Mode switch

`make mode_switch` switches hg to low gain and back with the LO running, at
the four corners, and prints the quad current, its
step and its settling, the load and quad margins, and the common modes.

| Figure | Result | Aim |
|---|---|---|
| Quad current within 1% of its settled value, after a switch either way | 27 to 45 ns | two IF periods (20 ns) |
| Quad current step, period-averaged | -0.31 to +0.18 mA | none |
| Least load margin after a switch to high gain | -56.2 mV (ff_cold) to 102.6 mV (ss_cold) | above half the low-gain IF swing plus 50 mV |

These figures come from the fourth release's circuit, with the mixer core
alone extracted. The record has not been run again with every block drawn.

The LNA's output level steps by 5 to 12 mV between the modes, because Ld's
series resistance carries a different current in each, and the coupling
MIMs pass the step to the transconductor gates. Within about 1 ns the mix
common mode jumps by up to 163 mV, faster than the common-mode loop follows,
and at tt and ff_cold the load leaves saturation for about 2 ns. Both misses
stand in `signoff/pending`.

## Layout

Every leaf block is drawn: the bias block, the LNA core, the mixer core and
the IF buffer. The inductors (Lg, Ls, Ld and Lres), the mixer's coupling
MIMs and gate-bias resistors and the tank's series MIM stay in the
schematics above the leaf blocks, with wire-load estimates on the nets out to
them and between the blocks (`circuits/interconnect.spice`). Each block has
a short script under `layout/` built on the shared primitives of
`layout/drawing.py`, and `make gds` writes each GDS under `build/gds/`. Each
has its own configuration of kind analog that holds it to the kit's DRC, to
its schematic by LVS, extracts it with capacitance only and judges its own
locked row on it.

| Block | Script | Size | Area | Devices after extraction | Configuration and row |
|---|---|---|---|---|---|
| Bias | `layout/bias.py` | 66.0 x 75.5 um | 4,982 um2 | 182 MOS fingers, 15 rppd, 2 MIM | `signoff/bias.toml`, start-up |
| LNA core | `layout/lna_core.py` | 223.6 x 120.8 um | 27,011 um2 | 288 MOS fingers, 14 rppd, 8 MIM | `signoff/lna_core.toml`, S11 in both modes |
| Mixer core | `layout/mixer_core.py` | 60.8 x 82.1 um | 4,988 um2 | 279 MOS fingers, 23 rppd | `signoff/mixer_core.toml`, common-mode loop phase margin |
| IF buffer | `layout/if_buffer.py` | 172.3 x 41.2 um | 7,104 um2 | 112 MOS fingers, 12 rppd, 2 MIM | `signoff/if_buffer.toml`, conversion gain |

The device counts, read from the extracted netlists of the conversion runs
of `make datasheet_records`, include the shorted dummies, which the
extraction keeps. The extraction gives each PCell finger a device of its own, so the LNA
and the buffer were given fewer, wider fingers than before they were drawn
(7.5 to 10.5 um in the LNA, 10 to 12 um in the buffer) with the same total
widths.

### Mixer core

![Mixer core layout](doc/mixer_core_layout.png)

`layout/mixer_core.py` draws the mixer core with the kit's PCells and
`make gds` writes `build/gds/mixer_core.gds`, 60.8 x 82.1 um (4,988 um2). One
table at the top of the script, `DEVICES`, gives every device its PCell,
width, length, fingers, the number of unit PCells it is drawn as and its
nets. Every row is placed from that table and centred on one vertical axis,
and every row or group of units ends in a dummy at each side:

| Row, bottom up | Order, left to right | Units |
|---|---|---|
| Transconductor | dummy, gn, gp, gp, gn, gr, gp, gn, gn, gp, dummy | 4 a side, the replica's one at the centre |
| Quad | dummy, q1, q2, q3, q4, qr1, qr2, qr2, qr1, q4, q3, q2, q1, dummy | 2 a device, the replica's pair in one-finger units at the centre |
| Sense, n-well on vdd | dummy, rd, rm, rm, rd, dummy | 2 a device |
| Sense NMOS, beside the sense row | dummy, nd, nm, dummy on the left, its mirror image on the right | 1 a device each side |
| Injection, n-well on vdd | dummy, ip, in, ir, inj, ir, inj, ir, in, ip, dummy | 2 a side, the diode and the replica's injection in one-finger units |
| Resistor band | dummy, rcp, rcn, dummy on the left, its mirror image on the right, and the divider between them | 2 a side |
| Divider, in the resistor band | dummy, return1, shift1, return2, shift2, ..., shift6, return7, dummy | 13 unit segments |
| Load, two rows, n-well on vdd_load | dummy, lp, ln, ln, lp, dummy | 4 a side |
| Level-shift columns, n-wells on cm_tap, beside the first load row | dummy, shift, dummy each side | 2 |

Here gr, qr1, qr2, ir, rd, rm, nd and nm are the replica devices xmgr,
xmqr1, xmqr2, xmir, xmrd, xmrm, xmnd and xmnm, and shiftN and returnN are the
divider's xrshiftN and xrreturnN. The transconductor's halves are not mirror
images, so that an s_n vertical is outermost on one side and an s_p vertical
on the other, each beside a mix vertical of the other side. Both divider legs
alternate in one palindromic order, so they share one centroid, and each leg
is a chain that joins its segments at their heads, the xrreturn joints in
Metal1 just outside the heads and the xrshift joints in Metal2 on them.

The vss rail runs along the bottom, a substrate-tie ring closes round the
NMOS rows, vdd's tie lies between the sense and injection rows and
vdd_load's between the two load rows. The rails are 4.8 um (vss), 3.2 um
(vdd) and 2.0 um (vdd_load) wide, so that each carries half its supply's
current beside its label, where the whole current is taken to enter. Each
transconductor unit has its own s vertical in Metal3 straight up to the
quad's and the injection row's s straps, and the replica's s_rep vertical
runs up the axis in the same way. The replica's d_rep rises from the quad's
centre to the sense row, and inj from the NMOS sense pair on each side to
the injection row's gate strap. The LO gates enter at the bottom of the quad on two straps that run under
the same units, between vss shields, and the quad's straps run mix_p, s_p,
s_n, mix_n between two vss shields, so that each s strap has one mix strap
beside it. In the injection row thin vdd straps lie above and below the s
straps. The dummy resistors have their heads joined and tied to a substrate
tie under the resistor band, so they sit at vss.

`signoff extract signoff/mixer_core.toml` writes the extracted netlist
alone, and the [design notes](doc/design_notes.rst) give its couplings at
the quad.

### LNA core

![LNA core layout](doc/lna_core_layout.png)

The MIM capacitors take most of the LNA core's area. The two 67 um input
capacitors stand beside the transistors, and the other six form a row above
them. The transistors are mirrored about one vertical axis, with side p on
the right.

| Row, bottom up | Order, left to right | Units |
|---|---|---|
| Replica | dummy, replica, dummy | 1, on the axis |
| Input pair, two rows | dummy, in_n, in_p, dummy, then dummy, in_p, in_n, dummy | 2 a side, 26 fingers of 7.5 um |
| Cascodes, two rows | dummy, main_n, steer_n, steer_p, main_p, dummy, then p and n swapped | 2 a device |
| Shunt resistors, two rows | dummy, shunt_p, shunt_n, dummy, then p and n swapped | 2 a side, 7 by 5 um |
| Mode inverters, beside the shunts | dummy, NMOS, dummy and dummy, PMOS, dummy, mirrored | 1 a device |
| Gate bias resistors, beside the input capacitors | dummy, bias, dummy, mirrored | 1 a side |

Each matched pair is a cross quad, so both sides share one centroid on the
axis, and the mirror maps one side onto the other. The input gates are
contacted at both ends. The gate strips that face each other between the
input rows cross on two Metal2 straps, and the steering gates cross the same
way between the cascode rows. Sources and drains rise from Metal2 straps to
Metal3 tracks over the input units, and Metal4 buses join each net's two
tracks across the axis, so both sides have equal wiring to the source, gate,
in and out ports. A substrate-tie ring with strips below, between and above
the row pairs keeps every N+ area within 20 um of a tie. rf, in, gate,
source, out and vdd are labelled on Metal3, v_lna and hg on Metal2 and vss
on Metal1, and the inner nets cascode_p, cascode_n, steer_p and steer_n
carry labels for the current-density check.

### Bias block

![Bias block layout](doc/bias_layout.png)

Every matched group of the bias block is centred on one vertical axis, and
every row ends in a dummy at each side.

| Row, bottom up | Order, left to right | Units |
|---|---|---|
| Band, left | start-up pair (dummy, xmsense, xmstart, dummy) with the pull-up above it in its own n-well, then the LO diode (dummy, xmplo, dummy) in its own n-well | 1 a device |
| Band, centre | dummy, lom, lot, lom, lot, lom, lot, lom, dummy | 15.375 um segments, 3 of xrlot, 4 of xrlom |
| Band, right | replica stack (dummy, xmnqr, xmngr, dummy), xrvsf and xrdegen, each between dummies | 1 a device |
| nref | shift, nref, nlo, nref, nlo, shift, nlo, nref, shift, nlo, shift, nref, shift, nref, nlo | 5 single fingers a device |
| nb, two rows | upper: degen, sf1, degen, ref, degen, sf2, degen; the lower row reversed | two-finger units, 8 of xmdegen, 2 of the others |
| PMOS on pb, five rows in one n-well | each row below the centre row is its mirror row reversed | three-finger units, 4 of each 48 um device, 11 of xmpqr |

xrlot is drawn as three 15.375 um segments, 46.125 um against the
schematic's 46 um (0.27% long, within LVS's tolerance for merged series
resistors), so that both legs of the LO divider use one segment. The vss
rail and its substrate tie run along the bottom, with tie strips between the
nref and nb rows and between the nb rows and the PMOS well. The PMOS well has
a tie at its foot as well as the vdd rail's at its top, because the array is
taller than LU.a allows from one tie. The two MIMs (xclo, xcgm) lie over the
band and the NMOS rows, their bottom plates on the vss rail. v_lna, v_gm,
v_lo and v_sf are labelled on Metal3, shift and sf on Metal2, and the inner
nets (pb, nb, nref, degen, lo_ref, start, s_b and the divider's joints) for
the current-density check.

### IF buffer

![IF buffer layout](doc/if_buffer_layout.png)

The current sources and their diode stand in one row in an n-well on vdd, in
the order dummy, sp, sn, diode, sn, sp, dummy, so both sources share one
centroid with the diode on the axis. Each follower unit stands in an n-well
of its own below the source unit that feeds it, in the order fp, fn, fn, fp
with a dummy at each end, and an n-well tie at the top of each well ties it
to its output. Each gate bias resistor is a chain of four 25 um rppd
segments, the p bank left of the axis and the n bank right, each coupling
MIM beyond its bank. vss runs along the bottom on a substrate tie and vdd
along the top on the sources' n-well tie. Each output runs in Metal3 from its
source unit straight down to its follower's tie. in_p and in_n are labelled
on the MIMs' Metal5 bottom plates and the other ports on Metal2. The
extraction reports no well capacitance, so the followers' n-well to
substrate (about 228 um2 a side) stays a 40 fF load a side in
`circuits/interconnect.spice`.

### Matching

No sign-off check looks at common centroid, so `python3 -m macwin.matching
build/gds/CELL.gds CELL` checks it on each GDS. It reads every nmos, pmos,
rppd and cmim instance of the top cell and the name text that the script
places on each. Exactly one text must sit on each instance and each text on
exactly one instance, and a text names a device's unit (`xmq1.a`) or a dummy.
A text on a MIM counts only where no transistor or resistor lies under it,
because the MIMs lie over other devices in the bias block. The check measures
each unit's size in the cell itself (w, l and ng from its gates, or w and l of
a resistor body) and takes its orientation from the instance. It then
requires that every device has all its units, of one size and orientation,
and that every row of transistors and resistors ends in a dummy at each side.
A row is the units that overlap in height and stand within 1.2 um of each
other, so a row is judged on its own ends. Each matched group below must
have units of one size and orientation and its members on one centroid
within one grid step (0.005 um) on the block's axis. A member of two devices
in parentheses pools their units, for pairs mirrored about the axis rather
than interleaved. The listed axis devices must lie centred on the axis.

| Block | Group | Devices |
|---|---|---|
| Bias | Beta multiplier PMOS mirror | xmpdiode, xmpref |
| Bias | PMOS copies on pb | xmpdiode, xmlna1, xmlna2, xmvsf, xmpnref, xmpqr |
| Bias | Beta multiplier NMOS pair | xmref, xmdegen |
| Bias | NMOS copies on nb | xmref, xmsf1, xmsf2 |
| Bias | NMOS copies on nref | xmnref, xmshift, xmnlo |
| Bias | LO divider | xrlot, xrlom |
| LNA core | Input pair, main cascode pair, steering pair, shunt resistors | xm_in_p and xm_in_n, xm_main_p and xm_main_n, xm_steer_p and xm_steer_n, xr_shunt_p and xr_shunt_n |
| LNA core | Input, tank and steering-gate MIMs | (xc_in_p, xc_in_n), (xc_tank_p, xc_tank_n), (xc_steer_p, xc_steer_n) |
| LNA core | On the axis | xm_replica |
| IF buffer | Follower pair, source pair | xmfollow_p and xmfollow_n, xmsource_p and xmsource_n |
| IF buffer | Gate resistors, coupling MIMs | (xrgate_p, xrgate_n), (xccouple_p, xccouple_n) |
| IF buffer | On the axis | xmdiode |
| Mixer core | On the axis | xmgr, xmshift |

The mixer core's groups:

| Group | Devices |
|---|---|
| Quad | xmq1, xmq2, xmq3, xmq4 |
| Quad pairs | xmq1 and xmq2, xmq3 and xmq4 |
| Replica quad pair | xmqr1, xmqr2 |
| Transconductor pair | xmgp, xmgn |
| Injection pair | xmip, xmin |
| Injection diode and replica injection | xminj, xmir |
| Sense pairs | xmrd and xmrm, xmnd and xmnm |
| Load pair | xmlp, xmln |
| CMFB resistors | xrcp, xrcn |
| Level-shift divider | xrshift1 to xrshift6, xrreturn1 to xrreturn7 |

The layout fault, `tests/faults/quad_half_swapped.patch`, swaps two quad
halves in the placement list. DRC and LVS pass on it, and the matching check
catches it.

### Current density

No sign-off check looks at DC current density either. `make current_density`
checks each drawn block in turn. For each it simulates the whole circuit at
ff, 85 C and 1.32 V with low-resistance passives
(`benches/current_density_CELL.spice`) and reads the current into every port
of the block. It then reads nothing from the GDS but its mask shapes and its
labels (the Metal1 to Metal3 label layers), which name the ports and the
block's inner nets. It traces each net through the metals and vias,
finds every MOS finger (GatPoly over Activ, PMOS under pSD) and rppd resistor
with its terminal nets, and looks each one up in a table at the top of
`macwin/current_density.py` that gives, for each block, the branch current
for a device's gate and terminal nets. A branch is shared among its fingers by width and spread
evenly over the contacts of each source and drain stripe. Each net is then
solved as a mesh of metal tiles and vias at the kit's typical resistances, and
every metal cross-section and every via cluster is checked:

| Layer | Resistance | Limit at 125 C (assumed) |
|---|---|---|
| Metal1 | 0.110 ohm/sq | 1 mA per um of width |
| Metal2 to Metal5 | 0.088 ohm/sq | 1 mA per um of width |
| Via1 to Via4 | 9 ohm a via | 0.2 mA a via |
| TopMetal1, TopMetal2 and their vias | 0.018 and 0.011 ohm/sq, 2.2 and 1.1 ohm a via | none, so current on them fails the check |

The branches come from the port currents alone. In the mixer core the vdd
port feeds only the mirrors, so it carries 28.5 Q, where Q is the replica's
quad current:

| Branch | Devices | Current each |
|---|---|---|
| Transconductor, a side | xmgp, xmgn | half of the vss port's current less 4.5 Q |
| Replica transconductor | xmgr | 2.5 Q |
| Injection, a side | xmip, xmin | 12 Q |
| Replica injection | xmir | 1.5 Q |
| Injection diode and sense mirrors | xminj, xmrd, xmrm, xmnd, xmnm | Q |
| Quad, a device | xmq1 to xmq4 | half of its side's transconductor current less 12 Q, with the LO at rest |
| Replica quad, a device | xmqr1, xmqr2 | Q / 2 |
| Load, a side | xmlp, xmln | half of the vdd_load port's current |
| CMFB, a side | xrcp, xrcn | half of the cm_sense port's current |
| Level shift, each path | xmshift, each divider segment | the shift port's current |

The limits are an assumption, because the kit's process specification cannot
be read here. Two more assumptions are made. A net's current leaves or enters
at its label, so a supply's whole current is taken to enter its rail at the
label, because the route above the blocks is not drawn yet. In the mixer
core the port currents do not show how the level shift's current divides
between its diode and its divider, so each path is given all of it. The
check refuses, with one line, a
missing or unreadable GDS or port table, a missing top cell, a port or device
terminal net that carries current without a label, a device that the table
does not cover, port currents that do not sum to zero, a bias that did not
start and port currents that leave no current for the quad.

No element of any block is over the limit (`make current_density`):

| Block | Highest use | Where |
|---|---|---|
| Bias | 77% | the lo_ref Via2 (0.155 mA), which carries the LO branch's current counted on both of its paths; the worst element with its own current is the replica finger's source stub at 71% |
| LNA core | 95% | a cascode_n Metal2 strap (1.20 mA on 1.26 um), where the steering device is given the whole input current so that both modes are covered |
| Mixer core | 95% | the injection row's s_p strap (1.09 mA on 1.15 um of Metal2) |
| IF buffer | 87% | a follower's output stub (0.244 mA on 0.28 um of Metal1) |

In the mixer core the next are the single vias from the injection drain
stripes to their s straps (0.182 mA, 91%), the s_rep vertical between the
transconductor and quad rows (0.46 mA on 0.52 um, 88%) and the vss rail
beside its label (4.03 mA on 4.8 um of Metal2, 84%). A source stripe between
two injection fingers carries 0.182 mA, more than a 0.16 um stripe may, so
the injection row's source stripes are covered with 0.3 um of Metal1 over
their whole length. The planted fault `tests/faults/tie_single_via.patch`
cuts the mixer core's vdd and vdd_load tie arrays to one via each, which then
carries the whole supply current of its net, and
`tests/test_current_density.py` catches it. The same test file narrows an s
vertical to 0.2 um over 0.5 um in a copy of the GDS, and the check finds the
vertical's current on 0.20 um there. The other blocks' branch tables and
their assumptions are in `macwin/current_density.py`.

The specification asks for a script of the project's own that measures the
latch-up tie distance (LU.b) and the wide-line spacing rules (M1.e, Mn.e,
TM2.bR). That script is not written. signoff's DRC runs the kit's deck,
which holds these rules, and the project writes no check that signoff makes,
so they are checked only there.

## Getting started

You need ngspice 45, KLayout, Magic and netgen, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off
command, on the PATH. `make gds` stops with one line if `PDK_ROOT` is unset
or holds no `ihp-sg13g2/libs.tech/klayout` folder.
Two commands do the rest of the set-up and the work:

| Command | What it does |
|---|---|
| `make conversion` | Installs the Python packages, draws the blocks, converts a 2.4 GHz tone against a 2.3 GHz LO at tt in both modes with every block extracted, prints the conversion gain and leaves the IF spectrum in `build/if_spectrum.png` |
| `make test` | Installs the Python packages, draws the blocks, runs the unit tests with pytest and then `signoff run` on each configuration in `signoff/` |

The records below run outside CI. `JOBS=N` sets the cores that they use
(2 by default).

| Command | What it records |
|---|---|
| `make gds` | The drawn blocks, `build/gds/bias.gds`, `lna_core.gds`, `mixer_core.gds` and `if_buffer.gds` |
| `make layout_png` | `doc/CELL_layout.png` for each drawn block, rendered from its GDS |
| `make current_density` | Each drawn block's current density at the fast hot crossing, solved on the nets of its GDS, against the assumed DC limits |
| `make s11_pads` | The S11 and input impedance in both modes with 0, 100 and 200 fF from each RF pin to vss at the four corners, in `doc/records/s11_pads.md` |
| `make lna` | The LNA's gain, step and noise figure at every corner |
| `make two_tone` | The transistor two-tone run in low gain at tt and ss_cold |
| `make isolation_floor` | The isolation testbench's numerical floor at tt, without mismatch and in its samples |
| `make bias_headroom` | The reference current and the saturation margins of the beta multiplier, every copy of the reference and the transconductor gate-bias stack at 1.08 and 1.32 V, -40 and 85 C |
| `make crossings` | The shortest testbenches at the crossings of the ranges, in `build/crossings.rst` |
| `make mode_switch` | The quad current, its settling and the margins through a switch to low gain and back, at the four corners |
| `make model_records` | The model at the four corners in `doc/records/model.csv`, and at tt its gain compression (`doc/records/compression.csv`), low-gain IIP3 over tone level and gain over frequency beside transistor runs, in `doc/model_records.rst` |
| `make lo_drive` | The conversion gain in both modes at the four corners with the LO at 320, 400 and 500 mV peak differential and 50 ps edges, and at 400 mV with 100 ps edges, in `doc/records/lo_drive.csv` |
| `make compression` | The transistor gain compression in both modes at the four corners and each mode's input P1dB, in `doc/records/compression_transistor.csv` |
| `make datasheet_records` | The datasheet's testbenches at the four corners on the schematics and with every block extracted, gathered into `doc/records/schematic.csv` and `doc/records/extracted.csv`, with the S11 and IF spectrum plots |
| `make datasheet` | `doc/datasheet_results.rst` and the gain plot, from the recorded tables |
| `make datasheet_plots` | The plots that need the model's tables, `doc/records/model.csv` and `doc/records/compression.csv`, and fails while they are missing |

## Sign-off

`signoff` is a tool that the project needs and does not contain. Its last
line is the verdict, and only SIGNOFF PASS is signed off. The project has
five configurations. `signoff/macwin.toml` (kind models) judges every row of
the specification on the whole circuit with every leaf block extracted. One
configuration of kind analog for each leaf block holds the drawn block alone
to DRC, LVS and extraction and judges its own locked row there:
`signoff/bias.toml` (start-up), `signoff/lna_core.toml` (S11 in both
modes), `signoff/mixer_core.toml` (common-mode loop phase margin) and
`signoff/if_buffer.toml` (conversion gain). Their testbenches include the
schematics of the other blocks. The locked limits in `signoff/*.limits.toml`
are copied unchanged from the specification's own files.

The four block configurations end in SIGNOFF PASS. `signoff/macwin.toml`
meets every row of the specification at the four corners and ends in
SIGNOFF OPEN, because one planted fault is not caught and stands in
`signoff/pending` as a listed miss (below). `signoff/pending` also lists the
project's targets that the crossings and the mode-switch record miss and the
review items that later releases answer. The verdicts of the release runs
(`signoff run --release`) and the time of the whole CI run are kept in
`doc/ci.rst`.

Five faults are planted. The three circuit faults patch the layout scripts,
because a schematic patch no longer changes an extracted block, and signoff
draws the GDS again under each (`make gds`).
`tests/faults/startup_gate_on_nb.patch` draws the start-up device's gate to
nb, and the start-up rows of `signoff/macwin.toml` and `signoff/bias.toml`
catch it at ss_cold. `tests/faults/input_pair_length.patch` draws the LNA
input pair with l=1.3u instead of 0.13u. The model's noise figure rises to
15.3 to 19.2 dB, and its row catches the fault in `signoff/macwin.toml`, as
the drawn core's S11 rows do in `signoff/lna_core.toml`. `tests/faults/tank_shunt_w_l_swapped.patch` draws
the LNA's tank shunts with w and l swapped, which raises the LNA gain by
about 8 dB. On the third release the model's low-gain IIP3 then fell below
the row's -15 dBm, but since the headroom of the fourth release no row
catches it. With every block extracted the model's low-gain IIP3 under this
fault is -13.9 to -8.4 dBm (the CI run's fault check). The design is not made weaker to catch it, and the fault stays in
as a listed miss. `tests/faults/quad_half_swapped.patch` swaps two quad
halves in the mixer core's placement list, and the matching check catches
it. `tests/faults/tie_single_via.patch` cuts the mixer core's vdd and
vdd_load tie via arrays to one via each, and the current-density test
catches it in CI.

The run folders' `cells.spice` files show which blocks a run simulated
extracted.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One hand-written subcircuit a block: the leaf blocks bias, lna_core, mixer_core and if_buffer, the levels above them (lna, mixer and the macwin top level), the wires between blocks (interconnect) and the lumped inductor |
| layout/ | One layout script a leaf block, their shared primitives (drawing.py) and the script that renders them |
| benches/ | ngspice testbenches, the bench fixture (RF balun, LO drive, next-stage load), and the records and crossings configurations |
| macwin/ | Python measurement code (`macwin.post` for the testbenches, `macwin.matching` for the layout, `macwin.records`, `macwin.crossings`, `macwin.model_records` and `macwin.drive_records` for the records, `macwin.plot` for plots, `macwin.datasheet` for the datasheet's tables and plots), the cascade model (`macwin.model`) and its testbench (`macwin.model_bench`) |
| tests/ | pytest tests, their input cases and the planted faults |
| signoff/ | Sign-off configurations, locked limits and pending list |
| doc/ | Datasheet and its recorded tables (doc/records/), design review, design notes, crossings, CI timing and pictures |
