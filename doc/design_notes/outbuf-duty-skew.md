# outbuf: duty skew from the last stage and a weak cross-coupled pair

The first cut had its cross-coupled pair at half the strength of stage 2 (1.5/0.75 um against 3/1.5 um) and a 2:1 pre-driver. With a 50 % input, benches/blocks/outbuf.sp gave 50.68 % at tt and 51.35 % at ss on both outputs. With a 47 % input it gave 49.64 % at tt, so the pair removed only about 65 % of the ring's duty error.

There were two causes:
- The last inverter sits on VDD but its gate only swings to vddc. Its switching point is above vddc/2, so the output falls late and rises early and the high time grows. Stage 3 is after the cross-coupled node, so this skew is not corrected.
- With a weak pair, each stage-2 crossing is set mostly by its own chain's input edge, not by the mean of the two chains.

A first correction of stage 3 alone (30/9 um) overshot to 48.25 % at ss and 49.39 % at ff. This showed that the skew follows the stage-3 ratio closely.

The version that followed made the pair 0.8 of stage 2 (4/2 um against 5/2.5 um) and set stage 3 to 26/10 um. With a 50 % input the deck then gave 50.04 % at tt, 49.85 % at ss and 49.87 % at ff. With a 47 % input it gave 49.51 %, 49.25 % and 49.47 %.

Those figures came from clean trapezoids. The deck now drives the buffer from the ring itself, and the ring's waveform showed a large error at ff that the trapezoids hid. The last stage's pull-up is now half hvt and half standard threshold, the first stage is 4.8/2.4 um, and stage 3 is 26/11 um (`ilfd-ff-duty.md`, `ilfd-head-mismatch.md`).

The chain was later resized for matching: stage 1 at 9.6/2.4 um, stage 2 at 10/5 um, the pair at 8/4 um and stage 3 at 28/10 um (`outbuf-quadrature-mismatch.md`).
