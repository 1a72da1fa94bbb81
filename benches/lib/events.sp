.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu
.save v(rail) v(vdda) v(supplysource) v(xchip.att) v(xchip.rst) v(xchip.blk) v(done)
.save v(over0) v(over1) v(over2) v(over3) v(under0) v(under1) v(under2) v(under3)
.control
set num_threads=1
stop when v(done) > 0.5
tran 0.1n $&stop_time 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(rail) v(vdda) v(supplysource) v(xchip.att) v(xchip.rst) v(xchip.blk) v(over0) v(over1) v(over2) v(over3) v(under0) v(under1) v(under2) v(under3)
.endc
