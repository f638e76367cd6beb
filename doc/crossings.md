# Crossing runs

The corners in the sign-off configuration put slow transistors with slow passives, a low supply and heat, and fast ones with fast passives, a high supply and cold. The block benches were also run once, outside CI, at the crossings of those ranges, defined in `benches/crossings.toml` and run with `signoff sim benches/crossings.toml BENCH --corner CROSSING` (`make crossings` runs the divider's benches):

| Crossing | Process | Passives and HBT | vdd, vdd_cmos | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 1.71 V, 1.14 V | -40 C |
| fast_hot | ff | bcs | 1.71 V, 1.14 V | 125 C |
| slow_fast_passives | ss | bcs passives, wcs HBT | 1.71 V, 1.14 V | 125 C |
| fast_slow_passives | ff | wcs passives, bcs HBT | 1.89 V, 1.26 V | -40 C |

Every figure below is from the schematic. A row that misses is listed in `signoff/pending`.

| Block and bench | Crossing | Result | Pass |
|---|---|---|---|
| ring, `tuning_ends` (bands 0, 1, 30 and 31) | slow_cold | range holds, smallest single-ended swing 0.295 V against the 0.3 V row | no |
| ring, `tuning_ends` | fast_hot | range holds, largest swing 0.3995 V | yes |
| ring, `tuning_ends` | slow_fast_passives | range and swing hold | yes |
| ring, `tuning_ends` | fast_slow_passives | range and swing hold | yes |
| ring, `ring_start` (800 ns from a supply ramp) | slow_cold | starts at 241 ns, swing 0.32 V | yes |
| ring, `ring_start` | fast_hot | starts at 133 ns, swing 0.37 V | yes |
| ring, `ring_start` | both passive crossings | not run | |
| pump and detector, `pump` | slow_cold | static offset 39.3 ps against 15 ps; forced levels settle to 5 mV in 311 ns, inside the 320 ns the sequencer allows | no |
| pump and detector, `pump` | fast_hot | static offset 46.4 ps; 42 nA of idle leakage into vctrl | no |
| pump and detector, `pump` | slow_fast_passives | static offset 31.3 ps | no |
| pump and detector, `pump` | fast_slow_passives | no zero of the net charge near lock at trim code 0 (a dead zone, 0.1 uA of gain); code 15 within 8 ps | no |
| detector, `pfd` | every crossing | phase_ok high at plus and minus 0.5 ns except at fast_slow_passives, low at plus and minus 0.9 ns everywhere | no at fast_slow_passives |
| divider, `divider` (cmlbuf, prescaler, counter, bias) | slow_cold | 16 of 16 divider periods right at 1.93 to 2.48 GHz with S = 0 and 4; the run stopped on a time step in the bias block before its gated counts | run voided |
| divider, `divider` | fast_hot | no count or gate error, mc margin 195 mV | yes |
| divider, `divider` | both passive crossings | not run | |
| prescaler, `prescaler` | slow_cold and fast_hot | the bench before the modulus switch was mended divided by 4 and 5 correctly; not rerun on the mended prescaler | |
| cmlbuf and counter benches | every crossing | not run | |

The crossings that fail are open: the pump's offset (the idle side's cascode source sags through the cycle and its recharge depends on vctrl, temperature and code), and the ring's swing at slow and -40 C, where the same current that gives 0.395 V at fast and -40 C leaves 0.295 V. The runs that were not made are listed too.
