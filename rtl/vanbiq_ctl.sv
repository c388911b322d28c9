// ============================================================================
// vanbiq_ctl.sv  Cutoff calibration controller
// ============================================================================
// TARGET sits half a step below the count of the nominal frequency, so that
// the search, which ends up to one step slow, centres the cutoff. The count
// of 500 Hz / r is 2 * 32768 * r / 500 = 144.3 with r = 1.1012 (ratio bench
// at tt, ratio_nominal at code 32, extracted DDTAs with the 16 um Miller
// capacitor, signoff sim with no mismatch), and one step near the expected
// code 28 is 2.5 counts (the filter bench's kicked search at tt, codes 28 to
// 30), so TARGET is 143.05 before rounding.

module vanbiq_ctl #(
    parameter int TARGET      = 143,
    parameter int BUILD_EDGES = 4,
    parameter int NO_EDGE     = 1024,
    parameter int MISS        = 8,
    parameter int STALL_EDGES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic       load,
    input  logic [5:0] code_in,
    input  logic [2:0] first_bit,
    output logic [5:0] code,
    output logic       osc_en,
    output logic       cmp_en,
    output logic       kick,
    output logic       done,
    output logic       err,
    output logic [7:0] count
);

    localparam logic [5:0] MID_CODE = 6'd32;

    typedef enum logic [1:0] {IDLE, BUILD, START, MEASURE} state_t;

    // ------------------------------------------------------------------------
    // Free-running part: enable synchroniser, clock gate, clock echo
    // ------------------------------------------------------------------------

    logic [2:0] en_sync;
    logic       start;
    logic       busy;
    logic       gate_q;
    logic       gclk;
    logic       ping;
    logic       pong;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) en_sync <= '0;
        else        en_sync <= {en_sync[1:0], en};

    assign start = en_sync[1] & ~en_sync[2];

    // Gate enable is taken on the falling edge, so gclk never glitches.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) gate_q <= 1'b0;
        else        gate_q <= busy | start;

    assign gclk = clk & gate_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pong <= 1'b0;
        else        pong <= ping;

    // ------------------------------------------------------------------------
    // Stopped-clock watchdog, clocked by CMP
    // ------------------------------------------------------------------------
    // A CMP edge toggles ping once the clock has copied the last one to pong.
    // A CMP edge that finds them different has seen no clock since the last.
    // Eight such edges set stall, which drops OSC_EN and CMP_EN at once.

    logic [2:0] stall_count;
    logic       stall;
    logic       stall_clear;
    logic       clock_seen;
    logic       stall_reset_n;

    assign clock_seen = ping == pong;

    always_ff @(posedge cmp or negedge rst_n)
        if (!rst_n) begin
            ping        <= 1'b0;
            stall_count <= '0;
        end else if (clock_seen) begin
            ping        <= ~ping;
            stall_count <= '0;
        end else begin
            if (stall_count != 3'(STALL_EDGES - 1))
                stall_count <= stall_count + 3'd1;
        end

    // A new search clears stall and its copy in the gated domain through
    // their reset, since the clock may be back. The watchdog stops gclk with
    // that copy still set, and only this reset clears it.
    assign stall_reset_n = rst_n & ~stall_clear;

    always_ff @(posedge cmp or negedge stall_reset_n)
        if (!stall_reset_n) stall <= 1'b0;
        else if (!clock_seen && stall_count == 3'(STALL_EDGES - 1))
            stall <= 1'b1;

    // ------------------------------------------------------------------------
    // Gated part: edge qualification
    // ------------------------------------------------------------------------

    logic [1:0] cmp_sync;
    logic       cmp_prev;
    logic       armed;
    logic       edge_seen;
    logic [1:0] stall_sync;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            cmp_sync <= '0;
            cmp_prev <= 1'b1;
        end else begin
            cmp_sync <= {cmp_sync[0], cmp};
            cmp_prev <= cmp_sync[1];
        end

    always_ff @(posedge gclk or negedge stall_reset_n)
        if (!stall_reset_n) stall_sync <= '0;
        else                stall_sync <= {stall_sync[0], stall};

    // An edge counts only once CMP has been seen low for a whole clock.
    assign edge_seen = armed & cmp_sync[1] & ~cmp_prev;

    // ------------------------------------------------------------------------
    // Sequencer and successive approximation
    // ------------------------------------------------------------------------

    state_t     state;
    logic [5:0] trial;
    logic [5:0] result;
    logic [2:0] bit_index;
    logic [2:0] edges;
    logic [7:0] cycles;
    logic [9:0] idle_clocks;
    logic       osc_q;
    logic [2:0] mode_q;
    logic       keep;
    logic       miss;
    logic [2:0] top_bit;
    logic       err_q;

    assign top_bit = (first_bit > 3'd5) ? 3'd5 : first_bit;
    assign keep    = cycles > 8'(TARGET);
    assign miss    = (cycles > 8'(TARGET + MISS)) || (cycles < 8'(TARGET - MISS));
    assign busy    = state != IDLE;

    function automatic logic [5:0] warm_code(input logic [5:0] upper, input logic [2:0] top);
        logic [5:0] mask;
        mask = 6'h3f << top;
        return (upper & (mask << 1)) | (6'd1 << top);
    endfunction

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            trial       <= MID_CODE;
            result      <= MID_CODE;
            bit_index   <= 3'd5;
            edges       <= '0;
            cycles      <= '0;
            idle_clocks <= '0;
            osc_q       <= 1'b0;
            mode_q      <= '0;
            armed       <= 1'b0;
            done        <= 1'b0;
            err_q       <= 1'b0;
            count       <= '0;
            stall_clear <= 1'b0;
        end else begin
            stall_clear <= 1'b0;

            if (!cmp_sync[1])
                armed <= 1'b1;

            if (edge_seen || state == IDLE)
                idle_clocks <= '0;
            else if (idle_clocks != 10'(NO_EDGE - 1))
                idle_clocks <= idle_clocks + 10'd1;

            if (cycles != 8'hff)
                cycles <= cycles + 8'd1;

            mode_q <= {mode_q[1:0], osc_q};

            case (state)
                IDLE:
                    if (start) begin
                        done        <= 1'b0;
                        err_q       <= 1'b0;
                        osc_q       <= 1'b1;
                        armed       <= 1'b0;
                        edges       <= '0;
                        stall_clear <= 1'b1;
                        mode_q      <= '0;
                        // A warm start lets one qualified edge pass, which
                        // takes the edge that the mode switches' charge makes
                        // on OUT right after the comparator's capture.
                        if (load) begin
                            bit_index <= top_bit;
                            trial     <= warm_code(code_in, top_bit);
                            edges     <= 3'(BUILD_EDGES - 1);
                            state     <= BUILD;
                        end else begin
                            bit_index <= 3'd5;
                            trial     <= 6'b100000;
                            state     <= BUILD;
                        end
                    end

                BUILD:
                    if (edge_seen) begin
                        edges <= edges + 3'd1;
                        if (edges == 3'(BUILD_EDGES - 1))
                            state <= START;
                    end

                START:
                    if (edge_seen) begin
                        cycles <= 8'd1;
                        edges  <= '0;
                        state  <= MEASURE;
                    end

                MEASURE:
                    if (edge_seen) begin
                        edges <= edges + 3'd1;
                        if (edges == 3'd1) begin
                            count <= cycles;
                            if (!keep)
                                trial[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                state  <= IDLE;
                                osc_q  <= 1'b0;
                                done   <= 1'b1;
                                err_q  <= miss;
                                result <= miss ? MID_CODE : {trial[5:1], keep};
                            end else begin
                                bit_index                <= bit_index - 3'd1;
                                trial[bit_index - 3'd1]  <= 1'b1;
                                state                    <= START;
                            end
                        end
                    end

                default:
                    state <= IDLE;
            endcase

            // Abort and watchdogs
            if (state != IDLE && !en_sync[1]) begin
                state <= IDLE;
                osc_q <= 1'b0;
            end else if (state != IDLE && (idle_clocks == 10'(NO_EDGE - 1) || stall_sync[1])) begin
                state  <= IDLE;
                osc_q  <= 1'b0;
                done   <= 1'b1;
                err_q  <= 1'b1;
                result <= MID_CODE;
            end
        end

    // ------------------------------------------------------------------------
    // Oscillator kick
    // ------------------------------------------------------------------------
    // KICK is high for the clock after OSC_EN rises. The first CMP rising edge
    // also ends it, so that a stopped clock cannot leave the sink on N2.

    logic kick_q;
    logic kick_stop;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) kick_q <= 1'b0;
        else        kick_q <= mode_q[1] & ~mode_q[2];

    // kick_q is low through reset, so it clears kick_stop as well.
    always_ff @(posedge cmp or negedge kick_q)
        if (!kick_q) kick_stop <= 1'b0;
        else         kick_stop <= 1'b1;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // EN and the stall flag act on the enables without a clock, so that a
    // falling EN or a stopped clock returns the biquad to filter mode at once.
    // OSC_EN follows CMP_EN by two clocks, so that the comparator captures its
    // zero before the mode switches move OUT.

    assign cmp_en = osc_q & en & ~stall;
    assign osc_en = cmp_en & mode_q[1];
    assign kick   = osc_en & kick_q & ~kick_stop;
    assign err    = err_q | stall;
    assign code   = (busy && en) ? trial : result;

endmodule
