* logab_fold: sg13_hv PMOS cascode current mirror 1:1, folding DAC_C's sink current at
* fin into a source current at fout, which feeds the NMOS x10 input.
* Wide-swing connection as in the PMOS x10: the bottom gates are tied to fin.
* The fold has no switch (second stage, design review R10): it runs whenever DAC_C
* runs, from one tick before the cathodic phase, and stops with it; its gate line is
* never pulled to a rail, and the NMOS x10 switches the phase at its output.
* Ports: vdd fin fout fcas
.subckt logab_fold vdd fin fout fcas
XMB0 xin fin vdd vdd sg13_hv_pmos w=40u l=10u ng=4     ; input bottom: 400 um2: 4.5 mV.um / 20 um = 0.23 mV x gm/Id ~7 = 0.16 % a device, 0.22 % for the pair (plan budget 0.35 %); long L, headroom here is not critical
XMC0 fin fcas xin vdd sg13_hv_pmos w=40u l=2u ng=4     ; input cascode: L 2 um for output resistance (its output sees ~2 V more Vds than the input), W/L 20
XMB1 xo fin vdd vdd sg13_hv_pmos w=40u l=10u ng=4      ; output bottom, equal to XMB0
XMC1 fout fcas xo vdd sg13_hv_pmos w=40u l=2u ng=4     ; output cascode, equal to XMC0
.ends logab_fold
