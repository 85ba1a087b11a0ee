# Model of the PWM driver

The model (tokdrive/model.py) runs the driver's two-level PWM in time, one carrier ramp after the
other. On each ramp it finds the instant where the triangle current equals iaudio (natural
sampling), adds the PWM comparator's delay for that level and direction, and moves the two bridge
sides. Between edges the filter, the receiver and the cell are solved exactly as one linear
network, so the bridge sees the cell's ripple and the dead time sees the filter current.

- Triangle. Each ramp runs from the low to the high turning point (or back) in its own time, with
  the shape `u + b u (1 - u) + t u (1 - u) (2u - 1)` at the share u of the ramp's time. The bend b
  and twist t of each ramp, the turning points and the ramp times are fitted to the generator's
  block run over whole periods, leaving out 5 % of each ramp at the turning points.
- Input block. iaudio is a cubic in the differential input, fitted to a DC sweep of -0.5 to
  +0.5 V through the bench's 1 kohm sources, with the PWM comparator as the load.
- Comparator. The rising and falling delays at 2, 6 and 10 uA (the icomp bench deck) are
  interpolated by a parabola in the reference level.
- Bridge. Each side's transition starts when its first power gate turns off and ends when the
  second turns on, both timed from the PWM edge. In between, the output goes at once when the filter
  current pulls it the right way, else at the end of the dead time. Ron (one P and one N in series)
  comes from an operating point into the receiver.
- Cell and receiver. 5 ohm with 10 uF, and 2 x (1 mH, 31.4 ohm) with 100 nF across 700 ohm, read
  from the bench world deck. The supply current is the filter current while the bridge drives it,
  plus the core's current from the generator run.
- Noise and jitter. The comparator's input-referred noise and that of the input block ahead of it
  come from `.noise` at the corner (see below). Each PWM decision takes a seeded Gaussian offset of
  the total, and each ramp's length a jitter of the comparator's own noise over the ramp's slope.

The THD figure sets the input amplitude so that the receiver takes 0.4 mW at 1 kHz (bracketed and
bisected until the power lands within 0.1 %), settles for one cycle of the tone and takes the
first ten harmonics over the next four cycles. The model's duty slope is read at DC inputs of -0.25 and
+0.25 V over 20 periods, after 40 periods for the filter's ring to die away.

## Block runs

The model bench (`signoff sim signoff/tokdrive.toml model`) writes each deck into its run folder
with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the extracted generator and the corner's models
are used. No number is carried from one run to the next.

| Run | Circuit | Gives | CPU s at typical |
|---|---|---|---|
| ramp | bias, carrier DAC at code 16, generator (extracted), Schmitt trigger, PWM comparator on a 6 uA PTAT reference; 48 us, 2 ns step limit, read from 20 us | turning points, ramp times and shapes, core current | 112 |
| icomp | the icomp bench deck | delays at 2, 6 and 10 uA, both directions | 37 |
| input | bias, offset DAC at code 0, input block into the PWM comparator; DC sweep, then `.noise` at zero input with the comparator balanced | V-to-I polynomial, noise | 6 |
| bridge | H-bridge with the cell and receiver, 200 kHz PWM at 50 % | Ron, gate timing | 35 |
| transfer | the whole driver (transistors) | duty slope for the agreement row | 353 |

The transfer run steps the input from -0.25 to +0.25 V differential and reads the outp duty over
five whole periods on the PWM node, each from the same point as the transfer bench (16 us after
the start, and 6 us after the 1 us input ramp). Its length is set from the generator run's
carrier, 6.5 periods a reading at 93 % of that carrier, so it simulates about 88 us at typical
against 119 us for the transfer bench. At typical it read 0.90863 /V against 0.90873 /V for the
three-window transfer bench of commit e962b5c (-0.011 %; the two-window bench reads 0.90888), in
353 against 619 CPU s, each run beside one other simulation. It uses
gear, the project's options and a 5 ns step limit.

The generator run is the costliest block run. At typical, a 5 ns step limit and a 40 us run took
38.5 CPU s against 112 s, and moved the model's THD from 0.903 to 0.899 % and its duty slope by
-0.1 % (a scratch run with the same header and netlist, not adopted in this cut).

The bench runs again at 1.3 V for the 1 mW row. There it prints `thd_1mw_pct` and leaves out the
transfer run, except at fast_hot, whose own supply is 1.3 V, so the transfer run is made twice
there.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
figures are estimates. The input run's `.noise` takes the output at the PWM comparator's
transimpedance node (`xpwm.amp`) and the input at the triangle current source, from 100 Hz to
1 GHz, with the comparator balanced on iaudio at zero input. The integrated output noise is split by
device from ngspice's per-device listing (comparator, input resistors, the rest of the input block
and bias) and referred back through the low-frequency transimpedance.

We checked that the kit's rppd makes thermal noise in `.noise`: a single 122.6 kohm rppd
(w=1u l=477u, typical, a `.noise` run outside the bench) read 44.9 nV/rtHz against 45.0 nV/rtHz
for 4kTR. The bench also fails when the input resistors or the comparator show no noise. At the
decision, the input resistors give 0.26 nA rms of the 9.0 nA rms total at typical, the comparator
6.7 nA, and the input block's mirrors most of the rest. Over a 4.3 uA/us ramp that is about 2 ns of edge jitter, which puts
roughly 0.6 mV rms of noise into the audio band at the receiver (see the results).

## Results

Model bench runs (schematic blocks, extracted generator, transistors for the transfer run), each
beside one other simulation: typical with the code of the commit that adds this note, slow_cold
and fast_hot with commit 3525e55. The 1 mW figures at slow_cold and fast_hot are the final model's
on the parameters that those runs wrote, because commit 3525e55 searched the tone's amplitude by
plain rescaling, which ran away near clipping (it printed 3.49 % and 6.97 %). Near clipping the
tone at the receiver does not grow steadily with the input, since dropped pulses ring the filter
at 11 kHz, so the 1 mW search can land off 1 mW.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| thd_pct at 0.4 mW, 1 kHz (model) | 0.903 | 0.544 | 1.112 |
| HD2, HD3 (%) | 0.885, 0.119 | 0.509, 0.145 | 1.105, 0.069 |
| Input for 0.4 mW (mV, differential peak) | 374.5 | 404.3 | 364.4 |
| model_slope (/V) | 0.9071 | 0.9166 | 0.8604 |
| duty_slope, transfer run (/V, transistors) | 0.9086 | 0.9202 | 0.8622 |
| slope_error_pct | -0.169 | -0.398 | -0.202 |
| thd_1mw_pct at 1 mW, 1.3 V (stretch), and the power reached (mW) | 6.20 at 1.06 | 4.33 at 1.11 | 1.71 at 1.00 |
| In-band noise and spurs at the receiver (uV rms, estimate) | 642 | 561 | 634 |
| Noise at the decision, comparator and total (nA rms, estimate) | 6.7, 9.0 | 4.6, 7.0 | 7.4, 10.0 |
| Carrier of the generator run (kHz) | 196.3 | 172.7 | 217.1 |
| Turning points (uA) | 1.85, 10.51 | 1.68, 9.50 | 2.11, 12.18 |
| Ramp slope at its end over its start, rising and falling | 1.090, 0.870 | 1.015, 0.898 | 1.110, 0.826 |
| V-to-I gain (uA/V) and worst departure from a line | -8.01, 0.028 % | -7.32, 0.030 % | -8.80, 0.027 % |
| Ron (ohm), dead time (ns) | 5.42, 6.1 | 6.69, 8.3 | 4.68, 4.7 |
| CPU s: ramp, icomp, input, bridge, transfer | 112, 37, 6, 35, 353 | 110, 34, 13, 35, 411 | 123, 29, 5, 36, 409 |

The THD row is missed at fast_hot. Almost all of it is HD2 from the ramp, which at fast_hot slows
toward the low turning point on both ramps (the bend that the ramp straightness row also misses,
in the translinear loop at 70 C). With the closed form HD2 = b m / 4, a bend of b = 0.07 at a
modulation index of 0.6 gives about 1 %. The cure is in the generator, not in the model.

The 1 mW row at 1.3 V needs a modulation index of about 0.99 and clips. It is a stretch row and
is not expected to meet 1 %.

## Planted fault

`tests/faults/input_copy_cascode_width.patch` draws the input block's N-leg copy cascode (XMkn) at
w=0.8u instead of 8u. Its V-to-I then departs from a line by 0.78 % of the swing, and at typical
its HD2 adds to the ramp's. On a patched scratch copy,
`signoff sim signoff/tokdrive.toml model -j 1` read, at typical, thd_pct = 1.570 % (HD2 1.563 %)
and missed the row, while slope_error_pct stayed at -0.17 %, because the model and the transfer run
see the same bent block. At slow_cold the same copy read 0.602 % against 0.544 % for the product,
so the row holds there. The patched copy was not run at fast_hot, which misses the row without the
fault.

## Records

`make model-records` runs the model bench at one corner for its parameters (typical unless
`MODEL_CORNER` is set; the run folder is reused if it is there) and then the long records on them:
THD against receiver power and against input level at 1 kHz, duty against DC input from -0.5 to
+0.5 V, and a 32 ms spectrum at 0.4 mW. `make model-plots` draws doc/model_records.png and needs
matplotlib, which CI does not install. The tables below are the records module's output on the
parameters of the typical model bench run in the results above (`python3 -m tokdrive.records` on
its driver.json with `--plots doc`, 124 CPU s, matplotlib 3.11.2 in a virtual environment of its
own). Noise is in every row, so the THD at low levels carries the noise that falls on the
harmonics' bins.

- THD rises with power along the ramp's HD2 and passes 1 % at 0.5 mW. At 1 mW and 1.2 V the tone
  clips.
- The duty departs from a straight line by up to 1.04 % of the period at +0.5 V, which is the
  ramp's bend. The small steps between -0.225 and -0.2 V and between +0.225 and +0.25 V come from
  the dead time, whose output edge moves from the start to the end of its window once the filter
  current at that edge changes sign.
- The in-band floor of the spectrum peaks near the filter's 11 kHz resonance.

![THD against receiver power, and the spectrum at 0.4 mW (model, typical)](model_records.png)

### THD against receiver power, 1 kHz

| Receiver power (mW) | Input (mV, differential peak) | THD (%) | HD2 (%) | HD3 (%) |
|---|---|---|---|---|
| 0.05 | 132.5 | 0.325 | 0.277 | 0.024 |
| 0.10 | 187.2 | 0.431 | 0.414 | 0.007 |
| 0.20 | 265.4 | 0.653 | 0.615 | 0.156 |
| 0.30 | 324.8 | 0.775 | 0.756 | 0.067 |
| 0.40 | 374.5 | 0.903 | 0.885 | 0.119 |
| 0.50 | 418.2 | 1.024 | 1.000 | 0.185 |
| 0.60 | 457.5 | 1.137 | 1.105 | 0.245 |
| 0.80 | 526.8 | 1.353 | 1.302 | 0.352 |
| 1.00 | 679.9 | 9.599 | 0.636 | 8.460 |

### THD against input level, 1 kHz

| Input (mV, differential peak) | Receiver power (mW) | THD (%) |
|---|---|---|
| 50 | 0.007 | 0.462 |
| 100 | 0.028 | 0.298 |
| 150 | 0.064 | 0.354 |
| 200 | 0.114 | 0.460 |
| 250 | 0.177 | 0.637 |
| 300 | 0.256 | 0.716 |
| 350 | 0.349 | 0.837 |
| 400 | 0.457 | 0.972 |
| 450 | 0.580 | 1.115 |

### Duty against DC input

Straight-line slope 0.9145 /V; worst departure 1.039 % of the period, at +0.500 V.

| Input (V) | Duty | Departure (% of period) |
|---|---|---|
| -0.500 | 0.0435 | +0.437 |
| -0.475 | 0.0661 | +0.412 |
| -0.450 | 0.0887 | +0.384 |
| -0.425 | 0.1112 | +0.351 |
| -0.400 | 0.1338 | +0.316 |
| -0.375 | 0.1562 | +0.278 |
| -0.350 | 0.1787 | +0.238 |
| -0.325 | 0.2011 | +0.196 |
| -0.300 | 0.2236 | +0.154 |
| -0.275 | 0.2460 | +0.111 |
| -0.250 | 0.2684 | +0.068 |
| -0.225 | 0.2909 | +0.025 |
| -0.200 | 0.3121 | -0.136 |
| -0.175 | 0.3346 | -0.176 |
| -0.150 | 0.3571 | -0.215 |
| -0.125 | 0.3796 | -0.251 |
| -0.100 | 0.4021 | -0.285 |
| -0.075 | 0.4247 | -0.315 |
| -0.050 | 0.4473 | -0.342 |
| -0.025 | 0.4699 | -0.364 |
| +0.000 | 0.4926 | -0.382 |
| +0.025 | 0.5153 | -0.395 |
| +0.050 | 0.5381 | -0.403 |
| +0.075 | 0.5609 | -0.404 |
| +0.100 | 0.5839 | -0.399 |
| +0.125 | 0.6068 | -0.386 |
| +0.150 | 0.6299 | -0.366 |
| +0.175 | 0.6531 | -0.337 |
| +0.200 | 0.6763 | -0.299 |
| +0.225 | 0.6996 | -0.252 |
| +0.250 | 0.7220 | -0.303 |
| +0.275 | 0.7455 | -0.234 |
| +0.300 | 0.7692 | -0.153 |
| +0.325 | 0.7930 | -0.059 |
| +0.350 | 0.8169 | +0.048 |
| +0.375 | 0.8410 | +0.170 |
| +0.400 | 0.8653 | +0.307 |
| +0.425 | 0.8897 | +0.462 |
| +0.450 | 0.9143 | +0.634 |
| +0.475 | 0.9390 | +0.826 |
| +0.500 | 0.9640 | +1.039 |

### Spectrum at 0.4 mW over 32 ms

| Harmonic | Level (dBc) |
|---|---|
| 2 | -41.0 |
| 3 | -57.2 |
| 4 | -76.9 |
| 5 | -61.0 |
| 6 | -82.6 |
| 7 | -68.3 |
| 8 | -88.5 |
| 9 | -66.8 |
| 10 | -75.3 |

In-band (20 Hz to 20 kHz) noise and spurs without the harmonics: 798.3 uV rms, -56.4 dB below the tone (estimate).
