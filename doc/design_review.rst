Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind of failure (normal
operation; limits, errors and mode changes; budgets). They worked concrete cases by hand from the
kit's model files and reported only faults they could show. A second reading of the plan added case
C1, and review runs of the whole driver added C2. The plan was fixed before design work, and each
finding is covered by a test or run in this repository, except where its row says none yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 24 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Translinear devices at an inversion coefficient of 0.1 at Imax bend the log law, so the ramp
       near 10 uA runs at 0.63 to 0.81 of its rate near 2 uA. That gives 1.2 to 2 % HD2 at a
       modulation index of 0.75 and a systematic idle offset of 22 to 69 mV, outside the offset
       trim range.
     - Blocks THD and trimmed offset
     - Inversion coefficient of at most 0.01 at Imax and 70 C (loop at a tenth of the current,
       copied up 1:10). The audio midpoint is the simulated time midpoint of the triangle, and the
       model takes the simulated ramp shape.
     - ``trigen`` bench (row ramp_straightness on slope_ratio, and itri_mid_ua); idle duty in
       ``transfer``; ``thd`` row of the ``model`` bench, whose ramp shape comes from the generator's
       block run (1.11 % at fast_hot, still over the row, from the same bend)
   * - R2
     - Ctri from the ideal formula (9 pF) gives a period 1.22 times too long, about 160 kHz at code
       16, and the top code reaches only 177 kHz at slow_cold.
     - Blocks the trimmed carrier
     - Ctri, with the TL gate capacitance counted, sized from the simulated period at typical, and
       the ftrim range checked against cap_cmim at +-10 %.
     - ``trigen`` bench (carrier_khz); ``trim`` bench at slow_cold and fast_hot
   * - R3
     - A comparator delay of 40 ns on an uncascoded node (84 to 112 ns with matched device
       capacitance) costs 3.4 % of the period, and a delay that depends on the reference level
       leaves an offset residue of up to 14 mV that drifts by 2 mV. Overshoot, source resistance,
       Ron and dead time take the typical duty slope to 0.91.
     - Risk to function_typical, offset and carrier
     - Cascoded comparison node; delay targets of 20 ns and a level match within 2 ns; rppd sized
       from the simulated slope with every term counted.
     - ``icomp`` bench at 2, 6 and 10 uA (rows comparator_delay and comparator_match);
       ``transfer`` bench
   * - R4
     - A sample at a raw offset of 15 mV at fast_hot drifts 1.9 mV, because Vt mismatch is constant
       over temperature while the span is PTAT. Offset-binary trim coding puts zero at the major
       carry. The total reaches 4.2 mV against 4 mV.
     - Blocks the trimmed offset for adverse samples
     - Raw offset of at most 8 mV (larger mirror areas), and otrim in sign and magnitude so that
       zero lies away from the major carry.
     - ``trim`` bench, 10 samples at each corner
   * - R5
     - The duty slope goes as 1 / (rppd x T) with a PTAT span. The locked corners hide it (0.95 to
       0.99) but the crossings show 0.78 and 1.21.
     - Every-corner function row would miss at a crossing
     - The every-corner function row is 0.75 to 1.25, stated with its cause.
     - ``function`` row; crossings run of ``transfer`` (not yet run)
   * - R6
     - With en low the bridge saw only pwm, and the comparator with its bias cut rests at either
       level, so one side stays high and the receiver takes 1.4 mW of DC while off. A plain serial
       load of the trim register walks data through enable and the codes.
     - High
     - en forces both low-side devices on and both high-side devices off after the complement,
       break before make; Ctri is preset below Imin and the latch set to charge. The trim register
       updates its outputs through a shadow register only.
     - ``startup`` bench (disabled_dc_mv within 1 mV, disabled_out_mv under 50 mV, rows of our
       own); ``logic`` bench (logic_bench, with strobes during shifts, and logic_reset) and its
       planted fault tests/faults/strobe_after_shift.patch
   * - R7
     - The input loop measured at zero input only. At slow_cold with 0.5 V differential the
       regulating devices run at 1.33 to 1.67 times the idle gm, and a loop tuned to 60 deg keeps
       50 to 54 deg.
     - The bench would not show what the row claims
     - Loop bench at -0.5, 0 and +0.5 V differential and at 0.55 and 0.65 V common mode, each
       printed under phase_margin_deg.
     - ``loop`` bench
   * - R8
     - A one-point DC slope skews the 1 kHz amplitude by up to 4 % (8 % in power), outside 392 to
       408 uW.
     - efficiency_load could fail from the bench alone
     - Two-point DC slope, scaled by the filter's 1 kHz to DC gain, then one correction step from
       the measured 1 kHz power.
     - ``power`` bench
   * - R9
     - The trim at 1.5 to 3 CPU minutes a sample, rerun by any planted fault on the trim row, puts
       CI at 20 to 33 minutes.
     - Misses the 30-minute aim
     - One ngspice session a sample, tester readings over 5 periods, a held reading over 10
       periods from 50 us, runs sized from the carrier they expect, and planted faults only on
       short benches. The measured rate is about 2,300 CPU s per simulated ms, so a sample costs
       about 11 CPU minutes and CI stays above the aim.
     - CI wall time and simulator rate in the README
   * - R10
     - Every whole-driver deck stopped with 'timestep too small' when a comparator trip, latch flip
       or bridge edge fell inside one step and Newton diverged to NaN.
     - Blocked every whole-driver row
     - Gear, chgtol of 1e-17 and a 5 ns step limit in every whole-driver deck, and 10 fF of wire on
       the logic nodes of the comparator, latch and dead-time logic. No simulator patch and no ideal
       element. In the cut before this one three runs of the whole ``signoff run`` stopped or
       failed (a trim sample, the trim held at 1.1 V, start-up at fast_hot not settled). The
       start-up failure was a dead-time glitch on outp counted as an edge, not a simulator stop
       (doc/design_notes.md, "Bridge edges in the dead time"). A trim reading that stops with
       'timestep too small' is now tried once more at a 2 ns step, and the retries are printed.
     - ``make robustness`` (transfer and startup at three corners, nominal and two samples, carrier
       codes 8 and 24, count of finished runs); written, not run yet
   * - R11
     - Trap with a 0 V ammeter in the triangle path read the carrier 10 % high.
     - Wrong carrier and trim figures
     - Gear in every deck. ``make accuracy`` reran the generator and idle decks at reltol 1e-4 and a
       0.5 ns step: carrier +0.058 % (195.70 against 195.58 kHz) and idle duty -0.046 % (0.49754
       against 0.49776), both within 0.5 %. The run was made on the netlist before the bias and
       output-mirror resizing of the same work.
     - ``make accuracy`` (tokdrive/accuracy.py, with tests)
   * - R12
     - 142 of the driver's 402 MOS were unit devices of the two trim DACs, and the power bench
       simulated 1.42 ms in one run.
     - CI time
     - DAC units merged (402 to 320 MOS). Power bench split
       into a DC run and one or two tones. The whole ``signoff run`` took 2,509 s of check time
       (302 CPU minutes). Its longest runs are the power bench's two tones at each corner, because
       the first tone still lands 6 to 7 % high.
     - Per-bench CPU time in the README; CI wall time of the clean-clone run
   * - R13
     - The comparator's local loop peaked with Q of 5.5 to 7.6, and its delays of 10 to 81 ns and
       level match off by 21 and 12 ns put a level-dependent error into the duty.
     - Duty error and drift after trim
     - A comparator whose reference loop holds the iref pin at the comparison node's voltage, with a
       damped transimpedance stage. icomp bench: 11.1 to 19.6 ns and a level match within -0.4 and
       +1.6 ns at the three corners. Its delays still move about 4 ns between 1.1 and 1.3 V. In the
       driver it takes 24 uA in all at typical, against 16 uA before; imid was retuned for its
       equal delays at the two turning points.
     - ``icomp`` bench (rows comparator_delay and comparator_match); planted fault
       tests/faults/comparator_tail_length.patch, caught by comparator_delay
   * - R14
     - README figures came from block decks run by hand.
     - A figure nobody can repeat
     - Every figure in the README names the bench and run that made it.
     - README results table
   * - R15
     - With no mismatch the idle DC and the carrier followed the supply (-5.7 mV and +5.6 % a
       0.1 V).
     - Trim would not hold over the supply range
     - The carrier's cause was the loop's Iref, a local NMOS copy into a PMOS diode whose drain
       followed vdd (Iref moved 11 % from 1.1 to 1.3 V). Iref and the cascode-diode feeds are now
       cascoded copies of the bias unit, and the generator bench moves 1.3 % a 0.1 V. The idle
       offset still follows the supply: the trim held at 1.3 V reads -5.26 mV.
     - Rows offset_supply and carrier_supply (trim held at 1.1 and 1.3 V, typical)
   * - R16
     - The idle driver took 94.7 uW against the plan's 76 uW.
     - Thin efficiency margin
     - The idle bench now prints each block's supply current. At typical: bias 17.2 uA (10 of it
       the Imax reference), generator 29.5 uA, Schmitt trigger 11.2, input block 13.0, PWM
       comparator 4.8, bridge 3.8, trim DACs 0.95. The generator's four output branches carry the
       triangle's 6 uA average each, which the plan's 12 uA did not count. The core is not yet back
       to its budget; efficiency reads 73.8 to 76.0 % at 1.1 V.
     - ``idle`` bench (per-block figures); ``power`` bench at three corners
   * - C1
     - The tester's verify step reads the carrier at 25 C and 1.2 V, where it is within 0.75 % of
       200 kHz on any silicon. A bench that printed that reading as carrier_khz would pass a part
       whose carrier moves 8 % at 70 C and 1.3 V.
     - Carrier drift after trim would go unchecked
     - carrier_khz is read in the held run, at the corner's supply and temperature, over 10 whole
       periods. The verify reading is printed as carrier_test_khz. The locked trim rows take their
       samples at typical only, so rows of our own hold the codes at slow_cold and fast_hot.
     - ``trim`` bench (rows carrier_held and offset_held at slow_cold and fast_hot); unit test
       ``test_sequence_reads_the_carrier_in_the_held_run``
   * - R17
     - With 8 runs in parallel a whole-driver run cost about 7,500 CPU s per simulated ms. In a
       clean-clone CI signoff stopped the transfer bench at its 30-minute default and a trim sample
       took 39 of its 40 minutes. The drawn generator extracted to 223 MOS against 45 in its
       schematic.
     - CI lands only on a quiet machine
     - Partly fixed. Wide fingers and dummy poly in the generator's layout (96 extracted MOS; the
       extracted transfer run takes 1.20 times the schematic's). Benches read 5 periods a step, the
       startup bench drops en 80 us into its tone, and the trim steps its codes on the running part
       (a typical sample 206 us instead of about 390 us). The step limit stays at 5 ns, because at
       10 ns ``make robustness`` finished 29 of 36 runs and at 5 ns 36 of 36. The power bench sizes
       its first tone from the outputs' drive with the fitted loss, so typical and slow_cold need
       one tone (625 us instead of 1,150 us); fast_hot still needs two. The transfer bench reads no
       zero-input window (119 us), and one nominal trim session gives both supply ends. A run's cost is the number
       of MOS times the Newton iterations (60 % of the time in the PSP103 evaluation), so CI's CPU
       time still stands above the 12,000 s that a 2-core machine allows (README, "Cost").
     - CI prints its summed CPU time and each bench's wall time (tokdrive/cost.py); README cost
       table; ``make robustness`` record in doc/robustness.md; ``power`` bench at three corners
   * - R18
     - The imid units in the input block sank from node a, the gate of the PMOS sum diode, which
       follows vdd one for one (0.58 to 0.78 V from 1.1 to 1.3 V), while their reference diode sat
       at 0.51 V. iaudio at zero input moved +0.65 % a 0.1 V against +0.13 % for Imin and Imax,
       about -8 mV a 0.1 V at the receiver.
     - Blocks offset_supply
     - Fixed with R27 below.
     - ``references`` bench (row midscale_supply); ``trim`` bench (row offset_supply)
   * - R20
     - The duty slope read 0.904 at typical, 0.4 % inside its row, and 0.725 at ff MOS, wcs
       passives and 70 C against 0.75. The extracted code-16 carrier read 191.5 kHz at typical.
     - function_typical on a knife edge, function missed at a crossing
     - Input resistors 7 % shorter (446 um). The transfer bench reads 0.974, 0.988 and 0.926 /V at
       typical, slow_cold and fast_hot, and the crossings span 0.777 to 1.209. The lean layout
       of the generator had already brought the code-16 carrier to 196.1 kHz at typical
       (172.8 and 217.0 kHz at slow_cold and fast_hot), which leaves the trim's range centred
       within two codes. The input sinks carry about 7 % more at full scale, and the loop keeps
       66.7 deg or more at every corner and crossing.
     - ``transfer`` bench; ``make crossings`` (doc/crossings.md); ``loop`` bench
   * - R21
     - The idle and power benches left out the DC current that the audio source drives into the
       input resistors (about 2.4 uA a side).
     - Quiescent and efficiency read better than the system
     - The idle bench prints that current (source_ua, 5.11 uA for both sides at typical) and the
       power with it (system_uw, 124.9 uW). quiescent_power stays the power into the vdd pin, as
       the specification defines it.
     - ``idle`` bench
   * - R22
     - At slow_cold the power bench's first tone stopped with 'timestep too small' and the deck
       sized a correction tone from the partial average (1,256 uW).
     - Wasted run time, figures from a stopped tone
     - Every transient of the power bench checks that it reached its end and quits at once when it
       did not, so the run prints no figure and signoff voids it on the simulator's error.
     - ``power`` bench at three corners
   * - R23
     - With en low on ff silicon at 25 C and 1.2 V, the operating point at trim codes (12, 2) and
       (24, -8) failed gmin and source stepping and fell back to a transient operating point, which
       stopped the production trim session.
     - Stops the trim at fast_hot
     - Open. Every disabled operating point needs gmin stepping at all three corners, because plain
       Newton from the all-zero start reaches NaN in its first iteration (the H-bridge alone does
       too). Switches that hold the cut bias lines at their rails did not change the count and leak
       about 2 nA each at ff and 70 C, so they were not kept (doc/design_notes.md, "Disabled
       operating point").
     - ``disabled`` bench, row disabled_op (pending), 16 codes at typical, slow_cold and fast_hot;
       unit tests in tests/test_opcheck.py
   * - R24
     - With no mismatch the held offset also moves with temperature. With the imid units on their
       cascoded reference (R27) the midscale ratio holds to 0.02 % from 0 to 70 C, and the term of
       the rest of the driver shows whole: the nominal part trimmed at tt, 1.2 V, 25 C reads +3.49
       and -9.24 mV held at 1.2 V, 0 and 70 C (-1.28 and -3.11 mV before, when the old imid's own
       -0.4 % of midscale from 27 to 70 C cancelled most of it).
     - Blocks offset_held at fast_hot (-8.40 mV) and four of six tt pairings
     - Open. Traced to the ramp's shape and the comparators rather than the references: the midscale
       ratio reads 0.50214, 0.50223 and 0.50233 at 0, 27 and 70 C, and the ramp bend of R26 moves
       the idle duty by a quarter of its bend parameter, of the same order as the term. The straight
       ramp of R26 is the fix at the cause (doc/design_notes.md, "Temperature term of the held
       offset").
     - ``make pairings`` (doc/pairings.md); ``references`` bench at 0, 27 and 70 C; ``trim`` bench
       at fast_hot (row offset_held)
   * - R27
     - R18 was still in the netlist and was the principal term of the offset's drift (about
       -60 mV a volt at tt, 25 C). A plain cascode did not fit above the 0.51 V reference under
       node a (0.58 V at tt, 1.1 V and about 0.5 V at ss, 0 C). Codes held at 1.1 and 1.3 V read
       +6.41 and -5.58 mV.
     - Blocks offset_supply and offset_held at slow_cold
     - The imid units and their reference are 4 um / 40 um (160 um2, VGS 0.30 to 0.36 V), the
       reference a stack of the units' diode and a cascode diode, and the imid units sink through a
       cascode whose gate is the stack's top, so their drains sit at the reference diode's
       voltage. iaudio moves 0.09 to 0.12 % against Imin + Imax from 1.1 to 1.3 V at every corner
       and crossing (1.03 % at typical before). imid retuned to 39.75 um. Held at 1.1 and 1.3 V,
       25 C, the nominal part reads -0.59 and +0.53 mV; held at slow_cold, +1.24 mV.
     - ``references`` bench (row midscale_supply) at three corners and the crossings; ``trim``
       bench (rows offset_supply, offset_held)
   * - R31
     - The held run powered up from an operating point, which failed source stepping on ff silicon
       at 1.3 V and 70 C, so the trim session stopped at fast_hot with no held figure.
     - No held figure at the fast corner
     - Every held run at other conditions powers the part up from a dead cell: no operating point,
       the pins ramped from 0 V over 5 us with the bias, code pins and audio inputs, en 1 us later,
       and a check at en that the supply, the latch, vctrl, the generator's capacitor, the bridge
       gates and the outputs sit at their reset levels. The session finishes at fast_hot: held
       -8.40 mV (R24) and 199.7 kHz. Every power-up of the trim runs at three corners and of the
       six pairings passed the check.
     - ``trim`` bench at fast_hot (rows offset_held, carrier_held); ``make pairings``; unit tests
       in tests/test_trim.py
   * - C2
     - Mismatch samples held at slow_cold and fast_hot fail: a slow sample's carrier trim ends at
       code 31; fast samples miss 4 mV beyond the nominal part.
     - Trim rows over mismatch
     - Open (trim_corner_samples in signoff/pending)
     - None yet (review runs only)
