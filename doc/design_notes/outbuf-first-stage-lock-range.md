# outbuf: a 12 um first stage narrowed the ILFD's lock range at ss

One version of the output buffers had a 12/0.15 um stage 1 PMOS, with the trim ladder's `Rbase` at L=1.95 to keep the trim codes. It met the quadrature aim at tt and ss (1.96 and 2.33 degrees, `outbuf-quadrature-mismatch.md`), but the model bench failed at ss (`signoff sim signoff/sampling_clock.toml model --corner ss`): `the phase error is not within 1% of a reference period for a whole window by the end of 8 windows after loop_en`, so `supply_dj`, `lock_time`, `bandwidth` and `phase_margin` had no value at ss.

The model's block fit measures the ILFD's lock range at the trim code nearest 720 MHz, here code 10, with sines of 0.3 V a side. Both steps of its high search (2.32 and 1.88 GHz) failed to lock, so it recorded 1.44 GHz as the top of the lock range. The loop model then saw the ring lose lock on every excursion of the VCO above 1.44 GHz during acquisition. The `ilfd` bench at ss, with the tank's own swing, read a top edge of 2.021 GHz, against 2.04 before.

The fit's 1.88 GHz lock deck, rerun at ss with other buffers (`lock_high_1.sp` in the model bench's `blocks` folder, extracted ILFD, ladder at L=1.95):

| buffer | trim code | locked at 1.88 GHz |
|---|---|---|
| as it was, stage 1 4.8/2.4 um | 10 | yes |
| stage 1 PMOS 7.2 um | 10 | yes |
| stage 1 PMOS 9.6 um | 10 | yes |
| stage 1 PMOS 12 um | 10 | no |
| stage 1 PMOS 12 um | 11 | yes |
| stage 1 PMOS 9.6 um, `Rbase` L=2.1 | 10 | no |
| stage 1 PMOS 9.6 um, `Rbase` L=2.1 | 11 | yes |

The gate of the first stage is the ring node's only load outside the ILFD, and at ss the weak injection of that deck no longer pulled the more heavily loaded ring to 940 MHz.

The 9.6 um stage 1 PMOS with `Rbase` at L=2.1 failed the model bench at ss in the same way. The fit's ring table put code 10 at 707.5 MHz and code 11 at 736.2 MHz, so it measured the lock range at code 10, where the same deck did not lock at 1.88 GHz. With that ladder it locked at code 11. The ladder is now at L=2.2, which slows the ring by about 1 % at ss. The fit then picks code 11 at 725.4 MHz and locks at 1.88 GHz, and `signoff sim signoff/sampling_clock.toml model --corner ss` meets its rows:

| figure at ss | before | 9.6 um, L=2.2 |
|---|---|---|
| lock range of the fit, GHz | 0.66 to 1.88 (code 11) | 0.92 to 1.88 (code 11) |
| `supply_dj`, ps pp | 8.578 | 8.535 |
| `lock_time`, us | 35.69 | 38.13 |
| `bandwidth`, MHz | 1.161 | 1.163 |
| `phase_margin`, deg | 58.76 | 58.77 |

The fit's lock range still depends on where 720 MHz falls between two codes, and it measured 1.88 GHz as the top in both runs, which is the last step of a two-step search. Before the change the ring sat at 716.1 MHz at code 11 and was also pulled to 940 MHz.
