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

RESULTS_TABLE

The Python model (THD, model agreement), the trim register and its flow, the drawn and extracted
generator and the planted faults are not built yet. Every open item stands in `signoff/pending`,
which CI prints.

SIMULATOR_RATE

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
