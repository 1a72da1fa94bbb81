joint power-up ramp of vdda, rail and vref, then one event of each polarity
.include lib/stim_powerup.sp
.include lib/chip.sp
.include lib/events.sp
.end
