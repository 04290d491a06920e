`timescale 1ns / 1ps

module pll_ctrl #(
    parameter real F_REF_HZ = 50.0e6,
    parameter real C1_F = 40.0e-12,
    parameter real R_TAP_OHM = 10.0e3,
    parameter real BIAS_START_S = 1.0e-6,
    parameter real ACQUIRE_LIMIT_S = 20.0e-6,
    parameter int SEARCH_CYCLES = 64,
    parameter int LOCK_CYCLES = 32,
    parameter int LOCK_WINDOWS = 4,
    parameter int REF_LOSS_EDGES = 4
) (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:2]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [2:0]  band,
    output logic [2:0]  nsel,
    output logic        bias_en,
    output logic        preset_en,
    output logic [1:0]  preset_tap,
    output logic        pump_en,
    output logic        lock,
    output logic        no_band,
    output logic [7:0]  status
);

    // waits in reference cycles
    localparam int PRESET_CYCLES = int'($ceil(3.0 * R_TAP_OHM * C1_F * F_REF_HZ));
    localparam int SETTLE_CYCLES = int'($ceil(6.0 * R_TAP_OHM * C1_F * F_REF_HZ));
    localparam int BIAS_CYCLES = int'($ceil(BIAS_START_S * F_REF_HZ));
    localparam int ACQUIRE_CYCLES = int'(ACQUIRE_LIMIT_S * F_REF_HZ);

    localparam int TIMER_MAX = (ACQUIRE_CYCLES > SETTLE_CYCLES) ? ACQUIRE_CYCLES : SETTLE_CYCLES;
    localparam int TW = $clog2(TIMER_MAX + 1);
    localparam int CW = 10;

    localparam logic [1:0] TAP_MID = 2'b00;
    localparam logic [1:0] TAP_FAST = 2'b01;
    localparam logic [1:0] TAP_SLOW = 2'b10;

    typedef enum logic [3:0] {
        S_RESET   = 4'd0,
        S_PRESET  = 4'd1,
        S_BIAS    = 4'd2,
        S_SEARCH  = 4'd3,
        S_REACH   = 4'd4,
        S_CHECK   = 4'd5,
        S_CENTRE  = 4'd6,
        S_ACQUIRE = 4'd7,
        S_LOCKED  = 4'd8,
        S_NO_BAND = 4'd9
    } state_t;

    // reset, asserted at once and released on a clock edge of each domain
    logic [1:0] ref_rst_sync;
    logic ref_rst_n;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_rst_sync <= 2'b00;
        else ref_rst_sync <= {ref_rst_sync[0], 1'b1};
    assign ref_rst_n = ref_rst_sync[1];

    logic [1:0] fb_rst_sync;
    logic fb_rst_n;
    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) fb_rst_sync <= 2'b00;
        else fb_rst_sync <= {fb_rst_sync[0], 1'b1};
    assign fb_rst_n = fb_rst_sync[1];

    // fb counter in its own domain, passed across in gray code
    logic [CW-1:0] fb_bin, fb_bin_next, fb_gray;
    assign fb_bin_next = fb_bin + 1'b1;
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_bin <= '0;
            fb_gray <= '0;
        end else begin
            fb_bin <= fb_bin_next;
            fb_gray <= fb_bin_next ^ (fb_bin_next >> 1);
        end

    // sampled on the falling edge of ref, half a cycle from the fb edge in lock
    logic [CW-1:0] gray_meta, gray_sync;
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    // sampled again on the rising edge; the difference is the fb edges in the first half of a cycle
    logic [CW-1:0] gray_meta_rise, gray_sync_rise;
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta_rise <= '0;
            gray_sync_rise <= '0;
        end else begin
            gray_meta_rise <= fb_gray;
            gray_sync_rise <= gray_meta_rise;
        end

    logic [CW-1:0] fb_seen, fb_seen_rise;
    for (genvar i = 0; i < CW; i++) begin : gray_to_binary
        assign fb_seen[i] = ^gray_sync[CW-1:i];
        assign fb_seen_rise[i] = ^gray_sync_rise[CW-1:i];
    end

    logic first_half;
    assign first_half = fb_seen != fb_seen_rise;

    // a cycle that samples other than one fb edge is where fb crosses the sampling edge
    logic [CW-1:0] fb_seen_last;
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) fb_seen_last <= '0;
        else fb_seen_last <= fb_seen;

    logic slip;
    assign slip = fb_seen - fb_seen_last != CW'(1);

    // loss of reference, watched from the fb domain
    logic ref_toggle;
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ref_toggle <= 1'b0;
        else ref_toggle <= ~ref_toggle;

    logic lock_q;
    logic [2:0] toggle_sync;
    logic [1:0] lock_sync;
    logic [$clog2(REF_LOSS_EDGES+1)-1:0] quiet_edges;
    logic ref_lost_fb;
    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            toggle_sync <= '0;
            lock_sync <= '0;
            quiet_edges <= '0;
            ref_lost_fb <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            lock_sync <= {lock_sync[0], lock_q};
            if (!lock_sync[1]) begin
                quiet_edges <= '0;
                ref_lost_fb <= 1'b0;
            end else if (toggle_sync[2] != toggle_sync[1]) begin
                quiet_edges <= '0;
            end else if (quiet_edges == $bits(quiet_edges)'(REF_LOSS_EDGES - 1)) begin
                ref_lost_fb <= 1'b1;
            end else begin
                quiet_edges <= quiet_edges + 1'b1;
            end
        end

    logic [1:0] ref_lost_sync;
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) ref_lost_sync <= '0;
        else ref_lost_sync <= {ref_lost_sync[0], ref_lost_fb};

    // registers
    logic [2:0] override_band;
    logic relock, override, restart, nsel_changed;
    logic write_ctrl, write_status;
    assign write_ctrl = psel && penable && pwrite && paddr[3:2] == 2'd0;
    assign write_status = psel && penable && pwrite && paddr[3:2] == 2'd1;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            nsel <= 3'd4;
            relock <= 1'b1;
            override <= 1'b0;
            override_band <= 3'd0;
            restart <= 1'b0;
            nsel_changed <= 1'b0;
        end else begin
            restart <= 1'b0;
            nsel_changed <= write_ctrl && pwdata[2:0] != nsel;
            if (write_ctrl) begin
                nsel <= pwdata[2:0];
                relock <= pwdata[3];
                override <= pwdata[4];
                override_band <= pwdata[7:5];
                restart <= pwdata[8];
            end
        end

    // sequencer
    localparam int WW = $clog2(SEARCH_CYCLES > LOCK_CYCLES ? SEARCH_CYCLES : LOCK_CYCLES);
    localparam logic [CW-1:0] SEARCH_TARGET = CW'(SEARCH_CYCLES);
    localparam logic [CW-1:0] LOCK_TARGET = CW'(LOCK_CYCLES);

    state_t state;
    logic [TW-1:0] timer, acquire_timer;
    logic [WW-1:0] window, window_last;
    logic measuring, counting;
    logic [CW-1:0] count_start, count, fb_window;
    logic [1:0] bit_index;
    logic passed, failed, zero_step, other_ok, other_tried;
    logic [CW-1:0] pass_count, fail_count;
    logic [$clog2(LOCK_WINDOWS)-1:0] good_windows;
    logic slow_start, fast_start, armed;
    logic lost_lock, lost_ref;

    assign fb_window = fb_seen - count_start;
    assign window_last = (state == S_ACQUIRE || state == S_LOCKED) ? WW'(LOCK_CYCLES - 1) : WW'(SEARCH_CYCLES - 1);

    logic done, search_fast, reach_pass, nearer_upper;
    assign done = measuring && counting && window == window_last;
    assign search_fast = fb_window >= SEARCH_TARGET;
    assign reach_pass = (preset_tap == TAP_SLOW) ? fb_window <= SEARCH_TARGET : fb_window >= SEARCH_TARGET;
    assign nearer_upper = SEARCH_TARGET - fail_count < pass_count - SEARCH_TARGET;

    logic [2:0] search_next;
    always_comb begin
        search_next = band;
        if (!search_fast) search_next[bit_index] = 1'b0;
        if (bit_index != 2'd0) search_next[bit_index - 1'b1] = 1'b1;
    end

    // hold vctrl at a tap, wait for its RC, then count
    task automatic measure(input logic [1:0] tap);
        preset_en <= 1'b1;
        pump_en <= 1'b0;
        preset_tap <= tap;
        timer <= TW'(SETTLE_CYCLES - 1);
        measuring <= 1'b1;
        counting <= 1'b0;
    endtask

    task automatic centre();
        state <= S_CENTRE;
        measuring <= 1'b0;
        if (preset_tap != TAP_MID) begin
            preset_tap <= TAP_MID;
            timer <= TW'(SETTLE_CYCLES - 1);
        end
    endtask

    task automatic start_search();
        lock_q <= 1'b0;
        no_band <= 1'b0;
        slow_start <= 1'b0;
        fast_start <= 1'b0;
        if (override) begin
            band <= override_band;
            measure(TAP_MID);
            measuring <= 1'b0;
            state <= S_CENTRE;
        end else begin
            band <= 3'b100;
            bit_index <= 2'd2;
            passed <= 1'b0;
            failed <= 1'b0;
            zero_step <= 1'b0;
            measure(TAP_MID);
            state <= S_SEARCH;
        end
    endtask

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state <= S_RESET;
            timer <= '0;
            acquire_timer <= '0;
            window <= '0;
            measuring <= 1'b0;
            counting <= 1'b0;
            count_start <= '0;
            count <= '0;
            bit_index <= 2'd0;
            passed <= 1'b0;
            failed <= 1'b0;
            zero_step <= 1'b0;
            other_ok <= 1'b0;
            other_tried <= 1'b0;
            pass_count <= '0;
            fail_count <= '0;
            good_windows <= '0;
            slow_start <= 1'b0;
            fast_start <= 1'b0;
            armed <= 1'b0;
            band <= 3'd0;
            bias_en <= 1'b0;
            preset_en <= 1'b0;
            preset_tap <= TAP_MID;
            pump_en <= 1'b0;
            lock_q <= 1'b0;
            no_band <= 1'b0;
            lost_lock <= 1'b0;
            lost_ref <= 1'b0;
        end else begin
            if (timer != '0) begin
                timer <= timer - 1'b1;
            end else if (measuring) begin
                if (!counting) begin
                    counting <= 1'b1;
                    window <= '0;
                    count_start <= fb_seen;
                end else if (done) begin
                    window <= '0;
                    count_start <= fb_seen;
                end else begin
                    window <= window + 1'b1;
                end
            end
            if (acquire_timer != '0) acquire_timer <= acquire_timer - 1'b1;
            if (done) count <= fb_window;

            if (write_status && pwdata[8]) lost_lock <= 1'b0;
            if (write_status && pwdata[9]) lost_ref <= 1'b0;

            case (state)
                S_RESET: begin
                    state <= S_PRESET;
                    preset_en <= 1'b1;
                    preset_tap <= TAP_MID;
                    timer <= TW'(PRESET_CYCLES - 1);
                end

                S_PRESET:
                    if (timer == '0) begin
                        state <= S_BIAS;
                        bias_en <= 1'b1;
                        timer <= TW'(BIAS_CYCLES - 1);
                    end

                S_BIAS:
                    if (timer == '0) start_search();

                // successive approximation, band 0 fastest: a bit stays set while fb is fast enough
                S_SEARCH:
                    if (done && zero_step) begin
                        zero_step <= 1'b0;
                        if (search_fast) begin
                            passed <= 1'b1;
                            pass_count <= fb_window;
                        end
                        measuring <= 1'b0;
                        state <= S_REACH;
                    end else if (done) begin
                        if (search_fast) begin
                            passed <= 1'b1;
                            pass_count <= fb_window;
                        end else begin
                            failed <= 1'b1;
                            fail_count <= fb_window;
                        end
                        band <= search_next;
                        if (bit_index != 2'd0) begin
                            bit_index <= bit_index - 1'b1;
                            measure(TAP_MID);
                        end else if (search_next == 3'd0 && !passed && !search_fast) begin
                            // band 0 is the only result that no step has counted
                            zero_step <= 1'b1;
                            measure(TAP_MID);
                        end else begin
                            measuring <= 1'b0;
                            state <= S_REACH;
                        end
                    end

                // the search leaves band fast and band + 1 slow at mid-window; check the nearer first
                S_REACH: begin
                    other_ok <= passed && failed;
                    other_tried <= 1'b0;
                    state <= S_CHECK;
                    if (passed && failed && nearer_upper) begin
                        band <= band + 1'b1;
                        measure(TAP_FAST);
                    end else if (passed) begin
                        measure(TAP_SLOW);
                    end else begin
                        measure(TAP_FAST);
                    end
                end

                S_CHECK:
                    if (done) begin
                        // A band within one count of N at mid-window starts at frequency, and its fb
                        // can settle on the far side of ref without ever crossing to the near side,
                        // so it is armed at once.
                        if (reach_pass) begin
                            slow_start <= preset_tap == TAP_FAST && fail_count < SEARCH_TARGET - 1'b1;
                            fast_start <= preset_tap == TAP_SLOW && pass_count > SEARCH_TARGET + 1'b1;
                            centre();
                        end else if (other_ok && !other_tried) begin
                            other_tried <= 1'b1;
                            if (preset_tap == TAP_SLOW) begin
                                band <= band + 1'b1;
                                measure(TAP_FAST);
                            end else begin
                                band <= band - 1'b1;
                                measure(TAP_SLOW);
                            end
                        end else begin
                            state <= S_NO_BAND;
                            no_band <= 1'b1;
                            measuring <= 1'b0;
                            preset_tap <= TAP_MID;
                        end
                    end

                S_CENTRE:
                    if (timer == '0) begin
                        state <= S_ACQUIRE;
                        preset_en <= 1'b0;
                        pump_en <= 1'b1;
                        measuring <= 1'b1;
                        counting <= 1'b0;
                        good_windows <= '0;
                        armed <= 1'b0;
                        acquire_timer <= TW'(ACQUIRE_CYCLES - 1);
                    end

                // While the proportional path still holds a frequency error, fb can sit more
                // than half a cycle from ref and will later cross the falling edge that samples
                // the count. Lock windows count only once fb has been seen on the near side of
                // ref for the direction the loop pulls from (first half when it speeds the ring up)
                // since it last crossed that edge. The crossing disarms in its own cycle, because
                // fb can pass the near side later in that window and then settle on the far side
                // at the loop's static phase error.
                S_ACQUIRE: begin
                    if (slip)
                        armed <= 1'b0;
                    else if ((!slow_start && !fast_start) || (slow_start && first_half) || (fast_start && !first_half))
                        armed <= 1'b1;
                    if (done && fb_window == LOCK_TARGET && armed
                            && good_windows == $bits(good_windows)'(LOCK_WINDOWS - 1)) begin
                        state <= S_LOCKED;
                        lock_q <= 1'b1;
                    end else if (acquire_timer == '0) begin
                        lost_lock <= 1'b1;
                        if (relock) start_search();
                        else acquire_timer <= TW'(ACQUIRE_CYCLES - 1);
                    end else if (done) begin
                        if (fb_window == LOCK_TARGET && armed) good_windows <= good_windows + 1'b1;
                        else good_windows <= '0;
                    end
                end

                // a count error goes back to acquisition in the same band; only a loss of
                // reference or an acquisition that times out starts the search again
                S_LOCKED:
                    if (ref_lost_sync[1]) begin
                        lock_q <= 1'b0;
                        lost_lock <= 1'b1;
                        lost_ref <= 1'b1;
                        if (relock) begin
                            start_search();
                        end else begin
                            state <= S_ACQUIRE;
                            good_windows <= '0;
                            slow_start <= 1'b0;
                            fast_start <= 1'b0;
                            armed <= 1'b0;
                            acquire_timer <= TW'(ACQUIRE_CYCLES - 1);
                        end
                    end else if (done && fb_window != LOCK_TARGET) begin
                        lock_q <= 1'b0;
                        lost_lock <= 1'b1;
                        state <= S_ACQUIRE;
                        good_windows <= '0;
                        slow_start <= 1'b0;
                        fast_start <= 1'b0;
                        armed <= 1'b0;
                        acquire_timer <= TW'(ACQUIRE_CYCLES - 1);
                    end

                default: ;
            endcase

            // a new divide ratio needs its own band
            if ((restart || nsel_changed) && state != S_RESET && state != S_PRESET && state != S_BIAS)
                start_search();
        end

    // lock and status must fall while ref is stopped, so they take the fb-domain flag
    // directly; the register read is clocked by ref and takes the synchronised flag
    assign lock = lock_q && !ref_lost_fb;
    assign status = {lost_ref || ref_lost_fb, lost_lock, no_band, lock, state};

    logic lock_read, lost_ref_read;
    assign lock_read = lock_q && !ref_lost_sync[1];
    assign lost_ref_read = lost_ref || ref_lost_sync[1];

    // register read
    assign pready = 1'b1;
    assign pslverr = 1'b0;
    always_comb
        case (paddr[3:2])
            2'd0: prdata = {23'd0, 1'b0, override_band, override, relock, nsel};
            2'd1: prdata = {21'd0, no_band, lost_ref_read, lost_lock, lock_read, band, state};
            2'd2: prdata = {22'd0, count};
            default: prdata = '0;
        endcase

endmodule
