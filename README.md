# dervish-rx

dervish-rx is a switched-gain low-noise amplifier for the DS-UWB low band
(3.1 to 4.9 GHz) in IHP SG13G2. It sits between the antenna filter and the
mixer, runs from 1.5 V (1.425 to 1.575 V) over -40 to 85 C, and has two gain
ranges about 12 dB apart, selected by the static pin HI. The signal path is a
chain of three npn13G2 cascodes. The first stage carries a dual-resonance
wideband input match: a shunt coil at the pad and a series capacitor add a
second resonance to the usual base and emitter coils, so S11 stays low
across the whole band.

## Block diagram

```
 RF_IN -+- C_in - Lg -+      L1||R1             L2||R2                    L3||R3              VDD
        |             |        |                  |                         |                  |
       Lm        Q1 x20 - Q2 x3 +- Cc1 - Q3 x4 - M4 -+- Cc2 - Q5 x4 - M6 x4 ---+- Rbf - Q7 -+- C_out - RF_OUT
        |             |                 |                  |                                |
       GND           Le                Le3                Le5                            M8 sink
                      |                 |                  |
                     GND               GND                GND
 bias: IREF -> Widlar (PTAT) -> PMOS mirror -> replicas VB1 VB3 VB5 VBF, and VL = 0.34 VDD
 range: HI -> two sg13_hv inverters between VDD and VL -> steering gates of M6 units 2 to 4
```

The eight coils are lumped models with a Q of 10 (`circuits/coil.sp`) and
stay outside the core. The core (`circuits/lna_core.sp`) holds the
transistors, the kit's rppd resistors and cap_cmim capacitors, and
estimated wire loads (`cparasitic`). Each block is one hand-written SPICE
subcircuit in `circuits/`, sized from the gm/ID and fT tables in `tables/`
that `python3 -m dervish.tables` builds from the kit's models.

| Port | Direction | Level |
|---|---|---|
| VDD, GND | supply | 1.425 to 1.575 V |
| RF_IN | input | 50 ohm, DC at 0 V through Lm |
| RF_OUT | output | 50 ohm, AC coupled |
| IREF | input | 100 uA into the pin, sourced from VDD |
| HI | input | static, VDD for high gain, 0 V for low gain |

## Results

Every figure below is from `signoff run signoff/dervish_rx.toml` on the
circuit of commit 546ca89, on the schematic (transistors with estimated
wire loads; no layout exists yet), worst case over the corners tt, ss_cold,
ss_hot and ff_cold, and over ten mismatch samples at tt where marked.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| S21, 3.1 to 4.9 GHz, high gain | at least 11 dB | 19.17 dB | ss_hot | schematic |
| S21 with mismatch | at least 11 dB | 18.96 dB | tt, sample 6 | schematic |
| Gain step at 4 GHz | 9 to 15 dB | 12.19 to 12.33 dB | every corner | schematic |
| Gain step with mismatch | 9 to 15 dB | 12.05 to 12.45 dB | tt samples | schematic |
| S11, high gain | at most -8 dB | -9.38 dB | ff_cold | schematic |
| S11, low gain | at most -8 dB | -9.38 dB | ff_cold | schematic |
| mu, 0.5 to 20 GHz, high gain | above 1 | 1.282 | ff_cold | schematic |
| mu, 0.5 to 20 GHz, low gain | above 1 | 1.281 | ff_cold | schematic |
| NF, 3.1 to 4.9 GHz, high gain | at most 4.5 dB | 3.90 dB | ss_hot | schematic |
| NF at 4 GHz, tt (stretch) | at most 3.0 dB | 2.10 dB | tt | schematic |
| 4 GHz tone gain from power-up, tt | at least 11 dB | 21.23 dB | tt | schematic |
| 4 GHz tone gain from power-up | at least 11 dB | 20.80 dB | ss_hot | schematic |
| Supply power, tt | at most 26 mW | 22.24 mW | tt | schematic |
| Input P1dB at 4 GHz, low gain | at least -22 dBm | not yet measured | | model (not built) |
| Model S21 error, each range | at most 0.5 dB | not yet measured | | model (not built) |

The transistor sweep behind the P1dB row, `make p1db CORNER=ff_cold
MODE=lo`, reads -15.9 dBm (`doc/records/p1db_ff_cold_lo.rst`). It is a
record, not the specification's figure, which comes from the model. The
headroom rows of our own (VCE, MOS saturation margin and thin-oxide
stress at ss_cold and ff_cold) are met in the same run. What is still open
is listed in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`
(`ihp-sg13g2`), Python 3.11 with `venv`, and `signoff`, the machine's
sign-off command. `signoff run signoff/dervish_rx.toml` simulates every row
at every corner and prints a verdict as its last line. Only SIGNOFF PASS
means signed off. SIGNOFF OPEN means every failing item is on the pending
list, and FAIL or ERROR means the run does not land.

## Use

On a fresh machine, each of these two commands does its own set-up (a
virtual environment in `.venv` with numpy, scikit-rf, matplotlib and
pytest from PyPI):

```
make sparams          # S-parameters of the LNA at tt, written to build/lna_hi_tt.s2p
make test             # the measurement code's tests
```

Other targets take `MODE=hi|lo` and `CORNER=tt|ss_cold|ss_hot|ff_cold`:

| Target | Does |
|---|---|
| `make sparams MODE=lo CORNER=ss_cold` | writes `build/lna_lo_ss_cold.s2p` and prints S21, S11 and the gain step |
| `make nf MODE=lo` | NF over the band from `.noise`, referred to a 50 ohm source at 290 K, with each block's share |
| `make p1db CORNER=ff_cold MODE=lo` | single-tone amplitude sweep at 4 GHz on the transistors, about 4 minutes |
| `make stability` | mu-factor from 0.5 to 20 GHz, octave by octave |
| `make signoff` | the whole sign-off run, about 1.5 minutes |
| `make tables` | the gm/ID and fT tables of one corner |

CI runs `bash .ci/run`: it installs what it needs, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Documents

- `doc/design_notes.rst`: the design failures met so far, with cause and fix.
- `doc/design_review.rst`: the findings of the design review and how each is covered.
- `doc/records/`: records of runs too long for CI.
