# bias: the ZTC loop oscillated

The loop that forces the Vgs of Mztc across Rb first had a 0.2 pF MIM on za and a mirror master (Mpdiode) of a quarter of Mpx. A start-up transient of the netlist at tt showed the node x swinging 0.75 V pp without settling, and benches/blocks/bias.sp at tt read 42.7 uA on icp in place of 50 uA. A loop-gain run (voltage injected at the gate of Mgain) showed 51 dB of gain and about -16 deg of phase margin.

The cause is three poles of similar frequency. The za pole was the intended dominant one, but with 51 dB of gain the crossover sat above the pg pole (5 uA in the diode driving about 0.8 pF of mirror gates) and near the x pole (Rb with its parasitics).

The fix has two parts. Mpdiode is now equal to Mpx, which puts 20 uA in the diode and moves the pg pole up four times. The za node carries 1.8 pF in series with a 5 k res_high_po, whose zero sits near the pg pole. The loop-gain run then gives 90 to 105 deg of margin at tt, ss, ff and both crossings, and benches/blocks/bias.sp starts cleanly at every corner with Icp*R within 1.6 % of its typical value.
