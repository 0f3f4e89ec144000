# Residue not settled when the next stage fired

After the firing fix, codes above mid-scale came out 2 to 3 LSB high (x = 0.52 gave 26 instead of 24 in the 1.6 Vpp range). Stage 4's lo slice fired 0.9 ns after its residue switch was told to close, and its bottom plate was still 40 mV short of the line. Three delays added up:
- The sampler's break-before-make gating passed res through four minimum-size gates before the residue switch's PMOS turned on, about 0.5 ns.
- Each select inverter of phebe_residue drove four 12 um PMOS gates from a 2/1 um inverter, about 0.7 ns before the PMOS side conducted.
- The two transmission gates in series gave a time constant of about 0.24 ns on the bottom plate.

The residue switch is now N 16 um / P 32 um, its gating drives it with 4x gates, the selector gates are N 8 um / P 16 um with 8/4 um inverters, and a clkdlybuf4s50 on each firing enable of stages 3 to 5 adds about 0.36 ns at tt. The time-out chain was lengthened to about 8.4 ns at tt and 14.7 ns at ss_cold to keep its margin over the longer search. That is 0.4 ns over the 8 ns typical figure that the plan set for 80 MS/s tracking, and still leaves 4.1 ns of tracking at 80 MS/s.
