* Lab 1 reference: three input switches around the same main device SW (sg13_hv_nmos 6/0.6 um,
* in -> out, body vss), each a cell with pins in out phi vdd vss (phi high = on; sw_plain has no
* vdd: it draws nothing). Each cell has a supply pin of its own on the top. README.md,
* sections 1 and 2, gives each circuit and each size; every device stays within 3.3 V.
.subckt switches vdd_boot vdd_comp vss phi in_plain out_plain in_boot out_boot in_comp out_comp
XPLAIN in_plain out_plain phi vss sw_plain
XBOOT in_boot out_boot phi vdd_boot vss sw_boot
XCOMP in_comp out_comp phi vdd_comp vss sw_comp
.ends switches

* plain: the gate on the clock; dead above VDD - Vt(vin)
.subckt sw_plain in out phi vss
XSW in phi out vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
.ends sw_plain

* bootstrapped: Cb charged to VDD while off, put between the input and the gate while on
.subckt sw_boot in out phi vdd vss
* clock: phidd = phi delayed ~1 ns (0.6..1.4 ns over the corners); ten = phi AND phidd (late
* on, early off); n7 = phi OR phidd (early up, late down): source of M7 and gate of M9a
* XI2, XI3 at L = 1 um (were 2 um), in both cells: their slow edges' crowbar and the wiring on
* x2, x3 cost 0.15 uA of idd_boot after layout (2.03 -> 1.89 uA at tt) and 2 ns of ton_boot at
* ss (5.9 -> 3.7 ns); ten still rises 0.25..0.7 ns (pre-layout; 0.5..1.6 ns after layout) after
* g has reached 0.8 VDD
XI1n phib phi vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XI1p phib phi vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XI2n x2 phib vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XI2p x2 phib vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XI3n x3 x2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XI3p x3 x2 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XI4n phidd x3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XI4p phidd x3 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XNA1 tenb phi na vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XNA2 na phidd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XNP1 tenb phi vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XNP2 tenb phidd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XIEn ten tenb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XIEp ten tenb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XOR1 n7b phi vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XOR2 n7b phidd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XOP1 no phi vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XOP2 n7b phidd no vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XI7n n7 n7b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XI7p n7 n7b vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
* main switch
XSW in g out vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
* bootstrap cap
XCB t b cap_cmim w=18u l=18u m=1
XMC vdd g t t sg13_hv_pmos w=1u l=0.4u ng=1 m=1
* MBd 1 um (was 2): b falls slower at turn-off, so g and p follow it; M9b's |Vgs| at ssc
* 3.254 -> 3.12 V (pre-layout)
XMBd b tenb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XTGn in ten b vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XTGp in tenb b vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XMPT t p g t sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* M5 2 um (was 0.5) and M9a 0.5 um (was 1): at turn-off M5 lifts p (MPT off) before M7
* has drawn t's charge through MPT into n7, and at turn-on M9a's fight with M5 is shorter:
* idd_boot after layout 1.99 -> 1.85 uA at ffh, its worst corner
XM5 vdd g p t sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM9a p n7 b vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM9b p g b vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM7 g vdd n7 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends sw_boot

* body-effect-compensated: gate = in + VDD + (Vgs of MD at the input - Vgs of MD at ground)
.subckt sw_comp in out phi vdd vss
* clock: phidd = phi delayed ~1 ns (0.6..1.4 ns over the corners); ten = phi AND phidd (late
* on, early off); n7 = phi OR phidd (early up, late down): source of M7 and gate of M9a
* XI2, XI3 at L = 1 um (were 2 um), in both cells: their slow edges' crowbar and the wiring on
* x2, x3 cost 0.15 uA of idd_boot after layout (2.03 -> 1.89 uA at tt) and 2 ns of ton_boot at
* ss (5.9 -> 3.7 ns); ten still rises 0.25..0.7 ns (pre-layout; 0.5..1.6 ns after layout) after
* g has reached 0.8 VDD
XI1n phib phi vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XI1p phib phi vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XI2n x2 phib vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XI2p x2 phib vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XI3n x3 x2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XI3p x3 x2 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XI4n phidd x3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XI4p phidd x3 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XNA1 tenb phi na vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XNA2 na phidd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XNP1 tenb phi vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XNP2 tenb phidd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XIEn ten tenb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XIEp ten tenb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XOR1 n7b phi vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XOR2 n7b phidd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XOP1 no phi vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XOP2 n7b phidd no vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XI7n n7 n7b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XI7p n7 n7b vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XSW in g out vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
* domain 1: floating supply t1 = in + vdd, feeds MP
XCB1 t1 b1 cap_cmim w=25.8u l=25.8u m=1
XMC1 vdd g t1 t1 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMBd1 b1 tenb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XTGn in ten b1 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XTGp in tenb b1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XMP y b1 t1 t1 sg13_hv_pmos w=1u l=10u ng=1 m=1
* MD: diode, source at b1 (= in when on, 0 when off)
XMD y y b1 vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
* Ck: couples y to b1 at turn-on (keeps MP's Vds and MC1's Vgs below 3.3 V)
XCK y b1 cap_cmim w=7u l=7u m=1
* domain 2: level shift cap t2-y charged to vdd - Vgs(MD at vsb=0)
XCB2 t2 y cap_cmim w=18u l=18u m=1
* MC2 0.5 um, MPT 1 um, M7 1 um (were 1, 2, 2): less junction and gate capacitance on g and
* t2, which MP must lift with y at VDD 1.5 V (gmin15_comp after layout 480 -> 506 uS at ss)
XMC2 vdd g t2 t2 sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
XMPT t2 p g t2 sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM5 vdd g p t2 sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
* start pulse pls = phi AND NOT phidd pulls p to ground through a cascode (M9c, gate vdd)
XPN1 pls phib vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPN2 pls phidd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XPP1 pno phib vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XPP2 pls phidd pno vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XM9c p vdd n9c vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM9a n9c pls vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
* M9b holds MPT's gate p at q, the input, while on (it was tied to y). Tied to y, the start pulse
* pulled y (Cb2's bottom plate) from VR to ~0.1 V at every turn-on and p's own charge came from y,
* both refilled by MP alone (~1 uA at VDD 1.5 V): after layout the gate never rose (gmin15_comp
* 1.4 uS at tt) and MP saw t1 - y = 3.50 V at turn-on. q is tied to the input by TQn (on while
* phidd is high) and TQp (gate pls: on except during the start pulse), so never during the pulse
* (no path from the input to the pulse's ground) and always while b1 falls at turn-off: p stays
* at the input and MPT's |Vgs| stays within SW's own (p on b1 instead reached 3.59 V at turn-off).
* q tied while off also keeps it from floating (a floating q stopped ngspice's operating point on
* the extracted netlist).
XM9b p g q vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XTQn in phidd q vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XTQp in pls q vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM7 g vdd n7 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends sw_comp
