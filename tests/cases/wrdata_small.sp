wrdata format sample
V1 a 0 PULSE(0 1.8 0 20p 20p 674.4p 1.3889n)
V2 b 0 PULSE(0 1.8 347.2p 20p 20p 674.4p 1.3889n)
R1 a 0 1k
R2 b 0 1k
.control
set num_threads=1
tran 10p 3n
linearize
set wr_singlescale
set wr_vecnames
wrdata wrdata_small.txt v(a) v(b)
.endc
.end
