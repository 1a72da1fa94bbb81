.subckt att rail att vmid sel vbn vdda vss
* pin damping
xinput rail coupled vss rppd w=4u l=1.3u   ; 100 Ohm, damps the 2 GHz resonance of the board's 10 nH with the pin to a Q near 1.2

* coupling capacitor, four units
xc1a att coupled cap_cmim w=12.85u l=12.85u   ; 0.25 pF unit, the plate with more substrate capacitance on the driven side
xc1b att coupled cap_cmim w=12.85u l=12.85u   ; same unit, for a common-centroid array
xc1c att coupled cap_cmim w=12.85u l=12.85u   ; same unit
xc1d att coupled cap_cmim w=12.85u l=12.85u   ; same unit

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
xswitchn att gaten b vss sg13_hv_nmos w=130u l=0.45u ng=13 as=28.6p ad=24.7p ps=161.7u pd=134.9u    ; 45 Ohm with the pmos at ss, 3.0 V, -40 C, with the gates 0.1 V inside the rails
xswitchp att gatep b vdda sg13_hv_pmos w=130u l=0.45u ng=13 as=28.6p ad=24.7p ps=161.7u pd=134.9u   ; same size as the nmos, so the two share the on-resistance at mid-supply

* gate rails
* the switch's gates swing 0.1 V inside the supply, since at 3.6 V a kick from ATT past a rail would overstress the switch
xgatehigh vdda gatehigh vss rppd w=0.5u l=190u                                                  ; 100 kOhm, 0.1 V at 1 uA
xgatesink gatehigh vbn gatelow vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; about 1 uA, one path for both rails
xgatelow gatelow vss vss rppd w=0.5u l=190u                                                     ; 100 kOhm, 0.1 V at 1 uA
xholdhigh vss gatehigh vss vss sg13_hv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u     ; 1.9 pF, holds the rail while ATT kicks the switch's gate
xholdlow vdda gatelow vdda vdda sg13_hv_pmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u    ; 1.9 pF, as the high rail

* switch drivers
xgatepdown gatep sel gatelow vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 0.27 pF gate in about 2 ns
xgatepup gatep sel vdda vdda sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; twice the nmos for equal edges
xgatendown gaten gatep vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; drives the nmos gate, 0.27 pF
xgatenup gaten gatep gatehigh vdda sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; twice the nmos for equal edges

* clamp
xclampn att vss vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; off inside the rails, so it adds only junction capacitance
xclampp att vdda vdda vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as the nmos clamp

.ends att
