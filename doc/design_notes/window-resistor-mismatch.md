# window: resistor mismatch set the window skew

The first complete cell used a 0.35 um wide `res_high_po_0p35` of 6 um with a 6 by 6 um MIM capacitor. `benches/window.sp` at tt with 16 mismatch samples gave a skew from -46.3 to 21.5 ps (sigma 21.3 ps) against the 50 ps limit, with each delay moving by about 15 ps rms.

The kit gives the high-resistance poly body a mismatch of 2.06 % divided by the square root of its area in um2, and its heads 6.3 % divided by the root of the width. The narrow body of 2.1 um2 mismatched by about 1.4 %, which is 13 ps of a 0.9 ns RC delay. The MIM capacitor mismatches by less than 0.1 % at this size.

We widened the resistor to `res_high_po_1p41` with the same number of squares. The sigma fell to 10.2 ps (-37.9 to 2.5 ps). Doubling the threshold inverter to 8 and 2 um at 0.5 um brought it to 9.1 ps, and a 0.35 um gate on the inverter after it, where `c` still moves slowly, to 6.2 ps. The final cell reads -21.6 to -0.6 ps (sigma 5.8 ps) over the same 16 samples.
