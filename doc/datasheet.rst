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
every corner. Removing Lm takes the worst in-band S11 at tt from -12.7 dB
to -8.1 dB (``doc/datasheet/s11_lm.png``). Stages 2 and 3 use inductive
degeneration and sg13_lv common-gate cascodes, and stage 3 steers its
current between the tank and the supply through four equal units, one of
which stays on in low gain, so the gain step is set by device ratio. A
PMOS mirror fed from IREF biases every stage through replicas, with PTAT
current for the input stage. The follower drives the output through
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
   RF_IN -+-----||--- C_in - Lg -+     L1||R1            L2||R2                  L3||R3         VDD     ||
          |                      |       |                 |                       |             |      |
         Lm               Q1 x20 - Q2 x3 +- Cc1 - Q3 x4 - M4 -+- Cc2 - Q5 x4 - M6 x4 -+- Rbf - Q7 -+- C_out - 32 ohm -+- RF_OUT
          |                      |       |           |                  |                         |
        10 ohm                  Le     VDD1 -Lf||100 ohm- VDD          Le5                        M8 sink
          |                      |       |           |                  |                         |
        VSS_RF                 VSS_RF  10 pF to VSS_RF  Le3 to VSS      VSS                        VSS

   Q2's base plate returns to VSS_RF through 5 ohm; the 20 pF supply plates reach VSS through 5 ohm
   VSS_RF is tied to VSS by 15 ohm and an antiparallel diode pair
   bias: IREF -> 500 ohm -> Widlar (PTAT) -> PMOS mirror on VDDS -> replicas VB1 VB3 VB5 VBF, and VL = 0.41 VDD
   range: HI -> two sg13_hv inverters between VDD and VL -> steering gates of M6 units 2 to 4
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
     - 1.425 to 1.575 V
   * - VSS
     - ground
     - every substrate tap, stages 2 and 3, buffer and bias
   * - VSS_RF
     - ground
     - the input stage's own ground (Le, Lm, stage 1's supply plates),
       metal only, stable with a package lead of up to 0.5 nH on it and on
       VSS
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

The ambient range is -40 to 85 C. The lead ranges come from ``make
package`` (``doc/records/package_tt.rst`` and the other three corners, at
33e6a0f and 568a916), which kept mu at 1.117 or more and S11 at -9.42 dB
or less for every pair of VSS and VSS_RF leads from 0 to 0.5 nH at tt,
ss_cold, ss_hot and ff_cold. That sweep predates EN, the output match and
the current cut and has not been run again. The package rows of the run
below hold the same leads' worst pairs on the present core. Every pin,
EN included, carries the kit's 2 kV ESD diodes (diodevdd_2kv to VDD,
diodevss_2kv to VSS), VSS_RF reaches VSS through an antiparallel pair, and
the nmoscl_2 clamp sits between VDD and VSS. The 2 kV HBM record (``make
esd``, ``doc/records/esd.rst``) shows the discharge paths, with the caveat
that the kit's diode models are not characterised at amperes. It predates
EN and has no discharge into that pin yet.

Absolute maximum ratings
------------------------

The thin-oxide devices (the stage 2 and 3 cascodes, the steering units,
the PMOS mirror and the sinks) must see no more than 1.2 V between any two
terminals. The largest RF input at which that was simulated to hold is the
level at which each range's stress row is read, at ff_cold, where supply
and swing are largest. It is each range's input P1dB there from the
transistor sweeps ``make p1db CORNER=ff_cold MODE=hi`` and ``MODE=lo`` at
f222b42 (-26.08 and -13.96 dBm, ``doc/records/p1db_ff_cold_hi.rst`` and
``doc/records/p1db_ff_cold_lo.rst``), rounded up:

.. list-table::
   :header-rows: 1

   * - Range
     - Largest RF input
     - Largest thin-oxide voltage there
   * - High gain
     - -26 dBm
     - 1.038 V
   * - Low gain
     - -13 dBm
     - 1.187 V
   * - Powered down (EN low)
     - -13 dBm
     - 0.868 V

Above these levels no stress was simulated. The supply must stay at or
under 1.575 V.

Power-down
----------

With EN low the VDD current is 1.74 uA or less at the four corners
(IREF's own 100 uA into its pin not counted), and at most 16.99 uA at ff,
85 C and 1.575 V, where the kit's nmoscl_2 clamp leaks most (``make
corners``, ``doc/records/corners.rst``, at 7024fcd). The power-down
bench (``benches/powerdown.sp``) ramps the supply with EN low, raises EN
at 1.5 us with HI already set, and compares the 4 GHz gain 300 ns after
the edge with its value 1 us after it. The gain is within
0.0245 dB of its settled value at 300 ns in both ranges at every corner.
With EN raised first and HI 500 ns later, the gain 300 ns after HI rises
is within 0.80 dB of its settled value, worst at
ss_cold, where the range inverters run on the least supply.

Performance
-----------

Every figure in this section comes from the clean-clone CI run of commit 9da03b1 (``bash .ci/run`` with ``PYTHON_EXE`` unset and an empty HOME, 20 min 47 s on 8 cores), in which ``signoff run signoff/dervish_rx.toml`` ended in SIGNOFF PASS (39 rows, 3 faults) and ``signoff run signoff/lna_core.toml`` in SIGNOFF OPEN on the pending LVS item of the clamp, worst case over tt,
ss_cold, ss_hot and ff_cold, and over ten fixed mismatch seeds at tt where
marked. "Extracted" means lna_core simulated from its drawn layout (Magic,
capacitance only, with the kit's ESD cells added on their nets) with its
nine coils and stage 1's wiring inductance. "Model" means the Verilog-A
model fitted at the same corner to the extracted core. The stretch row, NF
at 4 GHz at tt, reads 2.25 dB against 3.0 dB.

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
     - 14.42 dB
     - ss_hot
     - extracted
   * - S21 with mismatch
     - at least 11 dB
     - 14.96 dB
     - tt seed 9
     - extracted
   * - Gain step at 4 GHz
     - 9 to 15 dB
     - 12.04 to 12.14 dB
     - every corner
     - extracted
   * - Gain step with mismatch
     - 9 to 15 dB
     - 12.07 to 12.25 dB
     - tt seeds
     - extracted
   * - S11, high gain
     - at most -8 dB
     - -9.50 dB
     - ss_hot
     - extracted
   * - S11, low gain
     - at most -8 dB
     - -9.50 dB
     - ss_hot
     - extracted
   * - mu, 0.5 to 20 GHz, high gain
     - above 1
     - 1.896
     - ff_cold
     - extracted
   * - mu, 0.5 to 20 GHz, low gain
     - above 1
     - 1.896
     - ff_cold
     - extracted
   * - NF, 3.1 to 4.9 GHz, high gain
     - at most 4.5 dB
     - 4.03 dB
     - ss_hot
     - extracted
   * - 4 GHz tone gain from power-up, tt
     - at least 11 dB
     - 16.88 dB
     - tt
     - extracted
   * - 4 GHz tone gain from power-up
     - at least 11 dB
     - 15.91 dB
     - ss_hot
     - extracted
   * - Supply power, high gain, tt
     - at most 26 mW
     - 19.93 mW
     - tt
     - extracted
   * - Input P1dB at 4 GHz, low gain
     - at least -22 dBm
     - -19.15 dBm
     - ss_hot
     - model
   * - Model S21 error at 4 GHz, high gain
     - at most 0.5 dB
     - 0.030 dB
     - ss_hot
     - model
   * - Model S21 error at 4 GHz, low gain
     - at most 0.5 dB
     - 0.024 dB
     - ss_hot
     - model

Rows of the project, in the same run. The package rows reach VSS_RF
through 0.05 nH, VSS through 0.2 nH and VDD through 1 nH, and the
long-lead rows change the ground leads as named. The headroom and stress
rows are judged at ss_cold and ff_cold. The drawn core's own row, S21 of
lna_core alone in ``signoff/lna_core.toml``, reads 14.42 dB at ss_hot;.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - S22, high gain
     - at most -10 dB
     - -17.17 dB
     - ff_cold
   * - S22, low gain
     - at most -10 dB
     - -17.17 dB
     - ff_cold
   * - Supply power, high gain, tt
     - at most 20 mW
     - 19.93 mW
     - tt
   * - VDD current with EN low (IREF not counted)
     - at most 25 uA
     - 1.74 uA
     - ss_hot
   * - Gain 300 ns after EN rises against settled, HI set high first
     - within 1 dB
     - 0.0245 dB
     - ss_cold
   * - Gain 300 ns after EN rises against settled, HI set low first
     - within 1 dB
     - 0.0121 dB
     - ss_cold
   * - Gain 300 ns after HI rises against settled, EN raised first
     - within 1 dB
     - 0.8004 dB
     - ss_cold
   * - Low-gain transistor compression at -22 dBm (model bench)
     - at most 1 dB
     - 0.71 dB
     - ss_cold
   * - mu through the package, high gain
     - at least 1
     - 1.957
     - ff_cold
   * - mu through the package, low gain
     - at least 1
     - 1.989
     - ff_cold
   * - S11 through the package, high gain
     - at most -8 dB
     - -11.69 dB
     - ff_cold
   * - S21 through the package, high gain
     - at least 11 dB
     - 14.67 dB
     - ss_hot
   * - mu, 0.5 nH on VSS_RF with 0 or 0.5 nH on VSS, high gain
     - at least 1
     - 1.945
     - ff_cold, no VSS lead
   * - mu, 0.5 nH on VSS_RF with 0 or 0.5 nH on VSS, low gain
     - at least 1
     - 1.973
     - ff_cold, no VSS lead
   * - S11, 0.5 nH on VSS and 0.1 nH on VSS_RF, high gain
     - at most -8 dB
     - -12.98 dB
     - ff_cold
   * - S11, 0.5 nH on VSS and 0.1 nH on VSS_RF, low gain
     - at most -8 dB
     - -12.39 dB
     - ff_cold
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
     - 0.479 V
     - ss_cold
   * - Least MOS margin above saturation, high gain
     - at least 0.1 V
     - 0.205 V
     - ss_cold
   * - Least MOS margin above saturation, low gain
     - at least 0.1 V
     - 0.214 V
     - ss_cold
   * - Thin-oxide stress at -26 dBm, high gain
     - at most 1.2 V
     - 1.038 V
     - ff_cold
   * - Thin-oxide stress at -13 dBm, low gain
     - at most 1.2 V
     - 1.187 V
     - ff_cold
   * - Thin-oxide stress with EN low, -13 dBm at the input
     - at most 1.2 V
     - 0.868 V
     - ff_cold

The output match costs 3.35 dB of gain into 50 ohm and the current cut
about 0.8 dB more at 4 GHz and tt, and the figure of merit
\|S21\|·BW/((F - 1)·P), with \|S21\| and F at 4 GHz at tt, BW the 1.8 GHz
band and P in mW, fell from 1.28 to 0.93 GHz/mW. The first
figure is from the core before the output match (S21 21.14 dB from
``signoff sim signoff/dervish_rx.toml sparams --corner tt`` at 4b80ac2,
NF 2.16 dB and 24.96 mW from the CI run of a05f69e), the second from
the run above. It is a record, not a row.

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
     - 0.613
     - 0.476
     - 19.93
     - 0.96
     - -18.64
   * - ss_cold
     - 0.240
     - 0.505
     - 0.390
     - 15.59
     - 0.39
     - -18.39
   * - ss_hot
     - 0.286
     - 0.619
     - 0.477
     - 18.69
     - 1.74
     - -17.49
   * - ff_cold
     - 0.278
     - 0.566
     - 0.445
     - 19.78
     - 0.41
     - -17.17

Low gain draws the same current within 0.1 %, since the steering units only
move stage 3's current between the tank and the supply.

Plots
-----

Every plot is made by ``make datasheet`` (``dervish/datasheet.py``) from
runs on the extracted core with its nine coils at 7024fcd, and each PNG
names its command and commit in its text chunks.

S-parameters from 0.5 to 20 GHz in both ranges at the four corners (solid
high gain, dashed low gain, band shaded):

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

The model bench's own figures from ``make linearity`` at 7024fcd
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
     - 16.95
     - 0.025
     - 4.83
     - 0.018
     - -25.36 / -25.36
     - -16.11 / -16.11
     - 2.25
   * - ss_cold
     - 17.56
     - 0.021
     - 5.52
     - 0.014
     - -27.60 / -27.60
     - -17.75 / -17.75
     - 1.94
   * - ss_hot
     - 15.98
     - 0.030
     - 3.84
     - 0.024
     - -24.67 / -24.67
     - -19.15 / -19.15
     - 3.12
   * - ff_cold
     - 17.35
     - 0.019
     - 5.29
     - 0.013
     - -25.92 / -25.92
     - -14.15 / -14.15
     - 1.58

The P1dB columns give the transistors' figure first and the model's
second. Low gain compresses first at ss_hot (-19.15 dBm), and most at
-22 dBm at ss_cold (0.71 dB), where stages 2 and 3 run on the least
current. With EN low the transistors' S21 at 4 GHz is -123.6 dB or lower
and their VDD current from 0.002 to 1.19 uA over the corners, 20 ns after
the bench's operating point, and the model takes both.

Linearity
---------

Over -40 to 0 dBm at 4 GHz the fitted model reproduces each corner's 1 dB
point within 0.06 dB of the transistors' own sweep. Two tones at 3.9 and
4.1 GHz give the model an IIP3 9.64 dB above its P1dB, as a cubic must:
-15.6 dBm in high gain and -6.4 dBm in low gain at tt. The transistors'
own two-tone runs at tt (``make twotone-tt``, ``doc/records/twotone_tt.rst``)
read -13.6 dBm and -9.4 dBm. In high gain the model's IIP3 is 2.0 dB low
and a bound. In low gain it is 3.0 dB high, so the cubic no longer bounds
low gain's intermodulation, and the transistor record is the one to use
there. The
curves and intercepts of every corner are in ``doc/records/linearity.rst``.
