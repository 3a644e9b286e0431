* Lab 2 reference: a fully differential folded-cascode OTA with a switched-capacitor CMFB and its
* own bias from one reference current (README.md, sections 1 and 2, give each choice and size).
* Pins: inp inn outp outn vcm iref phi1 phi2 cms cmg vdd vss
*   iref  the bench sinks 5 uA into it from its own supply (MNB0's diode: vbn = v(iref))
*   vcm   the CMFB's target for the outputs' common mode (1.35 V)
*   phi1, phi2  the integrator's non-overlapping phases: they clock the CMFB
*   cms   the CMFB capacitors' sense node; cmg the gates of the CMFB's sinks. One node in use
*         (the integrator ties them); brought out so that a bench can break the CM loop there
* inp raises outp. Every device is sg13_hv (3.3 V); no node leaves 0..VDD. Finger widths stay
* within the model's 10 um (M1, M2: 12 fingers of 10 um; the cascodes 7 um).
.subckt ota inp inn outp outn vcm iref phi1 phi2 cms cmg vdd vss
* bias: the reference into MNB0 (vbn), mirrored into three 1.25 uA branches
XMNB0 iref iref vss vss sg13_hv_nmos w=8u l=4u ng=1 m=2
XMNB1 vbp  iref vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
XMPB1 vbp  vbp  vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMPB2 vbnc vbp  vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XMNB3 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=5u ng=1 m=1
XMNB2 vbpc iref vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
XMPB3 vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 m=1
* tail (14 units of 2.5 uA) and the pmos input pair, its bulk on its common source
XMPT  cs   vbp  vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=14
XM1   fn   inp  cs  cs  sg13_hv_pmos w=120u l=0.5u ng=12 m=1
XM2   fp   inn  cs  cs  sg13_hv_pmos w=120u l=0.5u ng=12 m=1
* folding sinks: 12 units on vbn, 2 on the CMFB's cmg, per side
XMNBp fp   iref vss vss sg13_hv_nmos w=8u l=4u ng=1 m=12
XMNBn fn   iref vss vss sg13_hv_nmos w=8u l=4u ng=1 m=12
XMNCp fp   cmg  vss vss sg13_hv_nmos w=8u l=4u ng=1 m=2
XMNCn fn   cmg  vss vss sg13_hv_nmos w=8u l=4u ng=1 m=2
* cascodes and the top sources (7 units per side)
XMNKp outp vbnc fp vss sg13_hv_nmos w=28u l=1u ng=4 m=1
XMNKn outn vbnc fn vss sg13_hv_nmos w=28u l=1u ng=4 m=1
XMPKp outp vbpc tp vdd sg13_hv_pmos w=56u l=1u ng=8 m=1
XMPKn outn vbpc tn vdd sg13_hv_pmos w=56u l=1u ng=8 m=1
XMPSp tp   vbp  vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=7
XMPSn tn   vbp  vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=7
* dummies at the ends of the matched rows (the layout's, README.md section 11): every terminal on the
* row's rail, so each is off; drawn here so that LVS pairs them
XMDQ cs  cs  cs  cs  sg13_hv_pmos w=10u l=0.5u ng=1 m=4
XMDT vdd vdd vdd vdd sg13_hv_pmos w=8u l=2u ng=1 m=4
XMDN vss vss vss vss sg13_hv_nmos w=8u l=4u ng=1 m=8
* SC CMFB: Cc senses each output on cms; Csc is charged to vcm - vbn in phi1 and put between
* its output and cms in phi2, so that in steady state vocm - cms = vcm - vbn. Each cap_cmim's
* first node is its top plate (TopMetal1), as the layout draws it: LVS compares the plates
XCcp outp cms cap_cmim w=7u l=7u m=1
XCcn outn cms cap_cmim w=7u l=7u m=1
XCsp ap bp cap_cmim w=5u l=5u m=1
XCsn an bn cap_cmim w=5u l=5u m=1
XS1p ap phi1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XS1n an phi1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XS2p bp phi1 iref vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XS2n bn phi1 iref vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* S3: a transmission gate (the output swings to 2.05 V); S4 small (its charge moves the CM)
XS3p ap phi2 outp vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XS3n an phi2 outn vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XS3pp ap phi2b outp vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XS3pn an phi2b outn vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XS4p bp phi2 cms vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XS4n bn phi2 cms vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XIP phi2b phi2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XIN phi2b phi2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends ota
