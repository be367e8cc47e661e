# Crossings

The files here are written by `make corners`, which runs each block's shortest bench with `signoff sim benches/crossings.toml BENCH` at six crossings of process, supply, temperature and passives beyond the five locked corners. Each NAME.txt is the command's whole output, every figure of every corner, and NAME.md is the row table that the command left, for the rows that benches/crossings.toml repeats from the specification. Every figure is from the schematic. The integrator and REF detector benches have no row there, and their figures are in their .txt files only.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_low_cold | ss | 1.08 V | -40 C | wcs |
| ff_low_hot | ff | 1.08 V | 125 C | bcs |
| ff_low_cold | ff | 1.08 V | -40 C | bcs |
| ss_high_hot | ss | 1.32 V | 125 C | wcs |
| ss_fast_passives | ss | 1.08 V | -40 C | bcs |
| ff_slow_passives | ff | 1.32 V | 125 C | wcs |

In the run recorded here the slave edge with the master at quadrature is 0.922 MHz at ff_low_hot, below the specification's 0.94 MHz, and the case is listed in signoff/pending. Every other row holds at every crossing.

## The drawn core at ff_low_hot

The files above come from the schematic circuit before the layouts were drawn. The crossing ff_low_hot was run once more on the drawn core, with the unit OTA and the capacitor arrays cap_c1, cap_c2 and cap_c3 simulated extracted, by `signoff sim signoff/megaf.toml quadrature --corner ff_hot --at vdd=1.08 --samples 0`. Its whole output is quadrature_drawn_ff_low_hot.txt. The slave edge with the master at quadrature is 0.906 MHz with the input at VCM and 0.900 MHz with it 30 mV low, so this crossing is the macro's worst point. It stays listed in signoff/pending.
