// Runs the model with the parameters that the model bench fitted and prints its figures.
`timescale 1ns / 1ps

module model_bench #(
    parameter real VOS_MV     = 0.0,
    parameter real STEP_MV    = 1.25,
    parameter real STEP_TC    = 0.0,
    parameter real TEMP_REF_C = 27.0,
    parameter real TRIM_STEP_RATIO = 1.0,
    parameter real HALF_STEPS = 0.5,
    parameter real UNIT_A     = 0.0,
    parameter real T0_DB      = 80.0,
    parameter real T_F1_HZ    = 1.5e3,
    parameter real T_F1_Q     = 0.5,
    parameter real T_Z1_HZ    = 2.5e5,
    parameter real T_Z2_HZ    = 3e6,
    parameter real T_P2_HZ    = 5e6,
    parameter real T_FL_HZ    = 3.5e7,
    parameter real T_FL_Q     = 2.0,
    parameter real T_P3_HZ    = 1.7e7,
    parameter real T_Z3_HZ    = 6.5e7,
    parameter real H0_DB      = 20.0,
    parameter real HS_Z1_HZ   = 200.0,
    parameter real HS_F1_HZ   = 1.5e3,
    parameter real HS_F1_Q    = 0.5,
    parameter real HS_W2_HZ   = 6e6,
    parameter real HS_W2_Q    = 0.5,
    parameter real HS_FL_HZ   = 3.7e7,
    parameter real HS_FL_Q    = 1.5,
    parameter real ZO_R0      = 3e3,
    parameter real ZO_F1_HZ   = 1.5e3,
    parameter real ZO_F1_Q    = 0.5,
    parameter real ZO_W1_HZ   = 1.1e4,
    parameter real ZO_W1_Q    = 1.5,
    parameter real ZO_P2_HZ   = 3e4,
    parameter real ZO_Z2_HZ   = 9e4,
    parameter real ZO_P3_HZ   = 8e5,
    parameter real ZO_Z3_HZ   = 1.5e6,
    parameter real ZO_Z4_HZ   = 1.6e7,
    parameter real ZO_FL_HZ   = 3.6e7,
    parameter real ZO_FL_Q    = 1.8
);

    real pole_hz, db, low_db, high_hz, low_hz, undershoot;
    real residual;
    logic comp;

    brace_rail_model #(
        .STEP_MV(STEP_MV),
        .STEP_TC(STEP_TC),
        .TEMP_REF_C(TEMP_REF_C),
        .TRIM_STEP_RATIO(TRIM_STEP_RATIO),
        .HALF_STEPS(HALF_STEPS),
        .UNIT_A(UNIT_A),
        .T0_DB(T0_DB),
        .T_F1_HZ(T_F1_HZ),
        .T_F1_Q(T_F1_Q),
        .T_Z1_HZ(T_Z1_HZ),
        .T_Z2_HZ(T_Z2_HZ),
        .T_P2_HZ(T_P2_HZ),
        .T_FL_HZ(T_FL_HZ),
        .T_FL_Q(T_FL_Q),
        .T_P3_HZ(T_P3_HZ),
        .T_Z3_HZ(T_Z3_HZ),
        .H0_DB(H0_DB),
        .HS_Z1_HZ(HS_Z1_HZ),
        .HS_F1_HZ(HS_F1_HZ),
        .HS_F1_Q(HS_F1_Q),
        .HS_W2_HZ(HS_W2_HZ),
        .HS_W2_Q(HS_W2_Q),
        .HS_FL_HZ(HS_FL_HZ),
        .HS_FL_Q(HS_FL_Q),
        .ZO_R0(ZO_R0),
        .ZO_F1_HZ(ZO_F1_HZ),
        .ZO_F1_Q(ZO_F1_Q),
        .ZO_W1_HZ(ZO_W1_HZ),
        .ZO_W1_Q(ZO_W1_Q),
        .ZO_P2_HZ(ZO_P2_HZ),
        .ZO_Z2_HZ(ZO_Z2_HZ),
        .ZO_P3_HZ(ZO_P3_HZ),
        .ZO_Z3_HZ(ZO_Z3_HZ),
        .ZO_Z4_HZ(ZO_Z4_HZ),
        .ZO_FL_HZ(ZO_FL_HZ),
        .ZO_FL_Q(ZO_FL_Q)
    ) model (
        .vos_mv(VOS_MV), .temp_c(TEMP_REF_C), .trim(1'b0), .code(5'd16), .comp(comp), .residual_mv(residual)
    );

    initial begin
        model.psrr_db(1e4, db);
        $display("psrr_10k_db = %.6g", db);
        model.psrr_db(1e5, db);
        $display("psrr_100k_db = %.6g", db);
        model.psrr_db(1e6, db);
        $display("psrr_1m_db = %.6g", db);
        model.loop_gain_db(1.0, db);
        $display("loop_gain_db = %.6g", db);

        // first PSRR pole: where it has fallen 3 dB below its value at 10 Hz
        model.psrr_db(10.0, low_db);
        low_hz = 10.0;
        high_hz = 1e8;
        repeat (60) begin
            pole_hz = $sqrt(low_hz * high_hz);
            model.psrr_db(pole_hz, db);
            if (db > low_db - 3.0) low_hz = pole_hz;
            else high_hz = pole_hz;
        end
        $display("psrr_pole_hz = %.6g", pole_hz);

        // 0.5 to 5 mA in 1 us, 0.1 ns steps
        model.load_step_undershoot(4.5e-3, 1e-6, 6e-6, 1e-10, undershoot);
        $display("undershoot_mv = %.6g", undershoot * 1e3);
        $finish;
    end

endmodule
