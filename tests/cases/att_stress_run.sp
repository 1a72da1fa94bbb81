* run at tt, 3.3 V, 27 C
.param vdd=3.3
.include cells.spice
.subckt obit att ref th rst blk out vbn vbp vdda vss
xinput tail att common vss sg13_hv_nmos w=8u l=2u
.ends obit
xatt rail att vmid sel vbn vdda 0 att
xover0 att att tho0 rst blk over0 vbn vbp vdda 0 obit
bsupply supplysource 0 v = {vdd}
