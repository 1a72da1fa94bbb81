mirror filter of bit 1 of each polarity, 20 mhz through the attenuator
.include lib/stim_filter.sp
.include lib/chip.sp
.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu
.save v(rail) v(vdda) v(xchip.att) v(xchip.xover0.f) v(xchip.xover1.f) v(xchip.xover2.f) v(xchip.xover3.f) v(xchip.xunder0.f) v(xchip.xunder1.f) v(xchip.xunder2.f) v(xchip.xunder3.f)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata filter_dc.txt v(xchip.att) v(xchip.xover0.f) v(xchip.xover1.f) v(xchip.xover2.f) v(xchip.xover3.f) v(xchip.xunder0.f) v(xchip.xunder1.f) v(xchip.xunder2.f) v(xchip.xunder3.f)
ac dec 50 1meg 5g
wrdata filter_ac.txt v(xchip.att) v(xchip.xover0.f) v(xchip.xunder0.f)
tran 0.05n $&stop_time 0 0.1n
wrdata wave.txt v(rail) v(vdda) v(xchip.att) v(xchip.xover0.f) v(xchip.xunder0.f)
.endc
.end
