P1dB sweep at ff_cold, low gain
===============================

A transistor-level single-tone sweep at 4 GHz in low gain at ff_cold (ff
with bcs passives and HBT, 1.575 V, -40 C), on the extracted core with its
pin protection and its nine coils, was made with::

    make p1db CORNER=ff_cold MODE=lo

which runs ``signoff sim signoff/dervish_rx.toml p1db --corner ff_cold
--samples 0 --at high=0`` and prints the post's output. The circuit
and layout were those of commit 6d435ad. The run ended at 03:17 UTC,
16 min after it started, beside other runs on the same machine.

The input P1dB is -14.36 dBm and the small-signal gain 5.40 dB.
The gain is down 0.37 dB at -22 dBm, the specification's P1dB
limit, which is judged on the Verilog-A model.
The thin-oxide stress row of this range (stress_lo) is read at
-13 dBm, which was this P1dB rounded up before the stages got their own
supplies (-13.96 dBm at f222b42) and now lies 1.36 dB above it.

Output of the run::

    p1db ff_cold high=0.0: ip1db_dbm=-14.357, gain_small_db=5.4016
    # pin -40.0 dBm gain 5.40 dB
    # pin -37.0 dBm gain 5.40 dB
    # pin -34.0 dBm gain 5.38 dB
    # pin -31.0 dBm gain 5.35 dB
    # pin -28.0 dBm gain 5.28 dB
    # pin -25.0 dBm gain 5.19 dB
    # pin -22.0 dBm gain 5.03 dB
    # pin -20.0 dBm gain 4.92 dB
    # pin -18.0 dBm gain 4.83 dB
    # pin -16.0 dBm gain 4.68 dB
    # pin -14.0 dBm gain 4.34 dB
    # pin -12.0 dBm gain 3.45 dB
    ip1db_dbm = -14.3575
    gain_small_db = 5.4016
