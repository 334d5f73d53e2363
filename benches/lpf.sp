Loop filter alone, admittance seen at vctrl

* FILTER
Xlpf vctrl 0 lpf
Vac vctrl 0 dc 0.9 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vac)
ac dec 20 100 1g
let filter_re = -real(i(Vac))
let filter_im = -imag(i(Vac))
wrdata lpf_ac.txt filter_re filter_im
.endc
.end
