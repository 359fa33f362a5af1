// wendac: real-number model of the 8-bit voltage-output DAC macro, for the chip's simulations
// (Specification, "Requirements": slew, two-pole settling, offset and a per-code INL table;
// architecture, sections 1, 2 and 5). Ports as the top cell spice/wendac.spice, with the
// references and the output as reals in volts. Not for synthesis; Icarus runs it (iverilog -g2012).
//
// It reads like its equations. Every parameter is one of a table generated from the model bench
// (benches/model.py, `make model-params`), which fits them to the same corner's block simulations:
// the register alone, the ladder alone, the buffer alone (a large step each way, a small step at
// each end of the range, its static transfer and offset, its bias after MODE changes), and the
// nominal transfer of the ladder and the buffer over all 256 codes (the INL table). Tables are
// model/params/CORNER_MODE.svh; WENDAC_PARAMS_FAST and WENDAC_PARAMS_SLOW name the two that a
// simulation loads (default: the typical corner, found with -I model), e.g.
//   iverilog -g2012 -I model -DWENDAC_PARAMS_FAST='"params/ss_hot_fast.svh"' \
//            -DWENDAC_PARAMS_SLOW='"params/ss_hot_slow.svh"' model/tb_settle.sv model/wendac.sv
//
//   register     on CLK rising, the code and MODE are loaded; RST_N low clears both (slow mode,
//                code 0x00). The ladder sees a new code p_treg after the CLK edge at the pin (the
//                register's clock-to-output delay plus the ladder's break-before-make drivers).
//   level        v_code = VREFL + (VREFH - VREFL) * (code + inl[code]) / 256: the ideal level plus
//                the nominal transfer's deviation in LSB (ladder, references behind 30 Ohm, buffer
//                gain; the offset apart), from the INL bench's deck on nominal devices. code + inl
//                is set when the code or the bias weight changes; v_code follows VREFH and VREFL at
//                every step, and no span VREFH - VREFL divides anything (both may be 0 V).
//   ladder       two RC sections: v_code -> RB -> node A (C2L) -> RA -> VLAD (C1L), fitted to the
//                ladder's own full-scale step and to its output impedance (a current step into
//                VLAD). C1L holds the buffer's fixed input capacitance.
//   input charge the buffer's input pair takes a charge Qin(e) from VLAD that depends on its
//                differential input e (M2 turns off while the buffer slews up, and on again as VOUT
//                arrives): C1L dVLAD/dt = (A - VLAD)/RA - dQin(e)/dt. This kick into the ladder's
//                30 kOhm is what makes the rising full-scale step overshoot after its slew.
//   buffer       the two-stage Miller op-amp in unity gain, as its circuit: a first stage whose
//                current I(e) is gm1 e for small e and clips at the per-edge slew current SR x Cc;
//                node N1 (C1) driving the second stage M5 (exponential law, slope gm5 at the
//                operating point), the nulling resistor Rz and Cc from N1 to OUT, and the load CL
//                || GL at OUT:
//                  C1 dn/dt  = -I - iz             iz = (n - (o + vc)) / Rz
//                  Cc dvc/dt =  iz                 i5 = gm5 vt (exp(n/vt) - 1)
//                  CL do/dt  =  iz - i5 - GL (o - OQ)
//                  I = dI(e)/2 + dm, tm dm/dt = dI(e)/2 - dm   (M2 at once, the mirror M4 late)
//                with e = VLAD + vos - o. The states of Cc, N1 and the mirror when the slew ends are the
//                circuit's, so the recovery from slewing is part of the model (finding R10).
//                gm1 = wu Cc, gm5, C1 and Rz come from small steps at 0.2 V and 0.8 V and are
//                interpolated over the output level in volts (not against the references); SR, the
//                knee k of dI(e) and vt from the large steps, each edge apart (rise: e > 0, n < 0;
//                fall: e < 0, n > 0), and tm from both.
//   offset       vos, the buffer's offset at 0.5 V (as the offset bench: nominal devices).
//   bias         after MODE changes, the parameters move from one mode's to the other's with the
//                bias line's time constant (PB, from the buffer's MQ toggles): w' = (mq - w)/tau.
//
// One state (VLAD's two nodes, N1, Cc, the mirror, VOUT, the bias weight) updated on a fixed
// time grid of STEP_NS by Heun's rule (0.1 ns in fast mode; the model bench runs the slow mode at
// 0.25 ns, and its sine at 0.25 ns). The state rests, taking no steps, once no code is due, the
// bias weight has arrived and the state's speed times 10 us is under 1 uV (VOUT is then within a
// few nV of where the stepped model goes). It wakes on a CLK rising edge, RST_N falling, a change
// of the register's code or MQ, or of VREFH or VREFL, and steps on from the same state on the
// same grid, from the first grid step at or after the event not yet taken: the step at which the
// stepped model would first see the event, so the figures are the stepped model's (design notes,
// item 42).
`timescale 1ns/1ps
module wendac #(parameter real STEP_NS = 0.1) (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       MODE,
    input  wire [7:0] D,
    input  real       VREFH,
    input  real       VREFL,
    output real       VOUT
);
    // Fixed by the circuit and the rated load (Specification, "Bench conditions"): Cc of
    // wendac_comp (3 pF, the scale of every first-stage current here); the load 10 pF || 20 kOhm,
    // plus 0.3 pF of the output node's own devices and wiring; OQ, the level where n = 0.
    localparam real CC = 3.0e-12;
    localparam real CL = 10.3e-12;
    localparam real GL = 1.0 / 20.0e3;
    localparam real OQ = 0.5;
    // output levels of the small-signal fits (the rated references)
    localparam real VB = 0.2;
    localparam real VT = 0.8;
    // rest: the state's speed times TREST under VREST (far under the 1.2 mV band; TREST is some 250
    // times the slowest tail's time constant, so what is left to move is a few nV)
    localparam real TREST = 10.0e-6;
    localparam real VREST = 1.0e-6;
    localparam real SMAX = VREST / TREST;
    localparam integer NQ = 25;
    // Differential input levels (V) of the input-charge table p_q
    real qe [0:NQ-1];

    // Parameter tables, index 0 slow (MODE low), 1 fast (MODE high). Units: s, Ohm, F, V, A/V, rad/s.
    real p_treg[0:1];                       // CLK edge to the changing legs' break
    real p_tmh[0:1], p_tml[0:1];            // break to make, legs going to VREFH / to VREFL
    real p_ra[0:1], p_rb[0:1];              // ladder: rest branch, output and far part (ra + rb = 2R)
    real p_c1l[0:1], p_c2l[0:1];            // ladder: VLAD node (with the buffer's fixed input C), inner node
    real p_vos[0:1];                        // buffer offset at 0.5 V
    real p_tbias[0:1];                      // bias settling into this mode
    real p_dn1[0:1];                        // N1's operating point, fast less slow, entering this mode
    real p_wu_b[0:1], p_gm5_b[0:1], p_c1_b[0:1], p_rz_b[0:1];   // small-signal section at 0.2 V
    real p_wu_t[0:1], p_gm5_t[0:1], p_c1_t[0:1], p_rz_t[0:1];   // the same at 0.8 V
    real p_sr_r[0:1], p_k_r[0:1], p_vt_r[0:1];                  // rising edge: slew, knee, M5 law
    real p_sr_f[0:1], p_k_f[0:1], p_vt_f[0:1];                  // falling edge
    real p_tm[0:1];                                             // mirror M3/M4 lag
    real p_q[0:2*NQ-1];                     // Qin at qe, C (index mode*NQ + i)
    real p_inl[0:511];                      // nominal transfer - ideal - vos, LSB (index mode*256 + code)

`ifndef WENDAC_PARAMS_FAST
  `define WENDAC_PARAMS_FAST "params/tt_fast.svh"
`endif
`ifndef WENDAC_PARAMS_SLOW
  `define WENDAC_PARAMS_SLOW "params/tt_slow.svh"
`endif
    initial begin
        qe[0] = -0.6;  qe[1] = -0.45; qe[2] = -0.3;  qe[3] = -0.2;   qe[4] = -0.15;
        qe[5] = -0.1;  qe[6] = -0.07; qe[7] = -0.05; qe[8] = -0.03;  qe[9] = -0.02;
        qe[10] = -0.01; qe[11] = -0.005; qe[12] = 0.0; qe[13] = 0.005; qe[14] = 0.01;
        qe[15] = 0.02; qe[16] = 0.03; qe[17] = 0.05; qe[18] = 0.07;  qe[19] = 0.1;
        qe[20] = 0.15; qe[21] = 0.2;  qe[22] = 0.3;  qe[23] = 0.45;  qe[24] = 0.6;
`include `WENDAC_PARAMS_SLOW
`include `WENDAC_PARAMS_FAST
    end

    // ---- register: B <= D and MQ <= MODE on CLK rising; RST_N low clears both
    reg [7:0] code_q;
    reg       mq;
    reg [7:0] code_lad;       // the code the ladder's legs are switching to, from the break
    real      t_due;
    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            code_q <= 8'h00;
            mq     <= 1'b0;
        end else begin
            code_q <= D;
            mq     <= MODE;
        end
        t_due <= $realtime * 1.0e-9 + p_treg[mq_next(RST_N, MODE)];
    end
    function automatic integer mq_next(input reg rst_n, input reg mode);
        mq_next = (rst_n && mode) ? 1 : 0;
    endfunction

    // ---- blended parameters (bias weight w: 0 slow, 1 fast)
    real w;
    real wu_b, gm5_b, c1_b, rz_b, wu_t, gm5_t, c1_t, rz_t;
    real sr_r, k_r, vt_r, sr_f, k_f, vt_f, tm, vos, ra, rb, c1l, c2l;
    function automatic real mix(input real slow, input real fast, input real wt);
        mix = slow + wt * (fast - slow);
    endfunction
    task automatic blend;
        wu_b = mix(p_wu_b[0], p_wu_b[1], w);   gm5_b = mix(p_gm5_b[0], p_gm5_b[1], w);
        c1_b = mix(p_c1_b[0], p_c1_b[1], w);   rz_b = mix(p_rz_b[0], p_rz_b[1], w);
        wu_t = mix(p_wu_t[0], p_wu_t[1], w);   gm5_t = mix(p_gm5_t[0], p_gm5_t[1], w);
        c1_t = mix(p_c1_t[0], p_c1_t[1], w);   rz_t = mix(p_rz_t[0], p_rz_t[1], w);
        sr_r = mix(p_sr_r[0], p_sr_r[1], w);   k_r = mix(p_k_r[0], p_k_r[1], w);
        vt_r = mix(p_vt_r[0], p_vt_r[1], w);   sr_f = mix(p_sr_f[0], p_sr_f[1], w);
        k_f = mix(p_k_f[0], p_k_f[1], w);      vt_f = mix(p_vt_f[0], p_vt_f[1], w);
        tm = mix(p_tm[0], p_tm[1], w);
        vos = mix(p_vos[0], p_vos[1], w);      ra = mix(p_ra[0], p_ra[1], w);
        rb = mix(p_rb[0], p_rb[1], w);         c1l = mix(p_c1l[0], p_c1l[1], w);
        c2l = mix(p_c2l[0], p_c2l[1], w);
    endtask

    // input-charge slope dQin/de (F): piecewise constant between the table's levels, looked up on a
    // 1 mV grid over +/-0.65 V (cq_lut, made once for each mode; constant slopes beyond the table)
    localparam integer NLUT = 1301;
    real cq_lut[0:2*NLUT-1];
    integer lut_base;

    // ladder legs and sources (ladder_src), and the code's level with its INL (LSB)
    reg  [7:0] code_old, conn;
    real t_mh, t_ml;
    real f7, c7, fr, rr, rbe, v_7, v_r;
    real lc;

    // ---- the equations: derivatives of the state at (a, l, n, vc, o), written to d_*
    real d_a, d_l, d_n, d_vc, d_o, d_m;
    real dw_, wt_;
    real e_, lev_, wu_, gm5_, c1_, rz_, cur_, di_, iz_, i5_, vt_, cq_, u_, au_, k_, s_;
    integer il_;
    task deriv(input real a, input real l, input real n, input real vc, input real o, input real dm);
        // small-signal section at the present output level, between the 0.2 V and 0.8 V fits
        lev_ = (o - VB) / (VT - VB);
        lev_ = (lev_ < 0.0) ? 0.0 : ((lev_ > 1.0) ? 1.0 : lev_);
        wu_ = wu_b + lev_ * (wu_t - wu_b);    gm5_ = gm5_b + lev_ * (gm5_t - gm5_b);
        c1_ = c1_b + lev_ * (c1_t - c1_b);    rz_ = rz_b + lev_ * (rz_t - rz_b);
        e_ = l + vos - o;
        // first stage: the pair's current difference gm1 e, clipped at the edge's slew current
        // SR x Cc with knee k: dI = SR Cc sat(gm1 e / (SR Cc)), sat(u) = u / (1 + |u|^k)^(1/k);
        // M2 takes half of it from N1 at once, the mirror M4 the other half with its lag tm:
        // I = dI/2 + dm, tm dm/dt = dI/2 - dm
        if (e_ >= 0.0) begin s_ = sr_r * CC; k_ = k_r; end
        else           begin s_ = sr_f * CC; k_ = k_f; end
        u_ = wu_ * CC * e_ / s_;
        au_ = (u_ < 0.0) ? -u_ : u_;
        if (au_ <= 1.0) di_ = s_ * u_ / ((1.0 + au_ ** k_) ** (1.0 / k_));
        else            di_ = s_ * ((u_ < 0.0) ? -1.0 : 1.0) / ((1.0 + au_ ** (-k_)) ** (1.0 / k_));
        cur_ = 0.5 * di_ + dm;
        d_m = (0.5 * di_ - dm) / tm;
        // N1, the nulling resistor and Cc, M5's exponential law, OUT into CL || GL
        iz_ = (n - (o + vc)) / rz_;
        vt_ = (n < 0.0) ? vt_r : vt_f;
        i5_ = gm5_ * vt_ * ($exp(n / vt_) - 1.0);
        // the bias weight's move shifts N1's operating point by dn1 (n and vc are taken from it)
        dw_ = (w != wt_) ? (wt_ - w) / p_tbias[mq] : 0.0;
        d_n = (-cur_ - iz_) / c1_ - p_dn1[mq] * dw_;
        d_vc = iz_ / CC - p_dn1[mq] * dw_;
        d_o = (iz_ - i5_ - GL * (o - OQ)) / CL;
        // ladder, with the input pair's charge Qin(e) taken from VLAD
        il_ = $rtoi((e_ + 0.65) * 1000.0 + 0.5);
        il_ = (il_ < 0) ? 0 : ((il_ > NLUT - 1) ? NLUT - 1 : il_);
        cq_ = cq_lut[lut_base + il_];
        // ladder: bit 7's leg (2R) straight to VLAD, bits 6..0 through the rest branch rb, a, ra
        d_a = ((v_r - a) / rbe - (a - l) / ra) / c2l;
        d_l = ((a - l) / ra + c7 * (v_7 - l) / (ra + rb) + cq_ * d_o) / (c1l + cq_);
    endtask

    // ---- state, its fixed-step update and its rest
    real a, l, n, vc, o, dm;
    // the ladder's legs: conn the connected ones; from the break the changing legs float until
    // their make, p_tmh (to VREFH) or p_tml (to VREFL) later. Bit 7's leg: f7 of the span,
    // connected if c7; the rest branch: a source at fr of the span behind rr (units of R).
    task ladder_src;
        real g, ii, rc, vcv;
        if (conn == 8'hff) begin
            f7 = code_lad[7];  c7 = 1.0;
            fr = 2.0 * lc / 256.0 - f7;  rr = 2.0;
        end else begin
            f7 = code_lad[7];  c7 = conn[7];
            // thevenin of legs 6..0 at node 6 (references 1 and 0), plus the series R to VLAD
            g = 0.5;  ii = 0.0;
            if (conn[0]) begin g = g + 0.5; ii = ii + 0.5 * code_lad[0]; end
            for (integer k = 1; k < 7; k = k + 1) begin
                rc = 1.0 / g + 1.0;  vcv = ii / g;
                g = 1.0 / rc;  ii = vcv / rc;
                if (conn[k]) begin g = g + 0.5; ii = ii + 0.5 * code_lad[k]; end
            end
            fr = ii / g;  rr = 1.0 / g + 1.0;
        end
        rbe = rb + (rr - 2.0) * 0.5 * (ra + rb);
    endtask
    real h;
    reg  rest;
    real t_rest, t_next;
    // the ladder's code with its INL (LSB), set when the code or the bias weight moves; the level
    // follows the references at every step
    function automatic real code_lsb(input reg [7:0] c, input real wt);
        code_lsb = c + mix(p_inl[c], p_inl[256 + c], wt);
    endfunction
    initial begin
        h = STEP_NS * 1.0e-9;
        code_lad = 8'h00; code_q = 8'h00; mq = 1'b0; t_due = 0.0;
        code_old = 8'h00; conn = 8'hff; t_mh = 0.0; t_ml = 0.0;
        w = 0.0;
        #0;
        // Cq(e) = -dQin/de >= 0, on the 1 mV grid, for both modes
        for (integer m = 0; m < 2; m = m + 1)
            for (integer j = 0; j < NLUT; j = j + 1) begin
                real ee, c;
                integer i;
                ee = -0.65 + 0.001 * j;
                i = 0;
                while (i < NQ - 2 && ee > qe[i + 1]) i = i + 1;
                c = -(p_q[m * NQ + i + 1] - p_q[m * NQ + i]) / (qe[i + 1] - qe[i]);
                cq_lut[m * NLUT + j] = (c < 0.0) ? 0.0 : c;
            end
        lut_base = 0;
        blend;
        // steady state at code 0x00 in slow mode: e = 0, iz = 0, i5 = -GL (o - OQ)
        lc = code_lsb(8'h00, w);
        ladder_src;
        v_7 = VREFL + (VREFH - VREFL) * f7;
        v_r = VREFL + (VREFH - VREFL) * fr;
        l = VREFL + (VREFH - VREFL) * lc / 256.0;
        a = l + (v_r - l) * ra / (ra + rb);
        o = l + vos;
        n = vt_f * $ln(1.0 - GL * (o - OQ) / (gm5_b * vt_f));
        vc = n - o;
        dm = 0.0;
        VOUT = o;
        #(STEP_NS);
        forever begin
            step;
            if (rest) begin
                // asleep until an event that can move the state; then on from the grid's first
                // step at or after it that was not taken (the stepped model's first to see it)
                t_rest = $realtime;
                @(posedge CLK or negedge RST_N or code_q or mq or VREFH or VREFL);
                t_next = STEP_NS * $ceil(($realtime - 1.0e-4) / STEP_NS);
                if (t_next < t_rest + 0.5 * STEP_NS) t_next = t_next + STEP_NS;
                if (t_next > $realtime) #(t_next - $realtime);
            end else
                #(STEP_NS);
        end
    end
    task step;
        real da1, dl1, dn1, dvc1, do1, dm1, sa, sl, sn, svc, so, sm;
        // break: the legs that change float; make: each joins its new reference
        if (code_lad != code_q && $realtime * 1.0e-9 >= t_due) begin
            code_old = code_lad;
            code_lad = code_q;
            conn = conn & ~(code_old ^ code_lad);
            t_mh = t_due + p_tmh[mq];
            t_ml = t_due + p_tml[mq];
            lc = code_lsb(code_lad, w);
            ladder_src;
        end
        if (conn != 8'hff) begin
            if ($realtime * 1.0e-9 >= t_mh) conn = conn | code_lad;
            if ($realtime * 1.0e-9 >= t_ml) conn = conn | ~code_lad;
            ladder_src;
        end
        if (w != (mq ? 1.0 : 0.0)) begin
            w = w + h * ((mq ? 1.0 : 0.0) - w) / p_tbias[mq];
            if ((mq && w > 1.0 - 1.0e-9) || (!mq && w < 1.0e-9)) w = mq ? 1.0 : 0.0;
            blend;
            lut_base = (w >= 0.5) ? NLUT : 0;
            lc = code_lsb(code_lad, w);
            ladder_src;
        end
        v_7 = VREFL + (VREFH - VREFL) * f7;
        v_r = VREFL + (VREFH - VREFL) * fr;
        wt_ = mq ? 1.0 : 0.0;
        deriv(a, l, n, vc, o, dm);
        da1 = d_a; dl1 = d_l; dn1 = d_n; dvc1 = d_vc; do1 = d_o; dm1 = d_m;
        deriv(a + h * da1, l + h * dl1, n + h * dn1, vc + h * dvc1, o + h * do1, dm + h * dm1);
        // the step's mean slopes
        sa = 0.5 * (da1 + d_a);  sl = 0.5 * (dl1 + d_l);  sn = 0.5 * (dn1 + d_n);
        svc = 0.5 * (dvc1 + d_vc);  so = 0.5 * (do1 + d_o);  sm = 0.5 * (dm1 + d_m);
        a  = a  + h * sa;
        l  = l  + h * sl;
        n  = n  + h * sn;
        vc = vc + h * svc;
        o  = o  + h * so;
        dm = dm + h * sm;
        VOUT = o;
        // at rest: no code due, the bias settled, and the state's speed (the mirror's current
        // referred to the input by gm1 at 0.2 V) times TREST under VREST
        rest = 1'b0;
        if (so * so < SMAX * SMAX && code_lad == code_q && conn == 8'hff && w == (mq ? 1.0 : 0.0)) begin
            sm = sm / (wu_b * CC);
            rest = sa * sa + sl * sl + sn * sn + svc * svc + so * so + sm * sm < SMAX * SMAX;
        end
    endtask
endmodule
