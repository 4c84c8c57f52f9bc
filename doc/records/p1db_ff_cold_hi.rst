P1dB sweep at ff_cold, high gain
================================

A transistor-level single-tone sweep at 4 GHz in high gain at ff_cold (ff
with bcs passives and HBT, 1.575 V, -40 C), on the extracted core with its
pin protection and its nine coils, was made with::

    make p1db CORNER=ff_cold MODE=hi

which runs ``signoff sim signoff/dervish_rx.toml p1db --corner ff_cold
--samples 0 --at high=1`` and prints the post's output. The circuit
and layout were those of commit 6d435ad. The run ended at 03:19 UTC,
17 min after it started, beside other runs on the same machine.

The input P1dB is -26.12 dBm and the small-signal gain 17.25 dB.
The thin-oxide stress row of this range (stress_hi) is read at
-26 dBm, this P1dB rounded up to the next whole dBm.

Output of the run::

    p1db ff_cold high=1.0: ip1db_dbm=-26.122, gain_small_db=17.247
    # pin -40.0 dBm gain 17.25 dB
    # pin -37.0 dBm gain 17.22 dB
    # pin -34.0 dBm gain 17.18 dB
    # pin -31.0 dBm gain 17.07 dB
    # pin -28.0 dBm gain 16.78 dB
    # pin -25.0 dBm gain 15.94 dB
    # pin -22.0 dBm gain 14.37 dB
    # pin -20.0 dBm gain 13.19 dB
    # pin -18.0 dBm gain 11.94 dB
    # pin -16.0 dBm gain 10.54 dB
    # pin -14.0 dBm gain 8.64 dB
    # pin -12.0 dBm gain 6.27 dB
    ip1db_dbm = -26.1224
    gain_small_db = 17.2465
