latch delay after the first peak at 1.3 times each trip
.include lib/stim_latency.sp
.include lib/chip.sp
.include lib/events.sp
.end
