# ilfd: trim ends on code 15 at ss and -40 C

At the slow, cold crossing the drawn ILFD's free-running ring no longer reaches 720 MHz at any trim code, so the trim search ends on code 15 and `trim_reach` (codes 1 to 14) is missed. `benches/ilfd.sp` in its nominal form, with the extracted ILFD, at ss, 1.71 V, -40 C and high resistors and capacitors (`build/crossings/ss_cold/ilfd`, run of `make crossings`):

| crossing | ring at code 0, MHz | at code 8 | at code 15 | `trim_code` | `lock_high_ghz` |
|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 181.0 | 448.8 | 663.2 | 15 | 1.7175 |
| ss, 1.71 V, 85 C, R and C low | | | | 9 | 1.995 |
| ff, 1.71 V, 85 C, R and C low | 536.3 | 886.5 | 1151.0 | 4 | 2.6425 |
| ff, 1.89 V, -40 C, R and C high | | | | 7 | 2.735 |

The sign-off ss corner (85 C, R and C high) reads 325 to 819 MHz over the codes and trim code 11. The ring still locks to the VCO at the crossing (`vco_locked` 1, `quad_error_deg` 0.136, `duty_error_pct` 0.83), and its lock range at the input runs from below 0.4 to 1.7175 GHz, which covers the VCO's 1.218 to 1.512 GHz there. It misses the 2.04 GHz top of the plan's lock range, though.

## Cause

Three effects add up at this crossing, all in the same direction:

- `vddc` is lower. The native follower's threshold rises when cold, and the vddc bench at the same crossing gives 1.361 V under its 6 mA load, against 1.439 V at ss and 85 C with low passives.
- The ladder current is (vddc - Vgs of `Mdiode_n`) over res_high_po resistors (`XRbase`, `XRlad_out`), so the low rail, the higher threshold and the high resistor corner all lower it.
- The ring devices themselves run close to threshold, which is highest at ss and -40 C.

These were not separated by runs here. The earlier crossing runs that led to the current-ladder bias (`ilfd-bias-temperature.md`) used a stand-in rail and the schematic ring, before the references were enlarged and the ring was drawn.

## Proposed fix

Not applied. Code 15 must rise by about 9 % (663 to 720 MHz) with some margin for mismatch, which moves the code by up to 3 at tt (`ilfd-trim-reach-mismatch.md`):

- Raise the ladder's top. Shortening `XRlad_out` adds current per code, so codes 12 to 15 move up while code 0 (set by `XRbase`) stays.
- Or feed `XRbase` and the ladder from a reference that does not fall with `vddc`, for example the beta multiplier's ZTC voltage, so that the rail's cold drop no longer reaches the ring's bias.

Either change is in `xschem/ilfd_dac.sch` alone. The ilfd bench would then be rerun at the three corners, its 16 samples and the four crossings. A larger step per code also moves the code nearest 720 MHz down at the fast corners (code 4 at ff and 85 C), so the low end must be checked against code 1.
