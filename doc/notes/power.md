# Power over the limit at tt

The ramp at tt in the 1.6 Vpp range gives 1.63 mW from vdd and vref together, against the specification's 1.0 mW (schematic, `signoff sim signoff/phebe.toml ramp --corner tt`). The ladder draws about 0.24 mW of it from vref (ladder block deck), so the rest, about 1.39 mW, comes from vdd: the sequencer's 180 or so cells, the local switch logic of nine samplers and three residue selectors, and the comparators. No breakdown by block has been simulated yet.

Not fixed yet. The largest suspects are the switch drive, which was upsized twice for residue settling, and the time-out chain, whose five MIM loads swing every conversion.
