# Firing kick turned into a residue error

With the residue settled, x = 0.3 still read 21 in the 1.6 Vpp range while x = -0.3 read 11. When a comparator
fires, its input pair draws inversion charge from both top plates, and the kick passes through the plates to
the bottom plates. The residue cell held bp through a PMOS of about 590 ohm and bn through an NMOS of about
280 ohm (tt, 100 mV from vcm), so the two plates recovered at different rates and the comparator, deciding within
0.2 ns of its clock, saw a differential error of 3 to 4 mV at its inputs. Its sign follows the fold, so positive and
negative inputs erred in opposite directions.

The residue PMOS is now 24 um and the NMOS 4 um, equal on-resistance within 15 % at tt, ss_cold and ff_hot from
12.5 mV to 350 mV off vcm. The cal bench still finds the offset at the stage's threshold and at zero threshold
1.3 mV apart at tt, so part of the kick error remains (`cal-threshold-agreement.md`).
