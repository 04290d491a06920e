module pll_ctrl #(
    parameter real F_REF_HZ = 50.0e6,
    parameter real C1_F = 40.0e-12,
    parameter real R_TAP_OHM = 10.0e3,
    parameter real BIAS_START_S = 1.0e-6,
    parameter real ACQUIRE_LIMIT_S = 20.0e-6,
    parameter int SEARCH_CYCLES = 64,
    parameter int LOCK_CYCLES = 32,
    parameter int LOCK_WINDOWS = 4
) ();
    localparam int PRESET_CYCLES = WAITS[2];
    localparam int SETTLE_CYCLES = int'($ceil(6.0 * R_TAP_OHM * C1_F * F_REF_HZ));
    localparam int BIAS_CYCLES = int'($ceil(BIAS_START_S * F_REF_HZ));
    localparam int ACQUIRE_CYCLES = int'($ceil(ACQUIRE_LIMIT_S * F_REF_HZ));
endmodule
