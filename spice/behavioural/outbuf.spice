* Behavioural output buffer pair
.subckt outbuf VDD vddc VSS inp inn outp outn
Bp drivep VSS V = V(VDD)*0.5*(1+tanh(20*(V(inp)-0.5*V(vddc))))
Bn driven VSS V = V(VDD)*0.5*(1+tanh(20*(V(inn)-0.5*V(vddc))))
Rp drivep outp 50
Rn driven outn 50
.ends
