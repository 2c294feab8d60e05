* logab_lvshift: level shifter, vss..vddl (vddl = vss + 1.2 V) to vss..vdd (2.7..3.3 V).
* out follows in (out = vdd when in = vddl); outb is its complement. Both outputs
* drive about 0.5 pF of sg13_hv gate lines. No static current: every path from
* a supply to vss holds an off device in either state.
*
* in --+--------------------------------- MN1 (pulls xb low)
*      '-- inverter on vddl/vss -- inb -- MN2 (pulls x low)
* MP1/MP2 cross-coupled on vdd: x high when in high; xb its complement.
* MK1/MK2 cross-coupled keepers hold whichever node is low.
* out = inverter(xb), outb = inverter(x): the 0.5 pF loads never slow the latch,
* so the input pair only has to beat two small PMOS.
*
* Ratio: at the flip, MN (Vgs = 1.2 V) fights MP with |Vgs| = 2*vdd, 2.7 V at
* ss/1.35 V and 3.3 V at ff/1.65 V. Per um, sg13_hv nmos L=0.45u at Vgs 1.2 V
* gives 44 uA (ss, 0 C) .. 63 uA (ff, 70 C); sg13_hv pmos L=1u at full drive 54 .. 86 uA.
* MN 4u/0.45u against MP 0.5u/1u is a ratio of 5.9 (ff, 70 C) .. 6.5 (ss, 0 C).

.subckt logab_lvshift vdd vss vddl in out outb
* input inverter on vddl/vss, hv devices: thin-oxide LV devices leak 3 nA (gate
* tunnelling, ff/70 C) here, hv ones 0.1 nA; both are strong enough at 1.2 V
XMIP inb in vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 m=1   ; min hv L; 2 um so MN2 turns on fast: out's fall lags its rise by 1.8 ns at most
XMIN inb in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1  ; min hv L; only discharges MN2's gate (about 8 fF)
* input pair, gates at most 1.2 V above vss, drains up to 2*vdd (hv)
XMN1 xb in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1     ; minimum hv L for drive; W gives 6x the current of MP2 at slow_cold and fast_hot
XMN2 x inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1     ; same as MN1: equal pull-down on both sides
* cross-coupled loads, gates see up to 2*vdd = 3.3 V (hv limit)
XMP1 x xb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 m=1       ; weak on purpose (near min W, long L): MN2 wins by 6x; still charges x (about 10 fF) in ns
XMP2 xb x vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 m=1       ; same as MP1
* keepers: hold the low node while the input pair hands over. Without them xb
* floats between MN1 turning off and MP2 turning on, and MN1's gate edge kicks it
* 90 mV below vss (3.39 V across MP2 and XMOP at fast_hot). Each is on only while
* the opposite node is high, so it never fights the pull-down that flips the latch.
XMK1 xb x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1      ; Vgs = 2*vdd holds xb within 15 mV of vss; off (x < Vth) before MP2 has to lift xb
XMK2 x xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1      ; same as MK1
* output inverters on vdd/vss into 0.5 pF each
XMOP out xb vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 m=1     ; min hv pmos L; 3x the NMOS width to match its pull-up to the pull-down
XMON out xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1    ; about 0.45 mA at ss: 0.5 pF falls in ns
XMBP outb x vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 m=1     ; same as XMOP
XMBN outb x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1    ; same as XMON
.ends logab_lvshift
