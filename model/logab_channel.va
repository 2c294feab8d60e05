// logab_channel: behavioural model of one LOGAB stimulator channel (ip/logab_channel.sp).
//
// Ports as the transistor channel: vdd vss ret vddl iref elec cath_en anod_en short_en
// ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 grp2 grp3 grp4. Logic lines are read against vss, high
// at vlogic = V(vddl, vss); each is a smooth step at vlogic / 2.
//
// Equations (path p = c for cathodic, a for anodic):
//   code_p   = 8 b3 + 4 b2 + 2 b1 + b0                     (cc for c, ca for a)
//   kref     = V(iref, vss) / r_iref / iref_nom           (the bias follows the reference)
//   s_k      = step(grp_k), k = 2, 3, 4                    (range groups of 1, 3 and 5 units)
//   u        = 1 + s2 + 3 s3 + 5 s4                        (output units on: 10, 5, 2 or 1)
//   gr_p     = s2 s3 s4 gain_p + s2 s3 (1 - s4) gain_p_x5
//              + s2 (1 - s3) gain_p_x2 + (1 - s2) gain_p_x1 (the range's gain error)
//   I0_p     = code_p lsb (u / 10) (1 + gr_p) kref        (output at elec = ret)
//   h_c      = V(elec, vss),  h_a = V(vdd, elec)          (headroom left to the rail)
//   h0_c     = V(ret, vss),   h0_a = V(vdd, ret)          (headroom at elec = ret)
//   g_p      = the mirror's gate line: g_p + tg dg_p/dt = I0_p   (it settles in the
//              sequencer's one-tick lead, and holds through the output's turn-off edge)
//   I_p      = g_p (1 + lambda_p (h_p - h0_p)) knee(h_p; vk_p, nk_p)
//   knee(h)  = tanh((h / vk)^nk)^(1 / nk)                  (h taken as its smooth positive part)
//   e_p      = enable, delayed: e_p + tau_e de_p/dt = en_p, tau_e = ton_p / ln 2 while e_p
//              rises and toff_p / ln 2 while it falls, so its midpoint lags the enable's
//              by ton_p at turn-on and toff_p at turn-off
//   o_p      = output switch: o_p + tau_p do_p/dt = step(e_p - 1/2)
//   cathodic: I(elec -> vss) = I_c o_c;   anodic: I(vdd -> elec) = I_a o_a
// so a phase delivers I_p over its enable window less I_p (ton_p - toff_p): the path's
// edge charge (positive: the edges lose charge).
//   short:   I(elec -> ret) = V(elec, ret) / ron step(short_en)
//   supplies: I(vdd -> vss) = iq kref                    (bias, in idle)
//                           + (kin_c g_c + kin_a g_a) 10 / u   (DAC and mirror inputs while a
//                                                        DAC runs, whatever the range)
//                           + g_c (1 - o_c) + g_a (1 - o_a)   (each mirror's dump, while its
//                                                        DAC runs ahead of its phase)
//             I(vddl -> vss) = iql;
//             I(iref -> vss) = V(iref, vss) / r_iref  (the pin as a fixed resistance)
// Neither output conducts in idle (both enables low): no current but the short switch's,
// closed in idle, flows into elec.
//
// Continuous-time only (OpenVAF): the delays are filtered copies of the logic lines
// through ddt on internal nodes and smooth (tanh) thresholds; no cross, timer,
// transition, idtmod or absdelay. Each internal state node carries a 1 pF capacitance
// (cs) against ground and a conductance cs / tau towards its target, so its voltage
// (0..1 V, or amperes x 1e4 for the gate lines) follows the target with tau.
//
// Parameters per corner: model/logab_channel_params.inc, written by `make model`
// (python3 -m model.fit) from transistor runs of the channel.

`include "constants.vams"
`include "disciplines.vams"

module logab_channel(vdd, vss, ret, vddl, iref, elec, cath_en, anod_en, short_en,
                     ca3, ca2, ca1, ca0, cc3, cc2, cc1, cc0, grp2, grp3, grp4);
    inout vdd, vss, ret, vddl, iref, elec;
    input cath_en, anod_en, short_en, ca3, ca2, ca1, ca0, cc3, cc2, cc1, cc0, grp2, grp3, grp4;
    electrical vdd, vss, ret, vddl, iref, elec, cath_en, anod_en, short_en;
    electrical ca3, ca2, ca1, ca0, cc3, cc2, cc1, cc0, grp2, grp3, grp4;
    electrical gc, ga;     // gate lines: I0 x gscale, in volts
    electrical ec, ea;     // delayed enables, 0..1 V
    electrical oc, oa;     // output switches, 0..1 V

    // amplitude
    parameter real lsb      = 5e-6    from (0:inf);   // A: design LSB at the output (0.5 uA DAC unit x 10)
    parameter real gain_c   = 0.0     from (-1:inf);  // cathodic path gain error (DAC_C, fold, NMOS x10)
    parameter real gain_a   = 0.0     from (-1:inf);  // anodic path gain error (DAC_A, PMOS x10)
    parameter real gain_c_x5 = 0.0    from (-1:inf);  // the same at x5
    parameter real gain_a_x5 = 0.0    from (-1:inf);
    parameter real gain_c_x2 = 0.0    from (-1:inf);  // at x2
    parameter real gain_a_x2 = 0.0    from (-1:inf);
    parameter real gain_c_x1 = 0.0    from (-1:inf);  // at x1
    parameter real gain_a_x1 = 0.0    from (-1:inf);
    parameter real iref_nom = 5e-6    from (0:inf);   // A: the reference the gains are fitted at
    parameter real r_iref   = 184e3   from (0:inf);   // Ohm: iref pin to vss at the nominal reference
    // compliance
    parameter real vk_c     = 0.13    from (0:inf);   // V: knee scale of the NMOS x10 (cascode + bottom)
    parameter real nk_c     = 1.3     from [1:10];    // sharpness of the NMOS x10 knee (1: plain tanh)
    parameter real vk_a     = 0.13    from (0:inf);   // V: knee scale of the PMOS x10
    parameter real nk_a     = 1.3     from [1:10];    // sharpness of the PMOS x10 knee
    parameter real lambda_c = 0.0;                    // 1/V: relative output conductance, cathodic
    parameter real lambda_a = 0.0;                    // 1/V: relative output conductance, anodic
    // edges
    parameter real ton_c    = 5e-9    from (0:inf);   // s: turn-on delay, cathodic
    parameter real toff_c   = 5e-9    from (0:inf);   // s: turn-off delay, cathodic
    parameter real tau_c    = 3e-9    from (0:inf);   // s: output edge time constant, cathodic
    parameter real ton_a    = 5e-9    from (0:inf);   // s: turn-on delay, anodic
    parameter real toff_a   = 5e-9    from (0:inf);   // s: turn-off delay, anodic
    parameter real tau_a    = 3e-9    from (0:inf);   // s: output edge time constant, anodic
    parameter real tg       = 1e-6    from (0:inf);   // s: gate line settling after a code change
                                                      //    (short against the one-tick lead, long against the edges)
    // short switch
    parameter real ron      = 500     from (0:inf);   // Ohm: short switch on-resistance around elec = ret
    // supplies
    parameter real iq       = 5.5e-6  from [0:inf);   // A: vdd -> vss in idle, reference excluded
    parameter real iql      = 0.0     from [0:inf);   // A: vddl -> vss
    parameter real kin_c    = 0.2     from [0:inf);   // vdd -> vss per output ampere while DAC_C runs (DAC + fold)
    parameter real kin_a    = 0.1     from [0:inf);   // vdd -> vss per output ampere while DAC_A runs (DAC)
    // logic thresholds
    parameter real wlogic   = 0.02    from (0:0.5);   // width of a logic step, share of vlogic

    localparam real cs     = 1e-12;   // F: capacitance of each state node
    localparam real gscale = 1e4;     // V per A on the gate-line nodes (75 uA -> 0.75 V)
    localparam real wstate = 0.02;    // width of the step of a delayed enable around 1/2

    real vl, vth, wl;
    real s2, s3, s4, u, w10, w5, w2, w1, grc, gra;
    real codec, codea, kref, i0c, i0a, hc, ha, h0c, h0a, ic, ia;
    real enc, ena, ens, kc, ka, gcur_c, gcur_a;

    analog function real sstep;       // smooth step 0..1, midpoint at x = 0, width w
        input x, w;
        real x, w;
        sstep = 0.5 * (1.0 + tanh(x / w));
    endfunction

    analog function real knee;        // 0..1 against the headroom h; 1 % down at 2.03 vk for nk = 1.3
        input h, vk, nk;
        real h, vk, nk, hp;
        begin
            hp = 0.5 * (h + sqrt(h * h + 1e-6));  // smooth positive part (1 mV): no current past the rail
            knee = pow(tanh(pow(hp / vk, nk)), 1.0 / nk);
        end
    endfunction

    analog begin
        vl  = V(vddl, vss);
        vth = 0.5 * vl;
        wl  = wlogic * sqrt(vl * vl + 0.01);  // floor of 0.1 V: Newton starts with every node at 0 V

        // codes and reference
        codec = 8.0 * sstep(V(cc3, vss) - vth, wl) + 4.0 * sstep(V(cc2, vss) - vth, wl)
              + 2.0 * sstep(V(cc1, vss) - vth, wl) +       sstep(V(cc0, vss) - vth, wl);
        codea = 8.0 * sstep(V(ca3, vss) - vth, wl) + 4.0 * sstep(V(ca2, vss) - vth, wl)
              + 2.0 * sstep(V(ca1, vss) - vth, wl) +       sstep(V(ca0, vss) - vth, wl);
        kref = V(iref, vss) / r_iref / iref_nom;

        // range: output units and the range's gain
        s2 = sstep(V(grp2, vss) - vth, wl);
        s3 = sstep(V(grp3, vss) - vth, wl);
        s4 = sstep(V(grp4, vss) - vth, wl);
        u = 1.0 + s2 + 3.0 * s3 + 5.0 * s4;
        w10 = s2 * s3 * s4;
        w5  = s2 * s3 * (1.0 - s4);
        w2  = s2 * (1.0 - s3);
        w1  = 1.0 - s2;
        grc = w10 * gain_c + w5 * gain_c_x5 + w2 * gain_c_x2 + w1 * gain_c_x1;
        gra = w10 * gain_a + w5 * gain_a_x5 + w2 * gain_a_x2 + w1 * gain_a_x1;
        i0c = codec * lsb * (u / 10.0) * (1.0 + grc) * kref;
        i0a = codea * lsb * (u / 10.0) * (1.0 + gra) * kref;

        // gate lines: each mirror takes its DAC's current with the lag tg
        I(gc) <+ cs * ddt(V(gc)) + cs / tg * (V(gc) - gscale * i0c);
        I(ga) <+ cs * ddt(V(ga)) + cs / tg * (V(ga) - gscale * i0a);
        gcur_c = V(gc) / gscale;
        gcur_a = V(ga) / gscale;

        // delayed enables: rate ln2 / ton while rising, ln2 / toff while falling
        enc = sstep(V(cath_en, vss) - vth, wl);
        ena = sstep(V(anod_en, vss) - vth, wl);
        kc = `M_LN2 * (sstep(enc - V(ec), wstate) / ton_c + sstep(V(ec) - enc, wstate) / toff_c);
        ka = `M_LN2 * (sstep(ena - V(ea), wstate) / ton_a + sstep(V(ea) - ena, wstate) / toff_a);
        I(ec) <+ cs * ddt(V(ec)) + cs * kc * (V(ec) - enc);
        I(ea) <+ cs * ddt(V(ea)) + cs * ka * (V(ea) - ena);

        // output switches: first order after the delayed enable crosses one half
        I(oc) <+ cs * ddt(V(oc)) + cs / tau_c * (V(oc) - sstep(V(ec) - 0.5, wstate));
        I(oa) <+ cs * ddt(V(oa)) + cs / tau_a * (V(oa) - sstep(V(ea) - 0.5, wstate));

        // output currents against the headroom left to each rail
        hc  = V(elec, vss);
        ha  = V(vdd, elec);
        h0c = V(ret, vss);
        h0a = V(vdd, ret);
        ic = gcur_c * (1.0 + lambda_c * (hc - h0c)) * knee(hc, vk_c, nk_c);
        ia = gcur_a * (1.0 + lambda_a * (ha - h0a)) * knee(ha, vk_a, nk_a);
        I(elec, vss) <+ ic * V(oc);
        I(vdd, elec) <+ ia * V(oa);

        // short switch
        ens = sstep(V(short_en, vss) - vth, wl);
        I(elec, ret) <+ V(elec, ret) / ron * ens;

        // supplies and reference
        I(vdd, vss)  <+ iq * kref + (kin_c * gcur_c + kin_a * gcur_a) * (10.0 / u)
                        + gcur_c * (1.0 - V(oc)) + gcur_a * (1.0 - V(oa));
        I(vddl, vss) <+ iql;
        I(iref, vss) <+ V(iref, vss) / r_iref;
    end
endmodule
