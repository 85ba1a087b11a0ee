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

Every figure comes from schematics with estimated wire loads; nothing is drawn or extracted yet.
Unless another run is named, a line comes from one `signoff run signoff/tokdrive.toml` of the
present netlists, which runs each bench at typical, slow_cold and fast_hot (the trim at typical with
10 mismatch samples, and at slow_cold and fast_hot without mismatch).

| Figure | Value | Bench |
|---|---|---|
| Duty-cycle slope, DC input | 0.914 /V at typical; 0.920 at slow_cold, 0.867 at fast_hot | transfer |
| Carrier at code 16 | 191.3 kHz at typical; 168.7 and 221.0 kHz at slow_cold and fast_hot | transfer |
| Quiescent power, 1.2 V | 96.4 uW (per-block currents in doc/design_notes.md) | idle |
| Efficiency at 0.4 mW, 1.1 V | 75.3 %, 76.0 % and 73.8 % at typical, slow_cold and fast_hot (399.85 to 399.99 uW) | power |
| Start-up, en to settled PWM | 16.4 us at typical, 12.8 us at slow_cold; fast_hot does not settle before the tone | startup |
| DC across the receiver while disabled | -0.45 to -0.18 mV; outputs at most 3.7 mV | startup |
| Input loop phase margin | 67.2 to 76.3 deg (30 cases) | loop |
| Offset before trim, 9 of 10 samples | -14.0 to +15.4 mV; the tenth sample stops | trim, typical |
| Offset after trim, 9 of 10 samples | -6.7 to +7.2 mV, four samples outside 4 mV | trim, typical |
| Carrier after trim, 9 of 10 samples | 199.2 to 201.1 kHz | trim, typical |
| Codes held at the corner, no mismatch | carrier 193.4 and 209.3 kHz, offset +2.54 and +2.45 mV at slow_cold and fast_hot | trim |
| Codes held at 1.3 V, 25 C, no mismatch | carrier 202.1 kHz, offset -5.26 mV; the run at 1.1 V stops | trim |
| Comparator delay at 2, 6 and 10 uA | 5.7 to 80.6 ns over corners | icomp |
| Ramp slope ratio, end over start | 0.949 to 1.092 | trigen |
| Carrier and idle duty against reltol 1e-4 and a 0.5 ns step | +0.058 % and -0.046 % (netlist before the bias resizing) | `make accuracy` |

The Python model (THD, model agreement), the trim register and its flow, the drawn and extracted
generator and the planted faults are not built yet. Every open item stands in `signoff/pending`,
which CI prints. Longer records are make targets: `make accuracy`, `make robustness` (finished-run
count of the transfer and startup decks over corners, samples and codes), `make crossings` and
`make mismatch100`. Only `make accuracy` has been run.

The whole driver (about 320 MOS) simulates at about 2,300 CPU seconds per simulated ms, with gear, a
5 ns step limit and chgtol of 1e-17. Per run: transfer about 540 s, idle about 370 s, startup about
500 s, power about 2,400 s (DC run and two tones), a trim sample 600 to 700 s. The whole
`signoff run` took 2,510 s of wall time and 303 CPU minutes on 8 cores, and `bash .ci/run` on a
clean clone with an empty HOME took 2,571 s and ended SIGNOFF OPEN.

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
