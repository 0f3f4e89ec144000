# Conversions never ended on the last decision

The first converter runs ended every conversion on the time-out, and in calibration mode busy never rose at all. The multiplexer that picks the end condition (stage 5 decided in normal mode, all nine decided in calibration) had its pins written in the wrong order: sky130_fd_sc_hd__mux2 takes A0, A1 and then S, and the instance had cal on A0 and all9 on S. In normal mode it then always passed cal = 0, and in calibration it passed cal = 1, which held the busy flop in reset.

The instance now reads A0 = d5, A1 = all9, S = cal. Check the pin order of every standard cell against its .subckt line, since a SPICE instance gets no check of names.
