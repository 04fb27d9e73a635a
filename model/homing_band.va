// homing-band behavioural model

`include "disciplines.vams"
`include "constants.vams"

module homing_band(rf_in, rf_out, band, iref, vdd, vss);
    inout rf_in, rf_out, band, iref, vdd, vss;
    electrical rf_in, rf_out, band, iref, vdd, vss;
    electrical p2, sec, gate, g1, gi, src, m1d, drain, pk, g3, out, ref;
    electrical pa, pb, sa, sb, lg_mid, ls_mid, lpk_mid, varactor, lag;

    // Each leakage inductance and its shunt loss are parallel branches on one pair of nodes
    branch (pa, pb) primary_leak, primary_shunt;
    branch (sa, sb) secondary_leak, secondary_shunt;

    // Coils, as in the lossy coil and transformer models of the circuit
    parameter real l1 = 7.22e-9 from (0:inf);
    parameter real l2 = 14.2e-9 from (0:inf);
    parameter real k = 0.555 from (0:1);
    parameter real lg = 12.6e-9 from (0:inf);
    parameter real ls = 0.55e-9 from (0:inf);
    parameter real lpk = 2e-9 from (0:inf);
    parameter real q = 10 from (0:inf);
    parameter real f_fixed = 0.9e9 from (0:inf);
    parameter real f_second = 1.88e9 from (0:inf);
    parameter real coupled = 0.80664309 from (0:1];
    parameter real leakage = 0.2 from [0:1);
    parameter real shunt_per_henry = 6.10164656e9 from (0:inf);
    parameter real series_per_henry = 0.36281765e9 from [0:inf);

    // Tank: C1 across the primary, C2 on the secondary for each pin setting
    parameter real c1 = 1.79e-12 from (0:inf);
    parameter real cp1 = 17e-15 from [0:inf);
    parameter real cp2 = 10e-15 from [0:inf);
    parameter real c2_low = 0.9e-12 from (0:inf);
    parameter real c2_high = 0.38e-12 from (0:inf);
    parameter real r2_low = 5.8 from [0:inf);
    parameter real r2_high = 5.7 from [0:inf);
    parameter real band_threshold = 0.6 from (0:inf);
    parameter real band_width = 0.06 from (0:inf);

    // Input stage: C_in, gate capacitance behind its resistance, bias feed, transconductance
    parameter real cbp = 60e-15 from [0:inf);
    parameter real cin = 10e-12 from (0:inf);
    parameter real gb = 0.3e-3 from [0:inf);
    parameter real cref = 3.5e-12 from [0:inf);
    parameter real gref = 12e-3 from (0:inf);
    parameter real cg = 1.2e-12 from (0:inf);
    parameter real rg = 5 from [0:inf);
    parameter real cgx = 0.1e-12 from [0:inf);
    parameter real csrc = 0.1e-12 from [0:inf);
    parameter real gm = 78e-3 from (0:inf);
    parameter real tau = 1e-12 from [0:inf);
    parameter real gmbs = 13e-3 from [0:inf);
    parameter real gm2 = 0 from (-inf:inf);
    parameter real gm3 = 0 from (-inf:inf);

    // Cascode and shunt-peaked load
    parameter real gmc = 80e-3 from (0:inf);
    parameter real cm = 0.5e-12 from [0:inf);
    parameter real rl = 51 from (0:inf);
    parameter real cpk = 10e-15 from [0:inf);
    parameter real gd = 0.1e-3 from (-inf:inf);
    parameter real cd = 0.3e-12 from [0:inf);

    // Buffer: coupling, transconductance, output node and C_out
    parameter real cc = 5e-12 from (0:inf);
    parameter real rb3 = 5e3 from (0:inf);
    parameter real gmb = 40e-3 from (-inf:inf);
    parameter real gmb2 = 0 from (-inf:inf);
    parameter real gmb3 = 0 from (-inf:inf);
    parameter real gout = 10e-3 from (0:inf);
    parameter real co = 0.5e-12 from [0:inf);
    parameter real cf = 50e-15 from [0:inf);
    parameter real cout = 15e-12 from (0:inf);
    parameter real crf = 0.1e-12 from [0:inf);

    // Bias: the reference input's voltage and the supply current at the operating point
    parameter real viref = 0.5 from (0:inf);
    parameter real idd = 11e-3 from [0:inf);

    real w_fixed, w_second, coil_series, coil_shunt, mutual;
    real select, c2, r2, vgs, id, vbuffer, ibuffer;

    analog begin
        w_fixed = 2 * `M_PI * f_fixed;
        w_second = 2 * `M_PI * f_second;
        coil_series = w_fixed * w_second / (q * (w_fixed + w_second));
        coil_shunt = (w_fixed + w_second) * q;
        mutual = k * sqrt(l1 * l2);

        // Transformer: coupled part, leakage with its shunt loss, series loss
        V(rf_in, pa) <+ coupled * l1 * ddt(I(rf_in, pa)) + mutual * ddt(I(sec, sa));
        V(sec, sa) <+ coupled * l2 * ddt(I(sec, sa)) + mutual * ddt(I(rf_in, pa));
        V(primary_leak) <+ leakage * l1 * ddt(I(primary_leak));
        I(primary_shunt) <+ V(primary_shunt) / (shunt_per_henry * l1);
        I(pb, p2) <+ V(pb, p2) / (series_per_henry * l1);
        V(secondary_leak) <+ leakage * l2 * ddt(I(secondary_leak));
        I(secondary_shunt) <+ V(secondary_shunt) / (shunt_per_henry * l2);
        I(sb, vss) <+ V(sb, vss) / (series_per_henry * l2);

        // Lg, Ls and Lpk, each with a series and a shunt loss
        V(p2, lg_mid) <+ lg * ddt(I(p2, lg_mid));
        I(lg_mid, gate) <+ V(lg_mid, gate) / (lg * coil_series);
        I(p2, gate) <+ V(p2, gate) / (lg * coil_shunt);
        V(src, ls_mid) <+ ls * ddt(I(src, ls_mid));
        I(ls_mid, vss) <+ V(ls_mid, vss) / (ls * coil_series);
        I(src, vss) <+ V(src, vss) / (ls * coil_shunt);
        V(vdd, lpk_mid) <+ lpk * ddt(I(vdd, lpk_mid));
        I(lpk_mid, pk) <+ V(lpk_mid, pk) / (lpk * coil_series);
        I(vdd, pk) <+ V(vdd, pk) / (lpk * coil_shunt);

        // Tank, with the varactor moved between its two values by the band pin
        select = 0.5 * (1 + tanh((V(band, vss) - band_threshold) / band_width));
        c2 = c2_low + (c2_high - c2_low) * select;
        r2 = r2_low + (r2_high - r2_low) * select;
        I(rf_in, p2) <+ ddt(c1 * V(rf_in, p2));
        I(rf_in, vss) <+ ddt(cp1 * V(rf_in, vss));
        I(p2, vss) <+ ddt(cp2 * V(p2, vss));
        I(sec, varactor) <+ V(sec, varactor) / r2;
        I(varactor, vss) <+ ddt(c2 * V(varactor, vss));

        // Input stage
        I(gate, vss) <+ ddt(cbp * V(gate, vss));
        I(gate, g1) <+ ddt(cin * V(gate, g1));
        I(g1, vss) <+ ddt(cgx * V(g1, vss));
        I(g1, gi) <+ V(g1, gi) / rg;
        I(gi, src) <+ ddt(cg * V(gi, src));
        I(src, vss) <+ ddt(csrc * V(src, vss));

        // Bias feed into the M1 reference, whose source is on src
        I(g1, ref) <+ gb * V(g1, ref);
        I(ref, vss) <+ ddt(cref * V(ref, vss));
        I(ref, src) <+ gref * V(ref, src);

        // Transconductance with a first-order lag and its second- and third-order terms
        I(lag, vss) <+ V(lag, vss) - V(gi, src) + tau * ddt(V(lag, vss));
        vgs = V(lag, vss);
        id = gm * vgs + gm2 * vgs * vgs + gm3 * vgs * vgs * vgs;

        // Body transconductance, with the bulk on vss. It shares one contribution with the
        // channel current, because OpenVAF lost part of the output path when it was a second one.
        I(m1d, src) <+ id - gmbs * V(src, vss);

        // Cascode, its source node and the load
        I(m1d, vss) <+ ddt(cm * V(m1d, vss));
        I(drain, m1d) <+ -gmc * V(m1d, vss);
        I(pk, drain) <+ V(pk, drain) / rl;
        I(pk, vss) <+ ddt(cpk * V(pk, vss));
        // OpenVAF dropped the drain capacitance when it was written to vss, so it is written
        // to vdd, which is the same node at RF.
        I(drain, vdd) <+ gd * V(drain, vdd) + ddt(cd * V(drain, vdd));

        // Buffer
        I(drain, g3) <+ ddt(cc * V(drain, g3));
        I(g3, vss) <+ V(g3, vss) / rb3;
        vbuffer = V(g3, vss);
        ibuffer = gmb * vbuffer + gmb2 * vbuffer * vbuffer + gmb3 * vbuffer * vbuffer * vbuffer;
        I(out, vss) <+ ibuffer;
        I(out, vdd) <+ gout * V(out, vdd);
        I(out, vss) <+ ddt(co * V(out, vss));
        I(drain, out) <+ ddt(cf * V(drain, out));
        I(out, rf_out) <+ ddt(cout * V(out, rf_out));
        I(rf_out, vss) <+ ddt(crf * V(rf_out, vss));

        // Bias input and supply current
        I(iref, vss) <+ V(iref, vss) * 100e-6 / viref;
        I(vdd, vss) <+ idd;
    end
endmodule
