* logab_dac: 4-bit binary-weighted NMOS current DAC, 0..7.5 uA in 0.5 uA steps.
* 1 + 2 + 4 + 8 equal sg13_lv units, each with its own LV cascode; a bit turns its
* units on by switching their cascode gates between ndcas (on) and vss (off), while
* every unit gate stays on ndac. Switching the cascode, not the unit gate, leaves the
* ndac line undisturbed (no charge sharing with 15 unit gates at each edge); the
* plan's gate switching was changed for this reason (docs/design-notes.md).
* The summed node nsum sits under one sg13_hv NMOS cascode (gate nhv), which keeps every
* LV device below 1.2 V while out swings up to vdd.
* Logic: bit k is on when d_k is high (a pass and a pull-down a bit, on vddl/vss). The
* DAC runs while any bit is set: the sequencer gives the code from one tick before its
* phase to the phase's end and 0 otherwise, so no separate enable is needed. With every
* bit low the clamp XCL holds nsum at vddl (en = d3 | d2 | d1 | d0, made here).
* Ports: out vss vddl ndac ndcas nhv d3 d2 d1 d0
.subckt logab_dac out vss vddl ndac ndcas nhv d3 d2 d1 d0
* output cascode
XMH out nhv nsum vss sg13_hv_nmos w=10u l=1u ng=2      ; HV cascode: W/L 10 keeps nsum ~0.35 V above vss at 7.5 uA (tt); L 1 um for output resistance
* bit 0: one unit
XU0a  s0a ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit 0.5 uA: 12 um2 (plan: 11.5); at gm/Id ~16 about 1.8 % sigma a unit, 0.47 % for 15; 2 um wide (per-instance W draw)
XC0a  nsum g0 s0a vss sg13_lv_nmos w=2u l=1u            ; LV cascode of the unit: shields its Vds from nsum
* bit 1: two units
XU1a  s1a ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit, equal to XU0a
XU1b  s1b ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XC1a  nsum g1 s1a vss sg13_lv_nmos w=2u l=1u            ; its cascode, equal to XC0a
XC1b  nsum g1 s1b vss sg13_lv_nmos w=2u l=1u            ; its cascode
* bit 2: four units
XU2a  s2a ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU2b  s2b ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU2c  s2c ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU2d  s2d ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XC2a  nsum g2 s2a vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC2b  nsum g2 s2b vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC2c  nsum g2 s2c vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC2d  nsum g2 s2d vss sg13_lv_nmos w=2u l=1u            ; its cascode
* bit 3: eight units
XU3a  s3a ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU3b  s3b ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU3c  s3c ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU3d  s3d ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU3e  s3e ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU3f  s3f ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU3g  s3g ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XU3h  s3h ndac vss vss sg13_lv_nmos w=2u l=6u           ; unit
XC3a  nsum g3 s3a vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC3b  nsum g3 s3b vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC3c  nsum g3 s3c vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC3d  nsum g3 s3d vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC3e  nsum g3 s3e vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC3f  nsum g3 s3f vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC3g  nsum g3 s3g vss sg13_lv_nmos w=2u l=1u            ; its cascode
XC3h  nsum g3 s3h vss sg13_lv_nmos w=2u l=1u            ; its cascode
* off-state clamp: with every bit low every LV cascode is off and nsum would float on leakage;
* the clamp holds it at vddl (LV devices at nsum see at most 1.2 V). A floating nsum
* made the transient stop with 'timestep too small' at phase edges (docs/design-notes.md)
XCL nsum en vddl vddl sg13_hv_pmos w=1u l=0.45u          ; off (Vgs 0) while the DAC runs: hv for its low leakage into nsum; on (Vgs -1.2 V) when every bit is low
* en = OR of the bits: a NOR4 and an inverter on vddl/vss, sg13_hv so that the series
* PMOS stack's inner nodes may be kicked past the rails without overstress (an LV NAND
* stack node was kicked 0.15 V below vss in the first cut: docs/design-notes.md)
XNO0 enb d0 vss vss sg13_hv_nmos w=0.5u l=0.45u         ; NOR4 pull-down, bit 0; speed is no concern (the code leads its phase by a tick)
XNO1 enb d1 vss vss sg13_hv_nmos w=0.5u l=0.45u         ; NOR4 pull-down, bit 1
XNO2 enb d2 vss vss sg13_hv_nmos w=0.5u l=0.45u         ; NOR4 pull-down, bit 2
XNO3 enb d3 vss vss sg13_hv_nmos w=0.5u l=0.45u         ; NOR4 pull-down, bit 3
XPO0 enb d0 no1 vddl sg13_hv_pmos w=2u l=0.45u          ; NOR4 series pull-up: 4x wider than the pull-downs for a stack of four
XPO1 no1 d1 no2 vddl sg13_hv_pmos w=2u l=0.45u          ; NOR4 series pull-up
XPO2 no2 d2 no3 vddl sg13_hv_pmos w=2u l=0.45u          ; NOR4 series pull-up
XPO3 no3 d3 vddl vddl sg13_hv_pmos w=2u l=0.45u         ; NOR4 series pull-up
XIN en enb vss vss sg13_hv_nmos w=0.5u l=0.45u          ; inverter: en drives only XCL's gate
XIP en enb vddl vddl sg13_hv_pmos w=1u l=0.45u          ; inverter
* bit switches: g_k = ndcas when d_k, else vss
XS0 g0 vddl vss ndcas d0 logab_dac_sw
XS1 g1 vddl vss ndcas d1 logab_dac_sw
XS2 g2 vddl vss ndcas d2 logab_dac_sw
XS3 g3 vddl vss ndcas d3 logab_dac_sw
.ends logab_dac

* One bit's cascode-gate switch: g joins ndcas through an NMOS pass (gate d), and an
* NMOS pull-down (gate db) holds it at vss when the bit is low. No series stack node.
* Minimum-size LV devices: the switch drives at most eight 2 um2 cascode gates.
.subckt logab_dac_sw g vddl vss ndcas d
XNI  db d vss vss sg13_lv_nmos w=0.5u l=0.13u            ; bit inverter
XPI  db d vddl vddl sg13_lv_pmos w=0.5u l=0.13u          ; bit inverter
XPA1 g d ndcas vss sg13_lv_nmos w=1u l=0.13u             ; pass: Vgs 0.8 V when on, ~10 kOhm into 16 fF of gates
XPD1 g db vss vss sg13_lv_nmos w=1u l=0.13u              ; pull-down when the bit is 0
.ends logab_dac_sw
