P1dB sweep at ff_cold, low gain
===============================

A transistor-level single-tone sweep at 4 GHz in low gain at ff_cold (ff
with bcs passives and HBT, 1.575 V, -40 C), on the extracted core with its
pin protection and its nine coils, was made with::

    make p1db CORNER=ff_cold MODE=lo

which runs ``signoff sim signoff/dervish_rx.toml p1db --corner ff_cold
--samples 0 --at high=0`` and prints the post's output. The circuit
and layout were those of commit f222b42, with VL at 0.39 of VDD. The run
took 15 min 4 s, beside other runs on the same machine.

The input P1dB is -13.96 dBm and the small-signal gain 5.23 dB.
The gain is down 0.38 dB at -22 dBm, the specification's P1dB
limit, which is judged on the Verilog-A model.
The thin-oxide stress row of this range (stress_lo) is read at
-13 dBm, this P1dB rounded up to the next whole dBm.

Output of the run::

    p1db ff_cold high=0.0: ip1db_dbm=-13.964, gain_small_db=5.231
    # pin -40.0 dBm gain 5.23 dB
    # pin -37.0 dBm gain 5.22 dB
    # pin -34.0 dBm gain 5.21 dB
    # pin -31.0 dBm gain 5.17 dB
    # pin -28.0 dBm gain 5.11 dB
    # pin -25.0 dBm gain 5.00 dB
    # pin -22.0 dBm gain 4.85 dB
    # pin -20.0 dBm gain 4.76 dB
    # pin -18.0 dBm gain 4.68 dB
    # pin -16.0 dBm gain 4.55 dB
    # pin -14.0 dBm gain 4.25 dB
    # pin -12.0 dBm gain 3.41 dB
    ip1db_dbm = -13.9637
    gain_small_db = 5.23101
