* Lab 5 reference: the first integrator of the 2-1 modulator, fully differential and
* bottom-plate sampled (docs/system.md; README.md gives each choice).
* Pins: inp inn outp outn xp xn vcm vrefp vrefn iref phi1 phi1d phi2 phi2d d vdd vdd_sw vss
*   xp, xn  the summing nodes (Ci's top plate, S4, the OTA's input): out for the benches only
*   vdd     the OTA's supply (i_ota); vdd_sw the switches' drivers and the DAC's logic
*   d       the comparator's bit for the next phi2: d = 1 puts the p side on vrefp
* vod = outp - outn moves by (Cs / Ci) (vin - vdac) each cycle (non-inverting).
.subckt integ inp inn outp outn xp xn vcm vrefp vrefn iref phi1 phi1d phi2 phi2d d vdd vdd_sw vss
* lab 2's OTA: inp raises outp, so the p path's summing node xp is its inn; cms tied to cmg
XOTA xn xp outp outn vcm iref phi1 phi2 cm cm vdd vss ota
* S1: lab 1's compensated switch, in -> Cs bottom plate, on phi1d
XS1p inp cbp phi1d vdd_sw vss sw_comp
XS1n inn cbn phi1d vdd_sw vss sw_comp
* S2: Cs top plate -> vcm on phi1 (opens first: bottom-plate sampling)
XS2p ctp phi1 vcm vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
XS2n ctn phi1 vcm vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
* S4: Cs top plate -> the summing node on phi2
XS4p ctp phi2 xp vss sg13_hv_nmos w=12u l=0.6u ng=2 m=1
XS4n ctn phi2 xn vss sg13_hv_nmos w=12u l=0.6u ng=2 m=1
* DAC: Cs bottom plate -> vrefp (pmos) or vrefn (nmos) on phi2d, as d says
*   a = d.phi2d, b = db.phi2d; ab, bb their complements
XDPp cbp ab vrefp vdd_sw sg13_hv_pmos w=24u l=0.6u ng=3 m=1
XDNp cbp b vrefn vss sg13_hv_nmos w=12u l=0.6u ng=2 m=1
XDPn cbn bb vrefp vdd_sw sg13_hv_pmos w=24u l=0.6u ng=3 m=1
XDNn cbn a vrefn vss sg13_hv_nmos w=12u l=0.6u ng=2 m=1
* DAC logic on vdd_sw: db = not d; ab = nand(d, phi2d); a = not ab; bb = nand(db, phi2d); b = not bb
XLDn db d vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XLDp db d vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLA1 ab d na vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLA2 na phi2d vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLA3 ab d vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLA4 ab phi2d vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLAn a ab vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XLAp a ab vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLB1 bb db nb vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLB2 nb phi2d vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLB3 bb db vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLB4 bb phi2d vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLBn b bb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XLBp b bb vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* Cs 1 pF (2 units) and Ci 2 pF (4 units) of 0.5 pF; the top plate (first node, TopMetal1)
* on the summing-node side, the bottom plate (Metal5) on the driven side
XCsp ctp cbp cap_cmim w=18.2u l=18.2u m=2
XCsn ctn cbn cap_cmim w=18.2u l=18.2u m=2
XCip xp outp cap_cmim w=18.2u l=18.2u m=4
XCin xn outn cap_cmim w=18.2u l=18.2u m=4
* dummies: the ring of 14 dummy units around the Cs/Ci array in the layout (same size as the
* units, corners left out), both plates on vss
XCD vss vss cap_cmim w=18.2u l=18.2u m=14
.ends integ
