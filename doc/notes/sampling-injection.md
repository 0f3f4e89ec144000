# Sampled paths read a different gain from the residue path

The top-plate switches open first, and their channel charge splits between vcm and the top plate. The share that
reaches the top plate depends on the input switch behind the bottom plate, whose resistance changes with the input, so
the two sides of a pair get different charge. With 30 um top switches and an input gate of N 20 um / P 60 um the
sampler bench at tt read the signal path 0.43 % below the residue path and the threshold path 0.45 % below the signal
path, against the 0.2 % allowed. Smaller top switches fix the gain but not the 150 ps tracking time at ss_cold.

We now track the difference mode through a 16 um switch between the two top plates and keep only 2 um per plate to
vcm. The input gate is N 10 um / P 64 um, a ratio that gives the two sides nearly the same resistance for a
differential input about vcm at tt, so the short's charge splits evenly. The threshold pair's input gate is N 1 / P 6
for the same reason at its own lines. All three path gains now agree within 0.14 % at tt, ss_cold and ff_hot.
