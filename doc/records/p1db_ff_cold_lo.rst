P1dB sweep at ff_cold, low gain
===============================

Transistor-level single-tone sweep at 4 GHz in low gain at ff_cold
(ff with bcs passives and HBT, 1.575 V, -40 C), made with::

    make p1db CORNER=ff_cold MODE=lo

which runs ``signoff sim signoff/dervish_rx.toml p1db --corner ff_cold
--samples 0 --at high=0`` on the schematic and prints the post's output.
The circuit was that of commit 546ca89. It took 3 min 44 s. The input P1dB is -15.9 dBm, 6 dB above the
specification's -22 dBm, and the gain is down 0.34 dB at -22 dBm.

Output of the run::

    p1db ff_cold high=0.0: ip1db_dbm=-15.948, gain_small_db=8.9778
    # pin -34.0 dBm gain 8.98 dB
    # pin -31.0 dBm gain 8.95 dB
    # pin -28.0 dBm gain 8.89 dB
    # pin -25.0 dBm gain 8.81 dB
    # pin -22.0 dBm gain 8.64 dB
    # pin -20.0 dBm gain 8.51 dB
    # pin -18.0 dBm gain 8.32 dB
    # pin -16.0 dBm gain 8.00 dB
    # pin -14.0 dBm gain 7.31 dB
    # pin -12.0 dBm gain 6.00 dB
    ip1db_dbm = -15.9481
    gain_small_db = 8.97779
