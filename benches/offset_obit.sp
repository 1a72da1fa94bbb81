comparator offset of one overshoot bit, with its own filter, servo and the real bias block
* the threshold is swept about att at dc, so the servo holds f on att and the latch stays cleared
xbias vref vmid tho0 tho1 tho2 tho3 thu0 thu1 thu2 thu3 vbn vbp vdda 0 bias
xbit att att threshold vdda vdda out vbn vbp vdda 0 obit
vsupply vdda 0 {vdd}
vreference vref 0 {vref}
eattenuator att 0 vmid 0 1
ethreshold thresholdbase 0 att 0 1
vsweep threshold thresholdbase dc 0
cout out 0 50f
cwirevbn vbn 0 150f
cwirevbp vbp 0 150f

.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-10 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -40m 40m 0.1m
wrdata offset.txt v(threshold) v(xbit.f) v(att) v(xbit.trip)
.endc
.end
