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

The THD figure sets the input amplitude so that the receiver takes 0.4 mW at 1 kHz (three
corrections from the power read), settles for one cycle of the tone and takes the first ten
harmonics over the next four cycles. The model's duty slope is read at DC inputs of -0.25 and
+0.25 V over 20 periods, after 40 periods for the filter's ring to die away.

## Block runs

The model bench (`signoff sim signoff/tokdrive.toml model`) writes each deck into its run folder
with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the extracted generator and the corner's models
are used. No number is carried from one run to the next.

| Run | Circuit | Gives | CPU s at typical |
|---|---|---|---|
| ramp | bias, carrier DAC at code 16, generator (extracted), Schmitt trigger, PWM comparator on a 6 uA PTAT reference; 48 us, 2 ns step limit, read from 20 us | turning points, ramp times and shapes, core current | 96 |
| icomp | the icomp bench deck | delays at 2, 6 and 10 uA, both directions | 31 |
| input | bias, offset DAC at code 0, input block into the PWM comparator; DC sweep, then `.noise` at zero input with the comparator balanced | V-to-I polynomial, noise | 6 |
| bridge | H-bridge with the cell and receiver, 200 kHz PWM at 50 % | Ron, gate timing | 31 |
| transfer | the whole driver (transistors) | duty slope for the agreement row | 333 |

The transfer run steps the input from -0.25 to +0.25 V differential and reads the outp duty over
five whole periods on the PWM node, each from the same point as the transfer bench (16 us after
the start, and 6 us after the 1 us input ramp). Its length is set from the generator run's
carrier, 6.5 periods a reading at 93 % of that carrier, so it simulates about 88 us at typical
against 174 us for the transfer bench. At typical it read 0.908626 /V against 0.908725 /V for the
transfer bench (-0.011 %), in 333 against 619 CPU s. It uses gear, the project's options and a
5 ns step limit.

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
(w=1u l=477u, typical) read 44.9 nV/rtHz against 45.0 nV/rtHz for 4kTR. The bench also fails when
the input resistors or the comparator show no noise. At the decision, the input resistors give
0.26 nA rms of the 12.7 nA rms total at typical; the comparator gives 9.5 nA and the input block's
mirrors most of the rest.

## Results

Model bench runs of commit 3525e55 (schematic blocks, extracted generator, transistors for the
transfer run), each run alone beside one other simulation.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| thd_pct at 0.4 mW, 1 kHz (model) | TYP_THD | 0.544 | 1.112 |
| HD2, HD3 (%) | TYP_HD | 0.509, 0.145 | 1.105, 0.069 |
| Input for 0.4 mW (mV, differential peak) | TYP_TONE | 404.3 | 364.4 |
| model_slope (/V) | TYP_MODEL | 0.9166 | 0.8604 |
| duty_slope, transfer run (/V, transistors) | TYP_DUTY | 0.9202 | 0.8622 |
| slope_error_pct | TYP_ERROR | -0.398 | -0.202 |
| thd_1mw_pct at 1 mW, 1.3 V (stretch) | TYP_1MW | 3.49 | 6.97 |
| In-band noise and spurs at the receiver (uV rms, estimate) | TYP_NOISE | 561 | 634 |
| Noise at the decision, comparator and total (nA rms, estimate) | TYP_NA | 4.6, 7.0 | 7.4, 10.0 |
| Carrier of the generator run (kHz) | 196.3 | 172.7 | 217.1 |
| Turning points (uA) | 1.85, 10.51 | 1.68, 9.50 | 2.11, 12.18 |
| Ramp slope at its end over its start, rising and falling | 1.090, 0.870 | 1.015, 0.898 | 1.110, 0.826 |
| V-to-I gain (uA/V) and worst departure from a line | -8.01, 0.028 % | -7.32, 0.030 % | -8.80, 0.027 % |
| Ron (ohm), dead time (ns) | 5.42, 6.1 | 6.69, 8.3 | 4.68, 4.7 |
| CPU s: ramp, icomp, input, bridge, transfer | TYP_CPU | 110, 34, 13, 35, 411 | 123, 29, 5, 36, 409 |

The THD row is missed at fast_hot. Almost all of it is HD2 from the ramp, which at fast_hot slows
toward the low turning point on both ramps (the bend that the ramp straightness row also misses,
in the translinear loop at 70 C). With the closed form HD2 = b m / 4, a bend of b = 0.07 at a
modulation index of 0.6 gives about 1 %. The cure is in the generator, not in the model.

The 1 mW row at 1.3 V needs a modulation index of about 0.99 and clips. It is a stretch row and
is not expected to meet 1 %.

## Planted fault

`tests/faults/input_copy_cascode_width.patch` draws the input block's N-leg copy cascode (XMkn) at
w=0.8u instead of 8u. Its V-to-I then departs from a line by 0.78 % of the swing, bending the
opposite way from the ramp at typical, so the two HD2 terms add. FAULT_RESULT

## Records

`make model-records` runs the model bench at one corner for its parameters (typical unless
`MODEL_CORNER` is set; the run folder is reused if it is there) and then the long records on them:
THD against receiver power and against input level at 1 kHz, duty against DC input from -0.5 to
+0.5 V, and a 32 ms spectrum at 0.4 mW. `make model-plots` draws doc/model_records.png and needs
matplotlib, which CI does not install. The tables below are the output of `make model-records` on
RECORDS_RUN.

RECORDS
