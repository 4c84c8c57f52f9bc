P1dB sweep at ff_cold, high gain
================================

A transistor-level single-tone sweep at 4 GHz in high gain at ff_cold (ff
with bcs passives and HBT, 1.575 V, -40 C), on the extracted core with its
eight coils, was made with::

    make p1db CORNER=ff_cold MODE=hi

which runs ``signoff sim signoff/dervish_rx.toml p1db --corner ff_cold
--samples 0 --at high=1`` and prints the post's output. The circuit
and layout were those of commit 22271b6. The run took 11 min 34 s.

The input P1dB is -28.59 dBm and the small-signal gain 22.01 dB.
The thin-oxide stress row of this range (stress_hi) is read at
-28 dBm, this P1dB rounded up to the next whole dBm.

Output of the run::

    p1db ff_cold high=1.0: ip1db_dbm=-28.586, gain_small_db=22.009
    # pin -40.0 dBm gain 22.01 dB
    # pin -37.0 dBm gain 21.97 dB
    # pin -34.0 dBm gain 21.88 dB
    # pin -31.0 dBm gain 21.64 dB
    # pin -28.0 dBm gain 20.87 dB
    # pin -25.0 dBm gain 19.29 dB
    # pin -22.0 dBm gain 17.30 dB
    # pin -20.0 dBm gain 15.90 dB
    # pin -18.0 dBm gain 14.43 dB
    # pin -16.0 dBm gain 12.62 dB
    # pin -14.0 dBm gain 10.18 dB
    # pin -12.0 dBm gain 7.72 dB
    ip1db_dbm = -28.5861
    gain_small_db = 22.0087
