// ============================================================================
// ctl_restart.sv  Controller search after a stopped clock
// ============================================================================
// The oscillator is behavioural: CMP toggles while OSC_EN is high, at a
// frequency linear in the trim code, starting at full amplitude as the kick
// leaves it. Its slope of about 2.5 counts a step near code 28 is the filter
// bench's, and a search from reset ends at code 28.

`timescale 1ns / 1ps

module ctl_restart;

    localparam real CLOCK_HZ   = 32768.0;
    localparam real OSC_HZ_LSB = 7.82;
    localparam real OSC_OFFSET = 30.0;
    localparam int  TRIM_CODE  = 28;
    localparam real MS         = 1.0e6;

    logic       clk = 1'b0;
    logic       clock_run = 1'b1;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       osc_en;
    logic       cmp_en;
    logic       kick;
    logic       done;
    logic       err;
    logic [7:0] count;

    int failures = 0;

    vanbiq_ctl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .cmp       (cmp),
        .load      (1'b0),
        .code_in   (6'd0),
        .first_bit (3'd0),
        .code      (code),
        .osc_en    (osc_en),
        .cmp_en    (cmp_en),
        .kick      (kick),
        .done      (done),
        .err       (err),
        .count     (count)
    );

    // ------------------------------------------------------------------------
    // Clock and oscillator
    // ------------------------------------------------------------------------

    // A stopped clock finishes its high phase, so that stopping makes no runt.
    always begin
        #(0.5e9 / CLOCK_HZ);
        if (clock_run || clk)
            clk = ~clk;
    end

    always begin
        wait (osc_en);
        #(0.5e9 / (OSC_HZ_LSB * (code + OSC_OFFSET)));
        cmp = osc_en ? ~cmp : 1'b0;
    end

    always @(negedge osc_en)
        cmp = 1'b0;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string what, input logic ok);
        if (!ok) begin
            failures++;
            $display("FAIL %s (t = %0.3f ms, code %0d, done %b, err %b, osc_en %b, cmp_en %b, count %0d)",
                     what, $realtime / MS, code, done, err, osc_en, cmp_en, count);
        end
    endtask

    task automatic wait_level(input logic level, input real limit_ms, input string what);
        real deadline;
        deadline = $realtime + limit_ms * MS;
        while (done !== level && $realtime < deadline)
            #1000;
        check(what, done === level);
    endtask

    task automatic search(input string name);
        en = 1'b1;
        wait_level(1'b0, 1.0, {name, ": DONE falls at the start"});
        wait_level(1'b1, 150.0, {name, ": DONE rises within 150 ms"});
        $display("%s: code %0d, err %b, last count %0d, %0.3f ms", name, code, err, count, $realtime / MS);
        check({name, ": trim code"}, code === 6'(TRIM_CODE));
        check({name, ": ERR low"}, err === 1'b0);
        check({name, ": filter mode restored"}, osc_en === 1'b0 && cmp_en === 1'b0);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // search from reset, which sets the model's trim code
        #(0.2 * MS);
        rst_n = 1'b1;
        #(0.2 * MS);
        search("search from reset");
        en = 1'b0;

        // clock stopped 20 ms into a search, with CMP still toggling
        rst_n = 1'b0;
        #(0.2 * MS);
        rst_n = 1'b1;
        #(0.2 * MS);
        en = 1'b1;
        #(20.0 * MS);
        clock_run = 1'b0;
        #(30.0 * MS);
        $display("stopped clock: err %b, osc_en %b, cmp_en %b, %0.3f ms", err, osc_en, cmp_en, $realtime / MS);
        check("stopped clock: ERR raised", err === 1'b1);
        check("stopped clock: filter mode restored", osc_en === 1'b0 && cmp_en === 1'b0);

        // clock back, EN low for 1 ms, then a new search without a reset
        clock_run = 1'b1;
        en = 1'b0;
        #(1.0 * MS);
        search("search after the stopped clock");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
