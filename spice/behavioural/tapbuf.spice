* Behavioural tap buffer
.subckt tapbuf vddc VSS in out
Bout out VSS V = V(vddc)*0.5*(1+tanh(20*(V(in)-0.5*V(vddc))))
Cin in VSS 3f
.ends
