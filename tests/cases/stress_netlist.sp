.subckt cell in vdda vss
xm1 mid in vss vss sg13_hv_nmos w=2u l=1u
xm2 f f vdda vdda sg13_hv_pmos w=2u l=1u
+ as=1p
xm3 other other vss vss sg13_hv_nmos w=2u l=1u ; far from the stressed nets
.ends cell
.subckt top rail att vdda vss
xover0 att vdda vss cell
xclamp att vss vss vss sg13_hv_nmos w=1u l=1u
.ends top
xchip rail att vdda 0 top
