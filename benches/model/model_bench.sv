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
    parameter real T_P1_HZ    = 1e3,
    parameter real T_P2_HZ    = 4e4,
    parameter real T_Z1_HZ    = 4e5,
    parameter real T_Z2_HZ    = 1e8,
    parameter real T_F3_HZ    = 2e7,
    parameter real T_Q3       = 0.7,
    parameter real T_P4_HZ    = 1e8,
    parameter real H0_DB      = 20.0,
    parameter real HS_P1_HZ   = 1e3,
    parameter real HS_P2_HZ   = 3e4,
    parameter real HS_P3_HZ   = 5e5,
    parameter real HS_P4_HZ   = 2e7,
    parameter real HS_Z1_HZ   = 2e3,
    parameter real HS_Z2_HZ   = 2e5,
    parameter real HS_Z3_HZ   = 5e5,
    parameter real ZO_R0      = 4e3,
    parameter real ZO_P1_HZ   = 4e4,
    parameter real ZO_P2_HZ   = 3e6,
    parameter real ZO_P3_HZ   = 1.5e7,
    parameter real ZO_P4_HZ   = 3e7,
    parameter real ZO_Z1_HZ   = 3e6,
    parameter real ZO_Z2_HZ   = 5e6,
    parameter real ZO_Z3_HZ   = 1.5e7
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
        .T_P1_HZ(T_P1_HZ),
        .T_P2_HZ(T_P2_HZ),
        .T_Z1_HZ(T_Z1_HZ),
        .T_Z2_HZ(T_Z2_HZ),
        .T_F3_HZ(T_F3_HZ),
        .T_Q3(T_Q3),
        .T_P4_HZ(T_P4_HZ),
        .H0_DB(H0_DB),
        .HS_P1_HZ(HS_P1_HZ),
        .HS_P2_HZ(HS_P2_HZ),
        .HS_P3_HZ(HS_P3_HZ),
        .HS_P4_HZ(HS_P4_HZ),
        .HS_Z1_HZ(HS_Z1_HZ),
        .HS_Z2_HZ(HS_Z2_HZ),
        .HS_Z3_HZ(HS_Z3_HZ),
        .ZO_R0(ZO_R0),
        .ZO_P1_HZ(ZO_P1_HZ),
        .ZO_P2_HZ(ZO_P2_HZ),
        .ZO_P3_HZ(ZO_P3_HZ),
        .ZO_P4_HZ(ZO_P4_HZ),
        .ZO_Z1_HZ(ZO_Z1_HZ),
        .ZO_Z2_HZ(ZO_Z2_HZ),
        .ZO_Z3_HZ(ZO_Z3_HZ)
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
