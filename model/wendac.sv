// wendac: real-number model of the 8-bit voltage-output DAC macro, for the chip's simulations
// (Specification, "Requirements": slew, two-pole settling, offset and a per-code INL table;
// architecture, sections 1, 2 and 5). Ports as the top cell spice/wendac.spice, with the
// references and the output as reals in volts. Not for synthesis; Icarus runs it (iverilog -g2012).
//
// It reads like its equations. Every parameter is one of a table generated from the model bench
// (benches/model.py, `make model-params`), which fits them to the same corner's block simulations:
// the register alone, the ladder alone, the buffer alone (a large step each way, a small step at
// each end of the range, its static transfer and offset, its bias after MODE changes, its wake-up
// from EQ to 0.2 V and to 0.8 V), and the
// nominal transfer of the ladder and the buffer over all 256 codes (the INL table). Tables are
// model/params/CORNER_MODE.svh; WENDAC_PARAMS_FAST and WENDAC_PARAMS_SLOW name the two that a
// simulation loads (default: the typical corner, found with -I model), e.g.
//   iverilog -g2012 -I model -DWENDAC_PARAMS_FAST='"params/ss_hot_fast.svh"' \
//            -DWENDAC_PARAMS_SLOW='"params/ss_hot_slow.svh"' model/tb_settle.sv model/vout_log.sv \
//            model/wendac.sv
//
//   register     on CLK rising, the code ANDed with EN, MODE and EN (as EQ) are loaded; RST_N low
//                clears all three (off, slow mode, code 0x00). p_treg after the CLK edge at the pin (the register's clock-to-output
//                delay and the drivers' break) the legs that change let go of their references; each
//                joins its new one p_tmh (to VREFH) or p_tml (to VREFL) later, the make.
//   level        v_code = VREFL + (VREFH - VREFL) * (code + inl[code]) / 256: the ideal level plus
//                the nominal transfer's deviation in LSB (ladder, references behind 30 Ohm, buffer
//                gain; the offset apart), from the INL bench's deck on nominal devices. code + inl
//                is set when the code or the bias weight changes; v_code follows VREFH and VREFL at
//                every step, and no span VREFH - VREFL divides anything (both may be 0 V).
//   ladder       two branches into VLAD (C1L): bit 7's leg, 2R = RA + RB straight from its
//                reference, and bits 6..0 through their R-2R chain, lumped as a source behind RBE
//                into node A (C2L) and RA to VLAD. With every leg connected RBE = RB and the two
//                sources give v_code; while legs float (from the break to their make) the chain's
//                Thevenin with those legs open sets the rest branch's source and RBE (ladder_src),
//                so the level moves towards what the ladder gives with them open. Fitted to the
//                ladder's own full-scale steps, its carry steps (0x7F <-> 0x80, bit 7 apart from
//                the rest) and its output impedance (a current step into VLAD). C1L holds the
//                buffer's fixed input capacitance.
//   input charge the buffer's input pair takes a charge Qin(e) from VLAD that depends on its
//                differential input e (M2 turns off while the buffer slews up, and on again as VOUT
//                arrives): C1L dVLAD/dt takes -dQin(e)/dt besides the two branches' currents. This
//                kick into the ladder's output resistance is what makes the rising full-scale step
//                overshoot after its slew.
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
//   power        the buffer takes EQ with the ladder's break. Off (EQ low): every current of the
//                buffer stops and Mz opens; N1, Cc and the mirror's state are held and VOUT decays
//                into the load, CL do/dt = -GL o. Wake-up (EQ high): the replica ties N1 to its level
//                nh and M5 conducts while PB is held at VDD; p_twd after EQ, PB has fallen to the
//                threshold of M6 and the tail, and its progress g past it rises as tpb dg/dt = 1 - g;
//                M6 and the tail carry g^2 of their current (square law); p_twn after EQ the hold
//                lets go of N1. With i6, M6's current at full bias, and M5 in triode below VK while
//                N1 is held (r = 1 once it is free, where the loop sets N1 and M5 as it needs):
//                  CL do/dt = iz + g^2 i6 - i5 - GL o,   dI(e) as above, times g^2
//                  i5 = r(o) (i6 - GL OQ + gm5 vt (exp(n/vt) - 1)),  r(o) = (2 - o/VK) o/VK below VK
//                and i5 >= 0 (M5 off no lower)
//                on, with g = 1 and N1 free, this is the buffer's equation for OUT above. The
//                two dead times, tpb, nh and i6 come from the buffer's wake-up to 0.2 V and to 0.8 V.
//   bias         after MODE changes, the parameters move from one mode's to the other's with the
//                bias line's time constant (PB, from the buffer's MQ toggles): w' = (mq - w)/tau.
//                N1's operating point moves with it by p_dn1 of the new mode, and Cc's voltage with
//                N1: dn/dt and dvc/dt take -p_dn1 dw/dt (the kick that glitches VOUT; from the buffer's
//                MQ toggle back into this mode, by its glitch's area).
//
//   stepping     the state (a, l, n, vc, o, dm, and w and g while they move) steps by verwer's ros2, a
//                linearly implicit method on jac's jacobian (gamma = 1 + 1/sqrt(2): order 2 with
//                any jacobian, l-stable), its matrix factored along the jacobian's sparsity. a
//                step's error is its trapezoidal residual z - y - h (f(y) + f(z)) / 2, of order h^3
//                as the step's own, through the step's matrix; it is held under TOL volts in every
//                state, dm as the charge it puts on Cc over the mirror's lag (dm tm / Cc) and w by
//                its reach into VOUT (|dn1| + 10 mV a unit), g as a volt. the next step grows or shrinks with
//                it as its cube root, and a step over TOL is taken again, shorter. steps land on
//                next_event's times, and end at any change of an input (taken again to the change,
//                on the inputs they had). VOUT follows each step, and inside a long one the cubic
//                through its ends and their slopes, at as many points as keep the lines between
//                them within TOL of it. TOL = 0: heun's rule at STEP_NS on the same deriv, the
//                reference. the events: the ladder's break (with EQ at the buffer), its two makes,
//                PB's release and N1's.
//   rest         no steps once no event is due, w and g have arrived and the state's speed times
//                10 us is under 1 uV (off: once VOUT has decayed to some 20 nV). it wakes on CLK
//                rising, RST_N falling, a change of the code, MQ, EQ, VREFH or VREFL, and steps on
//                from the time of the event.
`timescale 1ns/1ps
module wendac #(parameter real STEP_NS = 0.1, parameter real TOL = 10.0e-6) (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       MODE,
    input  wire       EN,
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
    // M5 in triode below its Vds,sat (architecture, budgets: at most 0.1 V)
    localparam real VK = 0.1;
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
    real p_twd[0:1], p_tpb[0:1];            // wake-up: EQ to PB at M6's threshold, PB's progress past it
    real p_twn[0:1];                        // wake-up: EQ to N1 let go
    real p_nh[0:1], p_i6[0:1];              // N1's level held by the replica; M6's current at full bias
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

    // register: B <= D AND EN, MQ <= MODE and EQ <= EN on CLK rising; RST_N low clears all three
    reg [7:0] code_q;
    reg       mq, eq_q;
    reg [7:0] code_lad;       // the code the legs switch to, from the break (p_treg after the edge, to the ps)
    real      t_due;
    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            code_q <= 8'h00;
            mq     <= 1'b0;
            eq_q   <= 1'b0;
        end else begin
            code_q <= D & {8{EN}};
            mq     <= MODE;
            eq_q   <= EN;
        end
        t_due <= 1.0e-12 * $floor(($realtime * 1.0e-9 + p_treg[mq_next(RST_N, MODE)]) * 1.0e12 + 0.5);
    end
    function automatic integer mq_next(input reg rst_n, input reg mode);
        mq_next = (rst_n && mode) ? 1 : 0;
    endfunction

    // input-charge slope dQin/de (F): piecewise constant between the table's levels, looked up on a
    // 1 mV grid over +/-0.65 V (cq_lut, made once for each mode; constant slopes beyond the table)
    localparam integer NLUT = 1301;
    real cq_lut[0:2*NLUT-1];

    // blended parameters at the bias weight wb (0 slow, 1 fast), with the ladder's code and its INL
    // (LSB) at that weight
    real wb;
    real wu_b, gm5_b, c1_b, rz_b, wu_t, gm5_t, c1_t, rz_t;
    real sr_r, k_r, vt_r, sr_f, k_f, vt_f, tm, vos, ra, rb, c1l, c2l, tpb, i6;
    real lc;
    integer lut_base;
    function automatic real mix(input real slow, input real fast, input real wt);
        mix = slow + wt * (fast - slow);
    endfunction
    function automatic real code_lsb(input reg [7:0] c, input real wt);
        code_lsb = c + mix(p_inl[c], p_inl[256 + c], wt);
    endfunction
    task blend(input real w);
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
        tpb = mix(p_tpb[0], p_tpb[1], w);     i6 = mix(p_i6[0], p_i6[1], w);
        lut_base = (w >= 0.5) ? NLUT : 0;
        lc = code_lsb(code_lad, w);
        wb = w;
        ladder_src;
    endtask

    // the ladder's legs: conn the connected ones; from the break the changing legs float until
    // their make. bit 7's leg: f7 of the span, connected if c7; the rest branch: a source at fr of
    // the span behind rr (units of R), rbe in Ohm
    reg  [7:0] code_old, conn;
    real t_mh, t_ml;
    real f7, c7, fr, rr, rbe;
    task ladder_src;
        real g, ii, rc, vcv;
        f7 = code_lad[7];
        if (conn == 8'hff) begin
            c7 = 1.0;
            fr = 2.0 * lc / 256.0 - f7;  rr = 2.0;
        end else begin
            c7 = conn[7];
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

    // the inputs as a step sees them (held over it): the references, the weight's target, its
    // time constant and N1's shift
    real vrh, vrl, wq, tbq, dnq;
    // the buffer's power: EQ as it sees it (eqb), N1 held by the replica (hold) until t_rn and
    // free after (free), PB released at t_rel (rel), and g's target
    reg  eqb, hold, rel, free;
    real t_rel, t_rn, gq;

    // the equations: derivatives of the state (a, l, n, vc, o, dm, w, g), written to d_*
    real d_a, d_l, d_n, d_vc, d_o, d_m, d_w, d_g;
    real v7_, vr_, e_, lev_, wu_, gm5_, c1_, rz_, cur_, di_, iz_, i5_, vt_, cq_, u_, au_, k_, s_;
    real pw_, sd_, i5a_, tri_;
    integer il_;
    integer n_der;
    // the small-signal section at the output level o, between the 0.2 V and 0.8 V fits, and the
    // first stage's input e, its edge's slew current s_ and knee k_, and u_ = gm1 e / s_
    task section(input real l, input real o);
        lev_ = (o - VB) / (VT - VB);
        lev_ = (lev_ < 0.0) ? 0.0 : ((lev_ > 1.0) ? 1.0 : lev_);
        wu_ = wu_b + lev_ * (wu_t - wu_b);    gm5_ = gm5_b + lev_ * (gm5_t - gm5_b);
        c1_ = c1_b + lev_ * (c1_t - c1_b);    rz_ = rz_b + lev_ * (rz_t - rz_b);
        e_ = l + vos - o;
        if (e_ >= 0.0) begin s_ = sr_r * CC; k_ = k_r; end
        else           begin s_ = sr_f * CC; k_ = k_f; end
        u_ = wu_ * CC * e_ / s_;
        au_ = (u_ < 0.0) ? -u_ : u_;
    endtask
    task deriv(input real a, input real l, input real n, input real vc, input real o,
               input real dm, input real w, input real g);
        n_der = n_der + 1;
        // the parameters at this weight, and the ladder's sources at the references
        if (w != wb) blend(w);
        v7_ = vrl + (vrh - vrl) * f7;
        vr_ = vrl + (vrh - vrl) * fr;
        section(l, o);
        // first stage: the pair's current difference gm1 e, clipped at the edge's slew current
        // SR x Cc with knee k: dI = SR Cc sat(gm1 e / (SR Cc)), sat(u) = u / (1 + |u|^k)^(1/k);
        // M2 takes half of it from N1 at once, the mirror M4 the other half with its lag tm:
        // I = dI/2 + dm, tm dm/dt = dI/2 - dm
        // (the tail at pw of its current: dI takes pw)
        pw_ = g * g;
        if (au_ <= 1.0) sd_ = s_ * u_ / ((1.0 + au_ ** k_) ** (1.0 / k_));
        else            sd_ = s_ * ((u_ < 0.0) ? -1.0 : 1.0) / ((1.0 + au_ ** (-k_)) ** (1.0 / k_));
        di_ = pw_ * sd_;
        cur_ = 0.5 * di_ + dm;
        d_m = (0.5 * di_ - dm) / tm;
        // N1, the nulling resistor and Cc, M5's exponential law, OUT into CL || GL; off, no current
        // but the load's
        vt_ = (n < 0.0) ? vt_r : vt_f;
        i5_ = gm5_ * vt_ * ($exp(n / vt_) - 1.0);
        iz_ = eqb ? (n - (o + vc)) / rz_ : 0.0;
        tri_ = (!free && o < VK) ? (2.0 - o / VK) * o / VK : 1.0;
        i5a_ = i6 - GL * OQ + i5_;
        i5a_ = (eqb && i5a_ > 0.0) ? tri_ * i5a_ : 0.0;
        // the bias weight, and N1's operating point moving with it (n and vc are taken from it)
        // while N1 is free; N1 held by the replica or off, Cc held off
        d_w = (wq - w) / tbq;
        d_n = free ? (-cur_ - iz_) / c1_ - dnq * d_w : 0.0;
        d_vc = free ? iz_ / CC - dnq * d_w : iz_ / CC;
        d_o = (iz_ + pw_ * i6 - i5a_ - GL * o) / CL;
        // PB past M6's threshold
        d_g = rel ? (gq - g) / tpb : 0.0;
        // ladder, with the input pair's charge Qin(e) taken from VLAD
        il_ = $rtoi((e_ + 0.65) * 1000.0 + 0.5);
        il_ = (il_ < 0) ? 0 : ((il_ > NLUT - 1) ? NLUT - 1 : il_);
        cq_ = cq_lut[lut_base + il_];
        // bit 7's leg (ra + rb) straight to VLAD, bits 6..0 through the rest branch rbe, a, ra
        d_a = ((vr_ - a) / rbe - (a - l) / ra) / c2l;
        d_l = ((a - l) / ra + c7 * (v7_ - l) / (ra + rb) + cq_ * d_o) / (c1l + cq_);
    endtask

    // their jacobian at the state, its nonzeros: j_rc = d d_r / d c over (a, l, n, vc, o, dm, w, g).
    // the slopes of the section's interpolation over the level, of the parameters over w and of
    // the steps of the input-charge table are left out.
    real j_aa, j_al, j_la, j_ll, j_nl, j_nn, j_nc, j_no, j_nm, j_nw, j_ng, j_cn, j_cc, j_co, j_cw;
    real j_on, j_oc, j_oo, j_og, j_ml, j_mo, j_mm, j_mg, j_ww, j_gg;
    real gi_, g5_, q_, r_, dpw_;
    integer n_jac;
    task jac(input real a, input real l, input real n, input real vc, input real o,
             input real dm, input real w, input real g);
        n_jac = n_jac + 1;
        if (w != wb) blend(w);
        section(l, o);
        // first stage: dI/de = pw gm1 / (1 + |u|^k)^(1 + 1/k), dI/dg = 2 g SR Cc sat(u)
        pw_ = g * g;
        dpw_ = 2.0 * g;
        if (au_ <= 1.0) begin
            q_ = 1.0 + au_ ** k_;
            gi_ = pw_ * wu_ * CC / ((q_ ** (1.0 / k_)) * q_);
            sd_ = s_ * u_ / (q_ ** (1.0 / k_));
        end else begin
            q_ = 1.0 + au_ ** (-k_);
            gi_ = pw_ * wu_ * CC * (q_ - 1.0) / (au_ * (q_ ** (1.0 / k_)) * q_);
            sd_ = s_ * ((u_ < 0.0) ? -1.0 : 1.0) / (q_ ** (1.0 / k_));
        end
        // M5: gm5 exp(n / vt), in triode below VK while N1 is held
        vt_ = (n < 0.0) ? vt_r : vt_f;
        g5_ = gm5_ * $exp(n / vt_);
        tri_ = (!free && o < VK) ? (2.0 - o / VK) * o / VK : 1.0;
        i5_ = gm5_ * vt_ * ($exp(n / vt_) - 1.0);
        il_ = $rtoi((e_ + 0.65) * 1000.0 + 0.5);
        il_ = (il_ < 0) ? 0 : ((il_ > NLUT - 1) ? NLUT - 1 : il_);
        cq_ = cq_lut[lut_base + il_];
        // N1, while free
        j_nl = free ? -0.5 * gi_ / c1_ : 0.0;
        j_nn = free ? -1.0 / (rz_ * c1_) : 0.0;
        j_nc = free ? 1.0 / (rz_ * c1_) : 0.0;
        j_no = free ? (0.5 * gi_ + 1.0 / rz_) / c1_ : 0.0;
        j_nm = free ? -1.0 / c1_ : 0.0;
        j_ng = free ? -0.5 * dpw_ * sd_ / c1_ : 0.0;
        // Cc, through Mz unless off
        j_cn = eqb ? 1.0 / (rz_ * CC) : 0.0;
        j_cc = eqb ? -1.0 / (rz_ * CC) : 0.0;
        j_co = eqb ? -1.0 / (rz_ * CC) : 0.0;
        // OUT
        i5a_ = i6 - GL * OQ + i5_;
        if (i5a_ <= 0.0) begin i5a_ = 0.0; g5_ = 0.0; end
        j_on = eqb ? (1.0 / rz_ - tri_ * g5_) / CL : 0.0;
        j_oc = eqb ? -1.0 / (rz_ * CL) : 0.0;
        j_oo = -((eqb ? 1.0 / rz_ : 0.0) + GL) / CL;
        if (eqb && !free && o < VK) j_oo = j_oo - 2.0 * (1.0 - o / VK) / VK * i5a_ / CL;
        j_og = dpw_ * i6 / CL;
        // mirror
        j_ml = 0.5 * gi_ / tm;
        j_mo = -0.5 * gi_ / tm;
        j_mm = -1.0 / tm;
        j_mg = 0.5 * dpw_ * sd_ / tm;
        // ladder; VLAD's row over n, vc, o and g is r_ times OUT's (the input charge's share of its rate)
        r_ = cq_ / (c1l + cq_);
        j_aa = -(1.0 / rbe + 1.0 / ra) / c2l;
        j_al = 1.0 / (ra * c2l);
        j_la = 1.0 / (ra * (c1l + cq_));
        j_ll = -(1.0 / ra + c7 / (ra + rb)) / (c1l + cq_);
        // bias weight, and N1's shift with it; PB's progress
        j_ww = -1.0 / tbq;
        j_nw = free ? dnq / tbq : 0.0;
        j_cw = free ? dnq / tbq : 0.0;
        j_gg = rel ? -1.0 / tpb : 0.0;
    endtask

    // the step's matrix I - g J, g = GAM h, factored along the jacobian's sparsity: a from l, dm
    // and l from o (VLAD's row holds OUT's), which leaves a 3x3 in (n, vc, o), inverted by its
    // cofactors (its rows n and vc are near multiples of each other at long steps, so no pivots)
    real gf_, ua_, ul_, ql_, um_, qm_, uw_, ug_;
    real i11, i12, i13, i21, i22, i23, i31, i32, i33;
    task factor(input real g);
        real b11, b12, b13, b21, b22, b23, b31, b32, b33, c11, c12, c13, dt;
        gf_ = g;
        ua_ = 1.0 / (1.0 - g * j_aa);
        ul_ = 1.0 / (1.0 - g * j_ll - g * g * j_la * j_al * ua_);
        ql_ = r_ * ul_;
        um_ = 1.0 / (1.0 - g * j_mm);
        qm_ = g * (j_ml * ql_ + j_mo) * um_;
        uw_ = 1.0 / (1.0 - g * j_ww);
        ug_ = 1.0 / (1.0 - g * j_gg);
        b11 = 1.0 - g * j_nn;  b12 = -g * j_nc;        b13 = -g * (j_no + j_nl * ql_ + j_nm * qm_);
        b21 = -g * j_cn;       b22 = 1.0 - g * j_cc;  b23 = -g * j_co;
        b31 = -g * j_on;       b32 = -g * j_oc;        b33 = 1.0 - g * j_oo;
        c11 = b22 * b33 - b23 * b32;  c12 = b23 * b31 - b21 * b33;  c13 = b21 * b32 - b22 * b31;
        dt = 1.0 / (b11 * c11 + b12 * c12 + b13 * c13);
        i11 = c11 * dt;  i12 = (b13 * b32 - b12 * b33) * dt;  i13 = (b12 * b23 - b13 * b22) * dt;
        i21 = c12 * dt;  i22 = (b11 * b33 - b13 * b31) * dt;  i23 = (b13 * b21 - b11 * b23) * dt;
        i31 = c13 * dt;  i32 = (b12 * b31 - b11 * b32) * dt;  i33 = (b11 * b22 - b12 * b21) * dt;
    endtask
    // x := (I - g J)^-1 b on factor's terms: w and g, then l and dm as p + q x_o, then (n, vc, o)
    real x_a, x_l, x_n, x_c, x_o, x_m, x_w, x_g;
    task back_sub(input real ba, input real bl, input real bn, input real bc, input real bo,
               input real bm, input real bw, input real bg);
        real pl, pm, rn, rc, ro;
        x_w = bw * uw_;
        x_g = bg * ug_;
        pl = (bl + gf_ * j_la * ua_ * ba - r_ * bo) * ul_;
        pm = (bm + gf_ * j_ml * pl + gf_ * j_mg * x_g) * um_;
        rn = bn + gf_ * (j_nl * pl + j_nm * pm + j_nw * x_w + j_ng * x_g);
        rc = bc + gf_ * j_cw * x_w;
        ro = bo + gf_ * j_og * x_g;
        x_n = i11 * rn + i12 * rc + i13 * ro;
        x_c = i21 * rn + i22 * rc + i23 * ro;
        x_o = i31 * rn + i32 * rc + i33 * ro;
        x_l = pl + ql_ * x_o;
        x_m = pm + qm_ * x_o;
        x_a = (ba + gf_ * j_al * x_l) * ua_;
    endtask

    // the stepper. steps: the first after an event or a new input, the largest, the least (the
    // simulator's resolution); the next step from the error, within FMIN and FMAX of the last,
    // with a margin; EPS, half the resolution; NSUB, the most points of VOUT inside a step
    localparam real H0 = 0.05e-9;
    localparam real HMAX = 200.0e-9;
    localparam real HMIN = 1.0e-12;
    localparam real FMIN = 0.2, FMAX = 4.0, SAFE = 0.9;
    localparam real EPS = 0.5e-12;
    localparam real GAM = 1.7071067811865476;     // 1 + 1/sqrt(2)
    localparam integer NSUB = 16;
    // w's reach into VOUT beyond N1's shift, V a unit (the modes' offsets and INL, a few mV apart)
    localparam real DVW = 10.0e-3;
    // g's reach into VOUT, V a unit
    localparam real DVG = 1.0;
    // the state at t (y_), its slopes there (f_), the step's end (z_) and the slopes there (s_)
    real y_a, y_l, y_n, y_c, y_o, y_m, y_w, y_g;
    real f_a, f_l, f_n, f_c, f_o, f_m, f_w, f_g;
    real z_a, z_l, z_n, z_c, z_o, z_m, z_w, z_g;
    real s_a, s_l, s_n, s_c, s_o, s_m, s_w, s_g;
    real k_a, k_l, k_n, k_c, k_o, k_m, k_w, k_g;
    real t, h, hn, err, tn, tlm, tlw;
    reg  rest, fok, cut;
    integer n_step, n_rej, n_cut;

    // the times the stepper lands on and never steps across (s; TNONE: none): the ladder's break
    // (and EQ at the buffer), its makes, to VREFH and to VREFL, and PB's release
    localparam real TNONE = 1.0e9;
    function real next_event(input real tnow);
        next_event = TNONE;
        if ((code_lad != code_q || eqb != eq_q) && t_due > tnow) next_event = t_due;
        if ((~conn & code_lad) != 8'h00 && t_mh > tnow && t_mh < next_event) next_event = t_mh;
        if ((~conn & ~code_lad) != 8'h00 && t_ml > tnow && t_ml < next_event) next_event = t_ml;
        if (eqb && !rel && t_rel > tnow && t_rel < next_event) next_event = t_rel;
        if (hold && t_rn > tnow && t_rn < next_event) next_event = t_rn;
    endfunction
    // what happens there: at the break the legs that change float, at a make they join; EQ off
    // stops the buffer, EQ on holds PB at VDD and ties N1 to the replica's level, each until its
    // release (moved: something did, and a new transient starts from a short step)
    reg moved;
    task take_events(input real tnow);
        reg [7:0] c0;
        if (eqb != eq_q && t_due <= tnow + EPS) begin
            eqb = eq_q;
            hold = eqb;
            free = 1'b0;
            rel = 1'b0;
            y_g = 0.0;
            gq = 0.0;
            if (eqb) begin
                y_n = p_nh[mq];
                t_rel = t_due + p_twd[mq];
                t_rn = t_due + p_twn[mq];
            end
            hn = H0;
            moved = 1'b1;
        end
        if (eqb && !rel && t_rel <= tnow + EPS) begin
            rel = 1'b1;
            gq = 1.0;
            hn = H0;
            moved = 1'b1;
        end
        if (hold && t_rn <= tnow + EPS) begin
            hold = 1'b0;
            free = 1'b1;
            hn = H0;
            moved = 1'b1;
        end
        if (code_lad != code_q && t_due <= tnow + EPS) begin
            code_old = code_lad;
            code_lad = code_q;
            conn = conn & ~(code_old ^ code_lad);
            t_mh = t_due + p_tmh[mq];
            t_ml = t_due + p_tml[mq];
            lc = code_lsb(code_lad, wb);
            ladder_src;
            hn = H0;
            moved = 1'b1;
        end
        c0 = conn;
        if (conn != 8'hff && t_mh <= tnow + EPS) conn = conn | code_lad;
        if (conn != 8'hff && t_ml <= tnow + EPS) conn = conn | ~code_lad;
        if (conn != c0) begin
            ladder_src;
            hn = H0;
            moved = 1'b1;
        end
    endtask

    function automatic real amax(input real x, input real m);
        amax = (x > m) ? x : ((-x > m) ? -x : m);
    endfunction
    // one ros2 step of h from y (f at y, jac at y) into z, with the slopes at z:
    //   (I - g J) k1 = f(y),  (I - g J) k2 = f(y + h k1) - 2 k1,  z = y + h (3 k1 + k2) / 2,
    // and its error against the tolerances (1: at them): the trapezoidal residual
    // z - y - h (f(y) + f(z)) / 2, of the step's own order h^3, through (I - g J)^-1
    task ros2(input real h, output real err);
        factor(GAM * h);
        back_sub(f_a, f_l, f_n, f_c, f_o, f_m, f_w, f_g);
        k_a = x_a; k_l = x_l; k_n = x_n; k_c = x_c; k_o = x_o; k_m = x_m; k_w = x_w; k_g = x_g;
        deriv(y_a + h * k_a, y_l + h * k_l, y_n + h * k_n, y_c + h * k_c, y_o + h * k_o,
              y_m + h * k_m, y_w + h * k_w, y_g + h * k_g);
        back_sub(d_a - 2.0 * k_a, d_l - 2.0 * k_l, d_n - 2.0 * k_n, d_vc - 2.0 * k_c, d_o - 2.0 * k_o,
              d_m - 2.0 * k_m, d_w - 2.0 * k_w, d_g - 2.0 * k_g);
        z_a = y_a + h * (1.5 * k_a + 0.5 * x_a);  z_l = y_l + h * (1.5 * k_l + 0.5 * x_l);
        z_n = y_n + h * (1.5 * k_n + 0.5 * x_n);  z_c = y_c + h * (1.5 * k_c + 0.5 * x_c);
        z_o = y_o + h * (1.5 * k_o + 0.5 * x_o);  z_m = y_m + h * (1.5 * k_m + 0.5 * x_m);
        z_w = y_w + h * (1.5 * k_w + 0.5 * x_w);  z_g = y_g + h * (1.5 * k_g + 0.5 * x_g);
        deriv(z_a, z_l, z_n, z_c, z_o, z_m, z_w, z_g);
        s_a = d_a; s_l = d_l; s_n = d_n; s_c = d_vc; s_o = d_o; s_m = d_m; s_w = d_w; s_g = d_g;
        back_sub(z_a - y_a - 0.5 * h * (f_a + s_a), z_l - y_l - 0.5 * h * (f_l + s_l),
              z_n - y_n - 0.5 * h * (f_n + s_n), z_c - y_c - 0.5 * h * (f_c + s_c),
              z_o - y_o - 0.5 * h * (f_o + s_o), z_m - y_m - 0.5 * h * (f_m + s_m),
              z_w - y_w - 0.5 * h * (f_w + s_w), z_g - y_g - 0.5 * h * (f_g + s_g));
        err = amax(x_a, amax(x_l, amax(x_n, amax(x_c, amax(x_o, 0.0))))) / TOL;
        err = amax(x_m / tlm, amax(x_w / tlw, amax(x_g * DVG / TOL, err)));
    endtask
    // the factor on the step from the error: SAFE err^(-1/3), within FMIN and FMAX
    function real grow(input real err);
        grow = (err * FMAX * FMAX * FMAX < SAFE * SAFE * SAFE) ? FMAX : SAFE / (err ** (1.0 / 3.0));
        if (grow < FMIN) grow = FMIN;
    endfunction
    // heun's rule, the reference: one step of h from y (f at y) into z
    task heun(input real h);
        deriv(y_a + h * f_a, y_l + h * f_l, y_n + h * f_n, y_c + h * f_c, y_o + h * f_o,
              y_m + h * f_m, y_w + h * f_w, y_g + h * f_g);
        z_a = y_a + 0.5 * h * (f_a + d_a);  z_l = y_l + 0.5 * h * (f_l + d_l);
        z_n = y_n + 0.5 * h * (f_n + d_n);  z_c = y_c + 0.5 * h * (f_c + d_vc);
        z_o = y_o + 0.5 * h * (f_o + d_o);  z_m = y_m + 0.5 * h * (f_m + d_m);
        z_w = y_w + 0.5 * h * (f_w + d_w);  z_g = y_g + 0.5 * h * (f_g + d_g);
    endtask
    // at rest: the step's mean slopes (the mirror's current referred to the input by gm1 at 0.2 V)
    // times TREST under VREST, no event due, the weight and PB arrived
    function reg still(input real h);
        real s, q;
        still = 1'b0;
        s = (z_o - y_o) / h;
        if (s * s < SMAX * SMAX && next_event(t) == TNONE && z_w == wq && z_g == gq) begin
            q = s * s;
            s = (z_a - y_a) / h;  q = q + s * s;
            s = (z_l - y_l) / h;  q = q + s * s;
            s = (z_n - y_n) / h;  q = q + s * s;
            s = (z_c - y_c) / h;  q = q + s * s;
            s = (z_m - y_m) / (h * wu_b * CC);  q = q + s * s;
            still = q < SMAX * SMAX;
        end
    endfunction
    // VOUT inside a step: the cubic through its ends and their slopes at u = (time - t) / h, on
    // as many points as keep the lines between them within TOL of it (the chord's distance from
    // the cubic is under h/4 of the larger difference of an end's slope from the chord's)
    integer nsub, jsub;
    real tsub;
    function automatic real dense(input real u, input real h);
        dense = (1.0 - u) * (1.0 - u) * ((1.0 + 2.0 * u) * y_o + u * h * f_o)
                + u * u * ((3.0 - 2.0 * u) * z_o + (u - 1.0) * h * s_o);
    endfunction
    function integer points(input real h);
        real ch, dv;
        ch = (z_o - y_o) / h;
        dv = 0.25 * h * amax(f_o - ch, amax(s_o - ch, 0.0));
        points = (dv > TOL) ? $rtoi($ceil($sqrt(dv / TOL))) : 1;
        if (points > NSUB) points = NSUB;
        if (points > $rtoi(h / 20.0e-12)) points = $rtoi(h / 20.0e-12);
        if (points < 1) points = 1;
    endfunction

    initial begin
        code_lad = 8'h00; code_q = 8'h00; mq = 1'b0; eq_q = 1'b0; t_due = 0.0;
        eqb = 1'b0; hold = 1'b0; rel = 1'b0; free = 1'b0; t_rel = 0.0; t_rn = 0.0; gq = 0.0;
        code_old = 8'h00; conn = 8'hff; t_mh = 0.0; t_ml = 0.0;
        n_step = 0; n_rej = 0; n_cut = 0; n_der = 0; n_jac = 0;
        #0;
        // Cq(e) = -dQin/de >= 0, on the 1 mV grid, for both modes: each segment of the table
        // over the grid's levels in it (ee > qe[i], ee <= qe[i + 1]; the ends take the end segments)
        for (integer m = 0; m < 2; m = m + 1) begin
            integer j, jb;
            real c;
            j = 0;
            for (integer i = 0; i < NQ - 1; i = i + 1) begin
                c = -(p_q[m * NQ + i + 1] - p_q[m * NQ + i]) / (qe[i + 1] - qe[i]);
                if (c < 0.0) c = 0.0;
                if (i == NQ - 2) jb = NLUT - 1;
                else begin
                    jb = $rtoi($floor((qe[i + 1] + 0.65) * 1000.0));
                    while (jb < NLUT - 1 && -0.65 + 0.001 * (jb + 1) <= qe[i + 1]) jb = jb + 1;
                    while (jb >= 0 && -0.65 + 0.001 * jb > qe[i + 1]) jb = jb - 1;
                end
                for (; j <= jb; j = j + 1) cq_lut[m * NLUT + j] = c;
            end
        end
        if (p_tpb[0] <= 0.0 || p_tpb[1] <= 0.0 || p_i6[0] <= 0.0 || p_i6[1] <= 0.0)
            $fatal(1, "wendac: the parameter tables hold no wake-up (p_tpb, p_i6): make model-params");
        blend(0.0);
        // off, at rest, in slow mode at code 0x00: VOUT decayed, N1 and Cc at rest
        vrh = VREFH; vrl = VREFL; wq = 0.0; tbq = p_tbias[0]; dnq = p_dn1[0];
        y_l = vrl + (vrh - vrl) * lc / 256.0;
        y_a = y_l + (vrl + (vrh - vrl) * fr - y_l) * ra / (ra + rb);
        y_o = 0.0;
        y_n = 0.0;
        y_c = 0.0;
        y_m = 0.0;
        y_w = 0.0;
        y_g = 0.0;
        VOUT = y_o;
        t = 0.0;
        hn = H0;
        fok = 1'b0;
        forever begin
            // the inputs over this step; a new transient starts from a short step
            if (VREFH != vrh || VREFL != vrl || (mq ? 1.0 : 0.0) != wq) begin
                hn = H0;
                fok = 1'b0;
            end
            vrh = VREFH; vrl = VREFL; wq = mq ? 1.0 : 0.0; tbq = p_tbias[mq]; dnq = p_dn1[mq];
            tlm = TOL * CC / tm;
            tlw = TOL / (((dnq < 0.0) ? -dnq : dnq) + DVW);
            if (!fok) begin
                deriv(y_a, y_l, y_n, y_c, y_o, y_m, y_w, y_g);
                f_a = d_a; f_l = d_l; f_n = d_n; f_c = d_vc; f_o = d_o; f_m = d_m; f_w = d_w; f_g = d_g;
            end
            // the step, to the next event at most
            h = (TOL > 0.0) ? ((hn < HMAX) ? hn : HMAX) : STEP_NS * 1.0e-9;
            h = 1.0e-12 * $floor(h * 1.0e12 + 0.5);
            if (h > next_event(t) - t) h = next_event(t) - t;
            if (h < HMIN) h = HMIN;
            if (TOL > 0.0) begin
                jac(y_a, y_l, y_n, y_c, y_o, y_m, y_w, y_g);
                ros2(h, err);
                while (err > 1.0 && h > HMIN) begin
                    n_rej = n_rej + 1;
                    h = 1.0e-12 * $floor(h * grow(err) * 1.0e12 + 0.5);
                    if (h < HMIN) h = HMIN;
                    ros2(h, err);
                end
                hn = h * grow(err);
                nsub = points(h);
            end else begin
                heun(h);
                nsub = 1;
            end
            // its end, VOUT on the way, or a change of an input before it: then the step to the
            // change, on the inputs it had
            fork
                for (jsub = 1; jsub <= nsub; jsub = jsub + 1) begin
                    tsub = (jsub == nsub) ? t + h : t + 1.0e-12 * $floor(h * jsub / nsub * 1.0e12 + 0.5);
                    #(tsub * 1.0e9 - $realtime);
                    if (jsub < nsub) VOUT = dense(1.0 * jsub / nsub, h);
                end
                @(code_q or mq or eq_q or t_due or VREFH or VREFL);
            join_any
            disable fork;
            tn = $realtime * 1.0e-9;
            cut = tn < t + h - EPS;
            if (cut) begin
                n_cut = n_cut + 1;
                h = 1.0e-12 * $floor((tn - t) * 1.0e12 + 0.5);
                if (h > 0.0) begin
                    if (TOL > 0.0) ros2(h, err);
                    else heun(h);
                end
            end
            rest = 1'b0;
            moved = 1'b0;
            if (h > 0.0) begin
                n_step = n_step + 1;
                fok = TOL > 0.0;
                if (z_w != wq && (z_w - wq) * (z_w - wq) < 1.0e-18) begin
                    z_w = wq;
                    fok = 1'b0;
                end
                if (z_g != gq && (z_g - gq) * (z_g - gq) < 1.0e-18) begin
                    z_g = gq;
                    fok = 1'b0;
                end
                t = tn;
                rest = still(h);
                y_a = z_a; y_l = z_l; y_n = z_n; y_c = z_c; y_o = z_o; y_m = z_m; y_w = z_w; y_g = z_g;
                f_a = s_a; f_l = s_l; f_n = s_n; f_c = s_c; f_o = s_o; f_m = s_m; f_w = s_w; f_g = s_g;
                VOUT = y_o;
                // the events here may set the state (N1 held, PB back at VDD)
                take_events(t);
                // not after an input changed, over the step or at its end
                rest = rest && !moved && !cut && VREFH == vrh && VREFL == vrl && (mq ? 1.0 : 0.0) == wq;
            end
            t = tn;
            take_events(t);
            if (moved) fok = 1'b0;
            if (rest) begin
                // asleep until an event that can move the state, then on from its time
                @(code_q or mq or eq_q or t_due or VREFH or VREFL);
                t = $realtime * 1.0e-9;
                moved = 1'b0;
                take_events(t);
                if (moved) fok = 1'b0;
            end
        end
    end
endmodule
