# Sampler switches at vcm and their opening order

The first cut used standard-threshold transmission gates. At ss_cold (1.71 V, -40 C) a gate with 1 um of each device measured about 400 kOhm at 0.9 V, because neither device has gate drive at mid-supply with body effect. We moved every analog switch to nfet_01v8_lvt and pfet_01v8_lvt (L = 0.35 um), which measured about 17 kOhm per um of each device there.

With the threshold input switch driven straight from trk, its NMOS opened while the top-plate PMOS, driven by a heavily loaded inverter, still conducted. The threshold gain then differed from the signal gain by up to 1.1 % at ff_hot. The top switches are now driven by two local inverters, and the threshold input has a copy of the signal NOR gating (one input tied to vss), so both input switches open two gates after trk, as the top switches do after top.

The remaining gain difference between the sampled input and the residue comes from top-plate charge injection split through input switches of unequal resistance on the two sides. It changed sign between NMOS widths of 4 um and 8 um (PMOS 24 um), so the input NMOS is 6 um, which keeps the difference within 0.15 % at tt, ss_cold and ff_hot.
