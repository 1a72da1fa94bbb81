single 0.5 ns spikes of 1.5 times each trip
.include lib/stim_spike.sp
.include lib/chip.sp
.include lib/events.sp
.end
