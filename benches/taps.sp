ladder taps about vmid after power-up and clear
.include lib/stim_idle.sp
.include lib/chip.sp
.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu
.save v(xchip.vmid) v(xchip.tho0) v(xchip.tho1) v(xchip.tho2) v(xchip.tho3) v(xchip.thu0) v(xchip.thu1) v(xchip.thu2) v(xchip.thu3)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n $&stop_time 0 $&max_step
wrdata taps.txt v(xchip.vmid) v(xchip.tho0) v(xchip.tho1) v(xchip.tho2) v(xchip.tho3) v(xchip.thu0) v(xchip.thu1) v(xchip.thu2) v(xchip.thu3)
.endc
.end
