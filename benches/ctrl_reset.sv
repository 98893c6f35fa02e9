// Reset test of the timing controller: no output may be x or z once reset has been asserted.
`timescale 1ns / 1ps

module ctrl_reset;

    localparam realtime PERIOD = 10.0;
    localparam int RESET_CYCLES = 4;
    localparam int AFTER_CYCLES = 6;      // after the release, CE low

    logic clk = 1'b0;
    logic rst_n;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [6:0] fast_outputs, low_outputs;
    logic [6:0] unknown_fast = '0, unknown_low = '0;
    logic watching = 1'b0;
    int unknown_outputs;

    // One controller in each mode
    tusvel_ctrl fast (.clk, .rst_n, .mode(1'b0), .ce, .we,
                      .rwle(fast_outputs[6]), .rwlh(fast_outputs[5]), .wwle(fast_outputs[4]),
                      .pche(fast_outputs[3]), .dae(fast_outputs[2]), .qle(fast_outputs[1]),
                      .wde(fast_outputs[0]));
    tusvel_ctrl low (.clk, .rst_n, .mode(1'b1), .ce, .we,
                     .rwle(low_outputs[6]), .rwlh(low_outputs[5]), .wwle(low_outputs[4]),
                     .pche(low_outputs[3]), .dae(low_outputs[2]), .qle(low_outputs[1]),
                     .wde(low_outputs[0]));

    always #(PERIOD / 2.0) clk = ~clk;

    // WATCH
    function automatic logic [6:0] unknown(logic [6:0] levels);
        logic [6:0] flags;
        foreach (levels[bit_index])
            flags[bit_index] = $isunknown(levels[bit_index]);
        return flags;
    endfunction

    task automatic sample();
        logic [6:0] fast_now, low_now;
        fast_now = unknown(fast_outputs) & ~unknown_fast;
        low_now = unknown(low_outputs) & ~unknown_low;
        if (fast_now != 0)
            $display("unknown at %0.3f ns, fast mode:%s", $realtime, names(fast_now));
        if (low_now != 0)
            $display("unknown at %0.3f ns, low-energy mode:%s", $realtime, names(low_now));
        unknown_fast |= fast_now;
        unknown_low |= low_now;
    endtask

    function automatic string names(logic [6:0] flags);
        string labels[7] = '{"wde", "qle", "dae", "pche", "wwle", "rwlh", "rwle"};
        string text = "";
        foreach (labels[bit_index])
            if (flags[bit_index])
                text = {text, " ", labels[bit_index]};
        return text;
    endfunction

    always @(fast_outputs or low_outputs)
        if (watching)
            sample();

    // Also sampled on a fixed grid, because an output stuck at x raises no event.
    always #(PERIOD / 8.0)
        if (watching)
            sample();

    // RUN
    // RST_N goes from x to 0 in the nonblocking region, after every flop waits on its edge. The watch opens
    // before the first clock edge, so an asynchronous reset must have acted by then on its own.
    initial begin
        rst_n <= 1'b0;
        #(PERIOD / 10.0);
        watching = 1'b1;
        sample();

        #(RESET_CYCLES * PERIOD);
        rst_n = 1'b1;
        #(AFTER_CYCLES * PERIOD);
        sample();
        watching = 1'b0;

        unknown_outputs = $countones(unknown_fast) + $countones(unknown_low);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "%0d controller outputs were x or z after reset", unknown_outputs);
        $finish(0);
    end

endmodule
