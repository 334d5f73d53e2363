.subckt tspc_div16 vddc VSS clk fb
xdiv2 vddc VSS clk div2 tspc_div2
xdiv4 vddc VSS div2 div4 tspc_div2
xdiv8 vddc VSS div4 div8 tspc_div2
xdiv16 vddc VSS div8 fb tspc_div2
.ends tspc_div16
