# Design notes

Each entry is a failure met while building the driver, with its cause and what was done. Figures name
the run that made them. All of them come from schematics with estimated wire loads.

## Batch runs measured twice

In `ngspice -b`, a deck whose `.control` block calls `run` runs the analysis a second time after the
block, and measures that read `param` values fail on the second pass. Every deck now ends its
`.control` block with `quit`.

Netlist `.meas` lines cannot take another measure's result in `from=` or `to=` ("Undefined
parameter"), and control-mode `meas` cannot take `{expr}`. The benches measure in the control block
and pass earlier results as `$&name`. The trim session formats its levels in Python.

## Comparator delay and level match (icomp)

The first cut regulated the comparison node with a differential pair whose tail was a tenth of the
reference current. Its delays were 35 to 153 ns at typical (`signoff sim ... icomp`), and they grew at
the 2 uA level, where the tail was 0.2 uA.

- Attempt 1: an inverter gain stage with push-pull followers holding the node (fixed current, no
  dependence on the level). True delay about 33 ns at 6 uA. The threshold was 3.9 % high at 6 uA,
  because the reference copy sat 0.2 V above its diode. The kit's long devices show about 1 % of
  current change per 0.1 V of drain voltage even at L = 28 um (DC sweep by hand).
- Attempt 2: a self-cascoded reference pair. No gain: the threshold stayed 3.4 % high.
- Attempt 3: a diode level shift between the follower gates to narrow the dead band. The output
  stage's threshold then fell outside the gate swing and the comparator failed.
- Kept: attempt 1 with a 7 um / 28 um reference whose diode sits near the node at 6 uA. Static
  thresholds 2.04, 6.008 and 9.94 uA. Delays at typical: rising 43.8, 31.8 and 10.5 ns, falling 22.2,
  34.1 and 55.6 ns at 2, 6 and 10 uA. The 20 ns target and the 2 ns level match are not met; this
  stands in signoff/pending as `icomp_delay`. A cascode that holds the copy at its diode's drain
  voltage needs about 0.3 V more headroom than 1.1 V leaves, so the next attempt is a regulated
  node at the diode's own voltage with a bias current of its own.

## Input block and offset DAC (block runs by hand, three corners)

- At ss, 0.55 V common mode and 0.5 V differential, inn sat at 0.30 V against a 0.34 V reference,
  so the sink shut off. The pin bleeds were doubled to 0.5 uA.
- The amplifier loads and the PMOS output mirrors were in triode; they were reshaped at the same
  area. Nonlinearity went from 0.33 % to at most 0.072 % of full scale.
- The regulation loop kept 57 deg at typical. A 0.6 pF Miller capacitor on each sink gives 67.2 to
  76.3 deg at the three corners (`signoff sim ... loop` at typical gives 68.6 to 74.6 deg).
- The offset DAC's unit (2 um / 4 um, weak inversion) gave a 3-sigma DNL of about 0.5 LSB at the
  major carry. Units of 2 um / 8 um give a worst sample of 0.27 LSB in 20 samples a corner.

## Operating point of the whole driver

The operating point failed (gmin and source stepping) as soon as the trim DACs were in the netlist.
Legs that were switched off left their unit sources' drains floating. Each leg now has a dump switch
to vss. The operating point still failed at reltol = 1e-4. It converges with reltol = 1e-3 and
rshunt = 1e10. The shunt adds 100 pS to every node, at most 0.1 nA, which is 2.6 % of the offset
DAC's 3.9 nA LSB and below 0.01 % of any other current in the driver.

## Transient convergence

The whole-driver transient stopped with "timestep too small, trouble with node vddp" at a comparator
edge, at a time that moved with any change in the netlist. The cause is Newton divergence when a
comparator trip, a latch flip or a bridge edge falls inside one time step. PSP103 has no voltage
limiting, so an iteration overflows to NaN, and ngspice retries the smaller step from that failed
solution, so one NaN ends the run. The named node is only the first unconverged one in ngspice's
order (`set ngdebug` reports vddp as NaN and nothing else). Trapezoidal integration with a 10 ns
step limit carried no full deck through.

The simulator options are set once in `signoff/tokdrive.toml`: gear integration and
`chgtol=1e-17`, which lets the step control see femtofarad nodes whose whole charge was below the
default 1e-14 C. The logic nodes of the comparator output stage, the SR latch and the dead-time logic
carry 10 fF of estimated wire, up from 1 to 3 fF, which slows their edges. Runs at
typical (`signoff sim signoff/tokdrive.toml BENCH --corner typical`, one thread each, side by side):

| Settings | idle, 146 us | startup, 300 us | power, first tone at 1.1 V |
|---|---|---|---|
| gear, 10 ns, chgtol 1e-17 | stopped at 132 us | stopped at 126 us | not run |
| gear, 5 ns, chgtol 1e-17 | finished, 317 CPU s | finished, 501 CPU s | not run |
| gear, 10 ns, chgtol 1e-17, 10 fF | finished, 286 CPU s | finished, 435 CPU s | stopped at 226 us |
| gear, 5 ns, chgtol 1e-17, 10 fF | finished, 322 CPU s | finished, 525 CPU s | finished |
| gear, 3 ns, chgtol 1e-17, 10 fF | not run | not run | finished |

With the 10 ns limit and the wire loads, the startup deck also stopped at slow_cold (52 us) and
fast_hot (126 us), and the power bench's first tone stopped 201 us into the tone, near its peak,
where PWM edges come close to the generator's turning points. The 5 ns limit with the wire loads
is kept for every whole-driver deck and the trim session. Finished runs are not proof of
robustness, and a count of finished runs over corners, samples and codes has not been made yet.

## Bench windows and the slowest carrier

At slow_cold the carrier of the transfer bench read 186.6 kHz, so its idle window ran across the
next input step and the last window ran past the end of the run (measure `stop3` failed). The
windows were sized for 210 kHz. Every reading now holds its settling time and 11.2 periods of the
slowest code-16 carrier that the generator is held to (165 kHz): the transfer deck runs 234 us, the
idle deck 170 us, the trim session sizes each run from the carrier it expects, and the start-up
post-processing takes its settled reference from the 40 us before the tone.

## Receiver ringing after start-up

The first trim session read the DC from the bridge's differential average. At the same codes,
supply and temperature its verify reading (5 periods) and held reading (10 periods) differed by
2.7 mV. A 200 us run at the default codes, read period by period, showed why. The first two periods
after en (duties 0.70 and 0.61, while the generator makes its first ramp from the preset) kick the
filter, which then rings at its 11 kHz resonance with a 44 us envelope. The ring current through the
output devices' Ron moves the bridge's average by up to 16 mV in the first 80 us, against -6.1 mV
settled. The two outputs' duties move far less: the DC that they give stays within 3 mV of its
settled -5.8 mV from the third period on, and its average over 10 periods from 50 us is within
0.1 mV of it.

- The trim now takes the DC as the duty of outp less the duty of outn, times the pin supply and the
  filter's DC divider. Tester steps read from 25 us and the held reading from 50 us.
- The tester's readings still carry part of the ring. At typical with no mismatch the verify step
  read 2.49 mV where the held run, at the same codes and conditions, read 0.01 mV. This residue
  stands in signoff/pending as `trim_reading`.
- The start-up bench first took disabled_dc as the receiver's average from 80 to 100 us after en
  fell. It read 38.6 mV, which is the tone's ring-down, not DC. The DC that the stopped bridge sets
  is its differential average through the DC divider (-0.42 mV at typical). The ring's amplitude is
  printed apart as ring_mv (9.3 mV).

## Power bench

- Vectors made by `let` belong to the plot of the run that made them, so the slope and amplitude
  were gone after the next `tran`. Values carried across runs are now shell variables.
- The first tone at typical landed at 410.6 uW, 2.6 % high, so the correction run is needed there.
  It runs only when the first tone misses 400 uW by more than 1 %.

## Trim at typical with mismatch

The first whole `signoff run` trimmed 10 mismatch samples at typical. The carrier trim held every
sample within 198.6 to 201.3 kHz. The offset trim did not: raw offsets read -43.5 to +6.3 mV, eight
of them beyond the 8 mV budget and all of those negative, while the part with no mismatch settles
near -6 mV. The offset trim spans about 24 mV (31 codes of about 0.77 mV at the receiver). The two
samples with raw offsets of -43.5 and -37.4 mV reach the end of that range and end at -14.1 and -6.2
mV. A third, with -22.3 mV raw, ends at +6.8 mV after its solve, and why it overshot is not traced
yet. The cause of the one-sided spread is not traced yet; it stands in signoff/pending as
`raw_offset`.

The first attempt at that run also stopped on a sample whose operating point needed source
stepping. The session took ngspice's "gmin stepping failed" warnings for an error, although source
stepping then finished the operating point. Those warnings are now passed over, and a failed source
stepping still stops the session.

## Bench cost

The rate with the kept settings is about 2,300 CPU seconds per simulated ms of the whole driver,
about twenty times the plan's figure. What was done about it:

- The trim DACs' unit devices were merged: each reference and each binary leg is one device with
  one finger per unit and the units' total width. The kit scales mismatch with the total area, so
  the sum keeps its statistics. The driver went from 402 to 320 MOS.
- The power bench takes its two-point DC slope in one run with a step from +0.1 to -0.1 V, and
  reads power over half a 1 kHz period from the start of the tone, because the filter's start
  transient moves that average by less than 0.1 % (a linear model of the filter alone). The
  correction tone runs only when the first misses 400 uW by more than 1 %. It simulates 0.64 or
  1.17 ms instead of 1.42 ms. At every corner so far the first tone missed (410.6, 422.6 and
  409.2 uW), so the second tone ran.
- Trim sessions size each run from the carrier that they expect, use the default codes as the
  first of the two tester readings, and read the held run over 10 periods from 50 us.

## Power bench DC points

The DC slope points moved from +-0.1 V to +-0.35 V, 0.87 of the tone's peak, where a two-point slope
equals a sine's fundamental gain under a cubic bend. The first tone still read 424.7 and 427.4 uW at
typical and slow_cold in the whole run, so the bend is not cubic and the correction tone runs at
every corner. The bench now finishes at slow_cold (76.0 %).

## Carrier against the supply

The generator bench at tt and 25 C read 198.4, 210.1 and 221.7 kHz at 1.1, 1.2 and 1.3 V. Feeding
only the generator from a separate supply gave the same spread, and feeding only the bias block
moved the carrier by 0.15 %. Inside the generator the loop's Iref read 0.897 uA at 1.1 V and
0.997 uA at 1.3 V. It was a local NMOS copy of ib into a PMOS diode, whose drain sat at vdd less a
VSG, and the PMOS copy's drain also followed vdd. The ramp rate goes as Iref x itun / (n UT Ctri), so
the carrier followed.

- Fix: Iref and the two feeds of the NMOS cascode diodes are cascoded copies of the bias unit on the
  bias block's rail (new ports vbp and vbpc). The generator bench then read 218.7, 221.7 and
  224.3 kHz (1.3 % a 0.1 V). What is left comes from the turning points, which move with the
  comparators' supply.
- A first version used a copy at L = 2 um off the L = 8 um bias unit. The transfer bench then read
  274.6 kHz at fast_hot against 203.5 kHz at typical. Copies of the unit's own geometry read 192.0,
  169.6 and 221.4 kHz at typical, slow_cold and fast_hot (generator bench, code 16, Ctri units of
  36 um).

## Raw offset and mismatch

The idle duty goes as (Imax + Imin - 2 imid) / span, so at the receiver 1 % of imid moves the DC by
about 16 mV and 1 % of the Imax copy by about 13 mV. The first cut held neither well:

- ib_in, which sets imid, was a bias copy of 8 um2 (about 1.3 % sigma at IC 2.5).
- The generator's output copies were 20 um2 PMOS over 0.5 um wide rppd. A run of the kit's
  mismatch models on single resistors (30 seeds, by hand in a scratch folder) gave 0.57 % sigma at
  w = 0.5 um, l = 19.2 um and 0.12 % at w = 2 um, l = 76.8 um. In the kit's mismatch library the
  rppd also reads about 4 % lower on average than in the nominal one, because its number of
  standard deviations is drawn around 1 rather than 0.
- The generator bench cannot show the driver's offset, because its imid is an ideal source and a
  common error of the bias reference moves Imin, Imax and imid together in the driver.

Attempt 1: the bias PMOS unit became four 4 um fingers at L = 8 um (128 um2, same W/L), and the
output mirror 80 um2 devices over 2 um wide resistors. The whole `signoff run` then read raw offsets
of -14.0 to +15.4 mV over nine typical samples (the tenth stopped), against -43.5 to +6.3 mV
before. The one-sided spread is gone, but four samples remain beyond the 8 mV budget. The next
contributors are the comparator reference pairs and the ib_in copy at 128 um2 (about 5 mV sigma).

## Trim overshoot

In the same run four of nine trimmed samples ended outside 4 mV although every raw offset lay
inside the trim's range. Sample 6 read +15.4 mV raw and -6.2 mV after a code of -19. The tester
readings of the next cut showed the cause. The offset DAC steps about 0.6 to 0.9 mV a code for
positive codes and about 1.0 mV for negative ones, so a line through codes 0 and +8 underestimates
the slope that a negative code meets and overshoots. The readings also drift by about 1 mV between
the tester's window (25 to 55 us) and the held one (50 to 105 us) at the same codes.

The tester now takes its second point on the side that the offset code will take (a positive code
raises the offset), and where the verify reading still misses by more than 1 mV (or 2 kHz) it
solves again through the raw and verify readings and verifies once more. In the first run with the
second solve (schematic, typical, 8 samples that finished, before the imid retune below) the held
offsets read -2.1 to -0.46 mV after raw offsets of -0.7 to +28.2 mV. Unit tests cover both steps
(tests/test_trim.py).

## Supply current of each block

The top level now has a `tokdrive_blocks` subcircuit with a supply pin for each block, and the idle
bench reads each through its own 0 V source. At typical (whole `signoff run`, idle bench):

| Block | uA |
|---|---|
| bias (with the 2 uA Imin and 10 uA Imax references) | 17.2 |
| triangle generator | 29.5 |
| Schmitt trigger | 11.2 |
| input block | 13.0 |
| PWM comparator | 4.8 |
| bridge and dead time | 3.8 |
| trim DACs | 0.95 |

With the comparator of the reference loop and the extracted generator (idle bench, typical, the
clean-clone CI run of this release) the generator reads 29.9 uA, the Schmitt trigger 16.8, the PWM
comparator 7.6 and the bridge 6.3 uA, the rest as above, and the supply 110.0 uW.

The plan's 12 uA for the generator left out its four output branches, which carry the triangle's
6 uA average each. Bringing the core to its budget needs a change of architecture (for example one
Schmitt comparator with a switched reference, or a triangle at half the current), which is not made.

## Convergence of this cut

The cut before this one stopped in three places: trim sample 7 at 52 us and the trim at 1.1 V at
9 us, both 'timestep too small' at vddp, and the startup bench at fast_hot, whose post script found
the last period before the tone not settled. The last was the dead-time glitch above. In the first
run of this cut one trim sample stopped at 3.4 us with 'timestep too small'. A trim reading that
stops so is now tried once more at a 2 ns step (unit test with a session that fails once), and the
number of retries is printed with the sample's figures. The count over corners, samples and codes
(`make robustness`) is not run yet.

In the clean-clone run of this release the power bench's first tone at slow_cold stopped with
'timestep too small' at 85 us. The deck went on, sized its correction tone from the stopped one's
partial average and drove 1,256 uW, so the bench has no valid tone at slow_cold (signoff voids a
run with an ngspice error). The deck does not yet stop by itself when a tone stops, and no retry at
a shorter step is written for it.

## Accuracy of the settings

`make accuracy` reran the generator and idle decks of one `signoff sim` at typical with reltol
1e-4 and a 0.5 ns step. The carrier read +0.058 % and the idle duty -0.046 % against that
reference, within the 0.5 % that was asked. The run was made before the bias and mirror resizing.

## Comparator with a reference loop

The comparator was redesigned at block level and then put into the driver (two in the Schmitt
trigger, one in the PWM path).

- Static copy error: the long reference devices shift about 1.2 % a 0.1 V of drain voltage, and a
  cascode on the copy had no room. A slow loop now drives the pair's gate so that the iref pin sits
  at the trip voltage of an inverter equal to the one on itri, so both drains match at every level
  and supply.
- Level dependence: the detector compares the gain node with the reference side's own output, so
  what the reference loop leaves (finite gain, pair offset, gate leakage of about 5 nA a device at
  fast_hot) cancels.
- Slow crossing: a feedback device of about 400 kohm from the gain node to itri makes the node a
  transimpedance stage near the crossing. 4 fF across it, mirrored on the reference side, damps the
  loop. bench/icomp_ac.sp is the deck used for that work; it sets its own corner and is not part
  of a configuration, so its figures are not quoted.
- icomp bench (`signoff sim`, schematic): delays 11.1 to 19.6 ns and level matches of -0.4 to +1.6
  ns at typical, slow_cold and fast_hot. Supply current of the 6 uA cell 7.7, 3.8 and 13.2 uA. The
  delays still move about 4 ns between 1.1 and 1.3 V at tt, because the self-biased stage's
  bandwidth follows vdd.
- In the driver the Schmitt trigger now takes 16.8 uA and the PWM comparator 7.6 uA at typical
  (idle bench), against 11.2 and 4.8 uA before, and the quiescent power went from 96.4 to 109 uW.

## Idle offset after the comparator change

With the new comparator the part with no mismatch idled at a duty of 0.5042 (idle bench, typical),
about +9 mV at the receiver, where it had been near zero. The old comparator's delays were
unequal at the two turning points (up to 81 ns rising at 10 uA against about 20 ns falling at 2 uA),
which lifted the triangle's time midpoint, and imid had been set against that midpoint. The new
delays are nearly equal, so the midpoint fell by about 37 nA. The four imid units went from L = 80
to 79.5 um (0.6 % more current), and the idle duty reads 0.5002 (idle bench, typical).

## Bridge edges in the dead time

Two trim samples held a carrier of 249.7 and 221.8 kHz at the same codes and conditions where their
verify reading gave 199.7 kHz, and a third stopped because its held window ran out of edges. A
rerun of one held reading showed clean PWM and Schmitt outputs, and an outp edge that rose to 0.75 V
in the dead time on the filter's current, fell back to 0.54 V and then rose to the rail, so it
crossed mid-supply upward twice within 1 ns. Counting at 90 % of the supply did not cure it: in
another sample outp, falling, was lifted back above 1.08 V in the dead time. Every deck and the
trim session now count periods on the PWM node (xdut.xblocks.pwm), and read the duty from the
outputs as before. The start-up script, which reads only the outputs' waveform, finds edges with a
hysteresis of a quarter of the supply (unit tests with such a glitch in tests/test_waveform.py).
The start-up waveform at fast_hot of the earlier run, which had given 'the last period is not
settled', then reads 14.0 us.

## Triangle generator layout

layout/trigen.py draws the generator with the kit's PCells, one device at a time, and wires it
on its own tracks; `make layout` writes build/gds/trigen.gds through KLayout's own Python, and
`make layout-plot` renders doc/trigen_layout.png. It measures 350 x 300 um (104,831 um2), most of it
the capacitor array.

- Ctri: eight 35 um cap_cmim units in the middle of a 6 x 4 array, with the sixteen around them as
  dummies, their plates tied to vss.
- The translinear pairs share one row. M1 and M4 are interdigitated in pairs of 50 um fingers
  along vs1 (BBABBBABB, A for M1), and M2 and M3 in 10 um fingers along vs2. The Iref and
  cascode-diode sources take one 8 um finger in each of two PMOS rows, in mirrored order.
- The output mirror: each of the diode and its three copies in two halves, ABCD DCBA, over their
  2 um wide rppd.
- Dummy poly on field at both ends of every matched group (the loop fingers, the PMOS sources and
  each mirror half), 0.07 um from the diffusion and at most 1 um wide.
- Guard rings around each row, and every port labelled on metal in the top cell.

Magic extracts every finger as a transistor and keeps dummy transistors whose pins sit on one net,
so the first cut (10 um loop fingers, 5 um mirror fingers, dummy transistors at the row ends)
extracted to 223 MOS against 45 in ip/trigen.sp and made the extracted driver 1.7 times slower
than the schematic. With wide fingers and dummy poly, the netlist of `signoff run
signoff/trigen.toml` (build/signoff/trigen/netlists/trigen.spice) holds 96 MOS (55 NMOS, 41 PMOS)
besides the 25 cap_cmim and the rppd segments. LVS merges parallel fingers and does not compare
ng, so the schematic keeps its ng.

With 36 um units the extracted carrier at slow_cold read 162.5 kHz, below the 165 kHz of the
trimmable row, so the units went to 35 um. The driver's configuration simulates the extracted
netlist (capacitance only) in every bench; the generator's own wire loads of the schematic were
removed.

The trigen bench at code 16, extracted (first cut from `signoff sim`, now from `signoff run`):

| Corner | Carrier, first cut (kHz) | Carrier, now (kHz) | Slope ratios, first cut | Slope ratios, now |
|---|---|---|---|---|
| typical | 192.26 | 197.05 | 0.929, 1.052 | 0.944, 1.056 |
| slow_cold | 170.79 | 173.70 | 0.927, 1.039 | 0.938, 1.031 |
| fast_hot | 219.16 | 217.76 | 0.932, 1.108 | 0.946, 1.129 |

Slope ratios are given rising, then falling. At typical the schematic reads 202.35 kHz, 0.947
and 1.040 (`signoff sim signoff/trigen.toml trigen --corner typical --schematic`). The falling ramp at fast_hot bends more because of the
wider M1 and M4 fingers: in a copy of the schematic, ng = 4 and 14 read 1.119 there against 1.094
with ng = 20 and 70.

Note that the bench can misread that falling ratio at fast_hot. The current overshoots by about
0.6 uA after the Schmitt trigger trips, which puts the 93.75 % level a few nA from the trip current,
and the switching glitch of some 30 nA can cross it. An earlier run of this layout read 0.624 that
way, where the crossings after the peak give 1.132.

## Disabled operating point

With en low on ff silicon at 25 C and 1.2 V, the trim session stopped at codes (12, 2) and (24, -8),
where gmin and source stepping failed and ngspice fell back to a transient operating point. The
disabled testbench (bench/disabled.sp) now solves the operating point with en low at 16 codes: the
middle, both ends of each code, the corners of the code space, both sides of each major carry and
the two codes of the trim session. tokdrive/opcheck.py counts the points whose log carries any of
ngspice 45's fallback notes (gmin stepping, source stepping, transient operating point), and the row
disabled_op holds that count at zero.

| Run (`signoff sim ... disabled -j 2 --schematic`) | typical | slow_cold | fast_hot |
|---|---|---|---|
| Netlist of this release | 16 of 16 | 16 of 16 | 16 of 16 |
| With switches on the cut bias lines (not kept) | 16 of 16 | 16 of 16 | 16 of 16 |

Every point needs dynamic gmin stepping. At fast_hot one point also needs true gmin and source
stepping. Run at ff, 25 C and 1.2 V (`--corner fast_hot --at vdd=1.2 --at temp=25`), point (16, 31)
failed every fallback, the transient operating point included, and ngspice voided the run.

We first looked for nodes that only cut-off devices hold. Two disabled operating points at tt, 25 C,
code (12, 2), solved by hand in a scratch folder with rshunt at 1e10 and at 1e12, differ by more than
50 mV on 43 of 249 nodes:

- the bias block's PMOS cascode nodes (xref, xtg, xin, xtun, xq, xmin, xmax), by up to 1 V, and the
  generator's copies on the same lines (yr, yn, yn2);
- the input block's sink gates (0.28 V against 0.02 V), with which the sinks draw about 2.3 uA a side
  from the input pins;
- the PWM comparator's output and the dead-time inputs, which take either level;
- the offset DAC's sum node and its legs, and the internal nodes of logic stacks.

Switches to the rails were then added while en is low: 18 in the bias block (the NMOS mirror gates,
every cascode node, the DAC reference lines irf and iro, and the ib_tg, ib_in and itun lines) and
two on the input block's sink gates. The counts did not move. At ff, 25 C and 1.2 V the point that
had failed completely finished by source stepping, but 10 of 16 points now needed source stepping.
A minimum 0.5 um / 0.5 um NMOS switch also leaks about 2 nA at ff and 70 C with 0.25 to 0.5 V on its
drain, whatever its length, which is 0.2 % of the 1 uA lines and about 3 mV of idle offset through
imid. The switches were therefore not kept.

The cause lies in the start of the iteration rather than in those nodes alone. With plain Newton
only (`optran 1 0 0 0 0 0`, itl1 = 1) every node is NaN after the first iteration, with and without
the switches. ngspice starts from all nodes at 0 V, where every MOS is off, and PSP103 has no voltage
limiting. We removed all blocks but one from the disabled deck at typical, leaving the inputs that
the removed blocks fed open except pwm:

| Block left alone | Release netlist | With the switches |
|---|---|---|
| bias | gmin stepping | direct |
| Schmitt trigger (two comparators and the latch) | gmin stepping | direct |
| PWM comparator, either DAC | direct | direct |
| generator, input block | gmin stepping | gmin stepping |
| H-bridge, pwm tied to vss | gmin stepping | gmin stepping |

The switches cure the bias block, but the H-bridge is plain logic with every input defined and still
does not converge directly from that start. The same circuit included in
another order (ip/tokdrive.sp straight into a scratch deck) converged directly at all 16 points at
ff, 25 C and 1.2 V, so the pivot order decides whether the first step survives. The trim session's
two failing codes were not rerun. The row stands in signoff/pending.

Two option changes were tried on a copy of the disabled deck at fast_hot (release netlist,
extracted generator): `itl1=500` and `gminfactor=2`. Dynamic gmin stepping still failed at 12 to 13
of the 16 points, which then needed source stepping, against 13 with the kept settings, so
neither was kept.

## Cost of a whole run

With 8 runs in parallel a whole-driver run cost about three times what the same run costs alone, and
the clean-clone CI of the corners cut did not finish within signoff's per-run limits. We cut the
simulated time of every bench, the step limit and the extracted generator, and checked each change
against a run of the old bench on the same netlist (schematic generator, typical, `signoff sim ...
--schematic`, runs side by side with 6 to 14 other simulations on the 8 cores, CPU seconds from GNU
time around each run).

| Bench | Before (5 ns) | After (10 ns) |
|---|---|---|
| transfer | 234 us, 630 CPU s; slope 0.92613, carrier 201.50 kHz | 142 us, 356 CPU s; 0.92592, 201.42 kHz |
| startup | 300 us, 614 CPU s; 15.723 us, disabled DC -0.292 mV, outputs 3.02 mV | 240 us, 372 CPU s; 15.727 us, -0.110 mV, 2.52 mV |
| idle | 170 us, 440 CPU s; 106.34 uW | 170 us, 10 ns; 106.36 uW (same window, from a 200 us run) |
| power | 1,165 us, 2,849 CPU s; 399.8 uW, 74.709 % (first tone 411.6 uW) | 1,150 us, 2,399 CPU s; 400.1 uW, 74.720 % (first tone 388.4 uW) |

- The transfer deck reads 5 whole periods a step instead of 10. At a 5 ns limit the new windows
  alone read 0.92641 and 201.48 kHz, so the windows moved the slope by 0.0003 and the step limit by
  0.0005.
- The startup deck starts the tone at 60 us and drops en at 140 us, and reads the disabled state
  80 to 100 us after en falls as before. At 5 ns the new timing alone read 15.723 us and -0.116 mV.
- The idle deck keeps its 20 periods from 40 us. A 10-period window from 25 us read 137.8 uW,
  because the filter's start-up ring moves energy in and out of the supply at 11 kHz (the bridge's
  current over single periods swings from -45 to +320 uA in the first 80 us, and by about 4 uA
  around 10 uA at 150 to 190 us). The 20-period window spans about one ring period, which cancels
  most of it. The bridge's current averaged 3.5 uA over that window against about 10 uA late in the
  200 us run, so the quiescent figure may read up to about 8 uW low. This is not resolved yet.
- The power bench's DC run is 100 us and every run checks that it reached its end, so a tone that
  stops ends the run with no figure. Its first tone still missed by 2.9 %, so both tones ran. The
  first-tone sizing then changed (see "Power bench first tone").

Step limit, on a 60 us piece of the transfer deck at typical (schematic, runs side by side):

| Settings | CPU s | Accepted / rejected points |
|---|---|---|
| gear, 5 ns | 175 | 25,218 / 5,962 |
| gear, 10 ns | 133 to 142 | 19,622 / 6,070 |
| gear, 20 ns | 133 | 16,693 / 6,125 |
| gear, 50 ns | stopped at its last point after 1,414 iterations | - |
| gear, 10 ns, trtol=10 | 100 | 13,882 / 3,829 |
| gear, 10 ns, chgtol=1e-16 | 130 | 15,909 / 4,896 |
| gear, 10 ns, chgtol=1e-15 | 112 | 11,444 / 2,938 |

Most points sit at the comparator, latch and bridge edges, so the limit above 10 ns gains little.
trtol=10 read a slope of 0.92831 and 201.82 kHz on the whole transfer deck, 0.0024 and 0.2 % from
the 10 ns run, which is more than we allow a cost change to move, so it was not kept. A larger
chgtol was not kept either, because the 1e-17 of the kept settings is what removed most Newton
rejections on this circuit.

`make robustness` at 10 ns (transfer and startup at three corners, the nominal part and two samples,
carrier codes 8 and 24, extracted generator of 96 MOS, 8 runs in parallel) finished 29 of 36 runs.
Four stopped with 'timestep too small', all at slow_cold (transfer at 51.7 and 62.5 us, startup at
95.8 and 113.5 us). One transfer run at typical, code 8, ran out of its window, because the
windows were sized for 165 kHz and code 8 on that sample runs slower. Two startup runs at fast_hot,
code 24, had not finished when the count was taken. A nominal power run at slow_cold (schematic)
also stopped at 24.2 us, and the new check ended it there. The limit therefore went back to 5 ns in
every deck and the trim session, and the transfer windows now hold 6.2 periods of 150 kHz
(156 us).

## Power bench first tone

The filter rings during the DC run, and the ring current passes through the bridge's loss. The
bridge voltage read in the DC windows then gives a slope about 1.4 % low, and the first tone
landed 2.9 % high at typical (411.6 uW). Reading instead the outputs' drive (each output's duty
times the pin supply) and fitting the loss as a series resistance from the drive, the bridge
voltage and the filter current over the same windows (6.57 ohm at typical) gave a slope about 1.5 %
high, and the first tone landed at 388.4 uW. The first tone is now sized from the geometric mean of
the two, which would have put it at about 403 uW at typical from the same readings. The correction
tone still runs when the first misses by more than 1 %.

## Tester on a running part

The trim session now runs the tester on one running part instead of restarting the transient for
every reading. The code pins of bench/world.sp are constant PWL sources, `pwl(0 {expr})` with the
old expressions, so every other deck sees the same levels (the transfer and idle decks of
`signoff sim` gave the same initial transient solution as before, node for node). The session
stops the transient, alters the vector of each pin whose level changes and resumes; the step starts
20 ns after the stop and takes 10 ns. A reading runs on until two rising edges of
xdut.xblocks.pwm have passed its start, takes the period from them, and stops 0.2 period after its
last expected edge, running on by half periods if that edge is late.

| Step | Codes | Reading starts | Periods |
|---|---|---|---|
| Raw reading | 16, 0 | first PWM edge after 25 us | 5 |
| Second point | 24, +8 or -8 | first edge 5 us after the step | 5 |
| Verify | solved | first edge 5 us after the step | 5 |
| Second verify, where the first misses | solved again | first edge 5 us after the step | 5 |
| Held, at 25 C and 1.2 V | held | the verify's last edge | 10 |
| Held, at other conditions | held | reset, first edge after 50 us | 10 |

A reading that stops with 'timestep too small' now reruns the whole sequence from its start at a
2 ns step, once, and counts as one retry.

### Settling times

We chose them from three runs of our own (schematic, 5 ns, nominal part) that dumped the outputs
and read the DC and the period of every PWM period: typical with three code steps, typical from
codes 15 and 15 with a step away and back, and a held run at slow_cold with codes 22 and 10.

- After a code step the carrier is settled in the first whole period. The first whole period's DC
  reads 0.5 to 1.6 mV high, and 5-period windows from it read 0.28, 0.18 and -0.02 mV away from the
  window one period later (three steps). The 5 us wait puts the window on the second whole period.
- The raw reading keeps its start at 25 us. At codes 16 and 0 the DC settles to -14.9 mV by 37 us,
  and the raw window (27.6 to 52.5 us) reads -15.8 mV, so any earlier start moves offset_raw_mv by
  more than 0.2 mV (-17.4 mV from 17.7 us).
- After a reset the outputs' duties do carry the filter's ring. At codes 15 and 15 the DC of single
  periods swung between -2.3 and +2.5 mV for 80 us after en, and 10-period windows from 18 to 38 us
  read +0.7 to +1.15 mV. After a later step back to the same codes the windows read -0.50 to
  -0.71 mV from the second period on. At slow_cold with codes 22 and 10 the 10-period windows read
  5.39 mV from 39.5 us and 4.61 mV from 55.0 us, and single periods still moved by 1 mV at 100 us.
  A held run that starts at 16 us, after the oscillator's start-up, would therefore read the ring,
  and the held run at other conditions keeps its 50 us. Its reading still carries about 1 mV of
  ring at some codes, which is not mended.

The simulation itself limits what a comparison can show. With a 5 ns step the PWM edges land with
about 4 ns of jitter, so single periods read in steps of about 0.9 mV and 0.08 % of the carrier.
Stopping and resuming once is enough to move the trajectory: the raw reading of the nominal part,
in the same window, read -15.66 mV and 201.51 kHz against -15.84 mV and 201.47 kHz.

### Runs before and after

Every run is `signoff sim signoff/tokdrive.toml trim --schematic` at a 5 ns step. Before is commit
ffa71ee, after is the first commit of this change, whose held run at other conditions read from
35 us. CPU seconds per session were read from the ngspice process, except for the sessions at typical
before, which are a third of the three sessions' total. The totals at typical come from GNU time
around signoff sim (user time, with up to 12 other runs on the 8 cores).

| Session | Run | Codes | Raw mV, kHz | Verify mV, kHz | Held mV, kHz | Simulated us | CPU s |
|---|---|---|---|---|---|---|---|
| typical, nominal | before | 16, 14 | -15.84, 201.47 | -0.02, 201.61 | -1.17, 201.58 | 345 | about 850 |
| typical, nominal | after | 15, 15 | -15.66, 201.51 | -0.81, 198.48 | -0.63, 198.53 | 205 | 496 |
| typical, 1.1 V | before | 16, 14 | as above | as above | +5.68, 197.77 | 345 | about 850 |
| typical, 1.1 V | after | 15, 15 | as above | as above | +7.47, 194.83 | 246 | 562 |
| typical, 1.3 V | before | 16, 14 | as above | as above | -9.19, 204.70 | 345 | about 850 |
| typical, 1.3 V | after | 15, 15 | as above | as above | -6.90, 201.64 | 243 | 595 |
| slow_cold, nominal | before | 22, 9 | -9.17, 183.63 | +0.28, 199.84 | +3.71, 193.70 | 355 | 877 |
| slow_cold, nominal | after | 22, 10 | -9.31, 183.65 | -0.33, 199.85 | +5.16, 193.76 | 255 | 615 |
| typical, sample 1 | before | 18, 13 | -12.18, 195.26 | +0.35, 201.02 | -0.87, 200.98 | 348 | 782 |
| typical, sample 1 | after | 18, 13 | -12.20, 195.25 | -1.58, 200.93 | -1.35, 201.00 | 207 | 479 |

The three sessions at typical took 2,539 CPU s before and 1,662 CPU s after. Every session here
took a second solve, before and after.

What moved, and why:

- The raw readings moved by at most 0.18 mV and 0.02 %, within the rule of 0.2 mV and 0.2 %.
- The nominal part's carrier solution lies at code 15.49, so the stop and resume alone turned 16
  into 15 and moved its carrier figures by 1.5 %. The solved offset codes moved by one code at
  typical and at slow_cold, because the second point is now read on the running part (sample 1:
  -6.81 mV against -5.60 mV after a restart).
- Sample 1 kept its codes. Its held offset moved by 0.48 mV, from a restart read at 52.5 to
  102.3 us to the running part read at 155.7 to 205.5 us; its verify reading on the running part
  (-1.58 mV) agrees with the held one, where before they differed by 1.2 mV. The held carrier moved
  by 0.01 %.
- The held offsets at 1.1 and 1.3 V and at slow_cold moved by 1.4 to 2.3 mV, of which one offset
  code, 35 us instead of 50 us (0.78 mV at slow_cold in the study above) and the carrier code at
  typical account for most. Only the 10 ns runs below use the 50 us start at 1.1 V and slow_cold.

With the 50 us start a held session at other conditions takes about 15 us more than in the table,
so about 260 to 270 us with a second solve. The typical sample took 205 to 207 us with its second
solve; the readings alone ask about 170 us without one. Neither meets the 0.18 ms and 0.22 ms that
were aimed at while every session here needs a second solve.

A rerun of slow_cold with the 50 us start (5 ns) stopped with 'timestep too small' at vddp in the
held run at 56.2 us, the time at which our own held run with the same codes and conditions had
stopped. Its rerun from the start at 2 ns stopped at 87.9 us in the tester steps, so the session
failed. The session with the 35 us start had finished.

### Step limit

After these runs the step limit went to 10 ns (MAX_STEP), with the rerun at 2 ns kept. Sessions
at 10 ns (the commit that sets it, schematic):

| Session | Codes | Raw mV, kHz | Verify mV, kHz | Held mV, kHz | Simulated us | CPU s |
|---|---|---|---|---|---|---|
| typical, nominal | 16, 16 | -15.83, 201.49 | +0.27, 201.53 | +0.07, 201.51 | 204 | 474 |
| typical, 1.1 V | 16, 16 | as above | as above | +7.68, 197.78 | 259 | 547 |
| slow_cold, nominal | 22, 10 | -8.93, 183.63 | -1.06, 200.02 | +5.28, 194.24 | 270 | 729 |

Every session here took a second solve as well. The slow_cold session at 10 ns finished with the
50 us start, where the one at 5 ns had stopped; a count of finished runs is still to be made.

Not run here: fast_hot, the ten CI samples, the extracted generator, the 1.3 V session with the
50 us start, and a count of finished runs at the 10 ns step. The robustness count of the transfer
and startup decks at 10 ns (doc/robustness.md) then set every deck and the trim back to 5 ns, and
the clean-clone CI of commit b0695fe ran the trim there: every typical sample finished, one of them
after its rerun at 2 ns, and the fast_hot session stopped at its held run's operating point (see
"Clean-clone CI of this cut").

## Clean-clone CI of this cut

The clean-clone `bash .ci/run` of commit b0695fe (empty HOME, shared/ beside the clone) took
4,601 s of wall time. The driver's configuration ended SIGNOFF FAIL on one row that was not in the
pending list, so `make signoff` stopped before the generator's own configuration.

- offset_trimmed: sample 6 read -44.5 mV raw and -13.2 mV after trim, with otrim at +31, the end of
  its range. The other nine samples read -4.0 to +0.7 mV, and the raw offsets spread from -44.5 to
  +19.3 mV against -9.7 to +19.5 mV in the CI of the corners cut. The lean layout extracts the
  generator's devices in another order and number, so each sample draws its mismatch differently,
  and the nominal part's raw offset moved to -8.9 mV (the transfer bench's idle duty of outp reads
  0.4941 with the lean layout against 0.4912 on the schematic generator). A raw offset within the
  8 mV budget would cure it, and imid is not yet retuned for the lean layout. The row stands in
  signoff/pending with this reason.
- The power bench's first tone, sized from the geometric mean of the two DC slopes, landed at
  411.2, 417.5 and 422.3 uW at typical, slow_cold and fast_hot (extracted generator), so the
  correction tone ran at every corner and the three runs took 4,153 to 4,553 s each. The corrected
  tones read 74.5 % at 400.0 uW, 75.7 % at 400.1 uW and 72.6 % at 400.3 uW. The slow_cold run
  finished at 5 ns, so the efficiency rows are met at every corner in this run.
- The trim at fast_hot stopped in its held run. Powered up at 70 C and 1.3 V with the default
  codes (16, 0), the operating point failed gmin and source stepping, ngspice's transient operating
  point finished, and the session took the failed source stepping as an error. Starting the held
  run at the default codes therefore did not cure R23 at that corner.
- .ci/run printed 0 s for its CPU sum, because `times` ran inside a pipeline, whose subshell has
  no children. It now writes `times` to a file first.

## Cost, second cut

Per-iteration cost first. A 40 us piece of the idle deck at typical (extracted generator, alone on
the machine, `rusage all`) took 107 s: 16,096 accepted and 3,581 rejected time points, 54,944
Newton iterations, 92.8 s of it loading the matrix and 9 s factoring and solving. KLU in place of
Sparse 1.3 read 104 s, so the solver is not the cost. `perf` on a 10 us piece put 60 % of the time
in the PSP103 model's evaluation and 16 % in the maths library it calls, so a run costs the number
of MOS times the number of Newton iterations. Of the accepted points, 7,351 sat at the 5 ns limit
and 5,806 were shorter than 0.1 ns; those come in bursts of 40 to 110 points at each comparator
and latch edge and of about 360 at each PWM edge, where the dead-time logic, the gate chains and
both outputs switch one after another. The same 10 us piece took 21.9 CPU s alone and 23.2 to
26.5 CPU s with eight copies side by side on this machine the same morning, so eight parallel
runs need not cost twice as much; the clean-clone CI of a3a3c82 ran beside other simulations.

Changes of this cut, each checked against a run of the old bench on the same netlist (extracted
generator, `signoff sim`, runs side by side with up to seven others):

- Power bench: the first tone is sized from the outputs' drive with the fitted loss alone (not
  the geometric mean with the bridge voltage), and the correction tone runs only beyond 1.5 %,
  which leaves the figure 0.5 % inside the 392 to 408 uW of its row. From the DC readings of the
  clean-clone CI of a3a3c82 the drive predicts first tones of -1.0, +0.3 and +2.6 % at typical,
  slow_cold and fast_hot. The new runs read 395.9 uW and 74.38 % at typical, and 401.2 uW and
  75.71 % at slow_cold, in one tone each (625 us simulated, 27.6 minutes of wall time with eight
  runs on the machine), against 400.0 uW and 74.52 %, and 400.1 uW and 75.68 %, in two tones
  (1,150 us). The efficiency moves with the power point, by 0.14 and 0.03 points. At fast_hot the
  first tone landed at 410.1 uW, as predicted, so the correction tone still runs there: 72.62 % at
  400.1 uW against 72.62 % at 400.3 uW before. Per-period readings of a 160 us DC run at typical
  and fast_hot (scratch decks cut from these runs) show the PWM node's duty flat to 0.0001 within
  each window after 20 us, and the outputs' drive stepping by about 0.0035 V when the filter
  current changes sign (the dead time follows the current), at both corners alike. Neither
  explains why the tone's gain at fast_hot stands 1.3 % above the DC slope while at typical it
  stands 0.5 below; the fast_hot first tone is not landed yet.
- Trim, tried and not kept: the held reading at the test conditions read over 5 periods instead
  of 10. Samples 1 and 2 alone moved by 0.18 and 0.004 mV, but in a clean-clone CI of that change
  (stopped when this was seen) the ten samples moved by up to 0.32 mV (sample 10: -0.553 against
  -0.230 mV; sample 4: 0.770 against 0.503 mV), all the same way, and sample 3 went from -3.99 to
  -4.09 mV, past the row. The offset is still settling in the first periods after the verify, so
  the held reading keeps 10 periods. At slow_cold the held run powered up afresh read 7.24 mV over
  5 periods against 6.61 mV over 10, for the same reason.
- Transfer bench: the windows hold 6.2 periods of 130 kHz (174 us instead of 156 us), because code
  8 on a slow mismatch sample at slow_cold ran out of the 150 kHz windows in the robustness count.
  Typical read a slope of 0.908725 and 196.187 kHz against 0.908716 and 196.175 kHz.

The clean-clone `bash .ci/run` of commit c755e19 (empty HOME, shared/ beside the clone) ended
SIGNOFF OPEN for the driver and SIGNOFF PASS for the generator, rc 0, in 4,155 s of wall time and
23,106 CPU seconds summed (28,018 for commit a3a3c82). Its 42 runs summed 23,060 wall seconds:
trim 9,527, power 8,070, transfer 1,990, startup 1,555, trigen 932, idle 613, disabled 180, icomp
177, loop 14. The trim figures are those of the CI of b0695fe to the last digit, the power figures
those of the runs above. A run cost 2,200 to 3,800 wall seconds per simulated ms in that CI,
against about 2,200 alone. With about 1,300 s for the block benches, the 12,000 s leave room for
about 4.9 ms of whole-driver simulation at 2,200 s per ms, or 3.1 ms at CI's 3,400, where CI now simulates about 6.6 ms (power 2.4, trim 2.8 in the 13 sessions that finished,
startup 0.72, transfer 0.52, idle 0.17).

## Cost, third cut

Two benches were shortened, each checked against the figures of the clean-clone CI of c755e19 on
the same netlist (extracted generator):

- Transfer bench: the zero-input window is gone. The input steps from -0.25 V straight to +0.25 V
  at 64 us and the run ends at 119 us (174 us before). The carrier is read in the +0.25 V window,
  since a DC input does not move the period. `signoff sim ... transfer` read 0.908882 /V and
  196.13 kHz at typical (0.908725 and 196.187 before), 0.92035 and 172.75 kHz at slow_cold
  (0.919892, 172.814), 0.86224 and 217.03 kHz at fast_hot (0.862449, 217.097). The typical run
  took 456 CPU s alone.
- Trim: the rows offset_supply and carrier_supply took two sessions of the nominal part at
  typical, each trimming at 1.2 V before its held reading at 1.1 or 1.3 V. One session now trims
  once, holds at 1.2 V (running on), then powers up afresh at 1.1 V and at 1.3 V. Both values
  print under the row's figure name, so the row judges each. The nominal session
  (`signoff sim ... trim --corner typical --samples 0`) read +6.41461 and -5.58078 mV and 195.569
  and 202.05 kHz, the same as the two sessions of the CI to the last digit, in 416 us simulated
  against 263 + 260 us.

Neither cut is enough. With the locked rows as they stand, CI must simulate at least: ten trim
samples at typical (about 170 us each), the trim held at slow_cold and fast_hot (about 230 us
each) and the nominal session (416 us), about 2.6 ms; the power bench at three corners (625 us
each if every first tone lands), 1.9 ms; start-up at three corners, 0.72 ms; transfer, 0.36 ms;
idle, 0.17 ms; and the model bench's transfer runs, about 0.3 ms. That is about 6.0 ms, against
the 4.9 ms that 12,000 CPU s allow at 2,200 s per ms alone and 3.1 ms at CI's loaded rate. The
cost per ms comes from the MOS count times the Newton iterations at the edges (see "Cost, second
cut"), which only a leaner circuit can change: fewer devices in the dead-time generator and the
comparators, and fewer iterations at each bridge edge. That is design work for the quiescent cut,
which redesigns the comparators and the generator's currents, so ci_cost stays open.

## Trim register flow

The first routed trim register (commit 7c33989's RTL and constraints) went through the stock flow's
`make drc`, which runs the platform's minimal KLayout deck. It reported 15 items, every one a
density or fill-coverage rule: Activ, GatPoly, Metal1 to Metal5 and both top metals, each marked
over the whole 110.6 um die. These rules hold over the chip or over 800 um windows, and a block of
this size cannot meet them on its own.

- The flow's metal fill (`USE_FILL = 1`) cleared the two top metals only. Metal1 to Metal5 stayed
  below 35 %, and the flow has no Activ or GatPoly fill.
- Kept: the flow now runs the kit's own DRC runner with the main, maximal and antenna rule sets
  and its `--no_density` switch, and counts every item of its report. The density rules are left
  to the SoC's fill. The routed register reads 0 items. A 0.1 um wide Metal2 strip added by hand
  to a copy of the GDS read one M2.a item, so the deck does check this layout.
- The runner starts KLayout with one thread for each core of the machine unless `--density_thr`
  is given, so the flow passes 1.

## Clean-clone CI with the model and the trim register

The clean-clone `bash .ci/run` of commit ff0ad81 (empty HOME, shared/ beside the clone) took 5,091 s
of wall time and 26,474 CPU seconds summed. Every figure of the driver's benches read as in the
CI of c755e19 where the bench did not change, the trim's nominal session read the two supply ends
to the last digit, and the model bench met model_slope at the three corners. The driver's
`signoff run` ended SIGNOFF FAIL on one item of its faults check. The planted input-block fault
bends the V-to-I curve and reads 1.570 % THD at typical, but thd already fails at fast_hot
(1.112 %) without the fault, and signoff counts a fault as caught only where its row passes
without it. The fault stands in signoff/pending until thd is met. `make signoff` stopped on that
failure, so the generator's configuration ran apart on a clean clone of the next commit
(`signoff run signoff/trigen.toml`, SIGNOFF PASS).

## Midscale against the supply

The trimmed offset of the nominal part followed the supply: +6.41 and -5.58 mV with the codes held
at 1.1 and 1.3 V, 25 C (clean-clone CI of ff0ad81). The imid units sank their 2 uA from node a, the
gate of the sum node's PMOS diode, which sits a VSG below vdd and follows it one for one (0.58 to
0.78 V from 1.1 to 1.3 V at tt), while their reference diode sat at its own 0.51 V. The units were
2 um / 79.5 um, deep in strong inversion, so a plain cascode above that reference did not fit under
node a at ss, 0 C and 1.1 V (about 0.5 V).

- Attempt 1: the reference diode under a cascode from vcn, the sink cascodes' line (a wide-swing
  mirror), with units of 4 um / 40 um. The reference cascode sat in triode, because its drain is the
  units' gate at only 0.33 V, and the imid units' drains sat 30 to 40 mV above the reference
  units'. iaudio still moved 0.05 % a 0.1 V against Imin + Imax (DC sweep, tt, 25 C).
- Kept: units and reference of 4 um / 40 um (the same 160 um2, W/L 0.1, VGS 0.30 to 0.36 V at
  0.5 uA over the corners) as stacked diodes: the reference units into ibm, an 8 um / 2 um cascode
  diode above them into ib. The imid units sink through a cascode of twice that width with its gate
  on ib, so their drains sit at ibm, and node a keeps about 0.15 V across that cascode at ss, 0 C
  and 1.1 V. The bias lines XNbp and XNbc take the new unit and mirror from ibm.
- The references bench (bench/references.sp, row midscale_supply) sweeps the supply of the bias and
  input blocks, with the three comparators as loads, and prints how far iaudio at zero input moves
  against Imin + Imax from 1.1 to 1.3 V. It read 1.03, 1.18 and 0.84 % before and 0.10, 0.12 and
  0.09 % after, at typical, slow_cold and fast_hot (`signoff sim signoff/tokdrive.toml references`,
  schematic). What is left is the cascode's own drain effect: the imid units' drains still move
  about 3 mV a 0.1 V.
- imid was retuned for the new units at 39.75 um against the reference units' 40 um. The nominal
  part's raw offset reads +2.03 mV at typical, against -8.9 mV before.
- Trim of the nominal part at typical (`signoff sim signoff/tokdrive.toml trim --corner typical
  --samples 0`, commit 3df9cfb, extracted generator): offset -0.21 mV after trim, and -0.59 and
  +0.53 mV with the codes held at 1.1 and 1.3 V, 25 C. The carrier held there reads 195.6 and
  202.0 kHz, as before, because that term lies in the generator's uncascoded copies.
- The same session at slow_cold (`--corner slow_cold --samples 0`) trims to (25, -2) and reads
  +1.24 mV and 196.1 kHz held at ss, 1.1 V and 0 C, against +6.61 mV and 196.0 kHz before.

## Input resistors and input current

The duty slope read 0.909 /V at typical, 0.4 % inside its 0.9 floor, and the crossings spanned
0.725 to 1.128 against 0.75 to 1.25. The input resistors were shortened from 477 to 446 um
(122.6 to 114.6 kohm), which centres that spread on the rows' geometric middle. The transfer bench
reads 0.974, 0.988 and 0.926 /V at typical, slow_cold and fast_hot (0.909, 0.920 and 0.862 before;
commit 3df9cfb, extracted generator). The input sinks carry about 7 % more current at full scale.
The loop bench reads 69.1 to 75.2, 67.9 to 74.6 and 72.9 to 76.7 deg at the three corners.

The idle bench now prints the current that the audio source drives into the input resistors
(source_ua, 5.11 uA for both at typical) and the power that the system draws with it (system_uw,
124.9 uW). quiescent_power stays the power into the vdd pin. It read 118.8 uW on commit 3df9cfb
against 108.4 uW before: every block read as before but the bridge, whose share of the window went
from 5.2 to 13.7 uA while none of its devices changed. The window holds the filter's start-up ring
(idle_window in signoff/pending), whose phase moves with the idle duty and the duty slope.

## Held runs from a dead cell

The trim session's held run at fast_hot (ff, bcs passives, 1.3 V, 70 C) started from an operating
point that failed gmin and source stepping, so the session stopped and printed no held figure.
A tester powers a part from a dead cell, and so does the held run now: `tran ... uic` with no
operating point, the cell's 10 uF charged by `.ic` and the pins ramped from 0 V over 5 us through
an alter of vsup, with the bias current, the code pins and the audio inputs ramped with them and en
rising 1 us after the ramp (bench/world.sp, `cell_ramp`; tokdrive/trim.py).

- At en the session reads the supply, both latch outputs, vctrl, the generator's capacitor, the
  four bridge gates and both outputs, and stops with the names of any that stand more than 10 % of
  the supply from their reset level (2 % for the supply). Every power-up of the runs below passed
  that check, so every self-biased block started from the dead supply at tt, ss and ff, 0 to 70 C.
- After a dead cell the idle duty drifts by 2 to 3 mV at the receiver for about 60 us after en,
  while the bias and input-block nodes come down from near vdd. A first reading of the trim taken
  25 us after en carried that drift. The held reading starts 48 us after en and averages ten
  periods; held at 1.1 and 1.3 V at typical it reads -0.54 and +0.51 mV, against -0.59 and
  +0.53 mV from an operating point.
- Attempt 1 powered every part up from a dead cell, the trim's first one too, with its first reading
  60 us after en. That added 41 us of simulation to every session (428 us at typical against 381),
  13 sessions in CI, while the operating point at the test conditions converges at every corner and
  gives the same raw offset (+2.28 mV from the dead cell, +2.03 mV from the operating point, nominal
  part at typical). Kept: the part at the test conditions starts from its operating point, as
  before, and every held run at other conditions powers up from a dead cell.
- With the dead-cell held run (commit 205dbc7, `signoff sim signoff/tokdrive.toml trim --corner C
  --samples 0`, nominal part, extracted generator): fast_hot trims to (10, 2) and holds -8.40 mV
  and 199.7 kHz; slow_cold trims to (25, -2) and holds +1.03 mV and 196.1 kHz; typical trims to
  (17, -2), -0.28 mV and 199.1 kHz at the test, -0.33 mV held.
- With the test run from its operating point, the held run at 1.1 V of the nominal session at
  typical stopped with 'timestep too small' at 107.6 us of its own transient (5 ns limit), every
  time, while the same held run after a dead-cell test run had finished. A stall sent the whole
  session back to its start at the 2 ns step (627 us simulated). A held run that powers up on its
  own needs nothing but the codes from the runs before it, so it is now retried alone at the 2 ns
  step, and the runs after it keep that step: 455 us simulated (commit eac52e8, nominal part at
  typical: -0.32 mV and 199.1 kHz held, -0.44 and +0.77 mV, 195.5 and 202.0 kHz at 1.1 and 1.3 V).
  A stall in the held run at the test conditions, which runs on from the trim, still restarts the
  session.

## Temperature term of the held offset

`make pairings` (commit 205dbc7, doc/pairings.md) trims the nominal part at tt, 1.2 V, 25 C to
(17, -2) and holds it at tt at six pairings of supply and temperature, each from a dead cell. The
supply term is small (-0.54 and +0.51 mV at 1.1 and 1.3 V, 25 C; 1.1 to 1.3 V moves the held
offset by +2.2 mV at 0 C and -3.3 mV at 70 C), but the temperature term is not: +3.49 mV at 1.2 V,
0 C and -9.24 mV at 1.2 V, 70 C, about -0.19 mV a degree. Before the imid change the same session
read -1.28 and -3.11 mV there (the same pairings on commit a4cf378).

- The references bench at tt, 1.2 V (`signoff sim signoff/tokdrive.toml references --corner
  typical --at temp=T`) reads iaudio at zero input over Imin + Imax as 0.50214, 0.50223 and 0.50233
  at 0, 27 and 70 C; with the input block of commit 1faddb3 it read 0.50759, 0.50629 and 0.50427.
  The old imid units, in strong inversion with their drains on node a, lost 0.4 % of midscale from
  27 to 70 C, and a change of 0.001 in that ratio moves the offset by about -2.7 mV (the nominal raw
  offset went from -8.9 to +2.0 mV when the ratio went from 0.50629 to 0.50223). So the old imid put
  about +5.4 mV at 70 C and -3.5 mV at 0 C into the held offset by chance, and cancelled most of a
  term of the rest of the driver, which is about -9 mV at 70 C and +3.3 mV at 0 C. The new imid
  follows Imin + Imax to 0.02 % over temperature and shows that term whole.
- The rest lies where the midscale ratio does not reach: the ramp's shape, the comparators' delays
  and trip levels. The triangle's bend (R26) moves the idle duty by about a quarter of the bend
  parameter, and the model's fit puts that parameter at about 0.05 at typical and 0.07 at fast_hot:
  a duty step of 0.005, the same order as the term measured (a duty difference of 0.01 between the
  outputs is about 11 mV at the receiver), though that pair of corners mixes process with
  temperature.
  The generator bench at tt, 0 and 27 C reads slope ratios 0.943 to 1.046 and 0.944 to 1.057; at
  70 C its window caught the start-up (lowest current 0.014 uA at 3.2 us), so it printed no ratio.
- Not removed here. The cause sits in the generator's ramps (R26: uncascoded copies and loop drains
  at 3 to 5 UT), which are redrawn straight next; giving imid a temperature slope to cancel the
  bend again would trade the supply term back and would not follow the bend across process. The
  held offset at fast_hot (-8.40 mV) and four of the six pairings stand in signoff/pending.

## Power bench on a quarter period

The power bench is CI's longest run: a 100 us DC run, then a 525 us tone read over half a period
from 25 us with the filter starting at rest, and a second tone when the first misses 0.4 mW by
more than 1.5 % (1,150 us at fast_hot in the clean-clone CI of commit ff0ad81).

- Attempt 1 (commits d771bf9 and e7f239c, not on main): a 58 us DC run whose input is the first
  28 us of a nominal tone, then a 270 us tone whose filter starts preset (`.ic`) to its steady state
  at the tone's phase, less the start-up kick of the carrier's first periods measured in the DC run.
  Power is read over the quarter period from the receiver's zero crossing at 20 us to its peak;
  the receiver's phase is fitted over the window and the filter's stored energy and the series
  losses' part in other phases are taken out. `signoff sim signoff/tokdrive.toml power --corner C`
  (schematic but the extracted generator, commit 205dbc7): fast_hot one tone, 328 us, 399.7 uW and
  71.65 %; typical two tones (first 393.9 uW, 1.53 % low), 598 us, 400.2 uW and 74.17 %. The
  half-period bench on the same netlist (clean-clone CI of commit 6bd1633, stopped by hand after
  the driver's spec check) reads 400.0 uW and 71.66 % at fast_hot and 401.4 uW and 74.22 % at
  typical: within 0.05 points and 1.2 uW.
- It was first held against the half-period bench's figures of the netlist before the imid change
  (72.62 % at fast_hot, 74.38 % at typical), which the input block's change had moved, and was taken
  back on that wrong comparison before the CI above showed the new figures. Two checks on its own
  deck at fast_hot also stand: a least-squares fit of the loss (supply less receiver less the stored
  energy's derivative) to a constant and the second harmonic over the window gave 556.8 uW against
  557.8 uW from the loss model (71.78 %), and the tone stretched to 520 us and read over the half
  period from 20 us with no correction gave 396.4 uW and 71.44 %.
- At slow_cold, where the half-period bench's first tone now stops with 'timestep too small' at
  473 us (efficiency in signoff/pending), the quarter-period deck (commit e7f239c on the netlist of
  commit 17a7fa1) finished in one tone: 328 us, 395.5 uW and 75.40 %. It is not back on main yet,
  because no clean-clone CI has run it; it also needs the DC run's slope good enough that the first
  tone at typical lands within 1.5 % (it read 1.53 % low, so typical ran two tones).
