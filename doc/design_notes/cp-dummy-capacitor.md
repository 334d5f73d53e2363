# cp: a small dummy capacitor sagged the transfer at 1 ns

The first dummy node had 1 pF of MIM. During a 1 ns single-sided pulse the other current keeps flowing into or out of dummy, and the buffer cannot answer within a nanosecond, so dummy moved by up to 0.3 V. The source nodes follow dummy, and the charge they give back when the switches change over lowers the net charge. With vctrl held at 0.9 V, benches/blocks/pfd.sp at tt read -17.9 uA at -1 ns and +20.3 uA at +1 ns, against 22.5 uA. A 1.8 pF dummy gave -446 fC and +472 fC a cycle against 500 fC (the same circuit at five phase errors, tt).

Dummy now has 7.2 pF in four 1.8 pF units. The five-point run gives -503 fC and +500 fC, and the bench reads 22.5 uA/ns at tt, 22.4 at ss and 22.5 at ff, with the whole transfer within 1.7 % of a straight line.
