// Self-checking bench of the timing controller against a cycle model taken from the timing table.
`timescale 1ns / 1ps

module ctrl_bench;

    localparam int SEED = 7411;
    localparam int REPORTED = 20;         // mismatches printed in full
    localparam int RANDOM_CYCLES = 80;    // per mode and clock period
    localparam realtime MARGIN = 0.2;     // sample distance from each clock edge
    localparam realtime HOLD = 1.0;
    localparam realtime SETUP = 2.0;      // the low-energy figure, the longer of the two

    // What the rising edge that opens a cycle does
    typedef enum {OFF, IDLE, WRITE, FAST_READ, LOW_FIRST, LOW_SECOND} kind_t;

    logic clk = 1'b0;
    logic rst_n;
    logic mode = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic rwle, rwlh, wwle, pche, dae, qle, wde;

    tusvel_ctrl dut (.*);

    integer seed = SEED;
    realtime periods[5] = '{10.0, 25.0, 200.0, 40.0, 10.0};
    realtime period = 10.0;
    kind_t kind = OFF;
    realtime last_edge = 0.0;             // latest clock or reset edge
    int errors = 0;
    int accesses[2] = '{0, 0};            // launches compared, by mode
    int cycles = 0;

    // Sequences that must each occur, with their counts
    int fast_reads = 0, low_reads = 0, fast_writes = 0, low_writes = 0;
    int write_read = 0, read_write = 0, fast_read_read = 0, low_read_read = 0;
    int ignored_second = 0, mode_changes = 0, resets = 0;
    int holes = 0;

    // REFERENCE MODEL
    // Levels of {rwle, rwlh, wwle, pche, dae, qle, wde} through one half of a cycle.
    function automatic logic [6:0] expected(kind_t which, logic high_half);
        logic rwlh_level, dae_level, wde_level;
        rwlh_level = which == LOW_FIRST;
        dae_level = which == LOW_FIRST || (high_half && (which == FAST_READ || which == LOW_SECOND));
        wde_level = which == WRITE;
        return {1'b1, rwlh_level, 1'b1, 1'b1, dae_level, dae_level, wde_level};
    endfunction

    // The second rise of a low-energy read launches nothing, whatever CE and WE say.
    function automatic kind_t classify(kind_t previous);
        if (previous == LOW_FIRST)
            return LOW_SECOND;
        if (!ce)
            return IDLE;
        if (we)
            return WRITE;
        if (mode)
            return LOW_FIRST;
        return FAST_READ;
    endfunction

    // COMPARISON
    function automatic string describe(logic [6:0] levels);
        return $sformatf("rwle %b rwlh %b wwle %b pche %b dae %b qle %b wde %b", levels[6], levels[5],
                         levels[4], levels[3], levels[2], levels[1], levels[0]);
    endfunction

    function automatic string half_name(logic high_half);
        if (high_half)
            return "high";
        return "low";
    endfunction

    task automatic compare(logic high_half);
        logic [6:0] want, seen;
        seen = {rwle, rwlh, wwle, pche, dae, qle, wde};
        if (!rst_n)
            want = '0;
        else if (kind == OFF)
            return;
        else
            want = expected(kind, high_half);
        if (seen !== want)
            fail($sformatf("%s, %s half, mode %b: want %s, got %s", kind.name(), half_name(high_half), mode,
                           describe(want), describe(seen)));
    endtask

    task automatic fail(string text);
        errors++;
        if (errors <= REPORTED)
            $display("mismatch at %0.3f ns, %s", $realtime, text);
    endtask

    // Outputs may move only just after a clock or reset edge, never with the inputs.
    always @(rwle, rwlh, wwle, pche, dae, qle, wde)
        if ($realtime - last_edge > MARGIN)
            fail($sformatf("outputs moved %0.3f ns after the last edge: %s", $realtime - last_edge,
                           describe({rwle, rwlh, wwle, pche, dae, qle, wde})));

    // ONE CYCLE
    // Drives the rise, samples early and late in both halves, and applies the next inputs at a random time
    // between the hold after this rise and the set-up before the next, kept clear of the fall.
    task automatic cycle(logic next_ce, logic next_we, logic next_mode, logic next_rst_n = 1'b1);
        realtime half = period / 2.0;
        realtime change;
        int low_ps = int'((HOLD + 0.2) * 1000.0);
        int span_ps = int'((period - HOLD - SETUP - 0.4) * 1000.0);
        kind_t previous = kind;

        do
            change = (low_ps + $unsigned($random(seed)) % span_ps) / 1000.0;
        while (change > half - 2.0 * MARGIN && change < half + 2.0 * MARGIN);

        last_edge = $realtime;
        clk = 1'b1;
        if (rst_n) begin
            kind = classify(kind == OFF ? IDLE : kind);
            cycles++;
            count(previous);
        end

        fork
            begin
                #(MARGIN) compare(1'b1);
                #(half - 2.0 * MARGIN) compare(1'b1);
                #(MARGIN);
                last_edge = $realtime;
                clk = 1'b0;
                #(MARGIN) compare(1'b0);
                #(half - 2.0 * MARGIN) compare(1'b0);
                #(MARGIN);
            end
            begin
                #(change);
                ce = next_ce;
                we = next_we;
                if (mode != next_mode)
                    mode_changes++;
                mode = next_mode;
                if (rst_n && !next_rst_n) begin
                    kind = OFF;
                    resets++;
                end
                if (rst_n != next_rst_n)
                    last_edge = $realtime;
                rst_n = next_rst_n;
            end
        join
    endtask

    task automatic count(kind_t previous);
        case (kind)
            WRITE: begin
                accesses[mode]++;
                if (mode) low_writes++; else fast_writes++;
                if (previous == FAST_READ || previous == LOW_SECOND) read_write++;
            end
            FAST_READ: begin
                accesses[0]++;
                fast_reads++;
                if (previous == WRITE) write_read++;
                if (previous == FAST_READ) fast_read_read++;
            end
            LOW_FIRST: begin
                accesses[1]++;
                low_reads++;
                if (previous == WRITE) write_read++;
                if (previous == LOW_SECOND) low_read_read++;
            end
            LOW_SECOND:
                if (ce) ignored_second++;
            default: ;
        endcase
    endtask

    // STIMULUS
    function automatic kind_t upcoming();
        if (!rst_n)
            return OFF;
        return classify(kind == OFF ? IDLE : kind);
    endfunction

    // WE is random while CE is low, where it must not matter.
    task automatic idle(int length);
        repeat (length) cycle(1'b0, $random(seed) & 1, mode);
    endtask

    // A low-energy read's second cycle is given a write request, which it must ignore.
    task automatic access(logic write);
        if (upcoming() == LOW_FIRST)
            cycle(1'b1, 1'b1, mode);
        cycle(1'b1, write, mode);
    endtask

    task automatic settle();
        do
            idle(1);
        while (kind != IDLE);
    endtask

    // MODE moves in a cycle whose rise and the rise before had CE low, and the next rise has CE low too.
    task automatic change_mode(logic next_mode);
        settle();
        cycle(1'b0, 1'b0, next_mode);
        idle(1);
    endtask

    // Reset is asserted and released mid-cycle with CE low, and the first access follows the release
    // by more than a cycle.
    task automatic pulse_reset(int length);
        settle();
        repeat (length + 1) cycle(1'b0, 1'b0, mode, 1'b0);
        cycle(1'b0, 1'b0, mode, 1'b1);
    endtask

    task automatic random_cycle();
        int pick = $unsigned($random(seed)) % 100;
        if (upcoming() == LOW_FIRST)
            cycle(pick[0], pick[1], mode);
        else if (pick < 40)
            cycle(1'b1, 1'b0, mode);
        else if (pick < 75)
            cycle(1'b1, 1'b1, mode);
        else
            idle(1);
    endtask

    task automatic directed();
        access(1'b1);
        access(1'b0);
        access(1'b0);
        access(1'b1);
        access(1'b1);
        access(1'b0);
        access(1'b0);
        idle(2);
    endtask

    task automatic coverage(string name, int hits);
        $display("sequence %-28s %0d", name, hits);
        if (hits == 0) begin
            holes++;
            $display("coverage hole: %s", name);
        end
    endtask

    // RUN
    // RST_N goes from x to 0 in the nonblocking region, after every flop waits on its edge, so the
    // asynchronous reset acts at time zero and not at the first clock edge.
    initial begin
        rst_n <= 1'b0;
        #(period / 2.0);
        repeat (3) cycle(1'b0, 1'b0, 1'b0, 1'b0);
        cycle(1'b0, 1'b0, 1'b0, 1'b1);
        directed();
        change_mode(1'b1);
        directed();
        change_mode(1'b0);

        foreach (periods[segment]) begin
            period = periods[segment];
            repeat (RANDOM_CYCLES) random_cycle();
            change_mode(1'b1);
            repeat (RANDOM_CYCLES) random_cycle();
            if (segment == 2)
                pulse_reset(2);
            change_mode(1'b0);
        end
        idle(2);

        // SUMMARY
        coverage("fast read", fast_reads);
        coverage("low-energy read", low_reads);
        coverage("fast write", fast_writes);
        coverage("low-energy write", low_writes);
        coverage("read after write", write_read);
        coverage("write after read", read_write);
        coverage("fast read after read", fast_read_read);
        coverage("low-energy read after read", low_read_read);
        coverage("request in a second cycle", ignored_second);
        coverage("mode change", mode_changes);
        coverage("reset during the run", resets);
        $display("cycles = %0d", cycles);
        $display("checks_fast = %0d", accesses[0]);
        $display("checks_low = %0d", accesses[1]);
        $display("errors = %0d", errors);
        $display("checks = %0d", accesses[0] + accesses[1]);
        if (holes != 0)
            $fatal(1, "%0d sequences never ran", holes);
        $finish(0);
    end

endmodule
