# pfd: aligning upb with up moved the lock offset

With a 3/6 um pass gate, upb falls about 11 ps before up rises at tt, 17 ps at ss and 31 ps at ss -40 C. A 2/4 um pass gate brings the two within 1 ps at tt and 17 ps at ss -40 C. benches/blocks/pfd.sp then read a zero-error offset of -25 ps at tt and -47 ps at ss -40 C, against -6 ps and -19 ps with the 3/6 um gate. The vctrl slope with a 200 ps error also fell from 0.98 to 0.86 of 500 uA times the phase fraction at tt.

The pump switches do not turn on at mid-rail. The UP pair conducts below about 0.4 V on its gates and the DN pair above about 1.3 V, so each pair breaks before it makes for a few picoseconds, and the source node gives a little charge to vctrl on every change. An early upb advances the UP pair and brings its share of that charge close to the DN share.

We kept the 3/6 um gate. The skew stays within 20 ps at tt, ss and ff and reaches 31 ps only at the ss -40 C crossing.
