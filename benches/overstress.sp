two-and-a-half volt events of either polarity in both ranges
.include lib/stim_overstress.sp
.include lib/chip.sp
.include lib/overstress_probe.sp
.end
