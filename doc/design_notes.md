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
order. Trapezoidal integration with a 10 ns step limit carried no full deck through.

Every deck now runs with gear integration, `chgtol=1e-17` and a 10 ns step limit, set once in
`signoff/tokdrive.toml`. The fine charge tolerance lets the step control see femtofarad nodes,
whose whole charge was below the default 1e-14 C. The logic nodes of the comparator output stage,
the SR latch and the dead-time logic carry 10 fF of estimated wire, up from 1 to 3 fF, which keeps
their edges near 100 ps so that the step control sees each flip coming. Runs at typical
(`signoff sim signoff/tokdrive.toml BENCH --corner typical`, one thread each, side by side):

| Settings | idle, 146 us | startup, 300 us | power, first run |
|---|---|---|---|
| gear, 10 ns, chgtol 1e-17 | stopped at 132 us | stopped at 126 us | stopped at 64 us |
| gear, 5 ns, chgtol 1e-17 | finished, 317 CPU s | finished, 501 CPU s | not run |
| gear, 10 ns, chgtol 1e-17, 10 fF | finished, 286 CPU s | finished, 435 CPU s | kept |
| gear, 5 ns, chgtol 1e-17, 10 fF | finished, 322 CPU s | finished, 525 CPU s | not run |

The third row is kept, as the cheapest that finished. One finished run is not proof of
robustness, so the count of finished runs over corners, samples and codes is still to be recorded.

## Bench cost

The measured rate is about 1000 CPU seconds per simulated ms for the whole driver (trapezoidal,
10 ns step limit) and 1500 with gear and a 5 ns limit, against the 110 to 220 of the plan. The
benches were cut to match:

- The power bench reads its DC slope from the bridge's own average over whole periods, through the
  filter's resistive divider, and takes power over half a 1 kHz period after 150 us. It simulates
  1.42 ms instead of 2.2 ms.
- The trim session uses its default-code reading as the first of its two codes, and reads the held
  DC at the receiver from the bridge's differential average through the same divider, so it needs
  no filter settling. A sample simulates 233 us instead of 610 us.
