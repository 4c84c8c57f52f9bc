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
noise figure at tt was then 1.8 to 2.6 dB.

The price is linearity. By hand estimate, stage 1's current gain at 4 GHz
rises from about 6.5 to about 8.8, so at -22 dBm its peak collector
current reaches about 0.73 of its bias at tt, above the 0.70 that the
swing budget allowed. The recorded ``make p1db`` run at ff_cold still
reads -15.9 dBm (``doc/records/p1db_ff_cold_lo.rst``).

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

Headroom at ss_cold and thin-oxide stress in low gain
-----------------------------------------------------

The first run of the headroom bench (transient from power-up, -22 dBm
tone in low gain) found four faults.

- An off steering device in low gain has its gate at VL and its drain on
  tank 3, so with VL at 0.26 of VDD its gate-drain voltage reached 1.204 V
  at tt. VL is now 0.34 of VDD, which holds the worst thin-oxide stress to
  1.13 V at ff_cold. The off devices still sit more than 0.8 V below
  threshold.
- With VL raised, the range inverters failed at ss_cold. Their 1 um
  thick-oxide NMOS had 0.07 V of overdrive and could not discharge the
  1 pF gate capacitor, so one phase stopped at 1.08 V instead of VL. The
  inverters are now 8 um NMOS and 16 um PMOS, and both phases reach their
  rails.
- Q3 saturated at the -22 dBm peak at ss_cold (VCE 0.21 V). Stage 1 swings
  0.3 V at tank 1, and Q3's emitter follows its base through Le3 while M4's
  source falls with the current peak. M4 went from 40 to 120 um, tank 1's
  damping from 187 to 140 ohm, and the steering units from 10 to 20 um for
  the same reason in stage 3. Q3 now keeps 0.41 V at ss_cold, and the
  noise figure at ss_hot rose from 3.7 to 3.9 dB.
- The buffer's sink M8 ran at 68 uA/um and was 0.05 V from triode at the
  bottom of the output swing. It is now 120 um wide with a 6 um diode.

High gain is read with a -34 dBm tone, which gives the output that low
gain gives at -22 dBm. These figures are rows of our own configuration at
ss_cold and ff_cold.

Ground ports named gnd
----------------------

Every block's ground port was named ``gnd``, which ngspice reads as node 0
even as a subcircuit port, so nothing could be put between a block and
the testbench ground and the first package runs measured an ideal ground.
The ports are now ``vss``, and the input stage has its own pin,
``vss_rf``, for Le, Lm, Q1's base-feed decoupling, Q2's base decoupling
and a local plate at L1's supply end.

Local plate rang with the VSS lead
----------------------------------

The first package run (VSS_RF through 0.05 nH, VSS through 0.2 nH, VDD
through 1 nH) read mu -2.24 at 8 GHz at tt, with S11 above 0 dB and S12
at -28 dB. The 2 pF plate from VDD to VSS_RF and the on-chip decoupling
put the VSS lead in series with 2 pF, which resonates at 7.96 GHz. With
the plate removed mu was 1.46, but then stage 1's RF loop closes through
both leads. The plate now has an 11.8 ohm rppd in series, near the
10 ohm characteristic impedance of the pair, and mu on the package is
1.32 at ff_cold.

S11 through the package at ff_cold
----------------------------------

With the package, S11 at 3.1 GHz read -7.3 dB at ff_cold while the ideal
ground gave -9.1 dB, and at ss_hot the ideal ground was the worse one at
4.9 GHz. The input's real part moves by a factor of about 1.7 between
ff_cold and ss_hot, because Q1's current is far from PTAT once the res
corner is counted (0.27 mA at ff_cold against 0.30 mA at ss_hot), and
the 0.05 nH VSS_RF lead adds to Le. A grid of Le, Lg, Lm and C_in over
both benches at ff_cold and ss_hot settled on a larger series capacitor
(2 to 5.4 pF), Lm 6.5 nH, Lg 1.25 nH and Le 0.36 nH, which gives -9.6 dB
on the package and -10.0 dB on the ideal ground at the worst corners. A
Widlar cell with a 40:1 ratio for a steeper PTAT current gained only
0.2 dB and was not kept.

Bias replicas without the coils' resistance
-------------------------------------------

The replicas had no emitter resistor, so the emitter coils' DC drop took
24 % off Q3's current at tt and 34 % at ff_cold. Each replica now has an
rppd of 20 times its coil's DC resistance, and the sparams testbench
prints each array's mean collector current: 0.295, 0.806 and 0.901 mA
for Q1, Q3 and Q5 at tt.

Q3 saturated at ss_cold after the bias fix
------------------------------------------

With Q3 back at its design current, its least VCE at the -22 dBm peak in
low gain fell to 0.377 V at ss_cold, because M4's larger VGS pulls Q3's
collector down. M4 went from 120 to 200 um (16 uA/um), which gives
0.42 V.

Range inverters stalled at VL = 0.40 VDD
----------------------------------------

Raising VL to cut thin-oxide stress leaves the range inverters' thick-oxide
NMOS only 0.86 V at ss_cold. At 0.40 of VDD the first inverter never
pulled its output to VL, and the dump devices sat 0.13 V below threshold.
At 0.38 of VDD with NMOS 24 um and PMOS 48 um wide, the steering gates
settle to within 7 mV of VL 100 ns after power-up at ss_cold, so the
headroom testbench starts its tone 200 ns after the ramp. At -17 dBm in
low gain (the input P1dB at ff_cold, rounded up) the worst thin-oxide
voltage is 1.18 V.

Testbench probes on the extracted core
--------------------------------------

Once lna_core was simulated from its layout, the sparams testbench failed
on its collector-current probes. The extracted netlist is flat and gives
the array devices numbers (Q1's twenty devices became X196 to X215), so a
probe by schematic name finds nothing and a probe by number breaks with
the next layout change. Resistor currents read after an ``sp`` run are
small-signal values, so the coil currents could not simply be read there
either. The testbench now runs an ``op`` ahead of each ``sp`` and reads
each array's current from its emitter coil, which sits outside the core
and keeps its name.

The headroom testbench had the same fault in its ``.save`` list of MOS
thresholds, and it counted the range inverters (found by name) as devices
out of saturation: the margin rows read -0.37 and -0.96 V at ff_cold on
the extracted core. It now runs as a command bench that writes its
``.save`` list from the run's own netlist, and the inverters are known by
the nets they drive (``xsw_range`` and ``xsw_range_b`` survive
extraction).

Range-phase fault on the drawn core
-----------------------------------

The range-phase fault patched the schematic only. With the core simulated
from its layout, function_tt did not move and the fault was reported as
not caught. The patch now makes the same slip in the layout script, and
the fault rebuilds the GDS (``make gds``) before the run.

How long the VSS_RF lead may be
-------------------------------

The first ``make package`` sweep, at tt on the extracted core of 9fa53dd,
kept mu above 1.45 for VSS_RF leads up to 0.15 nH, but at 0.2 nH mu fell
to -1.3 to -1.8 near 0.72 GHz in both ranges, whatever the VSS lead. S12
was then -60 dB, so the input stage alone showed a negative real part. A
larger or more heavily damped local plate did not move that edge, and the
pin table bounded the VSS_RF lead to 0.1 nH. A receiver team cannot hold a
downbond to that, so the cause was found and fixed (the next two notes).

Lm and Q1's emitter shared the VSS_RF lead
------------------------------------------

Lm returned to VSS_RF, and so did Le. Stage 1's collector current came
back through the 20 pF supply plates, VSS, its lead and the board, and up
the VSS_RF lead into the emitter. That lead therefore carried the emitter
current, which is (beta + 1) times the base current, and below the band
beta is about wT/w. Seen from the Lm branch, the shared lead couples the
base current through a real transimpedance of Lrf wT, 44 ohm at 0.2 nH,
which is enough to make the input negative. Design runs on the schematic
at tt with 0.5 nH on VSS separated the two paths: Lm returned to an ideal
ground held mu at 1.22 with 0.2 nH on VSS_RF, and Lm returned to VSS gave
1.00, with a new dip at 2 GHz at longer leads (0.72 at 0.2 nH), because
VSS carries the later stages' currents.

The fix closes stage 1's signal loop on the chip. L1 now hangs from VDD1,
which two 5 pF plates hold to VSS_RF next to its pin, and VDD1 is fed from
VDD through a 5 nH coil (Lf) with 100 ohm across it. The collector current
returns through those plates to the emitter's own ground, so the VSS_RF
lead carries little more than the base and Lm currents. Lm returns through
10 ohm, which damps what is left below the band. Without that resistor the
mode moved to 0.52 GHz and mu read -1.4 at 0.5 nH (design run, tt). The
resistor costs about 0.08 dB of noise at 4 GHz.

The supply resonance and the in-band mode
-----------------------------------------

With the loop closed, two modes were left in design runs at ff_cold. With
no VSS lead, mu in high gain fell to 0.59 near 1.45 GHz: the 20 pF supply
plates resonate with the 1 nH VDD lead near 1.1 GHz, and the later stages'
currents drive that resonance back into stage 1. The four plates now reach
VSS through 5 ohm, about the resonance's characteristic impedance, and
the dip rose to 1.21. Then, at 0.5 nH on VSS_RF, high-gain mu read 0.89 at
4 GHz with S12 at -32 dB, because VDD's ripple reached VSS_RF through the
feed and the plates. A feed that is mostly coil (126 ohm at 4 GHz) in
place of a 33 ohm resistor cut that path, and the worst case rose to 1.11.
Moving Q2's base plate to Q1's emitter, tried against the in-band mode
before the loop was closed, lowered S21 by 2 dB and was dropped.

Modes near 12 to 14 GHz on the extracted core
----------------------------------------------

The schematic met every lead pair, but the extracted core did not. At
ff_cold with 0.5 nH on VSS and 0.1 nH on VSS_RF, \|S11\| passed 1 near
13.8 GHz (mu -1.05), and with 0.5 nH on both grounds mu fell to -1.46
near 12 GHz at tt, ss_cold and ff_cold (``signoff sim ... package`` on
the extracted core of 19c0542). Two things were found on copies of the
extracted netlist run straight in ngspice.

The first mode needed the ESD diodes on RF_IN: removing either diode, or
about 30 fF of wiring at C_in's plates, made the core stable again. With
roughly 100 fF on the input side of Lg, the input network resonates near
14 GHz, where the cascode's base network still looks inductive through
its wiring. Either a 2 ohm base stopper on Q1 or a resistor in series with
Q2's base plate cured it. The plate resistor (5 ohm) costs less noise, so
Q2's base plate now returns through it, and the octave's least mu rose to
1.96.

The second mode did not move with the VSS lead alone and needed long
leads on both grounds. The two leads (1 nH together) and the 0.18 pF
between the grounds (the bottom plates of the stage 1 supply plates, the
diode pair and the wiring) form a loop that rings near 12 GHz, and its
current crosses stage 1's ground. A resistor between VSS_RF and VSS damps
that loop. 75 ohm lifted mu to 1.04, 30 ohm to 1.13 and 15 ohm to 1.12 at
the worst pair with the best S11, so the tie is 15 ohm. Both grounds are
one node in the ideal-ground benches, so the tie changes nothing there.
A 5 ohm resistor in series with the stage 1 supply plates did not help.

The plate resistor first sat between the plate and VSS_RF. The schematic's
operating point at ff_cold then failed in gmin and source stepping, and
the transient operating point stopped with a time step too small. With the
resistor on the b2 side of the plate, the same circuit converges.

A resistive feed took Q2's headroom
-----------------------------------

The first closed loop fed VDD1 through 50 ohm. It met every lead pair in
design runs at ff_cold, but the 0.3 V drop took Q2's least VCE at the
-22 dBm low-gain peak to 0.28 V at ff_cold (headroom bench, schematic),
against the 0.4 V row. With the coil carrying the DC (about 6 ohm of its
own), the row read 0.436 V at ss_cold in the same bench.

Model sweep on the extracted core
---------------------------------

The first model bench stepped its tone every 30 ns in 1 dB steps, and the
fourteen high-gain levels alone took four minutes on the extracted core at
tt. The gain at each step settled to within 0.005 dB 10 ns after the step,
because the bias does not move with the tone at these levels, so each step
now lasts 12 ns and the levels are 2 dB apart. Each sweep runs from the
operating point with no supply ramp. The whole bench takes about 2 min 15 s
a corner (``signoff sim signoff/dervish_rx.toml model --corner tt,ff_cold``
at b7f9fd7).

Small-signal gain of a sweep that starts compressed
---------------------------------------------------

The p1db module takes the lowest level as the small-signal gain and asks
that the two lowest agree within 0.2 dB. High gain compresses by 0.2 to
0.25 dB already at -34 dBm, since its 1 dB point is near -28 dBm, so the
model bench would have refused its own sweep. The model bench instead draws
the line through the two lowest levels, with gain in volts per volt
against input power in milliwatts, and reads the small-signal gain at zero
power. For a cubic that is exact, and so is the 1 dB point read on the
same line between the two levels that bracket it. The lowest level must
still lie within 0.5 dB of the small-signal gain.

Gear's damping moved the 1 dB point
-----------------------------------

With the configuration's Gear integration and 10 ps steps, the swept gain
at -34 dBm read 0.2 dB under the AC gain, and the damping changes with the
level because the steps shorten as the harmonics grow. The low-gain 1 dB
point read -17.37 dBm at tt with Gear and -17.75 dBm with the trapezoidal
rule, which gave -17.73 dBm at 5 ps steps and matches the AC gain at low
level. The model and linearity decks set ``method=trap``. The stress rows,
read at -17 dBm from the older ``make p1db`` sweep, sit above either figure.

High gain already compressed at -34 dBm at ss_cold
--------------------------------------------------

At ss_cold the high-gain 1 dB point lies near -31 dBm, and the first
sweep, which started at -34 dBm, was refused there because its lowest
level was 0.51 dB compressed (``make linearity`` at b7f9fd7). The
high-gain sweep now starts at -40 dBm, in 2 dB steps (to -18 dBm since the
note on the dump-phase fault below).

The trapezoidal rule stalled at a level step
--------------------------------------------

In the same run at ss_hot, the low-gain transient stopped with a time step
too small 1.7 ns after the step to -10 dBm, at an npn13G2 device of the
extracted core. The level changed at once, which gives the tone a kink,
and the trapezoidal rule does not damp what that starts in a hard-driven
stage. Each step now moves to its level over 1 ns along a raised cosine,
which leaves 6 ns to settle before the 5 ns that are measured.

The model's own transient against the cubic's closed form
---------------------------------------------------------

The cubic's saturation is set so that its 1 dB point falls on the
transistors', but the model's own sweep landed 0.16 dB away at ff_cold in
low gain under Gear, and about 0.04 dB away under the trapezoidal rule.
The bench now runs the model once, corrects each range's saturation by the
difference, and runs it again, so the printed P1dB is the model's own.

Supply current counted twice
----------------------------

The model took its supply current from the bench's supply, which also
feeds the 100 uA into IREF, and then sank IREF at its own pin, so the model
drew 100 uA too much. A test of the model against its own equations showed
it. The fit now takes IREF off.

Which slip the model's fault plants
-----------------------------------

By the device ratio, a single dump device on the load phase would leave
low gain with one unit in three instead of one in four, 2.5 dB more gain.
If low gain compresses in the buffer, its 1 dB point then moves from
-17.45 dBm to about -20 dBm at ff_cold, still above -22 dBm, so no row
would catch it (this was worked out, not simulated). The fault planted for
the model bench puts all three dump devices on the load phase, which leaves
the first unit alone in low gain. A model bench run on a patched copy at tt
read 3.8 dB of compression at -22 dBm in low gain and refused to fit.

A refusal that hid the fault
----------------------------

The model bench first refused to fit, and exited non-zero, when the
low-gain transistor sweep compressed by more than 1 dB at -22 dBm. The
dump-phase fault did trip it (3.9 dB at tt), yet signoff reported the
fault as not caught, because a bench that exits non-zero gives no figure
and its rows count as errors, not as items that went from pass to fail
(``signoff run`` at c1e3093). The bench now fits and prints in that case
too. The cubic still falls on the transistors' own 1 dB point, so the
model's P1dB can never be better than the transistors', and the
compression at -22 dBm is printed and judged by a row of its own
(compression_lo, at most 1 dB). The bench still exits non-zero when a
sweep does not reach its 1 dB point or a run fails.

Two faults drawing the core at once
-----------------------------------

With two circuit faults that both rebuild the GDS, signoff built them side
by side and one drawing failed: importing the kit's PCell library writes
and deletes ``/tmp/via_stack_code_pre.py``, and the second import found it
gone (``signoff run --only faults,spec`` after c1e3093). The drawing now
holds a lock file under /tmp while it runs, so two builds take turns.

Magic does not extract the kit's ESD cells
------------------------------------------

With the protection drawn inside the core, ``signoff extract`` refused the
cell: Magic can't extract diodevdd_2kv, diodevss_2kv or nmoscl_2, and the
project must name its own extracted netlist. The layout script now also
writes the core without those cells (``lna_core_body``), which Magic
extracts through ``signoff extract``, and ``layout/extract_core.py`` adds
the cells back on their nets as ``build/extracted/lna_core.spice``. The
cells' own Metal1 and Metal2 were left out of that netlist at first, while
the wires that reach them were in it.

The cells' metal is now added as lumped capacitors. We have Magic extract
the whole core as well, but ``signoff extract`` refuses any schematic that
names the ESD cells, so the whole core is matched against a stand-in esd
block that holds what Magic finds in them. Magic sees no device at all in
the diodes, and it sees the clamp's twelve fingers as one gate-grounded
sg13_hv_nmos of 168/0.36 um from VDD to VSS. The whole core then matches,
and its extraction takes a few seconds. For every pair of port nets, and
for each port net to ground, the capacitance that the whole core has more
than the body is added beside the cells, while the stand-in's devices are
dropped. Internal nets are named differently in the two extractions, so
only port nets can be compared. A difference under 0.1 fF or a negative
one is left out with a count, and one on a net that no ESD cell is on is
printed and left out. A new kind of ESD cell in the esd block stops the
script until its Magic view is added to ``MAGIC_VIEW``.

On the core at f928a54 the two extractions differ by 365.2 fF, all but
0.02 fF of it between the ESD cells' nets. Magic's substrate is VSS here, so the ground
share sits in the VSS column.

========  ===========  ===========
Net       to VDD (fF)  to VSS (fF)
========  ===========  ===========
RF_IN     14.81        14.45
RF_OUT    14.80        11.33
HI        14.44        14.22
EN        14.87        17.61
IREF      14.78        14.96
VSS_RF    2.98         26.51
VDD                    189.40
========  ===========  ===========

``signoff sim signoff/dervish_rx.toml sparams --corner ss_hot --samples 0``
on the same layout reads the following with and without the capacitors.

=================  ================  ==============
Figure             with the metal    without
=================  ================  ==============
S21, high gain     14.383 dB         14.422 dB
S11, high gain     -9.728 dB         -9.496 dB
S22, high gain     -16.858 dB        -17.485 dB
Least mu           2.408             2.416
Gain step          12.137 dB         12.137 dB
=================  ================  ==============

Drawing the protection
----------------------

Two slips came up while the ESD cells were drawn. The Metal5 wire from
C_out's tab to RF_OUT's diodes ended 0.15 um from C_out's bottom plate,
which the kit's deck flags as an M5.b notch, so the wire now stops 0.45 um
past the tab. Deleting the ESD instances for the body left the cells
themselves behind as extra top cells, which Magic read as a second top,
so the body drops the cells too. The ptap_on_vss_rf fault now breaks the
body's extraction, not only LVS, so both layout faults run ``make
lvs-core`` and look for its failure.

The clamp's pin order in LVS
----------------------------

signoff's LVS of the drawn core runs the kit's KLayout deck for the ESD
cells. The deck extracts nmoscl_2 as (VSS, VDD), the order of the kit's own
LVS netlist, while the ngspice subcircuit takes (VDD, VSS), and signoff
reorders the diodes' pins for the deck but not the clamp's. Every other
device and port matches. The item stays open in ``signoff/pending`` with a
reason that starts with 'tool:', and ``make lvs-core`` runs the same LVS
on a copy of the schematic that differs in the clamp's pin order alone.
The layout faults are judged by that target.

HBM runs that stop
------------------

The 2 kV HBM bench (``make esd``) first stopped in three of its twelve
runs. Into IREF, the reference diode Qw1 (one Nx=1 device straight on the
pad) took part of the discharge and its self-heating model ran away, 525 K
above ambient for the positive pulse. IREF now reaches Qw1 and Qw2 through
500 ohm (``xrref`` in the bias block), which raises the pin by 50 mV at
100 uA and leaves the discharge to the pin's diodes, and both IREF runs
complete (``doc/records/esd.rst`` at 3f482e4). Into VDD with the positive
pulse the run still stops: the clamp model has no snapback, so VDD rises
to about 9 V and the bias network turns on until Q7's self-heating runs
away. The kit's diode and clamp models are not characterised at amperes,
so these runs show the path of the discharge, not what the silicon would
do, and the record lists the stopped run.

The dump-phase fault outran the high-gain sweep
-----------------------------------------------

With the pin protection and the new stage 1 supply in place, the first
clean-clone CI run (at 6812b30) reported the dump-phase fault as not
caught. Under that fault high gain splits its current 4 to 7 between tank
and supply, so its gain drops and its 1 dB point rises. At ss_hot the
high-gain sweep then compressed only 0.998 dB at its last level, -22 dBm,
and the model bench refused to fit. The row had no value at that corner,
which signoff counts as an error, not as a catch. The high-gain sweep now
runs two more steps, to -18 dBm. The P1dB is read between the two levels
that bracket it, so the extra levels change no figure of the intact
circuit (the model rows read the same at all four corners), and ``signoff
run signoff/dervish_rx.toml --only faults`` then passed 2 of 2.

Kit cells in ngspice's expanded listing
---------------------------------------

The headroom bench found its devices with a SPICE flattener of our own,
which had to follow ngspice's rules for includes, parameters, ``.if``
blocks and node names. It now asks ngspice. Before the transient the
command bench runs the deck once with ``listing e`` as its only control
command, which prints every element after subcircuit expansion with its
flattened name, its nodes and its model card, for example::

  1377 : q.xdut.xcore.x202.qnpn13g2 xdut.xcore.xin_q1c xdut.core_b1 xdut.core_e1 xdut.xcore.x202.s1 xdut.xcore.x202.t xdut.xcore.x202:npn13g2_nx_vbic ...

The output is kept as ``listing.log`` in the run folder, and
``--listing`` reads it again without ngspice.

The listing shows the element inside each kit cell, but not the cell nor
its port names. We keep one small table for that in ``dervish/headroom.py``
that names the cell by the element's model card (``sg13g2_lv_nmos_psp``
belongs to sg13_lv_nmos) and takes the terminals from the element's node
order (c, b, e for the VBIC transistor, d, g, s, b for PSP). The element's
own name is no guide, because the kit calls the NMOS inside its nmoscl_2
clamp ``Nsg13_lv_pmos``. The clamp's card is not in the table, so the
clamp is not checked, as before. Note that ngspice cuts listing lines at
about 4 kB and warns once per long line. The name, nodes and card come
first, so nothing that the bench reads is lost.

On the extracted core of 4b80ac2 the listing gives the same 182 devices,
in the same order and on the same nodes, as the flattener did, and the
headroom bench prints exactly the same lines at ss_cold and ff_cold.

Standby current from the floating bias lines
--------------------------------------------

The first power-down circuit only turned the mirror off and pulled the
buffer's sink gate to VSS, and left the bias lines of Q1, Q3 and Q5 to
fall through their replicas. A replica connected as a diode discharges its
line's plate with a current that falls as 1/t, and each array mirrors that
current 20 or 40 times from VDD. The power-down bench read 20.9 uA at tt,
400 ns after power-up (schematic, design run), against 0.53 uA from the
operating point. The lines are now discharged at once, through the mirror's
own devices into its grounded supply (see the next note), and the same
bench reads 1.0 uA.

The mirror with EN low
----------------------

With EN low a thin-oxide mirror whose gate is pulled to VDD has its outputs
fall to VSS, which puts the whole supply across each device. We first made
the mirror of sg13_hv_pmos devices. At the thin-oxide mirror's 10 uA/um the
thick-oxide diode needs 1.23 V of VSG at ss_cold, which left Qw2, the
Widlar device under it, with 0.18 V of VCE and the headroom rows missed
(schematic, design run). Eight times the width brought Qw2 back to 0.5 V,
but the mirror row would no longer fit the bias band. Series switches on
the outputs were no answer either, because a thick-oxide switch needs more
gate drive than a bias line at 0.86 V leaves it.

The mirror is therefore thin oxide again, on a supply of its own (VDDS),
which a 120 um sg13_hv_pmos switch takes from VDD with its gate on ENB.
With EN low VDDS is pulled to VSS, and the bias lines discharge backwards
through the mirror's devices, so every terminal of the mirror ends near
VSS. The switch drops 59 mV at ss_cold (schematic operating point), and
the headroom rows hold there (least VCE 0.53 V, extracted).

Stages 2 and 3 at the -22 dBm peak
----------------------------------

The plan took the current cut from stages 2 and 3 at no more than 0.8 of
their bias at the low-gain -22 dBm peak. In the signed-off circuit they
were already past that. The emitter coil current of Q3 dipped to 0.06 of
its mean and Q5's to 0.13 at ss_cold (schematic, design run), because
Le3 and Le5 set each stage's transconductance whatever its bias. The cut
took Q3 from 0.81 to 0.62 mA a device and Q5 from 0.90 to 0.49 mA, and
both troughs now reach zero at ss_cold. What the binding row sees is the
compression. The transistor sweep of the model bench reads 0.78 dB at
-22 dBm in low gain at ss_cold and an input P1dB of -19.5 dBm (schematic,
design run), against 0.60 dB and -20.0 dBm for the signed-off core.

The buffer's cut
----------------

M8's diode went from 1:20 to 1:40 and its sink from 120 to 80 um, a third
less. M8's drain sits 0.35 V above the diode's, so the sink carries
2.2 mA rather than 1.8 mA at tt (schematic operating point), a fifth less
than the 2.7 mA before. It
was left there because low gain's compression at -22 dBm was already
0.78 dB at ss_cold.

Thin-oxide stress at the new low-gain P1dB
------------------------------------------

The output match moved the buffer's limit up, and with it the low-gain
input P1dB at ff_cold, from -16.6 to -14.0 dBm (``make p1db CORNER=ff_cold
MODE=lo`` at f222b42). At -13 dBm, that P1dB rounded up, the off load-side
steering units saw 1.217 V from gate to drain with VL at 0.39 of VDD, over
the 1.2 V limit (extracted, ``signoff sim ... headroom --corner
ff_cold``). VL now sits at 0.41 of VDD, which reads 1.187 V there. Going
higher leaves the range inverters too little supply at ss_cold. There the
gain is 0.80 dB short of its settled value 300 ns after HI rises with EN
already high (extracted), and a second pair of inverter NMOS widths (48 um
instead of 24 um) did not change that on the schematic, because the slow
part is the last few tens of millivolts of the steering gates.

Noise figure after the output match
-----------------------------------

The output resistor and the lower currents of stages 2 and 3 raised the
worst in-band NF, at ss_hot and 4.9 GHz, from 3.81 dB to 4.03 dB
(extracted, clean-clone CI run of 9da03b1), against the specification's
4.5 dB. The schematic's noise shares at ss_hot put stage 2 at 5 %, stage 3
at 4 % and the buffer with its output resistor at 4 % of the output noise
(design run). Moving current from stage 3 to stage 2 changed the NF by
0.006 dB on the schematic, so the split was left where the swing at ss_cold
wants it. The review's goal of keeping NF at ss_hot at 3.81 dB or under is
missed by 0.22 dB; the row itself holds with 0.47 dB in hand.

Stages 2 and 3 returned their current through the VSS lead
----------------------------------------------------------

L2, L3 and Q7's collector hung from VDD, and the dump units of stage 3
dumped into VDD. The only path on the chip from VDD back to the emitter
coils' ground was the 20 pF supply bank through 5 ohm, about 5.4 ohm at
4 GHz. With a short VDD lead, the VSS lead (12.6 ohm at 4 GHz for 0.5 nH)
sat in parallel with that path, so part of each stage's signal current
left the chip through it. An AC run of the package deck at 4 GHz on the
extracted core of f928a54, at tt with 0 nH on VDD, 0.5 nH on VSS and
0.1 nH on VSS_RF and 1 V at the source, put 32.5 mA in the VSS lead in high
gain, against 55.6 mA in Le3 and 57.7 mA in Le5, and 16.9 mA in low gain.
The VSS lead's voltage then reached stage 2's input and the tanks' supply
ends. In low gain three quarters of Q5's current flowed into VDD, whose
voltage against VSS appears at L3's supply end, so the gain step followed
the package: 12.14 dB with ideal leads and 13.34 dB with 1 nH on VDD and
0.5 nH on VSS_RF (``make package-tt`` on that core with LVSS=0,0.5n and
LVSS_RF=0,0.5n). On that core mu no longer fell under 1 with a short VDD
lead (1.214 at ff_cold with 0.5 nH on both grounds), because the output
match and the current cut had lowered the later stages' gain since the
review's runs, but the coupling was still there.

Each stage now closes its loop on the chip. VDD2 (L2, R2 and M4's gate),
VDD3 (L3, R3, unit 1's gate, the range inverters and their gate plates)
and VDD4 (Q7's collector and the three dump units) are each fed from VDD
through 10 ohm and held to VSS by their own plates, 10 pF, 10 pF and
7.7 pF, placed over or above the stage. The same run on the new core puts
2.8 mA in the VSS lead in high gain and 3.2 mA in low gain. The
resistors drop 24 mV, 19 mV and 22 mV at tt in high gain. Two of the four
supply plates went to the stages, and the 10 pF left still reach VSS
through 5 ohm. Each local supply is a damped branch of its own from VDD
to VSS, 10 ohm in series with its plates.

Over VDD leads of 0, 0.3 and 1 nH and ground leads from 0 to 0.5 nH, the
gain step now stays within 0.24 dB of its value with ideal leads at every
corner, and mu at 1.893 or more (``make package`` at c3ac8cc).

The local plates detuned the tanks
----------------------------------

A plate in series with a tank coil at its supply end lowers the
inductance that the tank sees by 1/(w^2 C), 0.16 nH for 10 pF at 4 GHz.
With 10 pF plates on VDD2 and VDD3 and the coils unchanged, S21 at ss_hot
fell from 14.17 to 13.38 dB at 3.1 GHz and the peak moved up by 80 MHz
(schematic, design runs). L2 and L3 now carry 0.15 nH more (2.95 and
5.15 nH), and the band edge read 14.03 dB. With 5 pF plates the feed
resistor across each plate adds nearly 4 ohm in series with the coil at
4 GHz, against about 1.4 ohm with 10 pF, which cost tank Q, so the tanks'
plates are 10 pF.

Where the dump units return
---------------------------

With the dump units on VDD3, the dumped current's voltage across the
plates reached L3's supply end, and the step rose by about 1 dB (13.2 dB
at ff_cold on the schematic with 20 pF plates, design run). Dumped
straight into VDD, the step moved by 0.56 dB with the package. The dump
units now share VDD4 with Q7's collector, which barely moves the output,
and the step stayed within 0.05 dB of its ideal-lead value in that design
run. Unit 1's gate sat on VDD3 while the inverters held units 2 to 4 on
VDD, so unit 1 saw 19 mV less gate drive. The inverters now run from
VDD3 too, so every steering gate sits at the same level.

The slowest crossing
--------------------

The crossings record now includes ss devices with wcs HBTs and bcs
passives at 85 C and 1.425 V, where the slowest transistors meet the
smallest tank resistors. There S21 reads 12.53 dB and the in-band NF
4.49 dB (``make corners`` at c3ac8cc), against 14.23 dB and 4.02 dB at
ss_hot. Every row holds there, but the NF has only 0.01 dB in hand, so a
change that adds noise after stage 1 must be checked at this crossing as
well as at ss_hot.

The high band
-------------

The entries below were met while sizing dervish-rx-hb, the 6.0 to 9.7 GHz
amplifier, on its schematic. The figures come from design runs of
``lna_hb`` at the corners (S-parameters, noise and short transients) unless
a make target is named.

Noise figure of 5.9 dB at 9.7 GHz
---------------------------------

The first cut took the low band's blocks with the plan's sizes and halved
reactances. At ss_hot its NF reached 5.9 dB at the top of the band and S11
only -5.7 dB. Q1 and its cascode Q2 gave about half the excess noise, and
tank 2 at 100 ohm most of the rest. Q2's base noise reaches the output
through the capacitance at Q1's collector, so the low band's 5 ohm in
series with Q2's base plate cost 0.2 dB here. It is now 1 ohm. Tank 2 is
damped with 190 ohm rather than 100 ohm, and the match and the three tanks
were fitted again over ss_hot and ff_cold together. The worst NF is now
3.9 dB at ss_hot. A fourth Q2 device made NF worse.

S11 through the package
-----------------------

With 1 nH on VDD and 0.2 nH on VSS, S11 read -7.3 dB at ff_cold against
-9.8 dB with ideal leads. The later stages' supplies were not the cause.
Their plates made larger and their feeds made longer moved S11 by under
0.05 dB. What moved it was the capacitance from RF_IN and C_in's lower
plate to VSS: the ESD diode and about 90 fF of estimated wiring over the
substrate. VSS moves with its lead, and through that capacitance it drives
the input against VSS_RF, the input's own ground. The pad trace and C_in
are now planned over a metal shield on VSS_RF, so their wiring
capacitance returns to VSS_RF. S11 through the package is -9.1 dB or
lower at every corner. The ESD diodes are shared with the low band and
stay on VSS.

Low-gain compression at ss_cold
-------------------------------

With the buffer at 2.0 mA, the low-gain input P1dB at 8 GHz fell short of
-22 dBm at ss_cold, where the gain at -22 dBm was already 1.15 dB down.
Following the fundamental through the chain showed the compression spread
over every stage, with about half of it in the follower. A longer Le3 or
Le5 cut the gain but hardly the compression, and more current in stage 2
or 3 did not help. The buffer now runs at 2.8 mA, which took the
compression at -22 dBm to 0.8 dB at ss_cold. S22 at ff_cold went from
-14.0 to -12.5 dB because the follower's own resistance fell.

HI rising after EN at ss_cold
-----------------------------

The first run of the high band's powerdown bench left the gain 1.85 dB
short of its settled value 300 ns after HI rose, 500 ns after EN, at
ss_cold. Stage 3's supply drops 29 mV here against 19 mV in the low band,
which leaves the range inverters 0.81 V. Twice the inverters' NMOS width
did not help. Halving the steering gates' plates to 0.5 pF did, and they
hold the gates as well at 8 GHz as 1 pF does at 4 GHz. The gain step fell
from 11.67 to 11.48 dB at tt.

Q5 and M4 in low gain at ss_cold
--------------------------------

The first run of the high band's headroom bench left Q5 0.37 V at the
-22 dBm peak in low gain at ss_cold, and M4 saw 1.27 V at the low-gain
P1dB level. Both came from tank 2's swing. Stage 1 gives about 15 dB at
8 GHz, 3 dB more than its budget, and tank 2 at 190 ohm passed it on.
Tank 2 went to 135 ohm and tank 3 from 141 to 160 ohm, which moved about
1 dB of gain from stage 2 to stage 3.

That was not the end of it, because the stress rows are read at the
low-gain P1dB at ff_cold, rounded up, and at ss_cold too. Less gain in
low gain raises that P1dB, so each cut in tank 2 raised the level at
which ss_cold is read, by then 7 to 8 dB into its own compression. There
Q3's mean current grows with the drive, and tank 2 swung from 0.66 to
1.95 V. M4's drain-source voltage is that swing plus its own VGS, and it
read 1.19 V at -13 dBm with tank 2 at 118 ohm. Less current in Q3 and a
larger base feed resistor each took off under 15 mV. Tank 2 at 106 ohm
with M4 widened from 120 to 160 um (a lower VGS) took it to 1.131 V, at
the price of NF, now 4.30 dB at worst (ss_hot).

NaN in the integrated noise at ff_cold
--------------------------------------

The noise post failed at ff_cold on the high band with a NaN share of the
source resistor. ngspice's integrated total held NaN because one off
thick-oxide switch of the bias (its noise at -40 C) gave NaN in the
integrated summary, while every spectral density stayed finite. The post
now integrates the total from the output spectrum as it already did for
each device, and fails with a clear message when the total is not finite.

The high band's slowest crossing
--------------------------------

At the crossing of ss devices with wcs HBTs and bcs passives at 85 C and
1.425 V, the high band's NF reads 4.89 dB against the 4.5 dB limit, and
S21 11.39 dB at 9.7 GHz (``make corners BAND=hb`` at e809af6). The crossing
is not a corner of the limits file, so no row fails, but the record lists
it as missed and ``signoff/pending`` carries it. The smallest tank
resistors meet the slowest transistors there, and tank 2, cut to 106 ohm
for M4's stress at ss_cold, leaves stages 2 and 3 more of the noise than
the plan's budget gave them. The same circuit reads 4.30 dB at ss_hot. The crossing
is now a corner of both bands (entry "Tanks that followed their
resistor").

M8 at the bottom of the swing at ss_hot
---------------------------------------

The headroom rows are judged at ss_cold and ff_cold, but the plan also
budgets the later stages' swing at ss_hot. A run of the headroom bench
there (``signoff sim signoff/dervish_rx_hb.toml headroom --corner
ss_hot``) left the buffer's sink M8 only 0.09 V above saturation at the
bottom of the -34 dBm swing in high gain. At 2.8 mA the 80 um device ran
at 35 uA/um. It is now 120 um, with its diode widened from 2 to 3 um to
keep the 1:40 ratio, and the margin is 0.17 V at ss_hot and 0.15 V or
more at ss_cold. S22 at ff_cold moved by 0.05 dB.

Tanks that followed their resistor
----------------------------------

The four corners paired ss devices only with wcs passives, so each tank's
rppd gave back at ss what the transistors lost. At the fifth corner,
ss_hot_bcs (ss devices and wcs HBTs with bcs resistors and capacitors at
85 C and 1.425 V), the high band read S21 11.39 dB at 9.7 GHz and NF
4.89 dB (``make corners BAND=hb`` at e809af6). Every tank was damped by
one rppd across its coil, so each stage's gain at resonance was gm times
that resistor, about 0.9 dB for 10 % of sheet resistance, three times
over.

Resistive emitter degeneration was tried first, so that each stage's
gain would be a ratio of like resistors. The degeneration resistors' own
noise took NF to 5.30 dB at ss_hot and 5.94 dB at ss_hot_bcs, with S21
9.24 dB there (design runs), and it was dropped.

Each tank is now split. Rp runs from the tank node to the stage's supply
and Rs sits in series with the coil. Near resonance the coil's branch
looks like a parallel resistance of (ωL)²/Rs, which falls as the sheet
resistance rises while Rp rises with it, so with Rp·Rs near (ωL)² the
tank's impedance no longer follows the sheet resistance to first order.
Both resistors are rppd of one width class, so their ratio is set by
their squares.

The first fit put the gain back into stages 1 and 2 and read S21
12.88 dB through the package at ss_hot_bcs with NF 4.09 dB, but tank 2's
larger swing left Q5 0.335 V at the -22 dBm peak in low gain at ss_cold,
M4 no margin at ff_cold and 1.325 V on M4 at -13 dBm (design runs). The
next fits held tank 2's swing at 8 GHz and moved gain into stages 1 and 3,
and then the series resistor's DC drop showed. Rs carries the stage
current, so 36 ohm in tank 1 took 0.21 V off Q2, which read 0.384 V at
the -22 dBm peak at ff_cold, and 38 ohm in tank 3 lowered the follower's
base until its sink M8 kept only 0.094 V at ss_cold.

Two tank-1 variants without that drop were fitted and dropped. An RC
branch across the tank (a MIM plate with an rppd in series) also falls in
parallel resistance as the sheet resistance rises, but it falls with
frequency too and tilted stage 1 down at 9.7 GHz, where NF is worst: NF
read 4.9 to 5.2 dB at ss_hot. Rp alone gave 4.8 to 4.9 dB. The coil branch's
(ωL)²/Rs rises with frequency instead, which is what holds NF at the top
of the band. Tank 1 therefore keeps Rs, at 22.6 ohm, with a 54 fF plate
so that L1 could shrink to 1.69 nH and Rp·Rs stay near (ωL)² with a
smaller Rs. It drops 0.137 V at tt. Stage 2 now gives only about 0.3 dB
(Le3 1.41 nH, tank 2 220 and 20 ohm), so tank 2's swing stays where the
headroom rows want it, and stage 3 (459 and 26.5 ohm) carries the rest.
Q1's mirror is 14 % wider for NF at 9.7 GHz.

Every row of the high band now holds at the five corners (``signoff run
signoff/dervish_rx_hb.toml`` at 165467f). S21 through the package's
default leads is 14.86 dB at worst, at ss_hot_bcs, against the plan's
budget of 13 dB, and 15.86 dB at ss_hot, so the fifth
corner now costs about 1 dB where it cost 3. NF is 4.32 dB at worst
(ss_hot_bcs). The plan's budget of 4.2 dB is missed by 0.12 dB, because
Q2's and M4's headroom cap the gain ahead of stage 3, and stands in
``signoff/pending``.

S11 with long VDD and VSS leads together
----------------------------------------

With the ESD cells' metal estimated at the pins (about 30 fF a pin, half
to each supply) and the new lead point of 0.5 nH on VSS with nothing on
VSS_RF, S11 read -7.24 dB at ss_hot, where the rows allow -8 dB. A sweep
of the lead grid showed that S11 stays near -11 to -12 dB whenever VDD's
or VSS's lead is short, and degrades only when both are long. The chip's
VDD and VSS then ride together on the two leads in parallel, and at
9.7 GHz that island moved by about 0.7 of the input voltage (design run
at ss_hot). Most of the drive comes from stage 1: the collector-substrate
junctions of Q1 and Q2 and the tank-1 wiring sit on VSS through the
substrate, and the later stages add the rest. The RF_IN diodes (21 and
33 fF) and their metal couple the island back into the pad. Without the
RF_IN diodes the same point read -11 dB, but the diodes are the kit's
2 kV cells shared with the low band, so they stay.

Three changes were tried on copies. Refitting C_in, Lm, Lg, Le and Lm's
return over the lead grid gave the present match, -8.4 dB at worst. A
capacitor from VSS to VSS_RF (0.3 to 5 pF, alone or behind 5 to 40 ohm)
holds the island at that point but routes the later stages' return
through the VSS_RF lead, and the short-VDD points fell to -5 to -7 dB.
Planning tank 1's and Q1's collector wiring over the VSS_RF shield (85
and 35 fF moved from VSS to VSS_RF) gained 0.4 to 0.6 dB on an earlier
match. It is left to the drawn core's floor plan, where the wiring's real
capacitance will be known. The rows hold, and the plan's budget of -9 dB
at every rated lead point is not met.

Off steering units at the fast mirror case
------------------------------------------

The headroom bench at ff_cold_wcs (ff devices, bcs HBTs, wcs resistors
and capacitors, -40 C, 1.575 V) on the low band's extracted core put
1.269 V from gate to drain on the off steering units M6 2 to 4 at the
low-gain P1dB level of -13 dBm (``make corners`` at 165467f). The
review's estimate was about 1.24 V: the static 0.91 V with VL at 0.41 of
VDD, plus tank 3's swing, which the wcs resistors raise. VL cannot rise
further without starving the range inverters at ss_cold (entry "Thin-oxide
stress at the new low-gain P1dB"), and the drawn core is left as it is
because no row at the five corners needs the change. The miss stands in
``signoff/pending``. At the same level Q2's VCE falls to 0.065 V and M4's
margin to -0.262 V, which no row judges.

The high band at the same crossing holds its thin-oxide stress at
1.124 V, but M4 keeps only 0.086 V above saturation at the -22 dBm peak in
low gain (``make corners BAND=hb`` at 165467f). Tank 2's series resistor
takes 49 mV off M4's drain there at rest and 64 mV on average with the
tone (the headroom bench alone at ff_cold_wcs on the same circuit), and
the wcs resistors enlarge the swing. The row's corners, ss_cold and ff_cold, read 0.181 and 0.127 V.
That miss also stands in ``signoff/pending``.

Replicas left behind the new emitter coils
------------------------------------------

The refit moved Le from 0.22 to 0.24 nH and Le3 from 1.75 to 1.41 nH, but
the bias replicas kept emitter resistors sized for the old coils (24 and
20 times their DC resistance). Q3's array then had about 3 mV less emitter drop
than its replica and ran 5 % above its design current, 0.77 mA a device
at tt. The replica for Le5 had read 70 ohm against the 61 ohm its comment
gave since the first cut. The three resistors now follow the coils again
(13.8, 67 and 61 ohm), which puts Q3 at 0.73 mA and Q5 at 0.69 mA at tt.
NF moved from 4.31 to 4.32 dB and every row still holds (``signoff run
signoff/dervish_rx_hb.toml`` at 165467f).
