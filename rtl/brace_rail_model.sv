// Real-number model of brace-rail. The trim part turns the input offset and the DAC
// code into the comparator's decision and the offset left after trim. The loop part holds
// the loop gain T(s), the open-loop supply gain Hs(s) and the open-loop output impedance
// Zo(s) as poles and zeros, so the closed loop gives PSRR = |1 + T| / |Hs| and the output
// during a load step. Every parameter comes from block simulations at one corner.

module brace_rail_model #(
    // trim DAC, input-referred
    parameter real STEP_MV     = 1.25,   // one code step at TEMP_REF_C
    parameter real STEP_TC     = 0.0,    // relative change of the step per kelvin
    parameter real TEMP_REF_C  = 27.0,
    parameter real TRIM_STEP_RATIO = 1.0,  // step in trim mode over the step in run mode
    parameter real HALF_STEPS  = 0.5,    // shift of the trial levels by the extra unit, in trim steps
    parameter real UNIT_A      = 0.0,    // DAC unit current

    // loop gain: T0 (1 + s/z1)(1 + s/z2)(1 - s/z3) / (F1(s) (1 + s/p2) FL(s) (1 + s/p3)),
    // with F(s) = 1 + s/(q w0) + s^2/w0^2 for each pair
    parameter real T0_DB       = 80.0,
    parameter real T_F1_HZ     = 1.5e3,  // N1 with Cc, the pass stage with Cm
    parameter real T_F1_Q      = 0.5,
    parameter real T_Z1_HZ     = 2.5e5,  // Rz less 1/gm2 with Cc
    parameter real T_Z2_HZ     = 3e6,
    parameter real T_P2_HZ     = 5e6,
    parameter real T_FL_HZ     = 3.5e7,  // local loop through Cm and MC
    parameter real T_FL_Q      = 2.0,
    parameter real T_P3_HZ     = 1.7e7,
    parameter real T_Z3_HZ     = 6.5e7,  // right half plane

    // supply gain with the loop open: H0 (1 + s/z1) W2(s) / (F1(s) FL(s))
    parameter real H0_DB       = 20.0,
    parameter real HS_Z1_HZ    = 200.0,
    parameter real HS_F1_HZ    = 1.5e3,
    parameter real HS_F1_Q     = 0.5,
    parameter real HS_W2_HZ    = 6e6,
    parameter real HS_W2_Q     = 0.5,
    parameter real HS_FL_HZ    = 3.7e7,
    parameter real HS_FL_Q     = 1.5,

    // output impedance with the loop open:
    // R0 W1(s) (1 + s/z2)(1 + s/z3)(1 + s/z4) / (F1(s) (1 + s/p2)(1 + s/p3) FL(s))
    parameter real ZO_R0       = 3e3,
    parameter real ZO_F1_HZ    = 1.5e3,
    parameter real ZO_F1_Q     = 0.5,
    parameter real ZO_W1_HZ    = 1.1e4,
    parameter real ZO_W1_Q     = 1.5,
    parameter real ZO_P2_HZ    = 3e4,
    parameter real ZO_Z2_HZ    = 9e4,
    parameter real ZO_P3_HZ    = 8e5,
    parameter real ZO_Z3_HZ    = 1.5e6,
    parameter real ZO_Z4_HZ    = 1.6e7,
    parameter real ZO_FL_HZ    = 3.6e7,
    parameter real ZO_FL_Q     = 1.8
) (
    input  real        vos_mv,        // untrimmed input offset, VREF - FB in run mode
    input  real        temp_c,
    input  logic       trim,          // trim mode: the extra unit shifts the trial levels
    input  logic [4:0] code,          // DAC code, the trial code or PCODE
    output logic       comp,          // comparator decision: 1 keeps the trial bit
    output real        residual_mv    // input offset left at this code and mode
);

    localparam real PI = 3.14159265358979;

    // trim

    function automatic real step_mv(input real temp);
        return STEP_MV * (1.0 + STEP_TC * (temp - TEMP_REF_C));
    endfunction

    // code c sinks (2c - 31) units more from one side of the mirror than from the other, and
    // the extra unit of the search one more
    function automatic real dac_current_a(input logic [4:0] c, input logic searching);
        return UNIT_A * (2.0 * real'(c) - 31.0 + (searching ? 1.0 : 0.0));
    endfunction

    // Code c moves the offset by (c - 15.5) steps, and in trim mode the extra unit moves it
    // by about half a step more. The trim-mode step is smaller because the tail then carries
    // no load share, and the mode's own offset is folded into HALF_STEPS.
    assign residual_mv = trim
        ? vos_mv + step_mv(temp_c) * TRIM_STEP_RATIO * (real'(code) - 15.5 - HALF_STEPS)
        : vos_mv + step_mv(temp_c) * (real'(code) - 15.5);
    assign comp = residual_mv < 0.0;

    // complex factors at s = j 2 pi f, as (re, im)

    task automatic mul(inout real re, inout real im, input real a, input real b);
        real r;
        r  = re * a - im * b;
        im = re * b + im * a;
        re = r;
    endtask

    task automatic div(inout real re, inout real im, input real a, input real b);
        real m;
        m = a * a + b * b;
        mul(re, im, a / m, -b / m);
    endtask

    // 1 + s/w for a zero or pole in the left half plane, 1 - s/w in the right
    task automatic first_order(inout real re, inout real im, input real f, input real corner,
                               input bit right, input bit pole);
        real b;
        b = right ? -f / corner : f / corner;
        if (pole) div(re, im, 1.0, b);
        else      mul(re, im, 1.0, b);
    endtask

    // 1 + s/(q w0) + s^2/w0^2
    task automatic second_order(inout real re, inout real im, input real f, input real f0,
                                input real q, input bit pole);
        real x;
        x = f / f0;
        if (pole) div(re, im, 1.0 - x * x, x / q);
        else      mul(re, im, 1.0 - x * x, x / q);
    endtask

    task automatic loop_gain(input real f, output real re, output real im);
        re = 10.0 ** (T0_DB / 20.0);
        im = 0.0;
        first_order(re, im, f, T_Z1_HZ, 0, 0);
        first_order(re, im, f, T_Z2_HZ, 0, 0);
        first_order(re, im, f, T_Z3_HZ, 1, 0);
        second_order(re, im, f, T_F1_HZ, T_F1_Q, 1);
        first_order(re, im, f, T_P2_HZ, 0, 1);
        second_order(re, im, f, T_FL_HZ, T_FL_Q, 1);
        first_order(re, im, f, T_P3_HZ, 0, 1);
    endtask

    task automatic supply_gain(input real f, output real re, output real im);
        re = 10.0 ** (H0_DB / 20.0);
        im = 0.0;
        first_order(re, im, f, HS_Z1_HZ, 0, 0);
        second_order(re, im, f, HS_W2_HZ, HS_W2_Q, 0);
        second_order(re, im, f, HS_F1_HZ, HS_F1_Q, 1);
        second_order(re, im, f, HS_FL_HZ, HS_FL_Q, 1);
    endtask

    task automatic output_impedance(input real f, output real re, output real im);
        re = ZO_R0;
        im = 0.0;
        second_order(re, im, f, ZO_W1_HZ, ZO_W1_Q, 0);
        first_order(re, im, f, ZO_Z2_HZ, 0, 0);
        first_order(re, im, f, ZO_Z3_HZ, 0, 0);
        first_order(re, im, f, ZO_Z4_HZ, 0, 0);
        second_order(re, im, f, ZO_F1_HZ, ZO_F1_Q, 1);
        first_order(re, im, f, ZO_P2_HZ, 0, 1);
        first_order(re, im, f, ZO_P3_HZ, 0, 1);
        second_order(re, im, f, ZO_FL_HZ, ZO_FL_Q, 1);
    endtask

    // closed loop

    task automatic loop_gain_db(input real f, output real db);
        real re, im;
        loop_gain(f, re, im);
        db = 20.0 * $log10($sqrt(re * re + im * im));
    endtask

    task automatic psrr_db(input real f, output real db);
        real t_re, t_im, h_re, h_im;
        loop_gain(f, t_re, t_im);
        supply_gain(f, h_re, h_im);
        db = 10.0 * $log10(((1.0 + t_re) ** 2 + t_im ** 2) / (h_re * h_re + h_im * h_im));
    endtask

    task automatic output_impedance_ohm(input real f, output real ohm);
        real z_re, z_im, t_re, t_im;
        output_impedance(f, z_re, z_im);
        loop_gain(f, t_re, t_im);
        div(z_re, z_im, 1.0 + t_re, t_im);
        ohm = $sqrt(z_re * z_re + z_im * z_im);
    endtask

    // load step: VOUT = -Zo(s) I - T(s) VOUT, stepped in time with each transfer split into
    // its modes, r / (s - p). Every mode is integrated exactly over a step with its input held;
    // the loop takes VOUT one step late, which adds 0.15 degrees at 4 MHz with 0.1 ns steps.

    localparam int MODES = 6;
    localparam int LOOP = 0;
    localparam int IMPEDANCE = 1;

    // gain, zeros, poles and residues of T and Zo, roots in rad/s
    real gain [2];
    int  zeros [2];
    real zero_re [2][MODES], zero_im [2][MODES];
    real pole_re [2][MODES], pole_im [2][MODES];
    real res_re [2][MODES], res_im [2][MODES];

    // mode states during a load step
    real state_re [2][MODES], state_im [2][MODES];

    // a real corner f in the left half plane is the root -2 pi f
    function automatic real lhp(input real f);
        return -2.0 * PI * f;
    endfunction

    // r_k = -p_k K prod (1 - p_k/z_i) / prod over j /= k (1 - p_k/p_j)
    task automatic residues(input int h);
        real re, im, q_re, q_im;
        for (int k = 0; k < MODES; k++) begin
            re = gain[h];
            im = 0.0;
            for (int i = 0; i < zeros[h]; i++) begin
                q_re = pole_re[h][k];
                q_im = pole_im[h][k];
                div(q_re, q_im, zero_re[h][i], zero_im[h][i]);
                mul(re, im, 1.0 - q_re, -q_im);
            end
            for (int j = 0; j < MODES; j++) begin
                if (j != k) begin
                    q_re = pole_re[h][k];
                    q_im = pole_im[h][k];
                    div(q_re, q_im, pole_re[h][j], pole_im[h][j]);
                    div(re, im, 1.0 - q_re, -q_im);
                end
            end
            mul(re, im, -pole_re[h][k], -pole_im[h][k]);
            res_re[h][k] = re;
            res_im[h][k] = im;
        end
    endtask

    task automatic set_root(input int h, input bit pole, input int k, input real re, input real im);
        if (pole) begin
            pole_re[h][k] = re;
            pole_im[h][k] = im;
        end else begin
            zero_re[h][k] = re;
            zero_im[h][k] = im;
        end
    endtask

    // the pair 1 + s/(q w0) + s^2/w0^2 as two roots, conjugate or real. A q of exactly 0.5
    // would give a double root, which the residues cannot take, so the roots are kept apart.
    task automatic pair_roots(input int h, input bit pole, input int k, input real f0, input real q);
        real w0, centre, spread;
        w0 = 2.0 * PI * f0;
        centre = -w0 / (2.0 * q);
        spread = 1.0 - 1.0 / (4.0 * q * q);
        if (spread >= 0.0) begin
            spread = $sqrt(spread > 1e-6 ? spread : 1e-6) * w0;
            set_root(h, pole, k, centre, spread);
            set_root(h, pole, k + 1, centre, -spread);
        end else begin
            spread = $sqrt(-spread > 1e-6 ? -spread : 1e-6) * w0;
            set_root(h, pole, k, centre + spread, 0.0);
            set_root(h, pole, k + 1, centre - spread, 0.0);
        end
    endtask

    task automatic set_modes();
        gain[LOOP] = 10.0 ** (T0_DB / 20.0);
        zeros[LOOP] = 3;
        set_root(LOOP, 0, 0, lhp(T_Z1_HZ), 0.0);
        set_root(LOOP, 0, 1, lhp(T_Z2_HZ), 0.0);
        set_root(LOOP, 0, 2, -lhp(T_Z3_HZ), 0.0);
        pair_roots(LOOP, 1, 0, T_F1_HZ, T_F1_Q);
        set_root(LOOP, 1, 2, lhp(T_P2_HZ), 0.0);
        pair_roots(LOOP, 1, 3, T_FL_HZ, T_FL_Q);
        set_root(LOOP, 1, 5, lhp(T_P3_HZ), 0.0);
        residues(LOOP);

        gain[IMPEDANCE] = ZO_R0;
        zeros[IMPEDANCE] = 5;
        pair_roots(IMPEDANCE, 0, 0, ZO_W1_HZ, ZO_W1_Q);
        set_root(IMPEDANCE, 0, 2, lhp(ZO_Z2_HZ), 0.0);
        set_root(IMPEDANCE, 0, 3, lhp(ZO_Z3_HZ), 0.0);
        set_root(IMPEDANCE, 0, 4, lhp(ZO_Z4_HZ), 0.0);
        pair_roots(IMPEDANCE, 1, 0, ZO_F1_HZ, ZO_F1_Q);
        set_root(IMPEDANCE, 1, 2, lhp(ZO_P2_HZ), 0.0);
        set_root(IMPEDANCE, 1, 3, lhp(ZO_P3_HZ), 0.0);
        pair_roots(IMPEDANCE, 1, 4, ZO_FL_HZ, ZO_FL_Q);
        residues(IMPEDANCE);
    endtask

    // one mode x' = p x + u over dt with u held: x <- e^{p dt} x + (e^{p dt} - 1)/p u
    task automatic advance(input int h, input int k, input real u, input real dt);
        real e_re, e_im, g_re, g_im, x_re, x_im, m;
        m = $exp(pole_re[h][k] * dt);
        e_re = m * $cos(pole_im[h][k] * dt);
        e_im = m * $sin(pole_im[h][k] * dt);
        g_re = e_re - 1.0;
        g_im = e_im;
        div(g_re, g_im, pole_re[h][k], pole_im[h][k]);
        x_re = state_re[h][k];
        x_im = state_im[h][k];
        mul(x_re, x_im, e_re, e_im);
        state_re[h][k] = x_re + g_re * u;
        state_im[h][k] = x_im + g_im * u;
    endtask

    // VOUT against its value before the step, for a load that ramps up by delta_a in
    // rise_s from 1 us on; returns the largest drop within span_s
    task automatic load_step_undershoot(input real delta_a, input real rise_s, input real span_s,
                                        input real dt, output real undershoot);
        real vout, load, lowest, now;
        set_modes();
        for (int k = 0; k < MODES; k++) begin
            for (int h = LOOP; h <= IMPEDANCE; h++) begin
                state_re[h][k] = 0.0;
                state_im[h][k] = 0.0;
            end
        end
        vout = 0.0;
        lowest = 0.0;
        for (now = 0.0; now < span_s; now += dt) begin
            load = (now < 1e-6) ? 0.0
                 : (now < 1e-6 + rise_s) ? delta_a * (now - 1e-6) / rise_s : delta_a;
            for (int k = 0; k < MODES; k++) begin
                advance(LOOP, k, vout, dt);
                advance(IMPEDANCE, k, -load, dt);
            end
            vout = 0.0;
            for (int k = 0; k < MODES; k++) begin
                vout -= res_re[LOOP][k] * state_re[LOOP][k] - res_im[LOOP][k] * state_im[LOOP][k];
                vout += res_re[IMPEDANCE][k] * state_re[IMPEDANCE][k]
                      - res_im[IMPEDANCE][k] * state_im[IMPEDANCE][k];
            end
            if (vout < lowest) lowest = vout;
        end
        undershoot = -lowest;
    endtask

endmodule
