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

The triangle generator is drawn (layout/trigen.py) and every driver bench simulates its extracted
netlist with capacitance; the other blocks are schematics with estimated wire loads. Unless another
run is named, a line comes from the clean-clone `bash .ci/run` of this release, whose
`signoff run signoff/tokdrive.toml` runs each bench at typical, slow_cold and fast_hot (the trim at
typical with 10 mismatch samples, and at slow_cold and fast_hot without mismatch).

| Figure | Value | Bench |
|---|---|---|
| Duty-cycle slope, DC input | 0.904 /V at typical; 0.916 at slow_cold, 0.849 at fast_hot | transfer |
| Carrier at code 16 | 191.5 kHz at typical; 170.0 and 218.6 kHz at slow_cold and fast_hot | transfer |
| Idle duty, no mismatch | 0.5002 at typical | idle |
| Quiescent power, 1.2 V | 110.0 uW (per-block currents in doc/design_notes.md) | idle |
| Efficiency at 0.4 mW, 1.1 V | typical and fast_hot not seen finished in this session; at slow_cold the first tone stops with 'timestep too small' (pending) | power |
| Start-up, en to settled PWM | 12.8 us at slow_cold, 14.0 us at fast_hot | startup |
| DC across the receiver while disabled | -0.63 to -0.18 mV; outputs at most 3.6 mV | startup |
| Input loop phase margin | 67.2 to 76.3 deg (30 cases) | loop |
| Offset before trim, 10 samples | -9.7 to +19.5 mV, five samples beyond the 8 mV budget | trim, typical |
| Offset after trim, 10 samples | -2.9 to +0.3 mV | trim, typical |
| Carrier after trim, 10 samples | 198.6 to 201.4 kHz (extracted generator) | trim, typical |
| Codes held at the corner, no mismatch | slow_cold: offset +2.40 mV, carrier 195.2 kHz; fast_hot: the session stops at an operating point (gmin and source stepping fail) | trim |
| Codes held at 1.1 and 1.3 V, 25 C, no mismatch | offset +4.20 and -5.80 mV, carrier 196.6 and 202.6 kHz at 1.1 and 1.3 V | trim |
| Comparator delay at 2, 6 and 10 uA; level match | 11.1 to 19.6 ns; -0.4 to +1.6 ns | icomp |
| Ramp slope ratio, end over start | 0.927 to 1.108 (extracted); fast_hot's falling ramp misses 1.1 | trigen |
| Generator alone, extracted, code 16 | 192.3, 170.8 and 219.2 kHz at typical, slow_cold and fast_hot; DRC clean, LVS matched | `signoff run signoff/trigen.toml` |
| Generator area | 383 x 262 um, 100,346 um2 (doc/trigen_layout.png) | `make layout` |
| Carrier and idle duty against reltol 1e-4 and a 0.5 ns step | +0.058 % and -0.046 % (netlist before the bias resizing) | `make accuracy` |

The crossings are recorded in doc/crossings.md (`make crossings`). The Python model (THD, model
agreement) and the trim register with its flow are not built yet. Every open item stands in
`signoff/pending`, which CI prints. `make robustness` (finished-run count of the transfer and
startup decks over corners, samples and codes) and `make mismatch100` are written and not run.

The whole driver (about 320 MOS) simulates at about 2,300 CPU seconds per simulated ms, with gear, a
5 ns step limit and chgtol of 1e-17. Per run: transfer about 540 s, idle about 370 s, startup about
500 s, power about 2,400 s (DC run and two tones), a trim sample 15 to 20 minutes with its second
solve. The clean-clone `bash .ci/run` of this release (empty HOME) was started and had not finished when these figures were written; the lines above come from its finished runs.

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
