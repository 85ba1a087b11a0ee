# tokdrive

tokdrive is the receiver driver of a hearing-aid SoC on IHP SG13G2. It is a current-mode class-D
H-bridge with two-level PWM that runs straight from a zinc-air cell (1.1 to 1.3 V, 0 to 70 C). The
carrier is a current triangle made by a translinear loop in weak inversion, so its capacitor swing is
log-compressed and the generator keeps headroom near 1 V. Idle duty-cycle offset and carrier
frequency are trimmed once at test, at 25 C and 1.2 V, and are meant to hold over corners and
mismatch.

The datasheet (doc/datasheet.md) gathers the figures, the trim procedure and the plots for a user
of the IP.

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
code pins and en as static levels through 1 kohm, and the trim session steps the code pins with
10 ns edges while the part runs, as a tester would.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V cell |
| ibias | input | 1 uA PTAT bias current |
| en | input | runs the driver; low cuts the bias, presets the generator and turns both low sides on |
| inp, inn | input | differential audio, 0.6 V common mode, +-0.5 V full scale |
| ftrim[4:0] | input | carrier trim, straight binary, 16 nominal |
| otrim[5:0] | input | offset trim, sign (bit 5) and magnitude |
| outp, outn | output | bridge outputs to the LC filter |

## Trim register

In the product the code pins and en come from `trim_reg` (rtl/trim_reg.sv). It resets to ftrim 16,
otrim 0 and en 0 and keeps nothing through a loss of supply, and the cell is changed in use, so the
tester finds the codes once at production test; the SoC keeps them outside the IP and loads them
into trim_reg after every power-up, before it sets en. A 12-bit shift chain clocked by tck takes
the word serially, and a shadow register drives the pins. The shadow changes only on a load
strobe, so the analog side never sees a code or an enable while it is being shifted.

| Port | Direction | Function |
|---|---|---|
| tck | input | tester clock, 5 MHz in the flow's constraints; every flip-flop samples on its rising edge |
| rst_n | input | reset, active low, asynchronous |
| tdi | input | serial data |
| shift | input | high moves tdi into the chain at the rising edge of tck |
| load | input | high copies the chain into the shadow at the rising edge of tck |
| tdo | output | last stage of the chain, for a following register |
| ftrim[4:0] | output | carrier code, 16 after reset |
| otrim[5:0] | output | offset code, sign (bit 5) and magnitude, 0 after reset |
| en | output | driver enable, 0 after reset |

- The word is {en, otrim[5:0], ftrim[4:0]}. The tester sends en first and ftrim[0] last, in 12
  shift cycles, then raises load for one cycle. It drives tdi, shift and load from the falling edge
  of tck.
- A strobe in a cycle in which shift is also high copies the chain as it stood before that edge,
  so the word loaded does not hold that cycle's bit.
- rst_n sets the chain and the shadow to the reset word at once, without a clock and also in the
  middle of a shift. It is released asynchronously as well, so it must rise at least the
  flip-flops' recovery time before a rising edge of tck. The flow times it like the other inputs.

The testbench (bench/trim_reg_tb.sv) checks the register against a model of the serial protocol,
which keeps the bits received rather than copying the RTL. It runs 20,000 tester cycles from seed 1
with whole words followed by a strobe, strobes during and between shifts, partial shifts, and
resets that fall and rise between edges (1 in 150 shift cycles, 1 in 600 others). Each cycle
compares tdo and the code pins with the model a quarter period after the rising edge, and each
reset is checked 1 ns after it falls. A code pin that moves outside a strobed edge or a reset is a
failure, and so is a case that was never exercised. The reset test (bench/trim_reg_reset.sv) starts
with every input unknown, asserts rst_n and counts unknown output bits at 11 points: in reset with
the clock unknown and then running, after release with shift and load low, and after a strobe.

`flow/run.sh` takes the RTL through OpenROAD-flow-scripts (platform ihp-sg13g2) with the slow and
fast Liberty corners, then runs the kit's KLayout DRC deck (main, maximal and antenna rules) on the
GDS. The deck's density rules are left out, because they hold over the whole SoC after its fill. A
last OpenSTA run reads the routed database with its extracted parasitics, applies a 5 % derate
(0.95 early, 1.05 late) and takes the worst setup and hold slack over both corners. The figures
below come from `signoff sim signoff/tokdrive.toml logic flow -j 2 --out build/logic_check` on
commit 7c33989.

| Figure | Value | Source |
|---|---|---|
| Testbench failures | 0 in 20,000 cycles (517 whole words, 1,354 strobes during shifts, 1,015 between shifts, 125 resets during shifts) | RTL in Icarus 13 |
| Unknown output bits after reset | 0 in 11 checks | RTL in Icarus 13 |
| Worst setup slack | 78.03 ns at the slow corner, from load (driven from the tester's falling edge) into the shadow | routed layout, extracted RC |
| Worst hold slack | 0.189 ns at the fast corner, from one chain stage to the next | routed layout, extracted RC |
| Router, antenna and DRC violations | 0 | routed layout, kit's DRC deck without density rules |
| Cells | 79 cells, 1,856 um2 of cells in a die of 110.6 x 110.6 um | routed layout |
| Cost | 163 CPU s and 2.2 minutes of wall time for both benches, the flow on 2 cores | |

The planted fault (tests/faults/strobe_after_shift.patch) makes a strobe during a shift load the
word after that cycle's shift. On a patched copy of the same commit, `signoff sim
signoff/tokdrive.toml logic` read 24,075 failures.

## Results

The triangle generator is drawn (layout/trigen.py) and every driver bench simulates its extracted
netlist with capacitance; the other blocks are schematics with estimated wire loads. Unless another
run is named, a line comes from the clean-clone `bash .ci/run` of commit c1a034d (empty HOME,
shared/ beside the clone), whose `signoff run signoff/tokdrive.toml` runs each bench at typical,
slow_cold and fast_hot (the trim at typical with 10 mismatch samples, and on the nominal part at
typical, slow_cold and fast_hot, the typical session also held at 1.1 and 1.3 V). That CI passed:
the driver's configuration ended SIGNOFF OPEN (all that failed stands in signoff/pending) and the
generator's SIGNOFF PASS. Every figure below comes from a run that finished; the power bench's run
at slow_cold did not, and gives no figure.

| Figure | Value | Bench |
|---|---|---|
| Duty-cycle slope, DC input | 0.974 /V at typical; 0.988 at slow_cold, 0.926 at fast_hot | transfer |
| Carrier at code 16 | 196.1 kHz at typical; 172.8 and 217.0 kHz at slow_cold and fast_hot | transfer |
| Quiescent power, 1.2 V | 118.8 uW at typical (per-block currents below; the window's reading of the bridge moved, see idle_window in signoff/pending); 124.9 uW with the 5.11 uA that the audio source drives into the input resistors | idle |
| Efficiency at 0.4 mW, 1.1 V | 74.2 % at 401.4 uW (typical) and 71.7 % at 400.0 uW (fast_hot), each in its first tone; at slow_cold the first tone stopped with 'timestep too small' at 473 us, so no figure (signoff/pending) | power |
| Start-up, en to settled PWM | 12.7 us at slow_cold, 9.4 us at fast_hot (10.9 us at typical) | startup |
| DC across the receiver while disabled | -0.45 to -0.33 mV; outputs at most 3.2 mV | startup |
| Input loop phase margin | 67.9 to 76.7 deg (30 cases) | loop |
| Offset before trim, 10 samples | -19.4 to +22.5 mV (other mismatch draws than earlier records, since the input block's devices changed); the nominal part reads +2.24 mV, and +0.07 mV after trim | trim, typical |
| Offset after trim, 10 samples | -0.91 to +1.17 mV | trim, typical |
| Carrier after trim, 10 samples | 198.8 to 200.7 kHz (extracted generator) | trim, typical |
| Codes held at the corner, no mismatch, powered up from a dead cell | slow_cold: offset +1.65 mV, carrier 195.9 kHz; fast_hot: offset -8.40 mV, over 4 mV (the temperature term, signoff/pending), carrier 199.7 kHz | trim |
| Codes held at 1.1 and 1.3 V, 25 C, no mismatch | offset -0.44 and +0.77 mV, carrier 195.5 and 202.0 kHz | trim |
| Codes held at tt, 1.1 to 1.3 V and 0 to 70 C, no mismatch | +2.2 to +4.4 mV at 0 C, -6.8 to -10.1 mV at 70 C (four of six pairings over 4 mV); carrier 192.6 to 202.9 kHz | `make pairings`, commit 205dbc7 (doc/pairings.md) |
| Midscale against Imin + Imax, 1.1 to 1.3 V | 0.10, 0.12 and 0.09 % at typical, slow_cold and fast_hot | references |
| Comparator delay at 2, 6 and 10 uA; level match | 11.1 to 19.6 ns; -0.4 to +1.6 ns | icomp |
| Ramp slope ratio, end over start | 0.938 to 1.129 (extracted); fast_hot's falling ramp misses 1.1 | trigen |
| Generator alone, extracted, code 16 | 197.1, 173.7 and 217.8 kHz at typical, slow_cold and fast_hot; DRC clean, LVS matched | `signoff run signoff/trigen.toml` |
| Generator area and extracted devices | 350 x 300 um, 104,831 um2 (doc/trigen_layout.png); 96 MOS against 223 in the first layout | `make layout`, `signoff run signoff/trigen.toml` |
| Carrier and idle duty against reltol 1e-4 and a 0.5 ns step | +0.058 % and -0.046 % (netlist before the bias resizing, not rerun) | `make accuracy` |
| THD at 1 kHz and 0.4 mW (model) | 0.94 % at typical, 0.58 % at slow_cold; 1.14 % at fast_hot, over the specification's 1 % | model (doc/model.md) |
| Model against transistors on duty slope | -0.10, -0.40 and -0.38 % at typical, slow_cold and fast_hot | model and transistors |
| THD at 1 kHz and 1 mW, 1.3 V (model, stretch) | 22.1 % at typical (at 0.91 mW, where the tone clips), 2.07 % at slow_cold and 3.15 % at fast_hot (1.10 mW) | model |
| Trim register testbench failures; unknown outputs after reset | 0 in 20,000 cycles; 0 in 11 checks | logic (RTL in Icarus) |
| Trim register, routed: worst setup and hold slack, violations | 78.03 ns and 0.189 ns over the slow and fast corners with a 5 % derate; 0 | flow |

Supply current of each block at typical (idle bench): bias 17.2 uA, generator 29.6, Schmitt
trigger 16.8, PWM comparator 7.6, input block 13.2, trim DACs 0.95, bridge and dead time 13.7 uA.

The crossings are recorded in doc/crossings.md (`make crossings`, run on commit 3df9cfb). The
Python model, its block runs and its long records are described in doc/model.md. The trim register
above is RTL only and no driver bench includes it, so the whole-driver benches hold the code pins
at static levels through 1 kohm, and the trim session steps them with 10 ns edges as a tester
would. Every open item stands in `signoff/pending`, which CI prints. `make mismatch100` is written
and not run.

## Cost

The whole driver holds 399 MOS with the extracted generator (96 of them; 348 with its schematic). Every deck and the trim session
run with gear, a 5 ns step limit, reltol 1e-3 and chgtol 1e-17. About 60 % of a run's time is the
PSP103 model's evaluation, so a run costs its MOS count times its Newton iterations; about half the
time points sit in bursts at the comparator, latch and PWM edges (doc/design_notes.md, "Cost,
second cut"). With 8 runs in parallel in the clean-clone CI of commit c1a034d, each run had about
one core:

| Bench | Runs | Median wall s | Longest wall s | Simulated us | Wall s per simulated ms |
|---|---|---|---|---|---|
| disabled | 3 | 36 | 37 | - | - |
| flow | 1 | 116 | 116 | - | - |
| icomp | 6 | 20 | 22 | - | - |
| idle | 1 | 444 | 444 | 170 | 2614 |
| logic | 2 | 1 | 1 | - | - |
| loop | 3 | 5 | 5 | - | - |
| model | 9 | 339 | 366 | - | - |
| power | 3 | 1714 | 1800 | 625 | 2812 |
| references | 3 | 1 | 1 | - | - |
| startup | 3 | 417 | 439 | 240 | 1745 |
| transfer | 3 | 321 | 351 | 119 | 2734 |
| trigen | 6 | 98 | 101 | - | - |
| trim | 13 | 578 | 1394 | 208 | 2894 |

56 runs (the driver's configuration with its three faults, and the generator's configuration),
20,324 wall seconds summed. The simulated time is the median run's. Every power run simulated
625 us or less: typical and fast_hot landed in their first tone, and slow_cold's first tone stopped
at 473 us. The trim's nominal session at typical simulates 455 us, because it also holds the codes
at 1.1 and 1.3 V and its held run at 1.1 V, stalled at the 5 ns step, runs again alone at 2 ns;
slow_cold's held run did the same (354 us). The model bench's runs hold short block runs and an
88 us whole-driver transfer run; three of its nine runs are the planted fault's.

CI (`bash .ci/run`) took 4,002 s of wall time and its own line read 20,257 CPU seconds summed,
against 26,474 s in the clean-clone CI of commit ff0ad81 and the 12,000 s that would let CI land
in 120 minutes on a 2-core machine, which this release does not meet (signoff/pending, ci_cost).
Most of the drop is the power bench at fast_hot, whose first tone now lands within 1.5 % and needs
no correction tone, and runs that cost less per simulated ms on this machine. The same 10 us piece
of the idle deck took 21.9 CPU s alone and 23 to 26 CPU s with eight copies side by side on a quiet
machine. Each whole-driver bench's `minutes` is at least twice its longest loaded run here (power
110 against 1,800 s, trim 55 against 1,394 s). The extracted transfer run at typical took 655 s
against 548 s for the schematic generator, side by side (the 142 us deck at a 10 ns limit, runs
of an earlier release's development, 1.20 times).

`make robustness` (transfer and startup at three corners, the nominal part and two samples, carrier
codes 8 and 24) finished 36 of 36 runs at the 5 ns limit, and 29 of 36 at 10 ns, with four
'timestep too small' stops at slow_cold (doc/robustness.md), so the limit stays at 5 ns.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, and ngspice with the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/tokdrive.toml` runs every bench at the
typical, slow_cold and fast_hot corners and holds each figure to the specification's locked rows.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the pending list.

## Commands

The main job, the whole driver at typical with its duty slope, idle power and efficiency. Its three
benches run side by side, so it takes as long as the power bench at typical, one tone (28 and 35
minutes in the runs of this release, with other simulations beside it):

    make sim

The trim register's testbench and reset test, and its OpenROAD run with the kit's DRC in
build/flow. The flow needs OpenROAD-flow-scripts in `FLOW_HOME` (default /opt/orfs/flow) and a
Python that imports klayout.db in `PYTHON_EXE` (default /opt/eda/bin/python3):

    make logic
    make flow

The nominal part trimmed at typical and held at tt at 1.1, 1.2 and 1.3 V, each at 0 and 70 C, each
held run powered up from a dead cell; the record and its log go to doc/pairings.md (about 30
minutes on 4 cores):

    make pairings

The model's long records (THD against power and level, duty against DC input, a long spectrum) at
one corner, from one model bench run (about 12 CPU minutes, reused when its folder is there);
`make model-plots` draws them as well and needs matplotlib:

    make model-records MODEL_CORNER=typical

The datasheet's plots, from the run folder of a whole `signoff run` (needs a Python with
matplotlib in PLOT_PYTHON):

    python3 -m venv build/plotvenv && build/plotvenv/bin/pip install matplotlib numpy
    make datasheet-plots PLOT_PYTHON=build/plotvenv/bin/python

The tests, which install what they use, run pytest and `signoff run` on every configuration in
`signoff/`, print the pending list, and print CI's wall time, its summed CPU time and each bench's
wall time:

    bash .ci/run
