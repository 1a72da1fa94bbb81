.subckt ledgewatch rail vref range clr over0 over1 over2 over3 under0 under1 under2 under3 vdda vss
xatt rail att vmid sel vbn vdda vss att
xbias vref vmid tho0 tho1 tho2 tho3 thu0 thu1 thu2 thu3 vbn vbp vdda vss bias
xctrl clr range vref vbn vbp rst blk sel vdda vss ctrl

* overshoot bits
xover0 att att tho0 rst blk over0 vbn vbp vdda vss obit
xover1 att att tho1 rst blk over1 vbn vbp vdda vss obit
xover2 att att tho2 rst blk over2 vbn vbp vdda vss obit
xover3 att att tho3 rst blk over3 vbn vbp vdda vss obit

* undershoot bits
xunder0 att att thu0 rst blk under0 vbn vbp vdda vss ubit
xunder1 att att thu1 rst blk under1 vbn vbp vdda vss ubit
xunder2 att att thu2 rst blk under2 vbn vbp vdda vss ubit
xunder3 att att thu3 rst blk under3 vbn vbp vdda vss ubit

* estimated wire loads
cwirerst rst vss 100f
cwireblk blk vss 100f
cwirevbn vbn vss 150f
cwirevbp vbp vss 150f
cwirevmid vmid vss 60f
.ends ledgewatch
