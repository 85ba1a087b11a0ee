# Crossings

`make crossings` runs the block benches (transfer, loop, icomp, trigen) of `crossings/crossings.toml`
at twelve corners that the locked configuration does not reach: sf and fs MOS at 1.1 and 1.3 V and at
0 and 70 C, and ff MOS with wcs resistors and capacitors and ss MOS with bcs ones, both at 1.2 V and at
0 and 70 C. Every cell is a schematic there, the generator too. The run below was made on commit
7dab9b6 (the netlist of this release but for its pending list); its log is build/crossings.log.

## Results

| Corner | Duty slope (1/V) | Carrier, transfer (kHz) | Loop margin (deg) | Comparator delay (ns) | Match (ns) | Generator bench (kHz) |
|---|---|---|---|---|---|---|
| sf, 1.1 V, 0 C | 1.023 | 197.2 | 67.3 to 74.1 | 13.5 to 16.7 | -0.27 to 0.84 | 192.4, low turn not read |
| sf, 1.1 V, 70 C | 0.798 | 201.2 | 70.6 to 76.3 | 14.4 to 16.7 | -0.39 to 1.07 | 197.7, low turn not read |
| sf, 1.3 V, 0 C | 1.017 | 203.6 | 67.1 to 73.9 | 10.0 to 13.6 | -0.16 to 0.13 | 204.7 |
| sf, 1.3 V, 70 C | 0.794 | 208.7 | 70.4 to 76.2 | 11.7 to 14.5 | -0.22 to 0.27 | 205.0, low turn not read |
| fs, 1.1 V, 0 C | 1.018 | 196.1 | 67.6 to 73.4 | 15.4 to 18.2 | -0.26 to 0.48 | 197.1 |
| fs, 1.1 V, 70 C | 0.793 | 198.7 | 71.3 to 75.9 | 16.5 to **23.8** | -0.70 to **5.74** | 199.4 |
| fs, 1.3 V, 0 C | 1.012 | 202.8 | 67.4 to 73.2 | 11.2 to 13.1 | -0.18 to 0.11 | 203.9 |
| fs, 1.3 V, 70 C | 0.793 | 206.9 | 71.1 to 75.7 | 13.2 to 14.1 | -0.26 to 0.44 | 207.6 |
| ff, wcs, 0 C | 0.925 | 187.7 | 66.3 to 71.3 | 10.5 to 12.9 | -0.17 to 0.13 | 188.5 |
| ff, wcs, 70 C | **0.725** | 191.3 | 70.4 to 74.1 | 12.4 to 14.1 | -0.28 to 0.64 | 191.8 |
| ss, bcs, 0 C | 1.128 | 216.4 | 68.5 to 76.4 | 14.6 to 18.3 | -0.26 to 0.20 | 205.4, low turn not read |
| ss, bcs, 70 C | 0.881 | 222.2 | 71.7 to 78.2 | 15.7 to 19.8 | -0.36 to 0.83 | 223.1 |

The driver ran to the end at every crossing. Three rows miss:

- Duty slope at ff MOS, wcs resistors and 70 C reads 0.725 against 0.75 (row function_crossing).
  The slope goes as 1 / (rppd x T) with a PTAT span, and wcs rppd with the fast carrier's short
  period at 70 C puts both factors at their low end. Not mended.
- The comparator at fs, 1.1 V and 70 C reads 23.8 ns at its 10 uA rising case and a rising level
  match of 5.74 ns (rows comparator_delay and comparator_match). Its self-biased stage has the least
  bandwidth at low supply with a slow NMOS. Not mended.
- The generator bench finds no low turning point at sf (1.1 V at both ends, 1.3 V and 70 C) and at
  ss with bcs at 0 C: its itri minimum reads 0.1 to 13 nA instead of about 1.7 uA, so the ramp
  measures that rest on it (r25, f25) find nothing and ramp_straightness has no value there. The
  carrier there still reads 192 to 205 kHz, and the transfer deck's carrier at the same corners is
  normal. Whether the minimum is a start-up excursion inside the bench's window or a missed turn
  is not traced yet.

Each miss stands in signoff/pending under the key crossings.
