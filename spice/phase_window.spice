.subckt phase_window VDD VSS ref fb ref_late fb_late
xref VDD VSS ref ref_late late_delay
xfb VDD VSS fb fb_late late_delay
.ends phase_window
