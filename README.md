# dervish-rx

dervish-rx is a family of two switched-gain low-noise amplifiers for
DS-UWB receivers in IHP SG13G2, one for each band. Each sits between the
antenna filter and the mixer, runs from 1.5 V (1.425 to 1.575 V) over -40
to 85 C, and has two gain ranges about 12 dB apart, selected by the static
pin HI. The two share their eight pins and levels, the enable pin EN, the
matched 50 ohm output, the ESD ring and their tolerance of package leads,
so a receiver that uses both bands places one of each behind its own
filter.

| Amplifier | Band | Top cell | Core | State |
|---|---|---|---|---|
| dervish-rx | 3.1 to 4.9 GHz | `lna` (`circuits/lna.sp`) | `lna_core`, drawn | every row signed off on the extracted core |
| dervish-rx-hb | 6.0 to 9.7 GHz | `lna_hb` (`circuits/lna_hb.sp`) | `lna_hb_core`, schematic | every row met on the schematic, with estimated wire loads; core, model and datasheet section not built yet |

The signal path is a chain of three npn13G2 cascodes. The first stage
carries a dual-resonance wideband input match: a shunt coil at the pad and
a series capacitor add a second resonance to the usual base and emitter
coils, so S11 stays low across the whole band. The high band keeps this
architecture and changes every reactance and the current density of the
input devices, because the band's geometric centre moves from 3.9 to
7.63 GHz while the transistors' own capacitances stay where they are.

## Block diagram

```
              ESD                                                                                    ESD
 RF_IN -+-----||--- C_in - Lg -+     L1||R1            L2||R2                  L3||R3         VDD4    ||
        |                      |       |                 |                       |             |      |
       Lm               Q1 xN1 - Q2 x3 +- Cc1 - Q3 x4 - M4 -+- Cc2 - Q5 x4 - M6 x4 -+- Rbf - Q7 -+- C_out - Rout -+- RF_OUT
        |                      |       |           |                  |                         |
      10 ohm                  Le     VDD1 -Lf||100 ohm- VDD          Le5                        M8 sink
        |                      |       |           |                  |                         |
      VSS_RF                 VSS_RF  10 pF to VSS_RF  Le3 to VSS      VSS                        VSS
 local supplies, each 10 ohm from VDD with its own plates to VSS: VDD2 (L2, R2, M4's gate, 10 pF),
   VDD3 (L3, R3, M6 unit 1's gate, the range inverters, 10 pF), VDD4 (Q7's collector, M6's dump units, 7.7 pF)
 Q2's base plate returns to VSS_RF; the 10 pF supply plates reach VSS through 5 ohm
 bias: IREF -> 500 ohm -> Widlar (PTAT) -> PMOS mirror on VDDS -> replicas VB1 VB3 VB5 VBF, and VL = 0.41 VDD
 range: HI -> two sg13_hv inverters between VDD3 and VL -> steering gates of M6 units 2 to 4
 power-down: EN -> sg13_hv inverter -> VDDS switch off and pulled down, reference and bias lines to VSS, VL divider open
 protection: 2 kV diodes to VDD and VSS on RF_IN, RF_OUT, HI, EN and IREF,
             a diode pair between VSS_RF and VSS, and the nmoscl_2 clamp from VDD to VSS
```

What differs between the two amplifiers, at tt:

| Part | dervish-rx | dervish-rx-hb |
|---|---|---|
| Q1 | 20 x Nx=10 at 0.29 mA | 12 x Nx=10 at 0.55 mA |
| C_in, Lm, Lg, Le | 5.4 pF, 6.5, 1.25, 0.36 nH | 1.80 pF, 1.06, 0.38, 0.24 nH |
| L1, L2, L3 (coil f0) | 3.6, 2.95, 5.15 nH (3.9 GHz) | 1.69, 1.44, 2.03 nH (7.63 GHz) |
| Tank damping, across the coil | 142, 100, 267 ohm | 295, 220, 459 ohm |
| Tank damping, in series with the coil | none | 22.6, 20.1, 26.5 ohm |
| Tank plates | none | 54 fF, none, 30 fF |
| Le3, Le5, Lf | 3.5, 2.5, 5 nH | 1.41, 1.27, 2.5 nH |
| Q3, Q5 per device | 0.61, 0.48 mA | 0.73, 0.69 mA |
| Coupling Cc1, Cc2 | 0.6 pF | 0.3 pF |
| Steering units M6 | 20 um | 14 um |
| Q7, Rout | 2.2 mA, 32 ohm | 2.8 mA, 20 ohm |
| M8 sink | 80 um | 120 um |
| Steering gate plates | 1 pF | 0.5 pF |
| Q2's base plate resistor | 5 ohm | 1 ohm |
| Lm's return | 10 ohm | 6.5 ohm |

The ESD ring (`circuits/esd.sp`) and the coil model (`circuits/coil.sp`)
serve both. Every other block of the high band has its own file with
`_hb` in its name and the reasons for its sizes beside its devices.

## Results

Each figure is the worst over the corners tt, ss_cold, ss_hot, ff_cold
and ss_hot_bcs and, where marked, over ten mismatch samples at tt, from one
run of each configuration. The low band's run (`signoff run
signoff/dervish_rx.toml` at 165467f) judges its extracted core and ended
in SIGNOFF PASS. The high band's run (`signoff run
signoff/dervish_rx_hb.toml` at 165467f) judges its schematic and ended in
SIGNOFF PASS. The full tables follow in "dervish-rx" and "dervish-rx-hb"
below.

| Row | Limit | dervish-rx | dervish-rx-hb |
|---|---|---|---|
| S21 over the band, high gain | at least 11 dB | 12.53 dB | 14.82 dB |
| S21 with mismatch | at least 11 dB | 14.95 dB | 16.80 dB |
| Gain step at the band's centre | 9 to 15 dB | 11.85 to 11.93 dB | 11.64 to 11.77 dB |
| S11, both ranges | at most -8 dB | -9.73 dB | -9.84 dB |
| S22, both ranges | at most -10 dB | -16.62 dB | -11.97 dB |
| mu, high and low gain, octave coils | above 1 | 1.893 (to 20 GHz) | 1.644 (to 30 GHz) |
| NF over the band, high gain | at most 4.5 dB | 4.49 dB | 4.32 dB |
| Tone gain from power-up at the centre | at least 11 dB | 13.55 dB | 18.24 dB |
| Supply power, tt | at most 26 mW | 19.91 mW | 24.16 mW |
| Input P1dB at the centre, low gain | at least -22 dBm | -19.09 dBm (model) | -19.17 dBm (transistors), with the tone from 20 ns after a 1 us supply ramp, read before VL settles, so optimistic |
| S11 through the package, high gain | at most -8 dB | -11.39 dB | -8.58 dB |
| mu through the package, both ranges | above 1 | 1.998 | 1.720 |
| VDD current with EN low | at most 25 uA | 1.74 uA | 1.74 uA |

## dervish-rx, the low band

The nine coils are lumped models with a Q of 10 (`circuits/coil.sp`) and
stay outside the core. The core (`circuits/lna_core.sp`) holds the
transistors, the kit's rppd resistors and cap_cmim capacitors, and the
pin protection (`circuits/esd.sp`). Each block is one hand-written SPICE
subcircuit in `circuits/`, sized from the gm/ID and fT tables in `tables/`
that `python3 -m dervish.tables` builds from the kit's models. The input
stage returns its RF currents to its own ground pin, VSS_RF, which is a
metal net that taps no substrate. Every substrate pin and tap is on VSS.

Stage 1 closes its signal loop on the chip. Its tank L1 hangs from VDD1,
which 10 pF hold to VSS_RF beside that pin, and VDD1 is fed from VDD
through the coil Lf with 100 ohm across it. The collector current
therefore returns to the emitter's own ground without crossing either
ground lead, and the part stays stable through long downbonds (see the
pin table). Stages 2 and 3 and the buffer do the same with supplies of
their own. L2 hangs from VDD2, L3 and the range inverters from VDD3, and
Q7's collector and the dump units from VDD4. Each is fed from VDD through
10 ohm and held to VSS by its own plates, so no stage's signal current
returns through the VDD or VSS lead, whatever their lengths. `lna.sp` also places the wiring inductance of stage 1's
buses, which capacitance-only extraction never sees, between the core's
pins and the coils; `make wiring` prints it from the drawn geometry.

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.425 to 1.575 V, with a VDD lead from 0 to 1 nH and a VSS lead of up to 0.5 nH |
| VSS_RF | ground | the input stage's own ground pin (Le, Lm, stage 1's supply plates), metal only. A lead here adds to Le. Up to 0.5 nH keeps mu above 1 and S11 under -8 dB, but S21 and NF are specified with no VSS_RF lead. With 0.5 nH, NF fails its 4.5 dB limit at tt and at 85 C with some VDD and VSS leads, and S21 fails its 11 dB limit at ss_hot_bcs. At ss_hot_bcs NF fails even with the package bench's 0.05 nH. |
| RF_IN | input | 50 ohm, DC at 0 V through Lm |
| RF_OUT | output | 50 ohm (32 ohm in series with the follower), AC coupled |
| IREF | input | 100 uA into the pin, sourced from VDD |
| HI | input | static, VDD for high gain, 0 V for low gain |
| EN | input | static, VDD for on, 0 V for power-down |

With EN low every bias current is off. The PMOS mirror runs on a supply
of its own, VDDS, which a 120 um sg13_hv switch takes from VDD. EN low
opens that switch and pulls VDDS, the reference, every bias line and the
buffer's sink gate to VSS, so no thin-oxide terminal of the mirror is left
at VDD while another sits at VSS. The VL divider opens at its bottom, so
that VL rises to VDD with the tank nodes. Every switch driven by EN is an
sg13_hv device. HI and EN can be set in either order.

Every pin carries the kit's 2 kV ESD diodes (diodevdd_2kv to VDD,
diodevss_2kv to VSS), VSS_RF reaches VSS through an antiparallel pair,
and the nmoscl_2 clamp sits between VDD and VSS.

`lna` has three views with the same eight pins in the same order (RF_IN,
RF_OUT, VDD, VSS, VSS_RF, IREF, HI, EN): the transistor netlist
`circuits/lna.sp`, the Verilog-A model `model/lna.va` with its wrapper
`model/lna.sp`, and the xschem symbol `circuits/lna.sym`. A receiver's
schematic places the symbol and includes either netlist. EN is a static
CMOS input, VDD for on. The model bench fits the model to the transistors
at one corner, and with EN low the model's gain and supply current drop to
the transistors' power-down figures from the same bench.

### Layout

`layout/lna_core.py` draws the core from the kit's PCells with KLayout's
Python interface, and `make gds` writes `build/gds/lna_core.gds` (not
committed). The core is 555 by 336 um (0.186 mm2). The signal runs from
RF_IN on the left to RF_OUT on the right, the bias band lies along the
bottom edge and the supply plates along the top. The Q1, Q3 and Q5 arrays
each sit with their replicas below them, the seven steering devices of
stage 3 share one row with load and dump units alternating and a dummy
at each end, and the thick-oxide PMOS mirror is a common-centroid row.
Stage 1's two supply plates are stacked above C_in, and the VSS_RF and VDD1 pins sit in
the gap between them, so stage 1's loop closes within a few microns of its
ground pin. The plates of VDD2, VDD3 and VDD4 sit over or above their
stages, each stage's feed resistor beside the VDD edge of its column, and
the VDD bank's two plates sit in the top row and over stage 3. The ESD pairs of IREF, VSS_RF and RF_IN form a column on the
left edge, HI's pair sits above the range inverters, and the clamp at the
right edge. EN's pair is placed right of IREF's, beside the Widlar cell,
with EN's inverter and the switch that holds REF low next to it. The other
power-down switches sit beside what they turn off: the pull-up at the end
of the mirror row, VBF's switch beside M8's diode and VL's switch beside
the divider's lower resistor. The 32 ohm output resistor is turned upright in the gap right
of C_out, between its bottom-plate tab and RF_OUT's pair. Every port, the
twelve coil taps included, is labelled on metal in the top cell.

Magic cannot extract the kit's ESD cells, so the netlist that every bench
simulates is the project's own: `layout/extract_core.py` has Magic extract
the core drawn without those cells (through `signoff extract`) and adds
the cells back on their nets. What the cells' own Metal1 and Metal2 add
(about 30 fF on each protected pin and 190 fF between VDD and VSS) comes
from a second extraction of the whole core and goes in beside the cells as
lumped capacitors. signoff's LVS of the drawn core cannot match the kit's
clamp, whose pins its deck reads in the other order, so that item stands
in `signoff/pending` and `make lvs-core` runs the same check with the
clamp's pins swapped in a copy of the schematic.

![lna_core layout](doc/lna_core_layout.png)

### Results

The figures below are from `signoff run signoff/dervish_rx.toml` at
commit 165467f (8 cores, 25 min beside other runs), which ended in
SIGNOFF PASS (43 rows, 3 faults). lna_core is simulated from the project's extraction of
its layout (Magic, capacitance only, with the kit's ESD cells added on
their nets) with its nine coils and the wiring inductance of stage 1,
worst case over the corners tt, ss_cold, ss_hot, ff_cold and ss_hot_bcs,
and over ten
mismatch samples at tt where marked. The model rows come from
`model/lna.va`, fitted by the model bench at each corner to the extracted
core.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| S21, 3.1 to 4.9 GHz, high gain | at least 11 dB | 12.53 dB | ss_hot_bcs | extracted |
| S21 with mismatch | at least 11 dB | 14.95 dB | tt, sample 3 | extracted |
| Gain step at 4 GHz | 9 to 15 dB | 11.85 to 11.93 dB | every corner | extracted |
| Gain step with mismatch | 9 to 15 dB | 11.74 to 12.13 dB | tt samples | extracted |
| S11, high gain | at most -8 dB | -9.73 dB | ss_hot | extracted |
| S11, low gain | at most -8 dB | -9.73 dB | ss_hot | extracted |
| mu, 0.5 to 20 GHz, high gain | above 1 | 1.893 | ff_cold | extracted |
| mu, 0.5 to 20 GHz, low gain | above 1 | 1.893 | ff_cold | extracted |
| NF, 3.1 to 4.9 GHz, high gain | at most 4.5 dB | 4.49 dB | ss_hot_bcs | extracted |
| NF at 4 GHz, tt (stretch) | at most 3.0 dB | 2.27 dB | tt | extracted |
| 4 GHz tone gain from power-up, tt | at least 11 dB | 16.83 dB | tt | extracted |
| 4 GHz tone gain from power-up | at least 11 dB | 13.55 dB | ss_hot_bcs | extracted |
| Supply power, tt | at most 26 mW | 19.91 mW | tt | extracted |
| Input P1dB at 4 GHz, low gain | at least -22 dBm | -19.09 dBm | ss_hot | model |
| Model S21 error at 4 GHz, high gain | at most 0.5 dB | 0.032 dB | ss_hot | model |
| Model S21 error at 4 GHz, low gain | at most 0.5 dB | 0.026 dB | ss_hot | model |

The supply power row is stated on the schematic, and the extracted core
gives it here because the schematic is no longer simulated. Its
extraction adds capacitance only, so the DC currents are those of the
schematic. The output match and the current cut took 4.7 dB of gain at
the worst corner and raised the noise figure at ss_hot from 3.81 dB to
4.03 dB, because stages 2 and 3 and the output resistor now add more. The
stages' own supplies and the ESD cells' metal, now in the netlist, took
0.19 dB more of S21 at ss_hot.

The fifth corner, ss_hot_bcs, pairs the slowest transistors with the
smallest tank resistors (ss devices, wcs HBT, bcs passives, 85 C,
1.425 V). The low band's drawn core holds every row there unchanged, with
NF 0.01 dB inside its limit. The crossings record (`make corners` at
165467f) runs the headroom bench at the fast mirror case (ff devices, bcs
HBT, wcs passives, -40 C, 1.575 V), where the off steering units see
1.269 V at the low-gain P1dB level, over the 1.2 V limit
(`signoff/pending`).

Rows of our own, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| S22, high gain | at most -10 dB | -16.64 dB | ff_cold |
| S22, low gain | at most -10 dB | -16.62 dB | ff_cold |
| Supply power, tt | at most 20 mW | 19.91 mW | tt |
| VDD current with EN low | at most 25 uA | 1.74 uA | ss_hot |
| Gain 300 ns after EN rises, against settled, high gain | within 1 dB | 0.026 dB | ss_cold |
| Gain 300 ns after EN rises, against settled, low gain | within 1 dB | 0.016 dB | ss_cold |
| Gain 300 ns after HI rises, EN raised first | within 1 dB | 0.79 dB | ss_cold |
| Thin-oxide stress with EN low and -13 dBm at the input | at most 1.2 V | 0.868 V | ff_cold |
| Low-gain transistor compression at -22 dBm (model bench) | at most 1 dB | 0.71 dB | ss_cold |
| mu through the package, high gain | at least 1 | 1.998 | ff_cold |
| mu through the package, low gain | at least 1 | 2.007 | ff_cold |
| S11 through the package, high gain | at most -8 dB | -11.39 dB | ff_cold |
| S21 through the package, high gain | at least 11 dB | 12.09 dB | ss_hot_bcs |
| mu with 0.5 nH on VSS_RF and 0 or 0.5 nH on VSS, high gain | at least 1 | 1.962 | ff_cold, no VSS lead |
| mu with 0.5 nH on VSS_RF and 0 or 0.5 nH on VSS, low gain | at least 1 | 1.975 | ff_cold, no VSS lead |
| S11 with 0.5 nH on VSS and 0.1 nH on VSS_RF, high gain | at most -8 dB | -11.58 dB | ff_cold |
| S11 with 0.5 nH on VSS and 0.1 nH on VSS_RF, low gain | at most -8 dB | -11.57 dB | ff_cold |
| mu with no VDD lead, 0.5 nH on VSS and 0 or 0.5 nH on VSS_RF, high gain | at least 1 | 1.906 | ff_cold, 0.5 nH on VSS_RF |
| mu with no VDD lead, 0.5 nH on VSS and 0 or 0.5 nH on VSS_RF, low gain | at least 1 | 1.926 | ff_cold, 0.5 nH on VSS_RF |
| S11 with no VDD lead, 0.5 nH on VSS and 0.1 nH on VSS_RF, high gain | at most -8 dB | -12.54 dB | ss_hot |
| S11 with no VDD lead, 0.5 nH on VSS and 0.1 nH on VSS_RF, low gain | at most -8 dB | -12.17 dB | ss_hot |
| Stage current change between stability octaves | at most 1 % | 0 % | every corner |
| Least VCE, -34 dBm high gain / -22 dBm low gain | at least 0.4 V | 0.530 / 0.461 V | ss_cold |
| Least MOS margin above saturation, high / low gain | at least 0.1 V | 0.188 / 0.206 V | ss_cold |
| Thin-oxide stress at -26 dBm, high gain | at most 1.2 V | 1.038 V | ff_cold |
| Thin-oxide stress at -13 dBm, low gain | at most 1.2 V | 1.178 V | ff_cold |

The package bench (`benches/package.sp`) reaches VSS_RF through 0.05 nH
and 0.02 ohm, VSS through 0.2 nH and 0.05 ohm and VDD through 1 nH and
0.1 ohm, with the output port on VSS. The long-lead rows take the same
bench with 0.5 nH on VSS_RF (and 0 or 0.5 nH on VSS) for mu, and 0.5 nH on
VSS with 0.1 nH on VSS_RF for S11, and the short-lead rows the same with
no VDD lead. The lead sweep of `make package` at c3ac8cc
(`doc/records/package_tt.rst` and the other three corners) covers VDD
leads of 0, 0.3 and 1 nH with every pair of ground leads from 0 to 0.5 nH
at tt, ss_cold, ss_hot and ff_cold. Over all of it mu stays at 1.893 or
more, S11 at -9.61 dB or less and S21 at 11.14 dB or more at those four
corners. The sweep did not cover ss_hot_bcs, where S21 fails 11 dB with
0.5 nH on VSS_RF, and it read no noise figure. The gain step stays within
0.24 dB of its value with ideal leads (11.85 to 11.93 dB over the
corners), against the plan's aim of 0.5 dB. The lead ranges in the pin
table are the ones swept there for stability and S11. The stress rows
are read at each range's input P1dB at ff_cold, rounded up to the next
whole dBm, low gain at the level of its earlier P1dB.

Mean current of each array (from its emitter coil, which is 1/beta or
about 0.13 % above the collector current), supply power in high gain and
VDD current with EN low, from the same run:

| Corner | Q1 (mA per device) | Q3 (mA per device) | Q5 (mA per device) | Power (mW) | EN low (uA) |
|---|---|---|---|---|---|
| tt | 0.294 | 0.612 | 0.476 | 19.91 | 0.96 |
| ss_cold | 0.240 | 0.504 | 0.390 | 15.57 | 0.39 |
| ss_hot | 0.286 | 0.619 | 0.477 | 18.67 | 1.74 |
| ff_cold | 0.278 | 0.565 | 0.445 | 19.76 | 0.41 |

The stress levels come from the transistor sweeps `make p1db
CORNER=ff_cold MODE=hi` and `MODE=lo` at 6d435ad, which read -26.12 dBm
and -14.36 dBm on the extracted core (`doc/records/p1db_ff_cold_hi.rst`
and `doc/records/p1db_ff_cold_lo.rst`) with Gear integration. High gain
is read at its P1dB rounded up. Low gain is still read at -13 dBm, where
its P1dB of -13.96 dBm put it before the stages got their own supplies,
1.36 dB above its present P1dB. In low gain, -13 dBm is not safe at
every condition. With slow devices at -40 C and 1.575 V, and at the fast
mirror crossing (ff devices, bcs HBTs, wcs passives, -40 C, 1.575 V, in
the crossings record above), the steering units see more than 1.2 V.
The model bench's trapezoidal sweeps in
the run above read -25.96 and -14.54 dBm. The figure of merit and the
power-down figures are in the datasheet. What is still open is listed in
`signoff/pending`, which CI prints.

## dervish-rx-hb, the high band

`lna_hb` (`circuits/lna_hb.sp`) has exactly the ports of `lna` and holds
`lna_hb_core` (`circuits/lna_hb_core.sp`) with its nine coils. The coils
are the low band's model with f0 at 7.63 GHz, the band's geometric centre,
and the stability octaves run to 30 GHz, about three times the top of the
band, because the cascodes' loop gain above the band must be shown to
fall. The core has not been drawn yet, so every bench simulates its
schematic. The kit's MOS models compute junction areas from each device's
width and fingers, and the blocks carry estimated wire loads as plain
capacitors named `cw_*`: the buses of the 12-device Q1 array are twelve
twentieths of the low band's extracted ones, and the tank and stage nodes
take the low band's extracted values. `lna_hb.sp` places the inductance of
Q1's base and emitter buses, 11 pH each, estimated in the same way from the
low band's drawn 17.9 and 17.8 pH. These stand in until the core is drawn.

Q1 runs at nearly twice the low band's current density, 12 devices of
Nx=10 at 0.55 mA at tt, so its current gain holds up at the top of the
band. Cmu is more than a third of Cpi there, so C_in, Lm, Lg, Le and Lm's
return were fitted from the input impedance with Cmu kept apart, over the
five corners and the rated lead points together. The schematic carries
the ESD cells' own metal at every protected pin (about 30 fF, half to
each supply, and 190 fF between the supplies), as the low band's
extraction found it. Q2 is three Nx=10 devices, so that tank 1 stays
small. The pad trace and C_in are planned over a metal shield on VSS_RF:
over the substrate, their capacitance coupled the VSS lead into the input
(design notes). Every stage closes its signal loop on the chip through
its own supply, as in the low band. The follower drives 20 ohm in series
rather than 32 ohm and runs at 2.8 mA.

Each tank is damped twice, by Rp across the coil and by Rs in series with
it. Near resonance the coil's branch looks like a parallel resistance of
(ωL)²/Rs, which falls as the sheet resistance rises while Rp rises, and
Rp·Rs is near (ωL)², so the stage gains do not follow the rppd corner to
first order. S21 through the package reads 14.86 dB at the slowest
corner, ss_hot_bcs, where the landed circuit with one resistor per tank
read 9.94 dB in a design run. Rs carries each stage's current, and its drop (0.16,
0.06 and 0.08 V at tt) comes off the headroom of Q2, M4 and the
follower's sink, so tank 2's swing at 8 GHz is held down and the gain
sits in stages 1 and 3. Stage 2 gives about 0.3 dB (design notes).

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.425 to 1.575 V, with a VDD lead from 0 to 1 nH and a VSS lead of up to 0.5 nH |
| VSS_RF | ground | the input stage's own ground pin, with a lead of up to 0.15 nH for the match and gain, and up to 0.5 nH for stability |
| RF_IN, RF_OUT, IREF, HI, EN | as dervish-rx | |

Le is 0.24 nH, so a VSS_RF lead adds to it directly. The package sweep
(`make package BAND=hb` at 165467f, `doc/records/hb/package_CORNER.rst`,
five corners) meets every limit at every corner with VSS_RF leads up to
0.15 nH, VDD leads of 0, 0.3 and 1 nH and VSS leads from 0 to 0.5 nH,
except S11 in high gain at ff_cold with no VDD lead and 0.15 nH on
VSS_RF, which reads -7.87 to -7.91 dB (`signoff/pending`). Within that
range S11 is -8.36 dB or lower at the other corners, so the plan's budget
of -9 dB is not met either. Over the whole sweep the gain step stays
within 0.22 dB of its value with ideal leads and mu stays at 1.59 or more.

The transistor sweeps in low gain (`make p1db-records BAND=hb MODE=lo` at
165467f) read an input P1dB of -18.54 dBm at ff_cold and -19.17 dBm at
ss_cold at 8 GHz, and -17.59 and -17.91 dBm at 6.0 GHz, each with the
tone from 20 ns after a 1 us supply ramp, read before VL settles, so
optimistic. In high gain the sweep at ff_cold reads -29.73 dBm (`make
p1db BAND=hb CORNER=ff_cold MODE=hi` at 165467f). The stress rows are
read at the P1dB of each range at ff_cold, rounded up (-29 dBm in high
gain, -18 dBm in low gain).

The high band has little selectivity at 5.5 GHz. In high gain S21 there
is 1.49 dB or more below the least in-band S21 at every corner, and at
2.45 GHz 13.58 dB or more (`make out-of-band` at 165467f,
`doc/records/out_of_band.rst`). A receiver must take the 5.5 GHz WLAN
band out in its filter ahead of the amplifier.

The figures below are from `signoff run signoff/dervish_rx_hb.toml` at
commit 165467f (8 cores beside other runs, 5 min), which ended in SIGNOFF
PASS (39 rows, 2 faults). lna_hb_core is simulated from its schematic with
the estimated wire loads, ESD metal and bus inductance, with its nine
coils, worst case over the corners tt, ss_cold, ss_hot, ff_cold and
ss_hot_bcs, and over ten mismatch samples at tt where marked.

| Row | Limit | Worst | Where |
|---|---|---|---|
| S21, 6.0 to 9.7 GHz, high gain | at least 11 dB | 14.82 dB | ss_hot_bcs |
| S21 with mismatch | at least 11 dB | 16.80 dB | tt sample 3 |
| Gain step at 8 GHz | 9 to 15 dB | 11.64 to 11.77 dB | every corner |
| Gain step with mismatch | 9 to 15 dB | 11.60 to 11.86 dB | tt samples |
| S11, high gain | at most -8 dB | -9.84 dB | ff_cold |
| S11, low gain | at most -8 dB | -9.84 dB | ff_cold |
| S22, high gain | at most -10 dB | -12.04 dB | ff_cold |
| S22, low gain | at most -10 dB | -11.97 dB | ff_cold |
| mu, 0.5 to 30 GHz, high gain | above 1 | 1.646 | ff_cold |
| mu, 0.5 to 30 GHz, low gain | above 1 | 1.644 | ff_cold |
| NF, 6.0 to 9.7 GHz, high gain | at most 4.5 dB | 4.32 dB | ss_hot_bcs |
| 8 GHz tone gain from power-up, tt | at least 11 dB | 21.06 dB | tt |
| 8 GHz tone gain from power-up | at least 11 dB | 18.24 dB | ss_hot_bcs |
| Supply power, tt | at most 26 mW | 24.16 mW | tt |
| Input P1dB at 8 GHz, low gain (transistor sweep) | at least -22 dBm | -19.17 dBm, with the tone from 20 ns after a 1 us supply ramp, read before VL settles, so optimistic | ss_cold |
| Least VCE, -34 dBm high gain | at least 0.4 V | 0.525 V | ss_cold |
| Least VCE, -22 dBm low gain | at least 0.4 V | 0.432 V | ff_cold |
| Least MOS margin above saturation, high gain | at least 0.1 V | 0.117 V | ss_cold |
| Least MOS margin above saturation, low gain | at least 0.1 V | 0.127 V | ff_cold |
| Thin-oxide stress with EN low and -18 dBm at the input | at most 1.2 V | 0.866 V | ff_cold |
| Thin-oxide stress at -29 dBm, high gain | at most 1.2 V | 1.042 V | ff_cold |
| Thin-oxide stress at -18 dBm, low gain | at most 1.2 V | 1.084 V | ff_cold |
| VDD current with EN low | at most 25 uA | 1.74 uA | ss_hot |
| Gain 300 ns after EN rises, high gain | at most 1 dB | 0.0002 dB | ss_cold |
| Gain 300 ns after EN rises, low gain | at most 1 dB | 0.0009 dB | ss_hot |
| Gain 300 ns after HI rises, EN raised first | at most 1 dB | 0.0002 dB | ss_hot |
| mu through the package, high gain | above 1 | 1.663 | ff_cold |
| mu through the package, low gain | above 1 | 1.814 | ff_cold |
| S11 through the package, high gain | at most -8 dB | -8.58 dB | ff_cold |
| S21 through the package, high gain | at least 11 dB | 14.86 dB | ss_hot_bcs |
| mu with 0.5 nH on VSS_RF and 0 or 0.5 nH on VSS, high gain | above 1 | 1.594 | ff_cold, 0.5 nH on VSS |
| mu with 0.5 nH on VSS_RF and 0 or 0.5 nH on VSS, low gain | above 1 | 1.764 | ff_cold, no VSS lead |
| S11 with 0.5 nH on VSS and 0 or 0.1 nH on VSS_RF, high gain | at most -8 dB | -8.42 dB | ss_cold, no VSS_RF lead |
| S11 with 0.5 nH on VSS and 0 or 0.1 nH on VSS_RF, low gain | at most -8 dB | -8.38 dB | ss_cold, no VSS_RF lead |
| mu with no VDD lead, 0.5 nH on VSS and 0 or 0.5 nH on VSS_RF, high gain | above 1 | 1.696 | ff_cold, 0.5 nH on VSS_RF |
| mu with no VDD lead, 0.5 nH on VSS and 0 or 0.5 nH on VSS_RF, low gain | above 1 | 1.687 | ff_cold, 0.5 nH on VSS_RF |
| S11 with no VDD lead, 0.5 nH on VSS and 0 or 0.1 nH on VSS_RF, high gain | at most -8 dB | -8.88 dB | ff_cold, 0.1 nH on VSS_RF |
| S11 with no VDD lead, 0.5 nH on VSS and 0 or 0.1 nH on VSS_RF, low gain | at most -8 dB | -9.42 dB | ff_cold, 0.1 nH on VSS_RF |
| Stage current change between stability octaves | at most 1 % | 0 % | every corner |

The plan's budgets for the schematic before drawing, from the same run:
S21 through the package's default leads is 14.86 dB at worst against
13 dB (met), NF 4.32 dB against 4.2 dB (missed), S11 -7.87 dB at worst
over the rated lead points of the package sweep against -9 dB (missed),
and mu stays above 1 to 30 GHz with the ESD cells' metal at every pin
and 1 ohm at Q2's base plate (met). The two misses stand in
`signoff/pending`.

## Tools

The project needs ngspice 45, OpenVAF (for `model/lna.va`), xschem (for the symbol test), the IHP SG13G2 PDK under `$PDK_ROOT`
(`ihp-sg13g2`), KLayout's Python module (0.30.12, which `make setup`
installs into `.venv` for the layout script), Magic and Netgen (for the extraction and LVS that `signoff`
runs), Python 3.11 with `venv`, and `signoff`, the machine's sign-off
command. `signoff run signoff/dervish_rx.toml` simulates every row
at every corner on the extracted core, `signoff run
signoff/dervish_rx_hb.toml` does the same for the high band on its
schematic, `signoff run signoff/lna_core.toml` adds the kit's DRC and LVS
of the drawn core, and each prints a verdict
as its last line. Only SIGNOFF PASS
means signed off. SIGNOFF OPEN means every failing item is on the pending
list, and FAIL or ERROR means the run does not land.

## Use

On a fresh machine, each of these two commands does its own set-up (a
virtual environment in `.venv` with numpy, scipy, scikit-rf, matplotlib,
klayout and pytest from PyPI):

```
make sparams          # S-parameters of the LNA at tt, written to build/lna_hi_tt.s2p
make test             # the measurement code's tests
```

Other targets take `MODE=hi|lo`, `CORNER` (any corner of the band's
configuration, `tt` by default, except that `make tables` takes the
process corner `tt`, `ss` or `ff`) and `BAND=lb|hb` (default `lb`, the low
band). With `BAND=hb` they run the high band's configuration,
`signoff/dervish_rx_hb.toml`, on its schematic, with its own band edges,
8 GHz centre and stability octaves to 30 GHz, and need no GDS. Any other
band is refused.

| Target | Does |
|---|---|
| `make sparams BAND=hb MODE=hi CORNER=tt` | writes `build/lna_hb_hi_tt.s2p` and prints S21, S11 and the gain step of the high band |
| `make nf BAND=hb`, `make stability BAND=hb`, `make p1db BAND=hb MODE=lo` | the same for the high band, the P1dB sweep at 8 GHz |
| `make corners BAND=hb`, `make mc BAND=hb`, `make package BAND=hb` | the high band's records in `doc/records/hb/` |
| `make p1db-records BAND=hb MODE=lo` | transistor P1dB sweeps at 8 and 6.0 GHz at ff_cold and ss_cold, one record each in `doc/records/hb/` |
| `make out-of-band` | S21 at 2.45 and 5.5 GHz for both bands at every corner of `signoff/dervish_rx.toml`, as attenuation below each band's least in-band S21, in `doc/records/out_of_band.rst` |

The low band's targets:

| Target | Does |
|---|---|
| `make sparams MODE=lo CORNER=ss_cold` | writes `build/lna_lo_ss_cold.s2p` and prints S21, S11 and the gain step |
| `make nf MODE=lo` | NF over the band from `.noise`, referred to a 50 ohm source at 290 K, with the share of each coil and block (the extracted core's numbered devices are pooled under `xdut.xcore`) |
| `make p1db CORNER=ff_cold MODE=lo` | single-tone amplitude sweep at 4 GHz on the extracted core, about 10 minutes |
| `make stability` | mu-factor from 0.5 to 20 GHz, octave by octave |
| `make signoff` | the sign-off run of `signoff/dervish_rx.toml`, about 10 minutes on 8 cores |
| `make gds` | the drawn core, `build/gds/lna_core.gds`, from `layout/lna_core.py`, and the netlist that the low band's two configurations simulate, `build/extracted/lna_core.spice` (Magic's extraction of the core without its ESD cells, with the cells added on their nets) |
| `make lvs-core` | LVS of the drawn core with the clamp's pins in the order of the kit's LVS deck, which stands in for signoff's own LVS while that is pending |
| `make wiring` | the partial inductance of stage 1's emitter and base buses, the VSS_RF wiring and the RF_IN feed, from the drawn bars |
| `make layout-png` | the layout picture `doc/lna_core_layout.png` |
| `make corners` | the sparams, noise, function and powerdown benches at the crossings of the supply, temperature and process ranges in `records/crossing_corners.toml`, and the headroom bench in a run of its own at the fast mirror case ff_cold_wcs, judged by the headroom and stress rows, recorded in `doc/records/corners.rst` |
| `make mc` | a hundred fixed mismatch seeds at tt on S21, S11 and the gain step, recorded in `doc/records/mc.rst` |
| `make package` | mu, S11, S21 and the gain step against the VDD lead (0, 0.3 and 1 nH) and the VSS and VSS_RF leads from 0 to 0.5 nH at every corner of the configuration, recorded in `doc/records/package_CORNER.rst` with the step's spread from its value with ideal leads |
| `make esd` | a 2 kV human-body-model discharge into each pin in both polarities at tt on the extracted core, with the peak at the pin and across each device it reaches, recorded in `doc/records/esd.rst` |
| `make tables` | the gm/ID and fT tables of one corner |
| `signoff sim signoff/dervish_rx.toml model --corner tt --samples 0` | fits the model at one corner and prints its figures beside the transistors', EN low included (S21 at 4 GHz and the supply current without IREF) |
| `make linearity` | fits the Verilog-A model at every corner of `signoff/dervish_rx.toml`, then its P1dB curves and two-tone IIP3 in both ranges, recorded in `doc/records/linearity.rst` |
| `make twotone-tt` | the transistors' two-tone IIP3 at tt in both ranges, recorded in `doc/records/twotone_tt.rst` |
| `make datasheet` | the datasheet's plots in `doc/datasheet/`, from fresh runs at every corner of `signoff/dervish_rx.toml` (and `make mc` and `make linearity` where their runs are missing) |

CI runs `bash .ci/run`: it installs what it needs, runs `make test`,
draws the core with `make gds`, then runs `signoff run` on every
configuration in `signoff/` side by side, prints each one's log and then
`signoff/pending`.

## Documents

- `doc/datasheet.rst`: the low band's datasheet, with pins, ratings, every
  row's worst figure and the plots. It has no section on the high band yet
  (`signoff/pending`).
- `doc/design_notes.rst`: the design failures met so far, with cause and fix.
- `doc/design_review.rst`: the findings of the design review and how each is covered.
- `doc/records/`: records of runs too long for CI: the P1dB sweeps at
  ff_cold (`p1db_ff_cold_lo.rst`, `p1db_ff_cold_hi.rst`), the crossings
  (`corners.rst`), a hundred mismatch seeds (`mc.rst`), the package
  lead sweep at four corners (`package_tt.rst`, `package_ss_cold.rst`,
  `package_ss_hot.rst`, `package_ff_cold.rst`), the 2 kV HBM discharges
  (`esd.rst`), the model's curves and intercepts at every corner
  (`linearity.rst`) and the transistors' two-tone runs at tt
  (`twotone_tt.rst`), each with its command and commit. Every record
ran on the present core, at c3ac8cc, the P1dB sweeps at 6d435ad, whose
circuit is the same, and the crossings at 165467f, with the fifth corner
in the configuration and the fast mirror case (ff_cold_wcs) among the
crossings. The package records are of the four corners the
configuration had then. In the HBM record the positive discharge into
VDD still stops, as the design notes explain.
- `doc/records/hb/`: the high band's records on its schematic: the
  crossings with the headroom bench at the fast mirror case
  (`corners.rst`), a hundred mismatch seeds (`mc.rst`), the package lead
  sweep at the five corners (`package_CORNER.rst`) and the low-gain P1dB
  sweeps at 8 and 6.0 GHz at ff_cold and ss_cold, each with its command
  and commit, all at 165467f. The package records hold every lead set to
  the S11 and S21 limits, so they list the misses with 0.2 nH or more on
  VSS_RF, beyond the pin table's range for the match, beside the misses
  within it that the README's high-band section names.
- `doc/records/out_of_band.rst`: the gain of both bands at 2.45 and
  5.5 GHz, as attenuation below each band's least in-band S21.
- `doc/lna_core_layout.png`: the drawn core, from `make layout-png`.
