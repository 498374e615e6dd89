rc step for the wrdata sample
* ---------------------------------------------------------------------------
* wrdata_rc.sp  RC step written with wrdata singlescale
* ---------------------------------------------------------------------------

v1 1 0 pulse(0 1.8 10p 100p 100p 1n 2n)
r1 1 2 1k
c1 2 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 300p
wrdata wrdata_rc.txt v(1) v(2) i(v1)
.endc

.end
