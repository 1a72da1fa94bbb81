.subckt bias vref vmid tho0 tho1 tho2 tho3 thu0 thu1 thu2 thu3 vbn vbp vdda vss
* ladder segment lengths, change these to re-centre the taps
.param lref=371.8u
.param lo0=28.6u lo1=35.4u lo2=35.4u lo3=35.4u
.param lu0=28.6u lu1=35.4u lu2=35.4u lu3=35.4u

* constant-gm core
xm1 vbn vbn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; interface diode at I_U
xm2 shield vbn degen vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; four times xm1
xm3 vbp vbp vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; interface diode at I_U
xm4 vbn vbp vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 vbp cascode shield vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; holds xm2 drain near vbn
xr1 degen vss vss rppd w=1u l=68u                                                          ; 17.6 kOhm sets I_U = 5 uA
* cascode bias
xm6 cascode vbp vdda vdda sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; half I_U
xm7 cascode cascode stack vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same density as xm5
xm8 stack stack vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* start-up
* start is charged from kick, a tap of the vmid divider, only while cascode is low, so nothing flows once the core runs.
xm9 vbp start vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm26 start cascode kick vdda sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; long, so its off leakage is small
xm27 start vbn vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference amplifier
xm10 load vref tail vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u     ; wide for headroom at 1.2 V
xm11 drive force tail vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm12 load load vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm13 drive load vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm14 tail vbn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; I_U
xc1 drive vss cap_cmim w=26u l=26u                                                        ; 1 pF dominant pole
* reference follower and resistor
xm15 pcasc drive force vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr2 force vss vss rppd w=1u l={lref}                                                      ; 96 kOhm for I_ref = 12.5 uA

* pmos master, self-biased cascode
xm16 pmaster pgate vdda vdda sg13_hv_pmos w=48u l=8u as=16.32p ad=16.32p ps=96.68u pd=96.68u  ; 384 um2 for matching
xm17 pgate pcasc pmaster vdda sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xr3 pgate pcasc vss rppd w=1u l=100u                                                      ; 0.32 V across the main devices
* upper copy
xm18 pupper pgate vdda vdda sg13_hv_pmos w=48u l=8u as=16.32p ad=16.32p ps=96.68u pd=96.68u
xm19 tho3 pcasc pupper vdda sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
* copy into the nmos master
xm20 pturn pgate vdda vdda sg13_hv_pmos w=48u l=8u as=16.32p ad=16.32p ps=96.68u pd=96.68u
xm21 ncasc pcasc pturn vdda sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* nmos master, self-biased cascode
xr4 ncasc ngate vss rppd w=1u l=100u                                                      ; 0.32 V across the main devices
xm22 ngate ncasc nmaster vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm23 nmaster ngate vss vss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u    ; 200 um2 for matching
* lower copy
xm24 nlower ngate vss vss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm25 thu3 ncasc nlower vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* upper ladder
xr5 tho3 tho2 vss rppd w=1u l={lo3}
xr6 tho2 tho1 vss rppd w=1u l={lo2}
xr7 tho1 tho0 vss rppd w=1u l={lo1}
xr8 tho0 vmid vss rppd w=1u l={lo0}
* lower ladder
xr9 vmid thu0 vss rppd w=1u l={lu0}
xr10 thu0 thu1 vss rppd w=1u l={lu1}
xr11 thu1 thu2 vss rppd w=1u l={lu2}
xr12 thu2 thu3 vss rppd w=1u l={lu3}

* mid-supply divider
xr13 vdda upperhalf vss rppd w=0.5u l=333u                                                ; 4.8 uA, 170 kOhm source
xr14 upperhalf vmid vss rppd w=0.5u l=333u
xr15 vmid kick vss rppd w=0.5u l=222u
xr16 kick vss vss rppd w=0.5u l=444u
xc2 vmid vss cap_cmim w=42u l=42u                                                         ; four of 2.6 pF
xc3 vmid vss cap_cmim w=42u l=42u
xc4 vmid vss cap_cmim w=42u l=42u
xc5 vmid vss cap_cmim w=42u l=42u
.ends bias
