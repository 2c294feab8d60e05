* logab_bias: bias generator fed by the 5 uA bench reference at iref (sunk from vdd).
* Each gate comes from a replica of the device it biases, except the core's cascode
* diodes, which were sized by simulation and are checked over the corners by the benches.
.subckt logab_bias vdd vss vddl ret iref ndac ndcas nhv pcas ncas fcas vpb
* reference input: 5 uA into five equal NMOS units
XN0a iref iref vss vss sg13_hv_nmos w=2u l=10u          ; 1 uA unit of the reference diode (5 in parallel); L 10 um for a mirror ratio that holds across the rails
XN0b iref iref vss vss sg13_hv_nmos w=2u l=10u          ; reference unit
XN0c iref iref vss vss sg13_hv_nmos w=2u l=10u          ; reference unit
XN0d iref iref vss vss sg13_hv_nmos w=2u l=10u          ; reference unit
XN0e iref iref vss vss sg13_hv_nmos w=2u l=10u          ; reference unit
* 1 uA sinks, one unit each
XN1 pref iref vss vss sg13_hv_nmos w=2u l=10u           ; 1 uA into the PMOS reference diode
XN2 pcas iref vss vss sg13_hv_nmos w=2u l=10u           ; 1 uA through the pcas diode
XN3 fcas iref vss vss sg13_hv_nmos w=2u l=10u           ; 1 uA through the fcas diode
* PMOS reference: 1 uA in two 0.5 uA units
XP0a pref pref vdd vdd sg13_hv_pmos w=2u l=10u          ; 0.5 uA unit of the PMOS reference diode
XP0b pref pref vdd vdd sg13_hv_pmos w=2u l=10u          ; 0.5 uA unit
XP1a ncas pref vdd vdd sg13_hv_pmos w=2u l=10u          ; 1 uA (two units) through the ncas diode
XP1b ncas pref vdd vdd sg13_hv_pmos w=2u l=10u          ; second unit
XP2  ndac pref vdd vdd sg13_hv_pmos w=2u l=10u          ; 0.5 uA into the DAC unit replica
XP3  ndcas pref vdd vdd sg13_hv_pmos w=2u l=10u         ; 0.5 uA through the ndcas diode
XP4  nhv pref vdd vdd sg13_hv_pmos w=2u l=10u           ; 0.5 uA through the nhv stack
* cascode gate diodes of the core (hv, biased at 1 uA; W/L set by simulation so that
* the bottom units of each mirror sit ~0.25 V into saturation at typical)
XDP pcas pcas vdd vdd sg13_hv_pmos w=2u l=7u            ; pcas: vdd - 1.16 V at 1 uA (tt), 1.22 V (slow_cold): PMOS x10 bottoms at Vds 0.34 V for Vdsat 0.21 V (slow_cold), 0.38 / 0.24 V (slow_hot); W/L 2/7 picked by simulation
XDF fcas fcas vdd vdd sg13_hv_pmos w=1u l=4u            ; fcas: vdd - 1.18 V at 1 uA (tt): the long fold units need ~0.28 V
XDN ncas ncas vss vss sg13_hv_nmos w=1u l=10u           ; ncas: vss + 1.07 V at 1 uA (tt): bottom units ~0.3 V
* DAC unit replica: unit + LV cascode, diode taken at the cascode's drain
XRC ndac ndcas rr vss sg13_lv_nmos w=2u l=1u            ; replica of the unit's LV cascode
XRU rr ndac vss vss sg13_lv_nmos w=2u l=24u             ; replica of the DAC unit (equal to XU0a in logab_dac): 0.5 uA sets ndac
* ndcas: one long LV diode at 0.5 uA
XDC ndcas ndcas vss vss sg13_lv_nmos w=0.5u l=20u       ; ndcas 0.57 V at 0.5 uA (slow_cold), 0.50 V (fast_hot): unit Vds 0.24 / 0.30 V for its Vdsat 0.18 / 0.22 V
* nhv: HV diode on an LV diode at 0.5 uA
XDH1 nhv nhv nh1 vss sg13_hv_nmos w=1u l=12u           ; hv diode: nhv 1.55 V (slow_cold) .. 1.33 V (fast_hot), nsum 0.61 .. 0.55 V: the units' LV cascodes keep Vds >= 0.25 V
XDH2 nh1 nh1 vss vss sg13_lv_nmos w=2u l=24u            ; lv diode, a unit's Vgs (equal to the unit)
* decoupling of the core's cascode gates: each mirror's turn-on and turn-off kicks its
* cascode gates through Cgs of 11 wide cascodes (~1 pF); about 1 pF of gate capacitance
* on each line holds it (a 1 uA diode alone recovers in ~50 ns), and gives the
* simulator a defined node at the edges
XKP vdd pcas vdd vdd sg13_hv_pmos w=10u l=10u ng=1 m=2     ; MOS capacitor, 200 um2 at ~4 fF/um2 (hv oxide): 0.8 pF to vdd
XKF vdd fcas vdd vdd sg13_hv_pmos w=10u l=10u ng=1 m=2     ; MOS capacitor, 0.8 pF to vdd
XKN vss ncas vss vss sg13_hv_nmos w=10u l=10u ng=1 m=2     ; MOS capacitor, 0.8 pF to vss
* reference filter: the 5 uA input node is high-impedance (1/gm ~13 kOhm of the diode)
* and takes kicks from the switched cascode lines through the mirrors' Cgd
XKI vss iref vss vss sg13_hv_nmos w=10u l=10u ng=1 m=8     ; MOS capacitor, 800 um2: 3.2 pF to vss, tau ~40 ns with the diode
* decoupling of the DAC bias lines: each diode above runs at 0.5 uA (1/gm ~100 kOhm)
* and every bit switch kicks ndcas through its passes; the DAC unit gates hang on ndac
XKA vddl ndac vddl vddl sg13_lv_pmos w=10u l=10u ng=1 m=1  ; MOS capacitor, 100 um2 thin oxide (~1.2 pF), inverted (Vgs -0.8 V); the 30 unit gates add ~10 pF
XKC vddl ndcas vddl vddl sg13_lv_pmos w=10u l=10u ng=1 m=1 ; MOS capacitor, ~1.2 pF, inverted (Vgs about -0.6 V)
XKH vss nhv vss vss sg13_hv_nmos w=10u l=10u ng=1 m=2      ; MOS capacitor, 0.8 pF (nhv is ~1.15 V above vss, above vddl)
* vpb: gate of the upper level shifters' PMOS cascodes, a subthreshold diode below ret
XN4 vpb iref vss vss sg13_hv_nmos w=1u l=20u            ; 0.25 uA, a quarter of a reference unit
XDB vpb vpb ret ret sg13_hv_pmos w=100u l=0.5u ng=10    ; W/L 200 against the cascodes' 1: deep subthreshold, so they leak about 1 nA at ret
XKB vss vpb vss vss sg13_hv_nmos w=10u l=10u ng=1       ; MOS capacitor, 0.46 pF: holds vpb against the cascodes' edges
.ends logab_bias
