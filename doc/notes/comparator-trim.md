# Comparator trim switches

The first trim driver gated every far plate with its own NOR-like stack of regular-Vt devices running between vth and vtl. With ts = 0 and no bit set, the falling side-select line still kicked the refn plates through the gate overlap of the plate switches, and the weak switches let refn sit about 10 mV low at the clock edge, which showed up as a large untrimmed offset.
The next version moved the side select onto one rail a side and left each plate only a static bit switch, which removed the kick but left the plates weak. Regular-Vt switches at vcm pass only about 0.4 uA/um (PMOS) and 0.04 uA/um (NMOS) with 37.5 mV across them at ss_cold, so a selected plate had not settled when the comparator fired. Because the plates also float during the common-mode kick of the input pairs, the refp and refn nodes took that kick differently from inp and inn, and the threshold gain fell to 0.82.
The fix uses low-Vt PMOS switches (L = 0.35) whose n-well is tied to vth, so they see no body effect, and gives the inp and inn dummies a matching always-on switch. The threshold gain is now 0.996 to 0.998 over the three corners, and the logic that drives the rail switches was upsized so that their gates swing fully before the clock.
The trim step then still followed the MIM edge term, because the W=1 unit did not scale with the W=5 sampling capacitor, and it moved by about 13 % with the capacitor corner (2.22 mV at ss_cold). The sampling capacitors are now made of 22 of the same units, so the step is a pure unit ratio. On the stage bench at tt the first step measured 2.35 mV with 20 units, against 1.875 mV expected from the ratio alone, and the average over 15 steps was 2.06 mV. With 22 units the stage bench at tt gives 27.8 mV for 15 steps (1.85 mV on average), but the first step still reads 2.21 mV, within the 0.15 mV resolution of the bisection, so the steps are not uniform and the first one stays over 2 mV. review/r4.txt has the figures at every corner.
