* Behavioural quiet rail
.subckt vddc VDD VSS vddc
Bvddc rail VSS V = min(1.5, V(VDD)-0.2)
Rout rail vddc 1
Cdecap vddc VSS 100p
.ends
