Design notes
============

Each entry is a failure met while sizing the first cut, with its cause and
the fix now in ``circuits/``. Figures marked "design run" come from short
ngspice runs of the whole LNA at the named corner made while sizing; they
were not kept. The figures of the present circuit are in the README.

Buffer lost 4 dB into 50 ohm
----------------------------

The follower was a single npn13G2 with Nx=2 and a 3 pF output capacitor.
A design run at tt showed 4.1 dB from the tank to the load, against 1.6 dB
in the budget. The kit's emitter resistance of a Nx=2 device is about
14 ohm, and 3 pF is 13 ohm of reactance at 4 GHz, both in series with the
load. Q7 is now Nx=4 (7 ohm) and C_out is 6 pF, which leaves 3 dB. The rest
is 1/gm at 2.7 mA and cannot go without more current.

Gain step of 8.8 dB
-------------------

With the steering gates driven straight from the range inverters, the
gain step at 4 GHz read 8.8 dB at tt. The inverters' thick-oxide devices
leave each gate at several kilohm, so at RF the gates of the dump devices
follow their sources through Cgs and those units take less than their
share of the signal current. A 1 pF cap_cmim from each gate phase to VDD
holds the gates at AC ground, and the step is now 12.1 to 12.2 dB at every
corner.

Noise figure of 4.4 to 5.6 dB
-----------------------------

The first input stage followed the plan: 30 devices of Nx=10 at 0.2 mA
each for an fT_eff near 26 GHz, and a single Nx=4 cascode. A design run
at tt gave 4.1 to 5.6 dB over the band, and the cascode Q2 alone added
0.56 to the noise factor. At this low current density Q1's Cmu is large
against its Cpi, so its collector node looks like 7 ohm (0.15 S real) at
4 GHz rather than a high impedance. The cascode's own base and emitter
resistance noise then drives noise current straight into the tank.

Two changes fixed it. Q2 is now three Nx=10 devices, which cuts its
resistances by three. Q1 is now 20 devices at 0.3 mA (6 mA in all), where
Cmu weighs less against Cpi, and the fT_eff rises to about 35 GHz. The
noise figure at tt is now 1.8 to 2.6 dB.

The price is linearity. Stage 1's current gain at 4 GHz rises from about
6.5 to about 8.8, so at -22 dBm its peak collector current reaches about
0.73 of its bias at tt, above the 0.70 that the swing budget allowed. The
recorded ``make p1db`` run in ``doc/records/`` shows what this costs.

Tank resistors set the noise of the later stages
------------------------------------------------

With tank resistors near 50 ohm, the resistors of tanks 1 and 2 and the
buffer's base stopper each added 0.13 to 0.22 to the noise factor. Stage 1
now works into 187 ohm with a 3.6 nH coil, so the later stages see more
gain ahead of them. The base stopper went from 78 to 43 ohm. Taking gain
out of stage 3 with a larger emitter coil raised the noise figure at the
top of the band by 0.4 dB at ss_hot, so stage 3 keeps Le5 = 2.5 nH and the
high-gain S21 stays near 20 dB.

Coil Q at the bottom of the band
--------------------------------

With the coil's series and parallel resistors both set at 4 GHz, the
coil's Q is 9.68 at 3.1 GHz, just under the 9.7 that the coil model is
meant to hold, because the band is not centred on 4 GHz on a log scale.
Both resistors are now set at 3.9 GHz, the geometric centre of 3.1 and
4.9 GHz, so Q is 9.74 at both edges and 10 at 3.9 GHz
(``tests/test_coil.py``).
