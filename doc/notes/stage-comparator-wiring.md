# Comparator offset from unequal wiring of its integrating nodes

In the early one-row cuts the comparator's devices stood in one line, NMOS then PMOS, in schematic order, and every
net took whatever track the packing gave it. One extraction put 22.3 fF on integ_p against 18.3 fF on integ_n and
19.9 against 17.8 fF on the latch nodes. A dynamic comparator reads a difference of capacitance on its integrating
nodes as offset, roughly dC/C times half the input pair's overdrive. Our estimate for this one is about 15 mV at the
comparator's inputs, which is more than the bench's 30 mV window once it is referred back through a charge-sharing
gain near 0.3.

The core is now mirrored about its own axis: the tail device is drawn as two halves, one each side, and each device
of the integ_n side is the mirror image of its integ_p partner. The pair's nets share a track where their spans
allow, and where they cannot, the shorter track is lengthened at its outer end to match. In the final layout
integ_p and integ_n carry 20.1 and 20.6 fF. latch_p and latch_n still differ (32.0 and 26.9 fF), because the
cross-coupled gates and the output buffers meet different neighbours in the upper channel. The extracted stage's
trip point at ss_cold is -7.5 mV against -0.23 mV on the schematic, and this difference is the first place to look
when the comparator is drawn by hand.

The mirroring alone did not bring the trip point inside the window. The other causes are in the note on the
extracted stage's gain.
