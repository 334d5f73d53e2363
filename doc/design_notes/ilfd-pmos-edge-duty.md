# ilfd: short high time from a weak PMOS path

The first cut used heads of 6/0.15 um and tails of 3/0.15 um, with ring inverters of 4/2 um and latches of 2/1 um, so every PMOS was twice its NMOS. In benches/ilfd.sp at tt the four outputs all sat at 48.2 % (duty_error_pct 1.82). A scratch copy of the deck that also wrote the ring nodes showed q0 at 43 % at mid-swing, with a 275 ps rise against a 198 ps fall.

The cause is the pull-up path. A head and a ring PMOS in series, at twice the NMOS width, are still the weaker side, so each rising edge crosses mid-swing about 100 ps after the matching falling edge. The output buffer's cross-coupled pair pulled most of it back, but not all.

We set the PMOS to NMOS width to about 5:1 (heads 12, ring PMOS 9, latch 4.5 um against tails 2.5, ring NMOS 1.5, latch 0.75 um). The ring nodes then read 50.1 % and duty_error_pct fell to 0.44 at tt in the same deck. The later 2x scaling kept this ratio, and the head reference in the trim ladder now sets the last part of the balance.
