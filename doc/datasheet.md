# tokdrive datasheet

tokdrive drives the receiver of a hearing-aid SoC on IHP SG13G2. It is a class-D H-bridge with
two-level PWM, running straight from a zinc-air cell. The carrier is a current triangle made by a
translinear loop in weak inversion, compared with the input block's current by a current
comparator. The idle duty-cycle offset and the carrier frequency are trimmed once at test (25 C,
1.2 V), and the codes reach the driver through a serial trim register (see Pins).

Figures below come from simulation only. Each names the bench and the run that made it and whether
it comes from the model, the schematic or the extracted generator layout. Unless a row says
otherwise, the driver's figures come from the clean-clone CI of the release named in
"Source of the figures", where the triangle generator is simulated from its extracted layout and
the other blocks are schematics with estimated wire loads.

## Block diagram

```
 ibias (1 uA PTAT) --> [bias] --> reference currents (all PTAT)
 ftrim[4:0] --> [trimdac] --> itun --> [trigen] --+--> itri_a, itri_b --> [schmitt: 2 x icomp + srlatch] --> vctrl
                                         ^ vctrl  +--> itri_c --+
 inp, inn --> [inblock] --> iaudio -----------------------------+--> [icomp] --> pwm
 otrim[5:0] --> [trimdac] --> offset current into inblock
 pwm, en --> [hbridge: deadtime + 2 x halfbridge] --> outp, outn --> filter and receiver
```

The three comparators are one cell fed by equal copies of the triangle, so their delays cancel in
the idle duty, and both half-bridges are one cell driven by pwm and its complement.

## Application circuit

| Part | Value |
|---|---|
| Filter, each output | 1 mH in series, 31.4 ohm of winding resistance (Q of 40 at 200 kHz) |
| Across the receiver | 100 nF |
| Receiver | 700 ohm |
| Cell | zinc-air, 1.1 to 1.3 V, taken as 5 ohm with 10 uF at the pins |
| Bias | 1 uA PTAT into ibias |
| Input | differential audio from a 1 kohm source, 0.6 V common mode |

The filter's DC divider passes 700 / (700 + 62.8) of the bridge's differential DC to the receiver,
which is what the offset trim holds.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | zinc-air cell, 1.1 to 1.3 V |
| ibias | input | 1 uA PTAT bias current, sunk into the driver |
| en | input | high runs the driver; low cuts the bias, presets the generator and turns both low sides on |
| inp, inn | input | differential audio, 0.6 V common mode, +-0.5 V full scale |
| ftrim[4:0] | input | carrier trim, straight binary, 16 nominal |
| otrim[5:0] | input | offset trim, sign (bit 5) and magnitude |
| outp, outn | output | bridge outputs to the LC filter |

In the SoC the code pins and en come from the trim register (rtl/trim_reg.sv), which holds them
static while new codes are shifted. The register resets to ftrim 16, otrim 0 and en 0 and keeps
nothing through a loss of supply, and the cell is changed in use. The tester therefore finds the
codes once at production test; the SoC keeps them outside the IP and loads them into trim_reg after
every power-up, before it sets en. A part left at the reset codes runs at its raw offset (-19.4 to
+22.5 mV over the ten samples at typical, trim bench) and at its code-16 carrier (172.8 and
217.0 kHz at slow_cold and fast_hot, nominal part, transfer bench), outside both trim limits.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Cell voltage | 1.1 | 1.2 | 1.3 | V |
| Temperature | 0 | 25 | 70 | C |
| Bias current (PTAT, at 25 C) | | 1 | | uA |
| Input common mode | 0.55 | 0.6 | 0.65 | V |
| Differential input, full scale | | | 0.5 | V |
| Receiver | | 700 ohm with 100 nF across it, behind 1 mH and 31.4 ohm per side | | |
| Cell source | | 5 ohm with 10 uF at the pins | | |

## Corners

| Corner | MOS | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| typical | tt | 1.2 V | 25 C | typical |
| slow_cold | ss | 1.1 V | 0 C | wcs |
| fast_hot | ff | 1.3 V | 70 C | bcs |

Efficiency is taken at 1.1 V at every corner.

## Electrical characteristics

| Parameter | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Duty-cycle slope, DC input (1/V) | 0.9 to 1.1 at typical, 0.75 to 1.25 | 0.974 | 0.988 | 0.926 | transfer, schematic with extracted generator |
| Carrier at code 16 (kHz) | | 196.1 | 172.8 | 217.0 | transfer, same run |
| Quiescent power at 1.2 V (uW) | at most 120 | 118.8 | | | idle (its window's reading of the bridge is open, signoff/pending) |
| Efficiency at 0.4 mW, 1.1 V (%) | at least 70 | 74.2 | no figure: the tone's transient stopped | 71.7 | power |
| Receiver power at which efficiency is taken (uW) | 392 to 408 | 401.4 | | 400.0 | power |
| Start-up, en to settled PWM (us) | at most 50 | 10.9 | 12.7 | 9.4 | startup |
| DC across the receiver while disabled (mV) | -1 to 1 | -0.45 to -0.33 over the corners | | | startup |
| Input loop phase margin (deg) | at least 60 | 67.9 to 76.7 over 30 cases and the corners | | | loop |
| Comparator delay (ns) | at most 20 | 11.1 to 19.6 over levels and corners | | | icomp |

![Duty of outp against DC input at each corner, and its departure from a straight line (model, with the block runs of each corner)](datasheet_duty.png)

The triangle at each corner, as the generator's block run of the model bench reads it (extracted
generator with bias, Schmitt trigger and PWM comparator, code 16):

![Triangle current at each corner](datasheet_triangle.png)

## Distortion and noise (model)

THD comes from the Python model (tokdrive/model.py), whose triangle shape, V-to-I curve, comparator
delays, bridge timing and noise are read from block runs at the same corner (doc/model.md). The
model's duty slope is held against a transistor transfer run of the whole driver at each corner.
Noise is an estimate, because ngspice's devices are silent in transient: the comparator's and the
input block's noise from `.noise` are injected as a seeded sequence.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| THD at 1 kHz, 0.4 mW (%) | at most 1 | 0.94 | 0.58 | 1.14 | model |
| THD at 1 kHz, 1 mW, 1.3 V (%) | stretch, 1 | 22.1 (at 0.91 mW, clipped) | 2.07 | 3.15 (at 1.10 mW) | model |
| Model duty slope against transistors (%) | -3 to 3 | -0.10 | -0.40 | -0.38 | model and transistors |
| In-band noise at the receiver, estimate (uV rms) | | 662 | 593 | 644 | model |

Nearly all of the distortion is HD2 from the bend of the generator's ramps, which grows at 70 C, so
fast_hot misses the THD limit. At 1 mW the tone needs a modulation index near 1 and clips.

![THD against receiver power and a spectrum at 0.4 mW, typical (model)](model_records.png)

## Trim

The tester runs at 25 C and 1.2 V. It reads the idle DC across the receiver (from the outputs'
duties) and the carrier at the default codes (16, 0) and at a second code pair (24, +-8, on the side
that the offset code will take), solves each code on the line through the two readings, and reads
once more at the solved codes. A verify reading more than 1 mV or 2 kHz off earns one more solve.
tokdrive/trim.py holds the sequence. The trimmed part is then held at the corner's supply and
temperature.

Every reading is taken on the running part, and each averages five whole PWM periods. The part sits
powered with en low (the session starts it from its operating point), en rises once and stays high
from the first reading to the last, and the codes change through the trim register's load strobe
while the part runs (each word loaded keeps en at 1; the session steps the code pins with 10 ns
edges). The first reading starts 25 us after en, at the default codes, and each later one 5 us after
a code step. After en, or after a power-up, at codes other than the defaults the idle DC settles
slowly, so a reading taken then is no trim reading: a tester that enables the part afresh for each
code pair does not read what this sequence reads. Even at the default codes the idle DC drifts by 2
to 3 mV for about 60 us after en when the part comes up from a dead cell (doc/design_notes.md, "Held
runs from a dead cell"); no run of the project times that settling at other codes.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Offset before trim, 10 samples at typical (mV) | reported | -19.4 to +22.5 | trim |
| Offset after trim, 10 samples (mV) | -4 to 4 | -0.91 to +1.17 | trim |
| Carrier after trim, 10 samples (kHz) | 190 to 210 | 198.8 to 200.7 | trim |
| Codes held at slow_cold, nominal part | -4 to 4 mV, 190 to 210 kHz | +1.65 mV, 195.9 kHz | trim |
| Codes held at fast_hot, nominal part | -4 to 4 mV, 190 to 210 kHz | -8.40 mV (misses), 199.7 kHz | trim |
| Codes held at 1.1 and 1.3 V, 25 C, nominal part | -4 to 4 mV, 190 to 210 kHz | -0.44 and +0.77 mV, 195.5 and 202.0 kHz | trim |
| Codes held at tt, 1.1 to 1.3 V, 0 and 70 C, nominal part | -4 to 4 mV, 190 to 210 kHz | +2.2 to +4.4 mV at 0 C, -6.8 to -10.1 mV at 70 C; 192.6 to 202.9 kHz | `make pairings`, commit 205dbc7 (doc/pairings.md) |
| Nominal part at typical after trim | -4 to 4 mV, 190 to 210 kHz | +0.07 mV at the test, -0.32 mV held, 199.1 kHz (codes 17 and -2) | trim |

![Offset before and after trim, and the carrier after trim, over the ten samples at typical (extracted generator in the transistor driver)](datasheet_trim.png)

## Trim register

The codes and en reach the driver through `trim_reg` (rtl/trim_reg.sv), a 12-bit shift chain with
a shadow register that drives the code pins and en. The pins change only on a load strobe, so the
driver never sees a half-shifted code.

| Port | Direction | Function |
|---|---|---|
| tck | input | tester clock, every flip-flop on its rising edge (5 MHz in the constraints) |
| rst_n | input | reset, active low, asynchronous |
| tdi | input | serial data, en first and ftrim[0] last |
| shift | input | high shifts tdi into the chain |
| load | input | high copies the chain into the shadow |
| tdo | output | last stage of the chain |
| ftrim[4:0], otrim[5:0], en | output | the driver's code pins and enable; 16, 0 and 0 after reset |

| Figure | Limit | Result | Source |
|---|---|---|---|
| Testbench failures | 0 | 0 in 20,000 cycles | RTL in Icarus |
| Unknown outputs after reset | 0 | 0 in 11 checks | RTL in Icarus |
| Worst setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 78.03 | routed layout |
| Worst hold slack (ns) | at least 0 | 0.189 | routed layout |
| Routing and DRC violations | 0 | 0 (density rules left to the SoC's fill) | routed layout |

## Triangle generator layout

The generator is drawn by layout/trigen.py (350 x 300 um) with common-centroid Ctri units and
interdigitated mirrors. It is DRC clean and LVS matched, and its extracted netlist (capacitance
only, 96 MOS) is what the driver's benches simulate.

![Triangle generator layout](trigen_layout.png)

## Known misses

The datasheet has no curve of efficiency against output power. The power bench reads one point a
corner, and the model leaves out the bridge's switching and gate-drive losses, so it cannot give
that curve.

Every unmet figure stands in signoff/pending, which CI prints. The main ones for a user are the
THD at fast_hot; the trimmed offset at 70 C (the nominal part trimmed at 25 C drifts by about
-0.19 mV a degree, -8.4 mV held at fast_hot and -6.8 to -10.1 mV at tt, 70 C), which the ramp's
bend is traced to; the efficiency at slow_cold, whose power bench stopped in its tone; the raw
offset's spread against its budget; and the quiescent draw against the plan's budget.

The -8.4 mV at fast_hot is the nominal part's, not the worst part's: mismatch samples held at
slow_cold and fast_hot fail. A slow sample whose carrier trim ends at code 31 falls below 190 kHz
at slow_cold, and fast samples miss 4 mV at fast_hot by more than the nominal part. This comes
from review runs of the whole driver; CI holds only the nominal part at those corners, so no
record of the project gives these samples' figures.

## Source of the figures

The driver's figures come from the clean-clone CI of commit c1a034d (`bash .ci/run`, whose
`signoff run signoff/tokdrive.toml` runs every bench at the three corners and the trim with ten
mismatch samples at typical, and the nominal part's trim at typical, slow_cold and fast_hot).
That CI passed: the driver's configuration ended SIGNOFF OPEN and the generator's SIGNOFF PASS.
Blocks other than the generator are schematics with estimated wire loads; the generator is its
extracted layout.

The plots datasheet_trim.png, datasheet_triangle.png and datasheet_duty.png are drawn by
tokdrive/plots.py (`make datasheet-plots`) from that CI's run folder: values.csv for the trim,
and the model bench's generator run and parameters at each corner for the triangle and the duty.
model_records.png is drawn by tokdrive/records.py (`make model-plots`) from a model bench run at
typical of an earlier release's development, before the input block's change (its THD at 0.4 mW
read 0.90 % there against 0.94 % in the CI above); it was not drawn again.
