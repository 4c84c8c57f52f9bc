dervish-rx datasheet
====================

dervish-rx is a switched-gain low-noise amplifier for the DS-UWB low band,
3.1 to 4.9 GHz, in IHP SG13G2. It sits between the antenna filter and the
mixer of a UWB receiver and gives about 17 dB of gain into a matched
50 ohm output with a noise figure near 2.3 dB at 4 GHz in high gain, and
about 12 dB less gain in low gain, for strong signals. The range is a
static pin, and a second static pin, EN, powers the amplifier down. It
runs from 1.5 V and draws about 13.3 mA, or about 1 uA with EN low.

The signal path is a chain of three npn13G2 cascodes and an emitter
follower. The input stage has a dual-resonance match: a shunt coil Lm at
the pad and the series capacitor C_in add a second resonance to the usual
base and emitter coils, which keeps S11 under -9.7 dB across the band at
every corner. Removing Lm takes the worst in-band S11 at tt from -12.1 dB
to -7.3 dB (``doc/datasheet/s11_lm.png``). Stages 2 and 3 use inductive
degeneration and sg13_lv common-gate cascodes, and stage 3 steers its
current between the tank and the supply through four equal units, one of
which stays on in low gain, so the gain step is set by device ratio. A
PMOS mirror fed from IREF biases every stage through replicas, with PTAT
current for the input stage. Each stage closes its signal loop on the
chip: stage 1 through VDD1 to VSS_RF, and stages 2 and 3 and the buffer
through supplies of their own (VDD2, VDD3 and VDD4), each fed from VDD
through 10 ohm and held to VSS by its own plates, so that no signal
current flows in a package lead but the input's. The follower drives the output through
32 ohm, which with its own 18 ohm matches the 50 ohm load.

With EN low every bias current is off. An sg13_hv switch takes the PMOS
mirror's own supply from VDD and pulls it to VSS, the reference, every
bias line and the buffer's sink gate are pulled to VSS, and the VL
divider opens at its bottom, so that VL rises to VDD with the tank nodes
and no thin-oxide device is left with a supply across it. Every switch
driven by EN is an sg13_hv device. HI and EN can be set in either order.

Block diagram
-------------

::

                ESD                                                                                   ESD
   RF_IN -+-----||--- C_in - Lg -+     L1||R1            L2||R2                  L3||R3         VDD4    ||
          |                      |       |                 |                       |             |      |
         Lm               Q1 x20 - Q2 x3 +- Cc1 - Q3 x4 - M4 -+- Cc2 - Q5 x4 - M6 x4 -+- Rbf - Q7 -+- C_out - 32 ohm -+- RF_OUT
          |                      |       |           |                  |                         |
        10 ohm                  Le     VDD1 -Lf||100 ohm- VDD          Le5                        M8 sink
          |                      |       |           |                  |                         |
        VSS_RF                 VSS_RF  10 pF to VSS_RF  Le3 to VSS      VSS                        VSS

   local supplies, each 10 ohm from VDD with its own plates to VSS: VDD2 (L2, R2, M4's gate, 10 pF),
     VDD3 (L3, R3, M6 unit 1's gate, the range inverters, 10 pF), VDD4 (Q7's collector, M6's dump units, 7.7 pF)
   Q2's base plate returns to VSS_RF through 5 ohm; the 10 pF supply plates reach VSS through 5 ohm
   VSS_RF is tied to VSS by 15 ohm and an antiparallel diode pair
   bias: IREF -> 500 ohm -> Widlar (PTAT) -> PMOS mirror on VDDS -> replicas VB1 VB3 VB5 VBF, and VL = 0.41 VDD
   range: HI -> two sg13_hv inverters between VDD3 and VL -> steering gates of M6 units 2 to 4
   power-down: EN -> sg13_hv inverter -> VDDS switch off and pulled down, REF and bias lines to VSS, VL divider open
   protection: 2 kV diodes to VDD and VSS on RF_IN, RF_OUT, HI, EN and IREF; nmoscl_2 clamp from VDD to VSS

The nine coils (Lm, Lg, Le, Le3, Le5, L1, L2, L3 and the feed coil Lf) are
outside the drawn core. Each is a lumped model with a Q of 10
(``circuits/coil.sp``), and the figures below include them.

Pins and operating conditions
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Pin
     - Type
     - Condition
   * - VDD
     - supply
     - 1.425 to 1.575 V, with any lead from 0 to 1 nH
   * - VSS
     - ground
     - every substrate tap, stages 2 and 3, buffer and bias, with a lead
       of up to 0.5 nH
   * - VSS_RF
     - ground
     - the input stage's own ground pin (Le, Lm, stage 1's supply plates),
       metal only. A lead here adds to Le. Up to 0.5 nH keeps mu above 1
       and S11 under -8 dB, but S21 and NF are specified with no VSS_RF
       lead. With 0.5 nH, NF fails its 4.5 dB limit at tt and at 85 C
       with some VDD and VSS leads, and S21 fails its 11 dB limit at
       ss_hot_bcs. At ss_hot_bcs NF fails even with the package bench's
       0.05 nH.
   * - RF_IN
     - input
     - 50 ohm, DC at 0 V through Lm
   * - RF_OUT
     - output
     - 50 ohm (32 ohm in series with the follower), AC coupled
   * - IREF
     - input
     - 100 uA into the pin, sourced from VDD
   * - HI
     - input
     - static: VDD for high gain, 0 V for low gain
   * - EN
     - input
     - static CMOS level: VDD for on, 0 V for power-down

The pin order of ``lna``, of the model and of the xschem symbol
``circuits/lna.sym`` is RF_IN, RF_OUT, VDD, VSS, VSS_RF, IREF, HI, EN.

The ambient range is -40 to 85 C. The lead ranges for stability and S11
come from ``make package`` at c3ac8cc (``doc/records/package_tt.rst`` and
the other three corners), which swept VDD leads of 0, 0.3 and 1 nH with
every pair of VSS and VSS_RF leads from 0 to 0.5 nH at tt, ss_cold,
ss_hot and ff_cold. Over all of it mu stays at 1.893 or more and S11 at
-9.61 dB or less, and the gain step stays within 0.24 dB of its value
with ideal leads, at those four corners. The sweep did not cover
ss_hot_bcs, where S21 fails 11 dB with 0.5 nH on VSS_RF, and it read no
noise figure.

Every pin, EN included, carries the kit's 2 kV ESD diodes (diodevdd_2kv to VDD,
diodevss_2kv to VSS), VSS_RF reaches VSS through an antiparallel pair, and
the nmoscl_2 clamp sits between VDD and VSS. The 2 kV HBM record (``make
esd``, ``doc/records/esd.rst``) shows the discharge paths, with the caveat
that the kit's diode models are not characterised at amperes.

Absolute maximum ratings
------------------------

The thin-oxide devices (the stage 2 and 3 cascodes, the steering units,
the PMOS mirror and the sinks) must see no more than 1.2 V between any two
terminals. The largest RF input at which that was simulated to hold is the
level at which each range's stress row is read, at ff_cold. In high gain
it is that range's input P1dB there from the transistor sweep ``make p1db
CORNER=ff_cold MODE=hi`` at 6d435ad (-26.12 dBm,
``doc/records/p1db_ff_cold_hi.rst``), rounded up. In low
gain it lies 1.36 dB above that range's P1dB from the same sweep with
``MODE=lo`` (-14.36 dBm, ``doc/records/p1db_ff_cold_lo.rst``), where the
P1dB of -13.96 dBm put it before the stages got their own supplies. The
voltages are those of the stress rows in the run named under
"Performance":

.. list-table::
   :header-rows: 1

   * - Range
     - Largest RF input
     - Largest thin-oxide voltage at ff_cold
   * - High gain
     - -26 dBm
     - 1.038 V
   * - Low gain
     - -13 dBm
     - 1.178 V
   * - Powered down (EN low)
     - -13 dBm
     - 0.868 V

In low gain, -13 dBm is not safe at every condition. With slow devices at
-40 C and 1.575 V, and at the fast mirror crossing (ff devices, bcs HBTs,
wcs passives, -40 C, 1.575 V, where they reach 1.269 V in the crossings
record, ``make corners`` at 165467f, ``doc/records/corners.rst``), the
steering units see more than 1.2 V.

Above these levels no stress was simulated. The supply must stay at or
under 1.575 V.

Power-down
----------

With EN low the VDD current is 1.74 uA or less at the five corners
(IREF's own 100 uA into its pin not counted), and at most 16.99 uA at ff,
85 C and 1.575 V, where the kit's nmoscl_2 clamp leaks most (``make
corners``, ``doc/records/corners.rst``, at 165467f). The power-down
bench (``benches/powerdown.sp``) ramps the supply with EN low, raises EN
at 1.5 us with HI already set, and compares the 4 GHz gain 300 ns after
the edge with its value 1 us after it. The gain is within
0.0245 dB of its settled value at 300 ns in both ranges at every corner.
With EN raised first and HI 500 ns later, the gain 300 ns after HI rises
is within 0.80 dB of its settled value, worst at
ss_cold, where the range inverters run on the least supply.

Performance
-----------

Every figure in this section comes from ``signoff run signoff/dervish_rx.toml``
at commit 165467f (8 cores, 25 min beside other runs), which ended in
SIGNOFF PASS (43 rows, 3 faults), worst case over tt,
ss_cold, ss_hot, ff_cold and ss_hot_bcs, and over ten fixed mismatch seeds at tt where
marked. "Extracted" means lna_core simulated from its drawn layout (Magic,
capacitance only, with the kit's ESD cells added on their nets) with its
nine coils and stage 1's wiring inductance. "Model" means the Verilog-A
model fitted at the same corner to the extracted core. The stretch row, NF
at 4 GHz at tt, reads 2.27 dB against 3.0 dB.

Rows of the specification:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - S21, 3.1 to 4.9 GHz, high gain
     - at least 11 dB
     - 12.53 dB
     - ss_hot_bcs
     - extracted
   * - S21 with mismatch
     - at least 11 dB
     - 14.95 dB
     - tt seed 3
     - extracted
   * - Gain step at 4 GHz
     - 9 to 15 dB
     - 11.85 to 11.93 dB
     - every corner
     - extracted
   * - Gain step with mismatch
     - 9 to 15 dB
     - 11.74 to 12.13 dB
     - tt seeds
     - extracted
   * - S11, high gain
     - at most -8 dB
     - -9.73 dB
     - ss_hot
     - extracted
   * - S11, low gain
     - at most -8 dB
     - -9.73 dB
     - ss_hot
     - extracted
   * - mu, 0.5 to 20 GHz, high gain
     - above 1
     - 1.893
     - ff_cold
     - extracted
   * - mu, 0.5 to 20 GHz, low gain
     - above 1
     - 1.893
     - ff_cold
     - extracted
   * - NF, 3.1 to 4.9 GHz, high gain
     - at most 4.5 dB
     - 4.49 dB
     - ss_hot_bcs
     - extracted
   * - 4 GHz tone gain from power-up, tt
     - at least 11 dB
     - 16.83 dB
     - tt
     - extracted
   * - 4 GHz tone gain from power-up
     - at least 11 dB
     - 13.55 dB
     - ss_hot_bcs
     - extracted
   * - Supply power, high gain, tt
     - at most 26 mW
     - 19.91 mW
     - tt
     - extracted
   * - Input P1dB at 4 GHz, low gain
     - at least -22 dBm
     - -19.09 dBm
     - ss_hot
     - model
   * - Model S21 error at 4 GHz, high gain
     - at most 0.5 dB
     - 0.032 dB
     - ss_hot
     - model
   * - Model S21 error at 4 GHz, low gain
     - at most 0.5 dB
     - 0.026 dB
     - ss_hot
     - model

The crossings of the specification's ranges that are not corners of the
limits file are in ``doc/records/corners.rst`` (``make corners`` at
c3ac8cc). The least gain and the most noise are where the slowest
transistors meet the smallest tank resistors (ss devices, wcs HBT, bcs
passives, 85 C, 1.425 V): S21 12.53 dB and NF 4.49 dB, 0.01 dB inside
the NF limit.

Rows of the project, in the same run. The package rows reach VSS_RF
through 0.05 nH, VSS through 0.2 nH and VDD through 1 nH, and the
long-lead and short-lead rows change the leads as named. The headroom and
stress rows are judged at ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - S22, high gain
     - at most -10 dB
     - -16.64 dB
     - ff_cold
   * - S22, low gain
     - at most -10 dB
     - -16.62 dB
     - ff_cold
   * - Supply power, high gain, tt
     - at most 20 mW
     - 19.91 mW
     - tt
   * - VDD current with EN low (IREF not counted)
     - at most 25 uA
     - 1.74 uA
     - ss_hot
   * - Gain 300 ns after EN rises against settled, HI set high first
     - within 1 dB
     - 0.0263 dB
     - ss_cold
   * - Gain 300 ns after EN rises against settled, HI set low first
     - within 1 dB
     - 0.0155 dB
     - ss_cold
   * - Gain 300 ns after HI rises against settled, EN raised first
     - within 1 dB
     - 0.7941 dB
     - ss_cold
   * - Low-gain transistor compression at -22 dBm (model bench)
     - at most 1 dB
     - 0.71 dB
     - ss_cold
   * - mu through the package, high gain
     - at least 1
     - 1.998
     - ff_cold
   * - mu through the package, low gain
     - at least 1
     - 2.007
     - ff_cold
   * - S11 through the package, high gain
     - at most -8 dB
     - -11.39 dB
     - ff_cold
   * - S21 through the package, high gain
     - at least 11 dB
     - 12.09 dB
     - ss_hot_bcs
   * - mu, 0.5 nH on VSS_RF with 0 or 0.5 nH on VSS, high gain
     - at least 1
     - 1.962
     - ff_cold, no VSS lead
   * - mu, 0.5 nH on VSS_RF with 0 or 0.5 nH on VSS, low gain
     - at least 1
     - 1.975
     - ff_cold, no VSS lead
   * - S11, 0.5 nH on VSS and 0.1 nH on VSS_RF, high gain
     - at most -8 dB
     - -11.58 dB
     - ff_cold
   * - S11, 0.5 nH on VSS and 0.1 nH on VSS_RF, low gain
     - at most -8 dB
     - -11.57 dB
     - ff_cold
   * - mu, no VDD lead, 0.5 nH on VSS and 0 or 0.5 nH on VSS_RF, high gain
     - at least 1
     - 1.906
     - ff_cold, 0.5 nH on VSS_RF
   * - mu, no VDD lead, 0.5 nH on VSS and 0 or 0.5 nH on VSS_RF, low gain
     - at least 1
     - 1.926
     - ff_cold, 0.5 nH on VSS_RF
   * - S11, no VDD lead, 0.5 nH on VSS and 0.1 nH on VSS_RF, high gain
     - at most -8 dB
     - -12.54 dB
     - ss_hot
   * - S11, no VDD lead, 0.5 nH on VSS and 0.1 nH on VSS_RF, low gain
     - at most -8 dB
     - -12.17 dB
     - ss_hot
   * - Stage current change between stability octaves
     - at most 1 %
     - 0 %
     - tt
   * - Least VCE, -34 dBm, high gain
     - at least 0.4 V
     - 0.530 V
     - ss_cold
   * - Least VCE, -22 dBm, low gain
     - at least 0.4 V
     - 0.461 V
     - ss_cold
   * - Least MOS margin above saturation, high gain
     - at least 0.1 V
     - 0.188 V
     - ss_cold
   * - Least MOS margin above saturation, low gain
     - at least 0.1 V
     - 0.206 V
     - ss_cold
   * - Thin-oxide stress at -26 dBm, high gain
     - at most 1.2 V
     - 1.038 V
     - ff_cold
   * - Thin-oxide stress at -13 dBm, low gain
     - at most 1.2 V
     - 1.178 V
     - ff_cold
   * - Thin-oxide stress with EN low, -13 dBm at the input
     - at most 1.2 V
     - 0.868 V
     - ff_cold

The output match costs 3.35 dB of gain into 50 ohm and the current cut
about 0.8 dB more at 4 GHz and tt, and the figure of merit
\|S21\|·BW/((F - 1)·P), with \|S21\| and F at 4 GHz at tt, BW the 1.8 GHz
band and P in mW, fell from 1.28 to 0.92 GHz/mW. The first
figure is from the core before the output match (S21 21.14 dB from
``signoff sim signoff/dervish_rx.toml sparams --corner tt`` at 4b80ac2,
NF 2.16 dB and 24.96 mW from the CI run of a05f69e), the second from
the run above (16.89 dB, 2.27 dB and 19.91 mW). It is a record, not a
row.

Currents
--------

Mean current of each array per device (from its emitter coil, 1/beta or
about 0.13 % above the collector current) from the sparams bench, supply
power in high gain from the transient of the function bench, with the
100 uA into IREF, and VDD current with EN low from the power-down bench.
All from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q1 (mA)
     - Q3 (mA)
     - Q5 (mA)
     - Power (mW)
     - EN low (uA)
     - S22 in band (dB)
   * - tt
     - 0.294
     - 0.612
     - 0.476
     - 19.91
     - 0.96
     - -17.91
   * - ss_cold
     - 0.240
     - 0.504
     - 0.390
     - 15.57
     - 0.39
     - -17.70
   * - ss_hot
     - 0.286
     - 0.619
     - 0.477
     - 18.67
     - 1.74
     - -16.89
   * - ff_cold
     - 0.278
     - 0.565
     - 0.445
     - 19.76
     - 0.41
     - -16.64

Low gain draws the same current within 0.1 %, since the steering units only
move stage 3's current between the tank and the supply.

Gain outside the band
---------------------

The amplifier has little selectivity of its own, and the specification
leaves the rejection of WLAN signals to the antenna filter. S21 at the
two WLAN channels next to the band, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.45 GHz, high (dB)
     - 4 GHz, high (dB)
     - 5.5 GHz, high (dB)
     - 2.45 GHz, low (dB)
     - 4 GHz, low (dB)
     - 5.5 GHz, low (dB)
   * - tt
     - 13.04
     - 16.89
     - 14.56
     - 1.32
     - 4.98
     - 2.63
   * - ss_cold
     - 13.24
     - 17.52
     - 15.12
     - 1.53
     - 5.67
     - 3.26
   * - ss_hot
     - 11.30
     - 15.93
     - 13.50
     - -0.45
     - 4.00
     - 1.57
   * - ff_cold
     - 14.34
     - 17.32
     - 14.95
     - 2.64
     - 5.46
     - 3.07

A signal at 2.45 GHz therefore reaches the mixer with 3.0 to 4.6 dB less
gain than one at 4 GHz in high gain, and one at 5.5 GHz with 2.3 to 2.4 dB
less.

Plots
-----

Every plot is made by ``make datasheet`` (``dervish/datasheet.py``), which
draws every corner of ``signoff/dervish_rx.toml`` in the configuration's
order with a colour of its own, and each PNG names its command and commit
in its text chunks. The plots below come from runs on the extracted core
with its nine coils at c3ac8cc, at the four corners the configuration had
then.

S-parameters from 0.5 to 20 GHz in both ranges at those four corners
(solid high gain, dashed low gain, band shaded):

.. image:: datasheet/s21.png
.. image:: datasheet/s11.png
.. image:: datasheet/s22.png

Noise figure over the band in high gain, against a 50 ohm source at 290 K:

.. image:: datasheet/nf.png

mu per octave from 0.5 to 20 GHz, each octave with coils of Q 10 at its
lower edge:

.. image:: datasheet/mu.png

Gain against input power at 4 GHz. The lines are the fitted model and the
points the transistors' own sweep in the model bench:

.. image:: datasheet/gain_pin.png

S11 with and without Lm, high gain at tt:

.. image:: datasheet/s11_lm.png

Gain step at 4 GHz over a hundred mismatch seeds at tt (``make mc``):

.. image:: datasheet/gain_step_mc.png

The drawn core, 555 by 336 um (``make layout-png``):

.. image:: lna_core_layout.png

Behavioural model
-----------------

``model/lna.va`` (compiled with OpenVAF) has the eight pins of ``lna`` in
the same order, and so has the xschem symbol ``circuits/lna.sym``. A
receiver's schematic places the symbol and includes either
``circuits/lna.sp`` or ``model/lna.sp`` with a fitted card. The model bench
fits the model at every corner from short runs of the extracted core: the
input and output impedance as series RLC branches (with Lm as its coil),
the range gains and three resonators from S21 over 2 to 6 GHz, an input
noise current per range from NF at 4 GHz, and a cubic after the range gain
with its own saturation in each range, set from that range's 1 dB point, so
the model's P1dB is never better than the transistors'. The bench fails
when a sweep does not reach its 1 dB point, and the compression of the
low-gain transistor sweep at -22 dBm is held to 1 dB by a row of its own.
With EN low, the model's gain and supply current drop to power-down values,
which the bench fits from the transistors' S21 at 4 GHz and VDD current
with EN low (the current from a short transient, without IREF's own
100 uA).

The model bench's own figures from ``make linearity`` at c3ac8cc
(``doc/records/linearity.rst``). S21 is at 4 GHz and P1dB is the input 1 dB
point at 4 GHz, transistors against the model fitted at the same corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 high (dB)
     - Model error high (dB)
     - S21 low (dB)
     - Model error low (dB)
     - P1dB high (dBm)
     - P1dB low (dBm)
     - NF high (dB)
   * - tt
     - 16.89
     - 0.027
     - 4.98
     - 0.021
     - -25.39 / -25.39
     - -16.29 / -16.29
     - 2.27
   * - ss_cold
     - 17.52
     - 0.022
     - 5.67
     - 0.015
     - -27.64 / -27.64
     - -18.05 / -18.05
     - 1.94
   * - ss_hot
     - 15.93
     - 0.032
     - 4.00
     - 0.026
     - -24.71 / -24.71
     - -19.09 / -19.09
     - 3.13
   * - ff_cold
     - 17.32
     - 0.022
     - 5.46
     - 0.016
     - -25.96 / -25.96
     - -14.54 / -14.54
     - 1.60

The P1dB columns give the transistors' figure first and the model's
second. Low gain compresses first at ss_hot (-19.09 dBm), and most at
-22 dBm at ss_cold (0.71 dB), where stages 2 and 3 run on the least
current. With EN low the transistors' S21 at 4 GHz is -123.7 dB or lower
and their VDD current from 0.002 to 1.19 uA over the corners, 20 ns after
the bench's operating point, and the model takes both.

Linearity
---------

Over -40 to 0 dBm at 4 GHz the fitted model reproduces each corner's 1 dB
point within 0.06 dB of the transistors' own sweep. Two tones at 3.9 and
4.1 GHz give the model an IIP3 9.64 dB above its P1dB, as a cubic must:
-15.7 dBm in high gain and -6.6 dBm in low gain at tt. The transistors'
own two-tone runs at tt (``make twotone-tt`` at c3ac8cc,
``doc/records/twotone_tt.rst``) read -14.0 dBm and -10.1 dBm. In high gain
the model's IIP3 is 1.7 dB low and a bound. In low gain it is 3.5 dB high,
so the cubic does not bound low gain's intermodulation, and the transistor
record is the one to use there. The curves and intercepts of every corner
are in ``doc/records/linearity.rst``.
