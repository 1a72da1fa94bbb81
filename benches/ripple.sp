100 mv of 1 mhz ripple on the rail in both ranges
.include lib/stim_ripple.sp
.include lib/chip.sp
.include lib/events.sp
.end
