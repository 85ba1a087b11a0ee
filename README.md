# tokdrive

tokdrive is the receiver driver of a hearing-aid SoC on IHP SG13G2. It is a current-mode class-D
H-bridge with two-level PWM that runs straight from a zinc-air cell (1.1 to 1.3 V, 0 to 70 C). The
carrier is a current triangle made by a translinear loop in weak inversion, so its capacitor swing is
log-compressed and the generator keeps headroom near 1 V. Idle duty-cycle offset and carrier
frequency are trimmed once at test, at 25 C and 1.2 V, and are meant to hold over corners and
mismatch.

## Block diagram

```
 ibias (1 uA PTAT) --> [bias] --> reference currents (all PTAT)
 ftrim[4:0] --> [trimdac] --> itun --> [trigen] --+--> itri_a, itri_b --> [schmitt: 2 x icomp + srlatch] --> vctrl
                                         ^ vctrl  +--> itri_c --+
 inp, inn --> [inblock] --> iaudio -----------------------------+--> [icomp] --> pwm
 otrim[5:0] --> [trimdac] --> offset current into inblock
 pwm, en --> [hbridge: deadtime + 2 x halfbridge] --> outp, outn --> filter and receiver
```

Each block is one hand-written SPICE subcircuit in `ip/`, on sg13_lv MOS, rppd and cap_cmim, with
junction areas and estimated wire loads. `ip/tokdrive.sp` is the top level. The benches drive the
code pins and en as static levels through 1 kohm.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V cell |
| ibias | input | 1 uA PTAT bias current |
| en | input | runs the driver; low cuts the bias, presets the generator and turns both low sides on |
| inp, inn | input | differential audio, 0.6 V common mode, +-0.5 V full scale |
| ftrim[4:0] | input | carrier trim, straight binary, 16 nominal |
| otrim[5:0] | input | offset trim, sign (bit 5) and magnitude |
| outp, outn | output | bridge outputs to the LC filter |

## Results

This is the first cut, working at the typical corner. Every figure comes from schematics with
estimated wire loads; nothing is drawn or extracted yet.

| Figure | Value | Run |
|---|---|---|
| Duty-cycle slope, DC input | 0.927 /V at typical; 0.931 at slow_cold, 0.882 at fast_hot | transfer bench |
| Carrier at code 16 | 209.4 kHz at typical; 186.5 and 233.4 kHz at slow_cold and fast_hot | transfer bench |
| Quiescent power, 1.2 V | 94.1 uW | idle bench, typical |
| Efficiency at 0.4 mW, 1.1 V | 75.4 % at typical (399.97 uW), 73.1 % at fast_hot (399.79 uW); slow_cold stops before the end | power bench |
| Start-up, en to settled PWM | 12.2 us at typical, 8.5 us at slow_cold, 10.7 us at fast_hot | startup bench |
| DC across the receiver while disabled | -0.40 to -0.21 mV; outputs at most 3.7 mV | startup bench, three corners |
| Input loop phase margin | 67.2 to 76.3 deg (30 cases) | loop bench, three corners |
| Offset before trim, 10 samples | -43.5 to +6.3 mV | trim bench, typical |
| Offset after trim, 10 samples | -14.1 to +6.8 mV, three samples outside 4 mV | trim bench, typical |
| Carrier after trim, 10 samples | 198.6 to 201.3 kHz | trim bench, typical |
| Codes held at the corner, no mismatch | carrier 192.1 and 205.0 kHz, offset +1.51 and -5.38 mV at slow_cold and fast_hot | trim bench |
| Comparator delay at 2, 6 and 10 uA | 11.1 to 56.2 ns at typical, 5.7 to 80.6 ns over corners | icomp bench |
| Ramp slope ratio, end over start | 0.960 and 1.019 at typical, up to 1.102 at fast_hot | trigen bench |

Each line comes from `signoff run signoff/tokdrive.toml`, which runs the named bench at typical,
slow_cold and fast_hot (the trim at typical with 10 mismatch samples, and at slow_cold and fast_hot
without mismatch), or from `signoff sim signoff/tokdrive.toml BENCH --corner CORNER` for one bench
at one corner.

The Python model (THD, model agreement), the trim register and its flow, the drawn and extracted
generator and the planted faults are not built yet. Every open item stands in `signoff/pending`,
which CI prints.

The whole driver (320 MOS) simulates at about 2,300 CPU seconds per simulated ms, with gear, a
5 ns step limit and chgtol of 1e-17 (transfer deck at typical: 540 s for 234 us). Per run: transfer
490 to 550 s, idle 370 s, startup 500 s, power 2,100 to 2,700 s (two tones), a trim sample 600 to
670 s. A whole `bash .ci/run` on a clean clone took 2,987 s of wall time (353 CPU minutes on 8 cores)
and ended SIGNOFF OPEN. Its longest single runs are the power bench's, about 45 minutes each.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, and ngspice with the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/tokdrive.toml` runs every bench at the
typical, slow_cold and fast_hot corners and holds each figure to the specification's locked rows.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the pending list.

## Commands

The main job, the whole driver at typical with its duty slope, idle power and efficiency:

    make sim

The tests, which install what they use, run pytest and `signoff run` on every configuration in
`signoff/`, and print the pending list:

    bash .ci/run
