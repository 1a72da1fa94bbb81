* att, extracted by Magic
.subckt att rail att vmid sel vbn vdda vss
X0 vss vss cap_cmim l=12.85u w=12.85u
X1 att gaten b vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 b gatep att vdda sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 att vss vss vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X4 att vdda vdda vdda sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X5 gaten gatep vss vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X6 att net_4_6_n84_43 vss rppd l=37.5u w=1u
X7 att coupled cap_cmim l=12.85u w=12.85u
X8 coupled rail vss rppd l=1.3u w=4u
Cw0 att b 5.86e-14
Cw1 att vss 4.31e-14
.ends
