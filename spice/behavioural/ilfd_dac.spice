* Behavioural trim DAC
.subckt ilfd_dac vddc VSS t0 t1 t2 t3 vbn vbp
Bvbn vbn VSS V = 0.5 + 0.02*((V(t0)>0.9) + 2*(V(t1)>0.9) + 4*(V(t2)>0.9) + 8*(V(t3)>0.9))
Bvbp vbp VSS V = 1.0 - 0.02*((V(t0)>0.9) + 2*(V(t1)>0.9) + 4*(V(t2)>0.9) + 8*(V(t3)>0.9))
.ends
