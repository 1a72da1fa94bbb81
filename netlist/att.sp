.subckt att rail att vmid sel vdda vss
* coupling capacitor, four units
xc1a att rail cap_cmim w=12.85u l=12.85u   ; 0.25 pF unit, the plate with more substrate capacitance on the driven rail
xc1b att rail cap_cmim w=12.85u l=12.85u   ; same unit, for a common-centroid array
xc1c att rail cap_cmim w=12.85u l=12.85u   ; same unit
xc1d att rail cap_cmim w=12.85u l=12.85u   ; same unit

* fine divider capacitor
xc2a att vss cap_cmim w=12.85u l=12.85u   ; three units and a trimmed fourth, since the bits and the switch put about 0.2 pF on ATT
xc2b att vss cap_cmim w=12.85u l=12.85u   ; same unit
xc2c att vss cap_cmim w=12.85u l=12.85u   ; same unit
xc2d att vss cap_cmim w=12.85u l=3.1u     ; trim, 0.06 pF, sets the fine ratio to 1/2

* coarse capacitor, six units and a trim
xc3a b vss cap_cmim w=12.85u l=12.85u      ; the switch's junctions put about 0.45 pF on B, folded into C3
xc3b b vss cap_cmim w=12.85u l=12.85u   ; same unit
xc3c b vss cap_cmim w=12.85u l=12.85u   ; same unit
xc3d b vss cap_cmim w=12.85u l=12.85u   ; same unit
xc3e b vss cap_cmim w=12.85u l=12.85u   ; same unit
xc3f b vss cap_cmim w=12.85u l=12.85u   ; same unit
xc3g b vss cap_cmim w=12.85u l=2u   ; trim, 0.04 pF, sets the coarse ratio to half the fine one

* bias to the ladders' centre
xbias att vmid vss rppd w=1u l=150u        ; 40 kOhm with C1 and C2, 80 ns high-pass
xkeep b vmid vss rppd w=1u l=150u          ; holds B at VMID in fine, halves the bias resistance in coarse

* range switch
xswitchn att gaten b vss sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u    ; 45 Ohm with the pmos at ss, 3.0 V, -40 C
xswitchp att gatep b vdda sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u   ; same size as the nmos, so the two share the on-resistance at mid-supply

* switch drivers
xinvn1 gatep sel vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; 0.2 pF gate in about 2 ns
xinvp1 gatep sel vdda vdda sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; twice the nmos for equal edges
xinvn2 gaten gatep vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; drives the nmos gate, 0.2 pF
xinvp2 gaten gatep vdda vdda sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; twice the nmos for equal edges

* clamp
xclampn att vss vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; off inside the rails, so it adds only junction capacitance
xclampp att vdda vdda vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as the nmos clamp

* estimated wire loads
cwireatt att vss 40f
cwireb b vss 15f
cwiregaten gaten vss 10f
cwiregatep gatep vss 10f
.ends att
