# Crossings

`make crossings` runs the block benches (transfer, loop, icomp, trigen, references) of
`crossings/crossings.toml` at twelve corners that the locked configuration does not reach: sf and fs
MOS at 1.1 and 1.3 V and at 0 and 70 C, and ff MOS with wcs resistors and capacitors and ss MOS with
bcs ones, both at 1.2 V and at 0 and 70 C. Every cell is a schematic there, the generator too. The
run below was made on commit 3df9cfb, with the imid units on their cascoded reference and the input
resistors at 446 um, by the target's own command with `-j 4`; its log is build/crossings.log.

## Results

| Corner | Duty slope (1/V) | Carrier, transfer (kHz) | Loop margin (deg) | Comparator delay (ns) | Match (ns) | Generator bench (kHz) | iaudio against Imin + Imax, 1.1 to 1.3 V (%) |
|---|---|---|---|---|---|---|---|
| sf, 1.1 V, 0 C | 1.097 | 197.1 | 67.9 to 74.9 | 13.5 to 16.7 | -0.27 to 0.84 | low turn not read | 0.105 |
| sf, 1.1 V, 70 C | 0.855 | 201.1 | 71.1 to 77.0 | 14.4 to 16.7 | -0.39 to 1.07 | low turn not read | 0.098 |
| sf, 1.3 V, 0 C | 1.090 | 203.5 | 67.5 to 74.6 | 10.0 to 13.6 | -0.16 to 0.13 | 204.7 | 0.105 |
| sf, 1.3 V, 70 C | 0.851 | 208.6 | 70.8 to 76.8 | 11.7 to 14.5 | -0.22 to 0.27 | low turn not read | 0.098 |
| fs, 1.1 V, 0 C | 1.091 | 195.9 | 68.2 to 74.1 | 15.4 to 18.2 | -0.26 to 0.48 | 197.1 | 0.106 |
| fs, 1.1 V, 70 C | 0.850 | 198.6 | 71.9 to 76.5 | 16.5 to **23.8** | -0.70 to **5.74** | 199.4 | 0.098 |
| fs, 1.3 V, 0 C | 1.086 | 202.7 | 67.8 to 73.8 | 11.2 to 13.1 | -0.18 to 0.11 | 203.9 | 0.106 |
| fs, 1.3 V, 70 C | 0.850 | 206.8 | 71.5 to 76.2 | 13.2 to 14.1 | -0.26 to 0.44 | 207.6 | 0.098 |
| ff, wcs, 0 C | 0.992 | 187.6 | 66.7 to 71.9 | 10.5 to 12.9 | -0.17 to 0.13 | 188.5 | 0.095 |
| ff, wcs, 70 C | 0.777 | 191.3 | 70.8 to 74.6 | 12.4 to 14.1 | -0.28 to 0.64 | 191.8 | 0.088 |
| ss, bcs, 0 C | 1.209 | 216.2 | 69.1 to 77.2 | 14.6 to 18.3 | -0.26 to 0.20 | **stopped at 82.9 us** | 0.116 |
| ss, bcs, 70 C | 0.945 | 222.1 | 72.2 to 78.8 | 15.7 to 19.8 | -0.36 to 0.83 | 223.1 | 0.114 |

The driver ran to the end at every crossing. The duty slope spans 0.777 to 1.209 against the row's
0.75 to 1.25 (0.725 to 1.128 on commit 7dab9b6, before the input resistors were shortened), and
iaudio at zero input moves at most 0.116 % against Imin + Imax over the supply range (row
midscale_supply, 0.15 %). Three benches still miss:

- The comparator at fs, 1.1 V and 70 C reads 23.8 ns at its 10 uA rising case and a rising level
  match of 5.74 ns (rows comparator_delay and comparator_match), as on commit 7dab9b6. Its
  self-biased stage has the least bandwidth at low supply with a slow NMOS. Not mended.
- The generator bench finds no low turning point at sf (1.1 V at both ends, 1.3 V and 70 C): its
  itri minimum reads far below the 1.7 uA it should, so the ramp measures that rest on it (r25,
  f25) find nothing and ramp_straightness has no value there. The transfer deck's carrier at the
  same corners is normal. Not traced yet.
- The generator bench at ss with bcs passives and 0 C stopped with 'timestep too small' at
  82.9 us, near the end of its 85 us run; on commit 7dab9b6 it finished there (205.4 kHz, low turn
  not read). Neither the bench, its settings nor the blocks it holds (bias, trigen, schmitt,
  icomp, srlatch) changed between the two commits. Not traced yet.

Each miss stands in signoff/pending under the key crossings.
