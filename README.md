# MACWIN

MACWIN is a differential 2.4 GHz LNA-mixer on IHP SG13G2, the first stage of
a low-IF IEEE 802.11b/g receiver. It converts the antenna signal to a 100 MHz
IF with a mode pin that selects a high-gain, low-noise mode or a low-gain,
high-linearity mode. The supply is 1.08 to 1.32 V over -40 to 85 C.

A differential, inductively degenerated cascode LNA drives a Gilbert mixer
through AC coupling. The mixer uses current injection: PMOS sources feed
55% of the transconductor current into the quad's common-source nodes, so
the quad switches a small current with a small overdrive, and a lumped
inductor in series with a MIM capacitor resonates out the capacitance at
those nodes. This is the technique of "A CMOS low-noise amplifier-mixer with
low noise figure and high conversion gain for WLAN applications" (Zandian and
Bijari, University of Birjand, in Persian), section 3. The quad drives a PMOS
active load with resistive common-mode feedback, and PMOS source followers
drive the next stage. A beta multiplier with start-up biases every block.

```
 rf_p/rf_n --C--Lg--[LNA]-- lna_p/lna_n --C--[mixer core]-- mix_p/mix_n --C--[IF buffer]-- if_p/if_n
  (100 ohm)        Ld tank  |              | Gm pair    |                      PMOS followers
                   hg --> steering          | injection  |<-- lo_p/lo_n (capacitive divider)
                                            | quad       |
                             Lres + C ======| s_p, s_n   |  PMOS load + CMFB resistors
 bias: beta multiplier + start-up --> v_lna, v_gm (replica stack), v_lo, inj, v_sf, sf
```

In low-gain mode, steering cascodes of three times the main cascodes' width
take most of the signal current to the supply. The LNA's input devices do not
change between modes, so the input match holds in both.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | RF input, 100 ohm differential, AC coupled on chip |
| lo_p, lo_n | in | LO input, 400 mV peak differential from 2 x 50 ohm, AC coupled on chip |
| if_p, if_n | out | IF output, for 1 pF and 10 kohm to vss on each side |
| hg | in | Mode, CMOS level: high selects high gain, low selects low gain |
| vdd, vss | supply | 1.2 V nominal |

## Results

Every figure below comes from the schematic, with the kit's wire-load
estimates, at the four corners of the specification: tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with the
passives at their worst or best case to match. The mixer core is not drawn
yet, so no figure comes from an extracted layout, and the rows that the
specification holds on the extracted core are met on the schematic only.

| Figure | Limit | Result | Worst at | Run |
|---|---|---|---|---|
| Conversion gain, high gain | at least 16 dB | 21.3 to 22.9 dB | ss_hot | `signoff run signoff/macwin.toml` |
| Gain step between modes | 8 to 12 dB | 9.2 to 10.0 dB | ss_cold | `signoff run signoff/macwin.toml` |
| S11 from 2.3 to 2.5 GHz, high gain | at most -10 dB | -19.0 to -15.1 dB | ff_cold | `signoff run signoff/macwin.toml` |
| S11 from 2.3 to 2.5 GHz, low gain | at most -10 dB | -16.4 to -12.0 dB | ss_hot | `signoff run signoff/macwin.toml` |
| LO-to-RF isolation at 2.3 GHz, 10 mismatch samples | at least 40 dB | 106 dB or more | ss_hot | `signoff run signoff/macwin.toml` |
| Supply power, high gain, tt | at most 26 mW | 17.4 mW | tt | `signoff run signoff/macwin.toml` |
| Bias reference after supply ramps of 10 ns and 10 us | at least 10 uA | 30.0 to 48.5 uA | ss_cold | `signoff run signoff/macwin.toml` |
| Common-mode loop phase margin | at least 45 deg | 60.3 to 62.1 deg | ss_cold | `signoff run signoff/macwin.toml` |
| IF offset, sigma of 10 mismatch samples | reported | 1.9 to 4.2 mV | ff_cold | `signoff run signoff/macwin.toml` |
| LNA gain, RF pins to transconductor gates, high gain | none | 14.3 to 15.9 dB | ss_cold | `make lna` |
| LNA spot noise figure at 2.4 GHz, from .noise | none | 1.8 to 2.3 dB | ss_cold | `make lna` |
| IIP3, low gain, transistor two-tone at about -27 dBm a tone | none (the row is the model's) | -7.3 dBm (tt), -7.8 dBm (ss_cold) | ss_cold | `make two_tone` |

The DSB noise figure, the low-gain IIP3 row and the model's agreement with
the transistors are judged on the Python model, which is not built yet.

![IF spectrum at tt](doc/if_spectrum.png)

The IF spectrum above was made by `make conversion` at tt from the schematic.
The IF tone at 100 MHz is 22.9 dB above the RF at the pins in high gain and
13.0 dB in low gain.

## Getting started

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
pip, and `signoff`, the project's sign-off command, on the PATH. Two
commands do the rest of the set-up and the work:

| Command | What it does |
|---|---|
| `make conversion` | Installs the Python packages, converts a 2.4 GHz tone against a 2.3 GHz LO at tt in both modes, prints the conversion gain and leaves the IF spectrum in `build/if_spectrum.png` |
| `make test` | Installs the Python packages, runs the unit tests with pytest and then `signoff run` on each configuration in `signoff/` |

`make lna` prints the LNA's gain, step and noise figure at every corner, and
`make two_tone` runs the transistor two-tone record in low gain. Both are
records outside CI.

## Sign-off

`signoff` is a tool that the project needs and does not contain. Its last
line is the verdict, and only SIGNOFF PASS is signed off. A run now ends in
SIGNOFF OPEN: every row that it measures is met, and every item that fails is
on the pending list, `signoff/pending`, with its reason. That list also names
every part of the specification not built yet: the Python model, the drawn
and extracted mixer core, the datasheet, the crossing runs and the remaining
planted faults. The locked limits in `signoff/macwin.limits.toml` are copied
unchanged from the specification's own file.

The one planted fault so far, `tests/faults/startup_gate_on_nb.patch`, wires
the start-up device's gate to the wrong node, and the startup row catches it
at ss_cold.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One hand-written subcircuit a block: bias, lna, mixer_core, mixer, if_buffer, the lumped inductor and the macwin top level |
| benches/ | ngspice testbenches, the bench fixture (RF balun, LO drive, next-stage load) and the records configuration |
| macwin/ | Python measurement code (`macwin.post` for the testbenches, `macwin.plot` for plots) |
| tests/ | pytest tests, their input cases and the planted faults |
| signoff/ | Sign-off configuration, locked limits and pending list |
| doc/ | Design review, design notes and CI timing |
