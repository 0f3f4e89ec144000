# Ladder line kick and stage copies

The first stage copies used 310 Ω and 0.52 pF. In the kick bench, s5p14 was still 5 mV below its master line 1 ns after a 53 fF plate was switched on. A linear RC sweep showed why a slower copy does not help. The charge has to end up on some capacitance, so a copy that isolates other stages for the first nanoseconds also keeps its own droop for those nanoseconds. The deviation that every user of a line sees is close to Q/C of the master line, whatever the copy does.

The copies now use 130 Ω, so they follow the master within about 0.1 ns, and the master capacitance is scaled with the charge each line can supply in one conversion. The copies still block fast switching spikes, but most of the isolation comes from the master capacitance.

The residue switch adds its own channel charge to every kick. With a low-Vt gate of W=8/16 the line drooped about twice as far as with W=1/2, so the gate drew about as much charge again as the plate when it turned on. For that reason the bench uses a W=1/2 gate. Real residue switches should be as small as their settling allows.
