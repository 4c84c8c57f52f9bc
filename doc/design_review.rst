Design review
=============

The plan was reviewed before any design work, by reading and hand
calculation, and a second set of cases was raised against the plan later.
This table keeps each failing case that held, what was done about it, and
the row or run that now covers it. Rows named ``spec:...`` are rows of
``signoff/dervish_rx.toml`` unless another file is named. Rows still open are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - S21 at 4.9 GHz fell to 7 to 9 dB at ss_hot with tanks centred on
       4 GHz, because stage 1's current gain falls as 1/f.
     - fatal
     - Tanks tuned at or above the top of the band with loaded Q near 1,
       spare gain in stage 3, PTAT current for Q1.
     - spec:s21_hi at every corner, spec:s21_hi_mc
   * - R2
     - NF at 4.9 GHz reached 7.1 dB at ss_hot when stages 2 and 3 used
       resistive degeneration and stage 1 was budgeted alone.
     - fatal
     - Inductive degeneration in stages 2 and 3, noise budgeted as a
       cascade. Simulation then showed the cascode's own noise through
       Q1's Cmu (see the design notes), fixed with three cascode devices
       and a 20-device Q1 array.
     - spec:nf_hi at every corner; the noise bench prints each block's
       share of the output noise
   * - R3
     - A capacitor across Q1's base and emitter multiplies rb's noise by
       (wC Rs) squared.
     - serious
     - No such capacitor. Q1's own junction capacitance sets fT_eff.
     - spec:nf_hi at ss_hot
   * - R4
     - A resistor-degenerated stage 2 under an npn cascode left Q3 with
       0.09 V at the -22 dBm peak at ss_cold.
     - serious
     - sg13_lv common-gate devices with gates on VDD, inductive
       degeneration with no DC drop, Q2's base fed from VDD.
     - spec:headroom_vce_hi, spec:headroom_vce_lo and spec:headroom_mos_lo
       (headroom bench at ss_cold and ff_cold, -22 dBm in low gain)
   * - R5
     - Thin-oxide steering gates driven 0 to VDD see 1.575 V across gate
       and drain at ff_cold.
     - serious
     - Steering gates swing between VDD and VL (0.34 of VDD) from two
       sg13_hv inverters supplied between VDD and VL.
     - spec:stress_hi and spec:stress_lo (largest thin-oxide VGS, VGD or
       VDS at ss_cold and ff_cold), spec:gain_step at ss_cold
   * - R6
     - At ff_cold in low gain the later stages ran at 0.85 and 0.94 of
       their bias at the -22 dBm peak.
     - serious
     - Swing budget at ff_cold, PTAT bias for Q1, model sweep to -19 dBm.
       The noise fix raised stage 1's current gain, so its own swing is
       now about 0.73 of bias at tt by hand estimate.
     - spec:p1db_lo from the model (pending), ``make p1db CORNER=ff_cold
       MODE=lo`` recorded in doc/records
   * - R7
     - A coil with series R alone has Q = 1.25 at 0.5 GHz, which flatters
       mu at low frequency.
     - serious
     - In-band coil with series and parallel R (Q 9.7 to 10). mu is judged
       octave by octave with Q = 10 at each octave's lower edge.
     - spec:mu_hi, spec:mu_lo at every corner; tests/test_coil.py
   * - R8
     - NF read at the circuit temperature reads a 3 dB pad as 3.0 dB at
       any temperature.
     - minor
     - NF is referred to a 50 ohm source at 290 K.
     - tests/test_noise.py (pad at 16.85 C, 85 C and -40 C)
   * - R9
     - Same-density replicas at 1:4 took the supply to 26.9 mW.
     - minor
     - Replicas at 1:20 against arrays.
     - spec:power at tt
   * - R10
     - An npn sink with an emitter resistor leaves under 0.4 V at ss_cold.
     - minor
     - sg13_lv NMOS mirror sink, 120 um wide so that it stays out of
       triode at the bottom of the output swing.
     - spec:headroom_mos_hi and spec:headroom_mos_lo at ss_cold
   * - C1
     - The stability coils set Q = 10 with their series R, which at 16 GHz
       also carries the DC current and starves Q3 to about 1.5 mA, so mu
       is judged on an amplifier with too little gm.
     - serious
     - The stability coil keeps the in-band DC resistance and sets only its
       AC resistance (ngspice ``ac=``). A design run showed ``ac=`` acting
       in ``.sp`` and Q3's collector current unchanged in the 16 GHz
       octave.
     - spec:octave_bias (largest change of a stage current between an
       octave run and the in-band run, at most 1 %) at every corner
   * - C2
     - No configuration holds the extracted core to the binding limits,
       so a layout that loses gain to wiring capacitance would pass on the
       schematic.
     - serious
     - The core is drawn (``layout/lna_core.py``). In
       signoff/dervish_rx.toml lna_core is the listed cell with its
       layout, so every binding row simulates the extracted core with its
       eight coils at every corner. signoff/lna_core.toml adds the kit's
       DRC and LVS and its own S21 row.
     - every row of signoff/dervish_rx.toml; spec:core_s21_hi, drc and
       lvs in signoff/lna_core.toml
   * - C3
     - A cubic term fitted by least squares to six points up to -19 dBm can
       report a P1dB above -22 dBm while the transistors compress by more
       than 1 dB there.
     - serious
     - The model's cubic is set from each transistor sweep's own 1 dB
       point, so the model's P1dB is never better than the transistors'.
       The compression of the low-gain transistor sweep at -22 dBm is
       printed by the model bench and held to 1 dB by its own row.
     - spec:p1db_lo, spec:compression_lo, spec:model_hi and spec:model_lo
       at every corner; the recovered cubic and the compression at
       -22 dBm in tests/test_model.py; the dump-phase fault, caught by
       spec:p1db_lo
   * - D1
     - Every ground port was named ``gnd``, which ngspice reads as node 0,
       so no package could reach the blocks. With the ports renamed and
       one shared ground lead, mu fell to -0.24 near 1 GHz at tt.
     - fatal
     - Ground ports are ``vss``. The input stage has its own pin VSS_RF
       for Le, Lm, Q1's base-feed decoupling, Q2's base decoupling and a
       local plate at L1's supply end. The plate rang with the VSS lead
       at 8 GHz (mu -2.24) until an 11.8 ohm rppd was put in series with
       it, and the match was retuned for the package (design notes).
     - spec:package_mu_hi, spec:package_mu_lo, spec:package_s11_hi and
       spec:package_s21_hi at every corner; ``make package`` records mu
       and S11 against both ground leads (doc/records/package_tt.rst and the other corners)
   * - D2
     - The bias replicas left out the emitter coils' DC resistance, so
       Q3 ran 24 % and Q5 19 % under their design currents at tt.
     - serious
     - Each replica has an emitter rppd of 20 times its coil's DC
       resistance. The sparams testbench prints the mean collector
       current of each array over all its devices.
     - the printed currents at every corner (ic_q1, ic_q3, ic_q5);
       spec:octave_bias
   * - D3
     - Several device comments disagreed with the kit or the run by more
       than 10 %.
     - minor
     - Every comment was rewritten from the tables and the tt operating
       point after D2's fix.
     - reading at review against the sparams testbench's printed
       currents
   * - D4
     - Thin-oxide stress was read only at -22 dBm, while the off steering
       devices reach 1.22 V near the low-gain input P1dB at ff_cold.
     - serious
     - VL is 0.41 of VDD (0.38 until the output match raised the
       low-gain P1dB), with range inverters three times wider so that
       they still switch at ss_cold. The stress rows are read at each
       range's input P1dB at ff_cold from a transistor sweep, rounded up:
       now -26 dBm in high gain and -13 dBm in low gain.
     - spec:stress_hi and spec:stress_lo at ss_cold and ff_cold;
       ``make p1db`` records in doc/records
   * - D5
     - The buffer's base stopper was 0.4 um long, under rppd's 0.5 um
       minimum.
     - serious
     - It is now 6 um by 0.7 um (42 ohm).
     - the drawn core's DRC and LVS (signoff/lna_core.toml)
   * - D6
     - The thinnest schematic margins were S11 and NF, where the drawn
       core's wiring capacitance bites.
     - note
     - The drawn core's extracted netlist replaces the estimated wire
       loads, and every binding row is judged on it.
     - every row of signoff/dervish_rx.toml on the extracted core
   * - E1
     - One Le cannot serve both the ideal ground and a package that adds
       0.2 nH to stage 1's ground.
     - serious
     - VSS_RF has its own short lead (0.05 nH), and the match was tuned
       over both benches at ff_cold and ss_hot.
     - spec:s11_hi, spec:s11_lo and spec:package_s11_hi at every corner
   * - E2
     - Two grounds that both tap the substrate are one net to LVS.
     - serious
     - VSS_RF is metal only. Every substrate pin and tap is on VSS.
     - the drawn core's LVS; the layout fault with a tap on VSS_RF
   * - E3
     - Stage 1's RF current looped through both ground leads when its
       supply decoupling returned to VSS.
     - serious
     - Q2's base decoupling and the damped local plate at L1 return to
       VSS_RF.
     - spec:package_mu_hi and spec:package_mu_lo at every corner
   * - E4
     - The buffer bounds the output swing, so high gain compresses near
       -28 dBm at the input. One cubic at the input, fitted in low gain,
       would put high gain's P1dB about 11 dB too high.
     - serious
     - The model's cubic sits after the range gain, with its own
       saturation level in each range, each set from that range's sweep.
     - the model bench in both ranges (it prints both ranges' P1dB, model
       and transistors); the curves in doc/records/linearity.rst and the
       datasheet
   * - E5
     - A sweep that stops short of the low-gain 1 dB point leaves the
       printed P1dB an extrapolation.
     - serious
     - The sweep runs from -40 dBm to -18 dBm in high gain and from
       -34 dBm to -10 dBm in low gain, and the bench fails when it does not
       bracket the 1 dB point of either range. High gain starts lower
       because at ss_cold -34 dBm is already 0.5 dB compressed.
     - the model bench's refusal and its test in tests/test_model.py

Review of the drawn core
------------------------

The signed-off core was reviewed once more for what a receiver team needs
to put it in a package (F1 to F6), and the plan for that work was read by
one more reviewer (G1 to G5). Rows named ``spec:package_long_...`` are the
package bench's rows with the lead pair in their ``at`` key.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At tt with 0.2 nH on VSS, mu fell from 1.46 to -1.41 between 0.18
       and 0.2 nH on VSS_RF, near 0.75 GHz, with S12 at -60 dB. With Lm on
       a pin of its own, 0.5 nH on VSS_RF still gave an in-band S11 of
       +3.3 dB.
     - serious
     - Stage 1's signal loop closes on the chip: L1 hangs from VDD1, held
       to VSS_RF by 10 pF and fed from VDD through the coil Lf with 100 ohm
       across it. Lm returns through 10 ohm, the supply plates reach VSS
       through 5 ohm, Q2's base plate returns through 5 ohm, and 15 ohm
       ties VSS_RF to VSS (design notes).
     - spec:package_long_mu_hi, spec:package_long_mu_lo (0.5 nH on
       VSS_RF with 0 and 0.5 nH on VSS), spec:package_long_s11_hi and
       spec:package_long_s11_lo (0.5 and 0.1 nH) at every corner;
       ``make package`` at four corners, doc/records/package_*.rst
   * - F2
     - Capacitance-only extraction never sees the inductance of stage 1's
       buses, the VSS_RF wiring and the RF_IN feed.
     - serious
     - The layout script computes each net's partial inductance from the
       drawn bars (``make wiring``), and ``lna.sp`` places the values
       between the core's pins and the coils.
     - every row; tests/test_wiring.py checks the formula against Grover
       and the values in ``lna.sp`` against the layout
   * - F3
     - No pin had ESD protection, and VSS_RF had no discharge path to VSS
       except through stage 1.
     - serious
     - The kit's 2 kV diodes on RF_IN, RF_OUT, HI and IREF, an
       antiparallel pair between VSS_RF and VSS, and the nmoscl_2 clamp,
       drawn beside their pins (``circuits/esd.sp``).
     - every row with the cells in place; the drawn core's DRC; LVS by
       ``make lvs-core`` while signoff's own check is pending (clamp pin
       order); the RF_OUT diode fault; doc/records/esd.rst
   * - F4
     - S22 is -5.0 dB at ff_cold because the follower's output is about
       18 ohm.
     - minor
     - Taken up with the matched output and the power cut, which follow.
     - ``signoff/pending`` (matched_output)
   * - F5
     - 24.96 mW at tt sits 4 % under the limit while S21 has 9 dB in hand.
     - minor
     - Taken up with the matched output and the power cut, which follow.
     - ``signoff/pending`` (power_cut)
   * - F6
     - ``make gds`` needed KLayout from ``$PYTHON_EXE``; the stress rows
       cited earlier sweeps.
     - minor
     - ``make setup`` installs KLayout 0.30.12 into ``.venv`` and the
       layout targets use it. The stress rows cite the sweeps of the
       present circuit.
     - CI on a clean clone with ``PYTHON_EXE`` unset
   * - G1
     - A 5 uA standby limit fails at 85 C on the clamp's and the sink's
       leakage alone.
     - serious
     - Standby at most 25 uA at every corner, taken from a transient. EN
       pulls the mirror's supply, the reference and the sink gate to VSS
       and opens the VL divider. The ff, 85 C crossings at both supply
       ends are in the crossings record.
     - spec:standby at every corner; spec:wake_hi, spec:wake_lo and
       spec:wake_order (HI after EN); ``make corners``
   * - G2
     - With EN low the PMOS mirror's gate rises to VDD while its outputs
       fall, which puts 1.5 V across thin-oxide devices.
     - serious
     - The thin-oxide mirror runs on its own supply, which an sg13_hv
       switch takes from VDD and pulls to VSS with EN low, so every
       terminal of the mirror ends near VSS. Every switch driven by EN is
       sg13_hv. A thick-oxide mirror was tried first and left the Widlar
       device 0.18 V at ss_cold (design notes).
     - spec:stress_off at ss_cold and ff_cold; spec:headroom_vce_hi and
       spec:headroom_mos_hi
   * - G3
     - A lossless output match would cost low gain about 5.5 dB of input
       P1dB.
     - serious
     - A 32 ohm series resistor after C_out, and the current cut block by
       block (buffer, Q1's replica and M8's diode at 1:40, the rest from
       stages 2 and 3). The figure of merit is in the datasheet.
     - spec:s22_hi, spec:s22_lo, spec:power_20mw, spec:p1db_lo,
       spec:compression_lo
   * - G4
     - The ESD diodes on RF_IN raise S11 at 3.1 GHz by 0.6 to 1.0 dB.
     - minor
     - The ESD cells went in first, and every S11 row, the long-lead rows
       included, is judged with them.
     - spec:s11_hi, spec:s11_lo, spec:package_s11_hi,
       spec:package_long_s11_hi and spec:package_long_s11_lo
   * - G5
     - The model has seven ports and no EN, so one symbol cannot place
       both views.
     - minor
     - EN in the model, fitted to the transistors' EN-low supply current
       and S21, and the xschem symbol ``circuits/lna.sym``.
     - spec:model_hi and spec:model_lo; ``tests/test_symbol.py``

Review of the packageable part
------------------------------

The protected core was reviewed again once ESD, the ground-lead fixes and
the package rows had landed (H1 to H6). H7 is a fault in its documented
ratings, found after the fifth corner landed. Rows named
``spec:package_short_...`` are the package bench's rows with no VDD lead.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The netlist that every bench simulates left out the capacitance of
       the ESD cells' own Metal1 and Metal2, about 29 fF on each protected
       pin and 160 fF between VDD and VSS.
     - minor
     - ``layout/extract_core.py`` also has Magic extract the whole core,
       and the capacitance between the cells' nets that it finds there
       and not on the body goes in as lumped capacitors, 13 of them and
       364.5 fF on the present core, as its header line says.
     - every row, on the completed netlist; tests/test_extract_core.py
   * - H2
     - signoff's LVS of the core stands open on a 'tool:' row, because
       its deck reads the clamp's pins in the other order.
     - checked
     - None needed. The pending row says what was seen, and ``make
       lvs-core`` runs the same check with the clamp's pins swapped.
     - ``make lvs-core`` and its two layout faults in CI
   * - H3
     - The amplifier has almost no selectivity outside its band, so WLAN
       signals at 2.45 and 5.5 GHz reach the mixer with 1 to 2 dB less
       gain than the wanted signal.
     - minor
     - None for the limits, which leave rejection to the antenna filter.
       The sparams bench prints S21 at 2.45 and 5.5 GHz in both ranges,
       and the datasheet gives it at every corner.
     - datasheet, "Gain outside the band"
   * - H4
     - The protection and the ground-lead fixes raised the worst NF to
       3.81 dB at ss_hot.
     - minor
     - The row holds, but the goal of keeping NF at ss_hot at 3.81 dB
       or under was missed by the output match and the current cut
       (design notes, "Noise figure after the output match").
     - spec:nf_hi at every corner
   * - H5
     - With a short VDD lead, about a third of stage 2's and stage 3's
       signal current returned through the VSS lead, and mu fell under 1
       with 0.2 to 0.5 nH on VSS.
     - serious
     - Stages 2 and 3 and the buffer close their loops on the chip
       through their own supplies VDD2, VDD3 and VDD4, each fed from VDD
       through 10 ohm and held to VSS by its own plates. The dump units
       share VDD4 with Q7's collector (design notes).
     - spec:package_short_mu_hi and spec:package_short_mu_lo (0.5 nH on
       VSS with 0 and 0.5 nH on VSS_RF), spec:package_short_s11_hi and
       spec:package_short_s11_lo (0.5 and 0.1 nH) at every corner;
       ``make package`` over 0, 0.3 and 1 nH on VDD
   * - H6
     - The gain step moved with the package, from 12.1 dB with ideal
       leads to 13.3 to 13.7 dB, because low gain's dumped current
       returned through the supply leads.
     - minor
     - The dumped current now closes through VDD4's plate. Over VDD
       leads of 0, 0.3 and 1 nH and ground leads from 0 to 0.5 nH the
       step stays within 0.24 dB of its ideal-lead value at every corner
       (``make package`` at c3ac8cc).
     - ``make package``, whose records give the step for every lead set
       against the step with ideal leads
   * - H7
     - The documents rated a 0.5 nH VSS_RF lead and -13 dBm in low gain
       at every condition, and gave the high band's unsettled low-gain
       P1dB without its caveat.
     - serious
     - Each rating states where it holds.
     - pin and rating tables

Review of the high-band plan
----------------------------

The plan's section "The high band" was reviewed once before any design
work, by hand calculation against the specification, the kit's model cards
and the device tables (J1 to J7). The high band's schematic now carries
each fix, and its configuration, ``signoff/dervish_rx_hb.toml``, holds the
rows that cover them. The figures are from ``signoff run
signoff/dervish_rx_hb.toml`` at de9fc2a on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - J1
     - The follower with 32 ohm in series into 50 ohm loses 6.0 dB at tt
       and about 6.5 dB at ss_hot, not the 4.5 dB first budgeted.
     - serious
     - Budgeted at -6.5 dB. The high band's follower drives 20 ohm in
       series, which costs about 1 dB less. S22 is -12.47 dB at worst
       (ff_cold), against -10 dB.
     - spec:s21_hi and spec:s22_hi, spec:s22_lo at every corner
   * - J2
     - Each later stage's gain follows its rppd tank resistor, which moves
       against stage 1 over the corners, so a chain fitted flat at ss_hot
       falls to about 9.6 dB at 9.7 GHz at ff_cold. Stage 3's swing at
       ss_hot and ss_cold is 1.18 times its ff_cold value.
     - serious
     - The match and the three tanks were fitted over ss_hot and ff_cold
       together, with S21 kept at 14 dB or more at both band edges at
       both corners (16.40 and 14.69 dB at 6.0 and 9.7 GHz at ss_hot, 16.55 and 15.39 dB at ff_cold). Swing was checked at ss_cold, where Q5's
       headroom and M4's stress set tank 2 at 106 ohm, and at ss_hot,
       where M8's margin set its width (design notes).
       The crossing of wcs HBTs with bcs passives at 85 C is recorded,
       and there NF misses at 4.89 dB and S21 falls to 11.39 dB, which
       ``signoff/pending`` lists.
     - spec:s21_hi, spec:headroom_vce_lo and spec:stress_lo; ``make
       corners BAND=hb``
   * - J3
     - Q1's PTAT bias is 4.66 mA at -40 C, so its peak current at
       -22 dBm at ff_cold is 0.67 of bias at 8 GHz and 0.79 at 6.0 GHz.
     - minor
     - The low-gain P1dB row is judged from the transistor sweep at every
       corner (-17.86 dBm at worst), and the sweep also runs at 6.0 GHz
       at ff_cold and ss_cold as a record.
     - spec:p1db_lo; ``make p1db-records BAND=hb MODE=lo``
   * - J4
     - Cmu is about 19 fF per Nx=10 device, 37 % of Cpi, so the base sees
       28 to 31 ohm rather than ωT·Le, and S11 has only about 1 dB in
       hand.
     - minor
     - Lm, C_in, Lg and Le were sized from the input impedance with Cmu
       kept apart, with estimated wiring on the base bus and the pad. S11
       is -9.59 dB at worst (ss_hot), and through the package leads of
       the rows -9.06 dB or lower.
     - spec:s11_hi, spec:s11_lo and the package S11 rows at every corner
   * - J5
     - The noise shares were wrong though the total stood.
     - minor
     - Shares restated in the plan. The schematic's worst NF is 4.30 dB
       at ss_hot. ``make nf BAND=hb CORNER=ss_hot`` prints the share of
       each block.
     - spec:nf_hi at every corner
   * - J6
     - The budget of 21.9 mW was over the low band's 20 mW goal.
     - minor
     - The high band's row is 26 mW at tt. The follower's extra current
       for the low-gain P1dB took the schematic to 23.14 mW.
     - spec:power
   * - J7
     - The plan put the dump devices on tank 3, but their drains are at
       VDD4 and they load Q5's collector node.
     - minor
     - Wording fixed. Tank 3 is loaded by the four load-side units.
     - none needed

Review of the high band's schematic
-----------------------------------

The high band's schematic was reviewed once it had landed, by a clean-clone
CI run, by reading its netlists, records and design notes, and by short
runs on copies with the three leads free (K1 to K7). The fifth corner and
the plan's margin before drawing answer it. The figures are from
``signoff run signoff/dervish_rx_hb.toml`` on the schematic of 165467f
unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - The four corners paired ss devices only with wcs passives. At ss
       devices, wcs HBTs and bcs passives at 85 C the high band read S21
       11.37 dB at 9.7 GHz with ideal leads and NF 4.89 dB, because each
       rppd-damped tank followed its resistor.
     - serious
     - ss_hot_bcs is a corner of both bands. Each high-band tank is split
       into Rp across the coil and Rs in series with it, with Rp·Rs near
       (ωL)², so its impedance does not follow the sheet resistance to
       first order (design notes, "Tanks that followed their resistor").
       S21 is 14.82 dB at worst with ideal leads and 14.86 dB through the
       package, both at ss_hot_bcs.
     - every row of both configurations at ss_hot_bcs; ``make corners``
       for both bands
   * - K2
     - NF was 4.30 dB at ss_hot on the schematic, 0.2 dB inside its row,
       and drawing cost the low band about 0.3 dB.
     - serious
     - Refitted with Q1's mirror 14 % wider and the gain moved out of
       stage 2. NF is 4.32 dB at worst (ss_hot_bcs), so the budget of
       4.2 dB is missed by 0.12 dB and stands in ``signoff/pending``.
     - spec:nf_hi at five corners
   * - K3
     - The low band kept 0.01 dB of its NF row at the crossing (4.49 dB).
     - minor
     - ss_hot_bcs is a corner of ``signoff/dervish_rx.toml`` and
       ``signoff/lna_core.toml``, and the low band's drawn core is
       unchanged.
     - every dervish_rx row at ss_hot_bcs on the extracted core
   * - K4
     - ``layout/lna_core.py`` is mostly drawing helpers, and a second core
       drawn by copy would double them.
     - minor
     - Left to the high band's drawing, which moves the helpers into one
       module first.
     - LayoutDiff of the low band's GDS, with the drawn high band
   * - K5
     - Checked: the VDD lead's mode is fixed at its cause.
     - checked
     - None.
     - package_short rows; ``make package``
   * - K6
     - VSS_RF is rated to 0.15 nH for the match, not 0.5 nH.
     - minor
     - Stated in the pin table. The package rows read S11 at 0 and
       0.1 nH on VSS_RF with 0.5 nH on VSS, in both ranges.
     - spec:package_long_s11_hi, spec:package_long_s11_lo,
       spec:package_short_s11_hi, spec:package_short_s11_lo
   * - K7
     - CI was 23 min 37 s with the high band on its schematic, and the
       fifth corner lengthens it.
     - minor
     - The high band's P1dB row from its fitted model comes with its drawn
       core. The CI time at the fifth corner is in the closing note of
       this change.
     - CI time

Review of the fifth-corner plan
-------------------------------

The plan's section "Both bands at a fifth corner, then the high band
drawn" was reviewed once by reading (L1 to L5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The fast mirror case (ff devices, bcs HBTs, wcs passives, -40 C,
       1.575 V) was in no corner and no headroom record.
     - serious
     - ``make corners`` runs the headroom bench at ff_cold_wcs for both
       bands and judges it by the headroom rows. The low band's off
       steering units read 1.269 V there at the low-gain P1dB level
       (``make corners`` at 165467f), which stands in ``signoff/pending``.
     - ``doc/records/corners.rst`` and ``doc/records/hb/corners.rst``
   * - L2
     - NF at most 4.2 dB cannot come from gains that ignore the sheet
       resistance alone, because the passives are already wcs at ss_hot.
     - serious
     - Tank 2 no longer binds the NF: stage 2 gives about 0.3 dB and the
       gain sits in stages 1 and 3, with Q1's current raised within the
       26 mW row (24.16 mW at tt). The budget is still missed by 0.12 dB
       (K2).
     - spec:nf_hi at five corners, the headroom and stress rows
   * - L3
     - S11 at ss_hot with 1 nH on VDD, 0.5 nH on VSS and nothing on
       VSS_RF was -8.00 dB, and no row read that point.
     - serious
     - The package S11 rows read that point. The rows hold (-8.38 dB at
       worst), and the -9 dB budget is missed and stands in
       ``signoff/pending`` with its cause (design notes, "S11 with long
       VDD and VSS leads together").
     - the package S11 rows; ``make package BAND=hb``
   * - L4
     - The low band's extracted core needed 5 ohm at Q2's base plate
       against a mode near 13.8 GHz, and the high band's mode would fall
       near 28 GHz.
     - serious
     - The schematic carries the ESD cells' metal at every pin. With Q2's
       base plate at 1 ohm, mu is 1.59 or more to 30 GHz through every
       package row, and design runs on a copy of the circuit as committed in 165467f with 150 pH in series with the
       plate and 50 fF more at Lg's input kept mu above 2.1 from 10 to 30 GHz
       at tt and ff_cold, so 1 ohm stays and its noise is in NF.
     - the mu rows to 30 GHz, schematic then extracted
   * - L5
     - CI could take 35 minutes against an aim of 30.
     - serious
     - The high band's P1dB row moves to its model with the drawn core.
       The CI time is in the closing note of this change.
     - CI time
