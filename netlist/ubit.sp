.subckt ubit att ref th rst blk out vbn vbp vdda vss
* filter buffer
xtail1    tail    vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 15 uA from the core
xtail2    tail    vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail3    tail    vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinput    mirror  att     tail    tail   sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u        ; wide, so the tail keeps headroom at slow
xfeedback f       f       tail    tail   sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmirror   mirror  mirror  vss     vss    sg13_hv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmirrorout sink    mirror  vss     vss    sg13_hv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u          ; drains through the return cascode, for gain at f
* return source
xreturn1  sink    vbn     vss     vss    sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; the copy plus about 4 uA for the trim
xreturn2  sink    vbn     vss     vss    sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreturn3  sink    vbn     vss     vss    sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcascode  f       ncas    sink    vss    sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* mirror diode and copy
xdiode    d       d       vdda    vdda   sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; small, for a fast multiplier corner
xdiodecas dcas    dcas    d       vdda   sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias     dcas    vbn     vss     vss    sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; I_B 5 uA
xcopy     copy    d       vdda    vdda   sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; N = 2
xcopycas  f       dcas    copy    vdda   sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfilter   f       d       cap_cmim w=2.65u l=2.65u                                                         ; tau 1.25 ns with the parasitics of f
* cascode bias
xnstack1  nstack1 vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; stack of 4, about 1.2 uA
xnstack2  nstack2 vbp     nstack1 vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnstack3  nstack3 vbp     nstack2 vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnstack4  ncas    vbp     nstack3 vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncas     ncas    ncas    vss     vss    sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; long, leaves the return about 0.35 V
* offset servo
xservostack1 servostack1 vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; stack of 5, about 1 uA
xservostack2 servostack2 vbp     servostack1 vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xservostack3 servostack3 vbp     servostack2 vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xservostack4 servostack4 vbp     servostack3 vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xservostack5 servotail vbp     servostack4 vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xservof   servomirror f       servotail servotail sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 20 um2 for 2 mV sigma
xservoref trim    ref     servotail servotail sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xservomirror servomirror servomirror vss     vss    sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u; long, for a small systematic offset
xservoout trim    servomirror vss     vss    sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold1    vdda    trim    vdda    vdda   sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u         ; integrator, loop time constant about 1 us
* trim must sit below the servo tail when att swings down, else the servo pair conducts backwards
* and discharges the integrator. the long trim device keeps it low.
xtrim     f       trim    vdda    vdda   sg13_hv_pmos w=2u l=18u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; about 4 uA, low gm
* comparator
xcomptail1 comptail vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 10 uA
xcomptail2 comptail vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcompf    compmirror f       comptail comptail sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; short, for gm over output cap
xcompth   comp    th      comptail comptail sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcompmirror compmirror compmirror vss     vss    sg13_hv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u; narrow, for a small output cap
xcompout  comp    compmirror vss     vss    sg13_hv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* gain stage
xgain     gain    comp    vss     vss    sg13_hv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u     ; as the comparator mirror at twice its current, so it switches just past balance
xgainload1 gain    vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 10 uA
xgainload2 gain    vbp     vdda    vdda   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetinvn  setn    gain    vss     vss    sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetinvp  setn    gain    vdda    vdda   sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* set gated by blk
xsetn1    set     setn    vss     vss    sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetn2    set     blk     vss     vss    sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetp1    setp    setn    vdda    vdda   sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetp2    set     blk     setp    vdda   sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* latch, reset dominant
xclearn1  clear   set     vss     vss    sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclearn2  clear   state   vss     vss    sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclearp1  clearp  set     vdda    vdda   sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; strong pull-up, so clear rises first at power-up
xclearp2  clear   state   clearp  vdda   sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstaten1  state   rst     vss     vss    sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstaten2  state   clear   vss     vss    sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstatep1  statep  rst     vdda    vdda   sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; weak pull-up, so the latch powers up cleared
xstatep2  state   clear   statep  vdda   sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclearcap vdda    clear   vdda    vdda   sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; holds clear with vdda at power-up
xstatecap vss     state   vss     vss    sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; holds state low at power-up
* output
xstateinvn stateb  state   vss     vss    sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstateinvp stateb  state   vdda    vdda   sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutn     out     stateb  vss     vss    sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; drives 50 fF
xoutp     out     stateb  vdda    vdda   sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads
cwiref    f       vss     2f
cwireatt  att     vss     2f
cwired    d       vss     1f
cwirecompmirror compmirror vss 2f
cwirecomp comp vss 2f
cwiregain gain vss 2f
cwiresetn setn vss 2f
cwireset set vss 2f
cwiresetp setp vss 2f
cwireclear clear vss 2f
cwireclearp clearp vss 2f
cwirestate state vss 2f
cwirestatep statep vss 2f
cwirestateb stateb vss 2f
* the well entries stand for the floating wells of the input pairs
cwelltail tail    vss     10f
cwellservo servotail vss  10f
cwellcomp comptail vss    10f
.ends ubit
