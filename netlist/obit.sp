.subckt obit att ref th rst blk out vbn vbp vdda vss
* filter buffer
xm1  load    att     tail    vss     sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; core density, so gm tracks the core
xm2  f       f       tail    vss     sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3  load    load    vdda    vdda    sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; long, for a DC gain near 200 at f
xm4  f       load    vdda    vdda    sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5  tail    vbn     vss     vss     sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 10 uA
* filter capacitor and diode
xc1  f       d       cap_cmim w=2u l=2u                                                               ; tau 1.2 ns with the parasitics of f
xm6  d       d       vss     vss     sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; short, so gm over C of d stays near 1 GHz
xm7  stack   stack   d       vss     sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; gives the copy its cascode gate
* copy, twice the diode
* Copies are repeated instances, since wider devices of this length carry only 1.6 times the current at twice the width.
xm8  copy    d       vss     vss     sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm9  copy    d       vss     vss     sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 f       stack   copy    vss     sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 f       stack   copy    vss     sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* diode current, half a unit plus trim
xm12 feed    vbp     vdda    vdda    sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; two in series for 2.5 uA
xm13 stack   vbp     feed    vdda    sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm14 stack   trim    vdda    vdda    sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; long, 2.5 uA with a low gm for the servo
* return source
xm15 return  vbp     vdda    vdda    sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 10 uA, matches the copy
xm16 f       cascode return  vdda    sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* return cascode bias
* The bias is drawn from the diode, so the return source stays off until the copy can conduct at power-up.
xm17 cascode cascode vdda    vdda    sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; 1.7 V, leaves 0.6 V on the return source
xm18 cascode d       vss     vss     sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* offset servo
xm20 left    ref     well    well    sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u      ; 10 um2 for 1.4 mV, well on the tail so f sees little load
xm21 right   f       well    well    sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm22 left    left    vss     vss     sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm23 right   right   vss     vss     sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm24 trim    left    vss     vss     sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; quarter, limits the slew after a clipped lobe
xm25 turn    right   vss     vss     sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm26 turn    turn    vdda    vdda    sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm27 trim    turn    vdda    vdda    sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm28 well    vbp     upper   vdda    sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; four in series for 1.25 uA
xm29 upper   vbp     middle  vdda    sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm30 middle  vbp     lower   vdda    sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm31 lower   vbp     vdda    vdda    sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The servo capacitor goes to vss, so at power-up the trim starts high and pulls f below att.
xc2  trim    vss     cap_cmim w=16u l=16u                                                             ; loop near 1 us
* comparator
xm40 mirror  th      common  vss     sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm41 sense   f       common  vss     sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm42 mirror  mirror  vdda    vdda    sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; small, keeps gm over C of sense above 1e10
xm43 sense   mirror  vdda    vdda    sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm44 common  vbn     vss     vss     sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 10 uA
* gain stage
xm45 trip    sense   vdda    vdda    sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; as the mirror diode, switches at its level
xm46 trip    vbn     vss     vss     sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 5 uA, only while tripped
* trip inverter
xm47 idle    trip    vdda    vdda    sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm48 idle    trip    vss     vss     sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* set gate
xm50 pass    idle    vdda    vdda    sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm51 set     blk     pass    vdda    sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm52 set     idle    vss     vss     sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm53 set     blk     vss     vss     sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* latch, inverse side
xm54 held    state   vdda    vdda    sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; strong pull-up, so the latch powers up cleared
xm55 inverse set     held    vdda    sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm56 inverse state   vss     vss     sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm57 inverse set     vss     vss     sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* latch, state side
xm58 hold    rst     vdda    vdda    sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; weak pull-up, so the latch powers up cleared
xm59 state   inverse hold    vdda    sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm60 state   rst     vss     vss     sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm61 state   inverse vss     vss     sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output
xm62 drive   state   vdda    vdda    sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm63 drive   state   vss     vss     sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm64 out     drive   vdda    vdda    sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 50 fF in about 1 ns
xm65 out     drive   vss     vss     sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* estimated wire loads
cw1  f       vss     2f
cw2  sense   vss     1f
cwmirror mirror vss 2f
cwtrip trip vss 2f
cwidle idle vss 2f
cwpass pass vss 2f
cwset set vss 2f
cwheld held vss 2f
cwinverse inverse vss 2f
cwhold hold vss 2f
cwstate state vss 2f
cwdrive drive vss 2f
.ends obit
