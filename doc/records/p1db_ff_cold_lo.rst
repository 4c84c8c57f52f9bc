P1dB sweep at ff_cold, low gain
===============================

A transistor-level single-tone sweep at 4 GHz in low gain at ff_cold (ff
with bcs passives and HBT, 1.575 V, -40 C), on the extracted core with its
eight coils, was made with::

    make p1db CORNER=ff_cold MODE=lo

which runs ``signoff sim signoff/dervish_rx.toml p1db --corner ff_cold
--samples 0 --at high=0`` and prints the post's output. The circuit
and layout were those of commit 22271b6. The run took 9 min 56 s.

The input P1dB is -17.31 dBm and the small-signal gain 9.93 dB.
The gain is down 0.34 dB at -22 dBm, the specification's P1dB
limit, which is judged on the Verilog-A model.
The thin-oxide stress row of this range (stress_lo) is read at
-17 dBm, this P1dB rounded up to the next whole dBm.

Output of the run::

    p1db ff_cold high=0.0: ip1db_dbm=-17.308, gain_small_db=9.9296
    # pin -40.0 dBm gain 9.93 dB
    # pin -37.0 dBm gain 9.93 dB
    # pin -34.0 dBm gain 9.91 dB
    # pin -31.0 dBm gain 9.89 dB
    # pin -28.0 dBm gain 9.84 dB
    # pin -25.0 dBm gain 9.76 dB
    # pin -22.0 dBm gain 9.59 dB
    # pin -20.0 dBm gain 9.40 dB
    # pin -18.0 dBm gain 9.10 dB
    # pin -16.0 dBm gain 8.61 dB
    # pin -14.0 dBm gain 7.77 dB
    # pin -12.0 dBm gain 6.41 dB
    ip1db_dbm = -17.3075
    gain_small_db = 9.92955
