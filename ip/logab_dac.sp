* logab_dac: 4-bit binary-weighted NMOS current-steering DAC, 0..7.5 uA in 0.5 uA steps.
* 1 + 2 + 4 + 8 equal sg13_lv units, each with two LV cascodes: XC to the summed node nsum
* (gate g_k) and XD to vddl (gate gd_k, the dump). While the DAC runs, every unit conducts
* and a bit steers its units' current to nsum (d_k high) or to the dump (d_k low), so each
* unit's drain s stays at its operating point and the cascode that is off sees
* Vgs = -Vds(unit), about -0.25 V. Every unit gate stays on ndac: the code never charges
* unit gates (15 units of 48 um2 of thin oxide would take ~9 pF from the 0.5 uA ndac line).
* Why the dump (design review R13, doc/design-notes.md): with an off bit's cascode gate at
* vss and its unit on, the unit held s at vss, so the off cascode sat at Vgs = 0 and Vds
* ~0.4 V; at fast_hot each leaked 8.8 nA into nsum, 14 of them 0.12 uA at code 1, which the
* x10 mirror made 1.25 uA (0.25 LSB, code-1 step 6.33 uA).
* The summed node nsum sits under one sg13_hv NMOS cascode (gate nhv), which keeps every
* LV device below 1.2 V while out swings up to vdd.
* Logic: the DAC runs while any bit is set (en = d3 | d2 | d1 | d0, made here): the
* sequencer gives the code from one tick before its phase to the phase's end and 0
* otherwise, so no separate enable is needed. With every bit low both cascodes of every
* unit are off (no dump current in idle) and the clamp XCL holds nsum at vddl.
*
* Integration rule (design review R11; the layout of the DACs and the bias is the
* integrator's): the DAC units set the charge balance through their vss, and the NMOS x10
* returns 82.5 uA more into vss in the cathodic phase than in the anodic one, so every
* ohm that the NMOS x10 return shares with the path from the bias replica (XRU/XRC in
* logab_bias) to DAC_C's units moves the imbalance by about 0.13 % with a fixed sign.
*  1. Place the bias replica XRU/XRC beside the DAC units, in the same array.
*  2. Interleave the units of DAC_A and DAC_C (ABAB... along the row, the replica in the
*     middle), so that a gradient in Vth or in vss moves both DACs alike.
*  3. Give the two DACs and the replica their own local vss bus (wide metal, both DACs
*     and the replica on it) and join it to the channel's vss at one point, away from the
*     NMOS x10 source rail, so that no output current flows in the local bus.
*  4. Keep ndac and ndcas as short runs over the array, shielded from the switched
*     cascode gate lines g_k and gd_k.
* Ports: out vss vddl ndac ndcas nhv d3 d2 d1 d0
.subckt logab_dac out vss vddl ndac ndcas nhv d3 d2 d1 d0
* output cascode
XMH out nhv nsum vss sg13_hv_nmos w=10u l=1u ng=2      ; HV cascode: W/L 10 keeps nsum ~0.55 V above vss at 7.5 uA (slow_cold 0.61, fast_hot 0.55 V); L 1 um for output resistance
* bit 0: 1 unit
XU0a  s0a ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit 0.5 uA: 48 um2 at gm/Id ~10 (slow_cold; 17 at 2u/6u): 0.59 % sigma a unit, 0.15 % for 15, 0.23 % the pair (mcterms, slow_cold); 2 um wide (per-instance W draw)
XC0a  nsum g0 s0a vss sg13_lv_nmos w=2u l=1u            ; cascode to nsum: shields the unit's Vds from nsum; Vds(unit) 0.24 V for Vdsat 0.18 V (slow_cold), 0.30 / 0.22 V (fast_hot)
XD0a  vddl gd0 s0a vss sg13_lv_nmos w=2u l=1u           ; dump cascode, equal to XC: takes the unit's current to vddl while its bit is low
* bit 1: 2 units
XU1a  s1a ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC1a  nsum g1 s1a vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD1a  vddl gd1 s1a vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU1b  s1b ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC1b  nsum g1 s1b vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD1b  vddl gd1 s1b vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
* bit 2: 4 units
XU2a  s2a ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC2a  nsum g2 s2a vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD2a  vddl gd2 s2a vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU2b  s2b ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC2b  nsum g2 s2b vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD2b  vddl gd2 s2b vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU2c  s2c ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC2c  nsum g2 s2c vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD2c  vddl gd2 s2c vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU2d  s2d ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC2d  nsum g2 s2d vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD2d  vddl gd2 s2d vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
* bit 3: 8 units
XU3a  s3a ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC3a  nsum g3 s3a vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD3a  vddl gd3 s3a vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU3b  s3b ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC3b  nsum g3 s3b vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD3b  vddl gd3 s3b vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU3c  s3c ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC3c  nsum g3 s3c vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD3c  vddl gd3 s3c vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU3d  s3d ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC3d  nsum g3 s3d vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD3d  vddl gd3 s3d vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU3e  s3e ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC3e  nsum g3 s3e vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD3e  vddl gd3 s3e vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU3f  s3f ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC3f  nsum g3 s3f vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD3f  vddl gd3 s3f vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU3g  s3g ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC3g  nsum g3 s3g vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD3g  vddl gd3 s3g vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
XU3h  s3h ndac vss vss sg13_lv_nmos w=2u l=24u          ; unit, equal to XU0a
XC3h  nsum g3 s3h vss sg13_lv_nmos w=2u l=1u            ; its cascode to nsum, equal to XC0a
XD3h  vddl gd3 s3h vss sg13_lv_nmos w=2u l=1u           ; its dump cascode, equal to XD0a
* off-state clamp: with every bit low every LV cascode is off and nsum would float on leakage;
* the clamp holds it at vddl (LV devices at nsum see at most 1.2 V). A floating nsum
* made the transient stop with 'timestep too small' at phase edges (doc/design-notes.md)
XCL nsum en vddl vddl sg13_hv_pmos w=1u l=0.45u          ; off (Vgs 0) while the DAC runs: hv for its low leakage into nsum; on (Vgs -1.2 V) when every bit is low
* en = OR of the bits: a NOR4 and an inverter on vddl/vss, sg13_hv so that the series
* PMOS stack's inner nodes may be kicked past the rails without overstress (an LV NAND
* stack node was kicked 0.15 V below vss in the first cut: doc/design-notes.md)
XNO0 enb d0 vss vss sg13_hv_nmos w=0.5u l=0.45u         ; NOR4 pull-down, bit 0; speed is no concern (the code leads its phase by a tick)
XNO1 enb d1 vss vss sg13_hv_nmos w=0.5u l=0.45u         ; NOR4 pull-down, bit 1
XNO2 enb d2 vss vss sg13_hv_nmos w=0.5u l=0.45u         ; NOR4 pull-down, bit 2
XNO3 enb d3 vss vss sg13_hv_nmos w=0.5u l=0.45u         ; NOR4 pull-down, bit 3
XPO0 enb d0 no1 vddl sg13_hv_pmos w=2u l=0.45u          ; NOR4 series pull-up: 4x wider than the pull-downs for a stack of four
XPO1 no1 d1 no2 vddl sg13_hv_pmos w=2u l=0.45u          ; NOR4 series pull-up
XPO2 no2 d2 no3 vddl sg13_hv_pmos w=2u l=0.45u          ; NOR4 series pull-up
XPO3 no3 d3 vddl vddl sg13_hv_pmos w=2u l=0.45u         ; NOR4 series pull-up
XIN en enb vss vss sg13_hv_nmos w=0.5u l=0.45u          ; inverter: en drives XCL's gate
XIP en enb vddl vddl sg13_hv_pmos w=1u l=0.45u          ; inverter
* bit switches: g_k = ndcas when d_k; gd_k = ndcas when the DAC runs and d_k is low; else vss
XS0 g0 gd0 vddl vss ndcas d0 enb logab_dac_sw
XS1 g1 gd1 vddl vss ndcas d1 enb logab_dac_sw
XS2 g2 gd2 vddl vss ndcas d2 enb logab_dac_sw
XS3 g3 gd3 vddl vss ndcas d3 enb logab_dac_sw
.ends logab_dac

* One bit's cascode-gate switch. g joins ndcas through an NMOS pass (gate d), and an NMOS
* pull-down (gate db) holds it at vss when the bit is low. gd (the dump cascodes) joins
* ndcas through an NMOS pass gated by dk = NOR(d, enb) = the DAC runs and the bit is low,
* and two parallel NMOS pull-downs (gates d and enb) hold it at vss otherwise, so a pass
* and a pull-down of one line are never on together. No series stack node on g or gd.
* Minimum-size LV devices: each line drives at most eight 2 um2 cascode gates.
.subckt logab_dac_sw g gd vddl vss ndcas d enb
XNI  db d vss vss sg13_lv_nmos w=0.5u l=0.13u            ; bit inverter
XPI  db d vddl vddl sg13_lv_pmos w=0.5u l=0.13u          ; bit inverter
XPA1 g d ndcas vss sg13_lv_nmos w=1u l=0.13u             ; pass: Vgs 0.8 V when on, ~10 kOhm into 16 fF of gates
XPD1 g db vss vss sg13_lv_nmos w=1u l=0.13u              ; pull-down when the bit is 0
* dk = NOR(d, enb): sg13_hv like the DAC's NOR4, so that its series PMOS node may be kicked past vddl
XKN1 dk d vss vss sg13_hv_nmos w=0.5u l=0.45u            ; NOR2 pull-down, bit
XKN2 dk enb vss vss sg13_hv_nmos w=0.5u l=0.45u          ; NOR2 pull-down, DAC idle
XKP1 dk1 d vddl vddl sg13_hv_pmos w=1u l=0.45u           ; NOR2 series pull-up: 2x wider than the pull-downs for a stack of two
XKP2 dk enb dk1 vddl sg13_hv_pmos w=1u l=0.45u           ; NOR2 series pull-up
XPA2 gd dk ndcas vss sg13_lv_nmos w=1u l=0.13u           ; dump pass, equal to XPA1
XPD2 gd d vss vss sg13_lv_nmos w=1u l=0.13u              ; dump pull-down while the bit is 1
XPD3 gd enb vss vss sg13_hv_nmos w=0.5u l=0.45u          ; dump pull-down while the DAC is idle (no dump current in idle); sg13_hv: enb overshoots to 1.33 V for ~1 ns when the code rises (NOR4 Miller kick)
.ends logab_dac_sw
