dervish-rx datasheet
====================

dervish-rx is a switched-gain low-noise amplifier for the DS-UWB low band,
3.1 to 4.9 GHz, in IHP SG13G2. It sits between the antenna filter and the
mixer of a UWB receiver and gives about 21 dB of gain with a noise figure
near 2 dB at 4 GHz in high gain, and about 12 dB less gain in low gain,
for strong signals. The range is a static pin. It runs from 1.5 V and
draws about 16.6 mA.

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
current for the input stage.

Block diagram
-------------

::

                ESD                                                                                   ESD
   RF_IN -+-----||--- C_in - Lg -+     L1||R1            L2||R2                  L3||R3         VDD     ||
          |                      |       |                 |                       |             |      |
         Lm               Q1 x20 - Q2 x3 +- Cc1 - Q3 x4 - M4 -+- Cc2 - Q5 x4 - M6 x4 -+- Rbf - Q7 -+- C_out -+- RF_OUT
          |                      |       |           |                  |                         |
        10 ohm                  Le     VDD1 -Lf||100 ohm- VDD          Le5                        M8 sink
          |                      |       |           |                  |                         |
        VSS_RF                 VSS_RF  10 pF to VSS_RF  Le3 to VSS      VSS                        VSS

   Q2's base plate returns to VSS_RF through 5 ohm; the 20 pF supply plates reach VSS through 5 ohm
   VSS_RF is tied to VSS by 15 ohm and an antiparallel diode pair
   bias: IREF -> 500 ohm -> Widlar (PTAT) -> PMOS mirror -> replicas VB1 VB3 VB5 VBF, and VL = 0.38 VDD
   range: HI -> two sg13_hv inverters between VDD and VL -> steering gates of M6 units 2 to 4
   protection: 2 kV diodes to VDD and VSS on RF_IN, RF_OUT, HI and IREF; nmoscl_2 clamp from VDD to VSS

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
     - 50 ohm, AC coupled
   * - IREF
     - input
     - 100 uA into the pin, sourced from VDD
   * - HI
     - input
     - static: VDD for high gain, 0 V for low gain

The ambient range is -40 to 85 C. The lead ranges come from ``make
package`` (``doc/records/package_tt.rst`` and the other three corners),
which keeps mu at 1.117 or more and S11 at -9.42 dB or less for every pair
of VSS and VSS_RF leads from 0 to 0.5 nH at tt, ss_cold, ss_hot and
ff_cold. Every pin carries the kit's 2 kV ESD diodes; the 2 kV HBM
record (``make esd``, ``doc/records/esd.rst``) shows the discharge paths,
with the caveat that the kit's diode models are not characterised at
amperes.

Absolute maximum ratings
------------------------

The thin-oxide devices (the stage 2 and 3 cascodes, the steering units and
the sinks) must see no more than 1.2 V between any two terminals. The
largest RF input at which that was simulated to hold is the level at which
each range's stress row is read, at ff_cold, where supply and swing are
largest:

.. list-table::
   :header-rows: 1

   * - Range
     - Largest RF input
     - Largest thin-oxide voltage there
   * - High gain
     - -27 dBm
     - 1.105 V
   * - Low gain
     - -16 dBm
     - 1.167 V

Above these levels no stress was simulated. The supply must stay at or
under 1.575 V.

Performance
-----------

The ratings above come from the headroom bench on the extracted core at
d3df6a7 (``signoff sim signoff/dervish_rx.toml headroom --corner
ss_cold,ff_cold``). The figures in this section and the plots predate the
pin protection and the new stage 1 supply, and are regenerated with the
next ``make datasheet``; the README's results table holds the present
circuit's rows. Every figure in this section comes from ``signoff run
signoff/dervish_rx.toml`` at commit c1e3093 (only documents changed in the
working tree), worst case over tt, ss_cold, ss_hot and ff_cold, and over
ten fixed mismatch seeds at tt where marked. "Extracted" means lna_core
simulated from its drawn layout (Magic, capacitance only) with its eight
coils. "Model" means the Verilog-A model fitted at the same corner to the
extracted core. No row is judged on the schematic any more.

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
     - 20.24 dB
     - ss_hot
     - extracted
   * - S21 with mismatch
     - at least 11 dB
     - 20.57 dB
     - tt, seed 5
     - extracted
   * - Gain step at 4 GHz
     - 9 to 15 dB
     - 12.09 to 12.18 dB
     - every corner
     - extracted
   * - Gain step with mismatch
     - 9 to 15 dB
     - 12.10 to 12.38 dB
     - tt seeds
     - extracted
   * - S11, high gain
     - at most -8 dB
     - -9.74 dB
     - ss_hot
     - extracted
   * - S11, low gain
     - at most -8 dB
     - -9.74 dB
     - ss_hot
     - extracted
   * - mu, 0.5 to 20 GHz, high gain
     - above 1
     - 1.281
     - ff_cold
     - extracted
   * - mu, 0.5 to 20 GHz, low gain
     - above 1
     - 1.280
     - ff_cold
     - extracted
   * - NF, 3.1 to 4.9 GHz, high gain
     - at most 4.5 dB
     - 3.50 dB
     - ss_hot
     - extracted
   * - NF at 4 GHz, tt (stretch)
     - at most 3.0 dB
     - 1.87 dB
     - tt
     - extracted
   * - 4 GHz tone gain from power-up, tt
     - at least 11 dB
     - 21.85 dB
     - tt
     - extracted
   * - 4 GHz tone gain from power-up
     - at least 11 dB
     - 21.26 dB
     - ss_hot
     - extracted
   * - Supply power, high gain, tt
     - at most 26 mW
     - 24.96 mW
     - tt
     - extracted
   * - Input P1dB at 4 GHz, low gain
     - at least -22 dBm
     - -20.48 dBm
     - ss_cold
     - model
   * - Model S21 error at 4 GHz, high gain
     - at most 0.5 dB
     - 0.026 dB
     - ss_hot
     - model
   * - Model S21 error at 4 GHz, low gain
     - at most 0.5 dB
     - 0.017 dB
     - ss_hot
     - model

Rows of the project, in the same run (the compression row from the
rerun of the spec check after c1e3093, which gave the same figure for every
other row). The last row belongs to
signoff/lna_core.toml, which CI runs beside it, and its figure is from the
CI run of a9b9542 (the drawn core has not changed since). The package rows reach VSS_RF through 0.05 nH, VSS through 0.2 nH and VDD through 1 nH. The headroom and stress rows are judged at ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - Low-gain transistor compression at -22 dBm (model bench)
     - at most 1 dB
     - 0.69 dB
     - ss_cold
     - extracted
   * - mu through the package, high gain
     - at least 1
     - 1.316
     - ff_cold
     - extracted
   * - mu through the package, low gain
     - at least 1
     - 1.324
     - ff_cold
     - extracted
   * - S11 through the package, high gain
     - at most -8 dB
     - -9.71 dB
     - ff_cold
     - extracted
   * - S21 through the package, high gain
     - at least 11 dB
     - 19.57 dB
     - ss_hot
     - extracted
   * - Stage current change between stability octaves
     - at most 1 %
     - 0 %
     - every corner
     - extracted
   * - Least VCE, -34 dBm, high gain
     - at least 0.4 V
     - 0.530 V
     - ss_cold
     - extracted
   * - Least VCE, -22 dBm, low gain
     - at least 0.4 V
     - 0.426 V
     - ss_cold
     - extracted
   * - Least MOS margin above saturation, high gain
     - at least 0.1 V
     - 0.228 V
     - ss_cold
     - extracted
   * - Least MOS margin above saturation, low gain
     - at least 0.1 V
     - 0.242 V
     - ss_cold
     - extracted
   * - Thin-oxide stress at -28 dBm, high gain
     - at most 1.2 V
     - 1.105 V
     - ff_cold
     - extracted
   * - Thin-oxide stress at -17 dBm, low gain
     - at most 1.2 V
     - 1.164 V
     - ff_cold
     - extracted
   * - S21 of the drawn core alone (signoff/lna_core.toml)
     - at least 11 dB
     - 20.24 dB
     - ss_hot
     - extracted

Currents
--------

Mean current of each array per device (from its emitter coil, 1/beta or
about 0.13 % above the collector current) from the sparams bench, supply
current at the operating point from the model bench, and supply power in
high gain from the transient of the function bench. The supply current
and power include the 100 uA into IREF. All from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q1 (mA)
     - Q3 (mA)
     - Q5 (mA)
     - Supply (mA)
     - Power (mW)
   * - tt
     - 0.296
     - 0.809
     - 0.903
     - 16.54
     - 24.96
   * - ss_cold
     - 0.242
     - 0.670
     - 0.747
     - 13.50
     - 19.41
   * - ss_hot
     - 0.299
     - 0.822
     - 0.910
     - 16.72
     - 23.94
   * - ff_cold
     - 0.273
     - 0.742
     - 0.837
     - 15.35
     - 24.40

Low gain draws the same current within 0.1 %, since the steering units only
move stage 3's current between the tank and the supply.

Plots
-----

Every plot is made by ``make datasheet`` (``dervish/datasheet.py``) from
runs on the extracted core with its eight coils, and each PNG names its
command and commit in its text chunks.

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

The drawn core, 475 by 302 um (``make layout-png``):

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

The model bench's own figures from ``make linearity`` at 348b625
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
     - 21.93
     - 0.020
     - 9.77
     - 0.012
     - -28.01 / -28.01
     - -17.74 / -17.74
     - 1.87
   * - ss_cold
     - 22.59
     - 0.018
     - 10.51
     - 0.009
     - -30.89 / -30.89
     - -20.48 / -20.48
     - 1.61
   * - ss_hot
     - 21.35
     - 0.026
     - 9.17
     - 0.017
     - -27.41 / -27.41
     - -18.20 / -18.20
     - 2.62
   * - ff_cold
     - 22.09
     - 0.016
     - 9.99
     - 0.009
     - -28.59 / -28.59
     - -17.45 / -17.45
     - 1.29

The P1dB columns give the transistors' figure first and the model's
second. Low gain compresses least at ss_cold, where the buffer runs on the
least current: 0.69 dB at -22 dBm and a 1 dB point at -20.48 dBm.

Linearity
---------

Over -40 to 0 dBm at 4 GHz the fitted model reproduces each corner's 1 dB
point within 0.06 dB of the transistors' own sweep. Two tones at 3.9 and
4.1 GHz give the model an IIP3 9.6 dB above its P1dB, as a cubic must:
-18.3 dBm in high gain and -8.0 dBm in low gain at tt. The transistors'
own two-tone runs at tt (``make twotone-tt``, ``doc/records/twotone_tt.rst``)
read -16.0 dBm and -6.9 dBm, so the model's IIP3 is 2.3 dB low in high gain
and 1.1 dB low in low gain. Use the model's IIP3 as a bound, and the
transistor record where the margin matters. The curves and intercepts of
every corner are in ``doc/records/linearity.rst``.
