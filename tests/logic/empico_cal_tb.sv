`timescale 1ns/1ps

module empico_cal_tb;

    localparam int TARGET_COUNT = 1600;
    localparam int STALL_CLOCKS = 4096;
    localparam int SEARCH_CLOCKS = 20000;
    localparam int START_CLOCKS = 2;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       fout;
    logic [5:0] trim;
    logic       busy;
    logic       done;
    logic       stalled;

    empico_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .fout    (fout),
        .trim    (trim),
        .busy    (busy),
        .done    (done),
        .stalled (stalled)
    );

    int passed = 0;
    int failed = 0;
    int unknown_samples = 0;
    bit watch_unknown = 0;
    int reference_clocks = 0;

    // 50 MHz calibration clock
    initial clk = 1'b0;
    always #10 clk = ~clk;

    // converter model
    // The window count of a code is base + step * code, so 1/gain is a straight line in the
    // code. A period of count * 0.625 ns puts 32 periods on exactly count clocks, and the
    // 0.3 ns offset keeps every fout edge off the clock edges. The code is taken at each
    // rising edge, so a change holds off until the next period.
    int  model_base = 1600;
    int  model_step = 0;
    bit  running = 1'b1;
    realtime last_rise = 0;
    realtime half_period = 0;

    function automatic int count_of(input int base, input int step, input int code);
        return base + step * code;
    endfunction

    initial begin
        fout = 1'b0;
        #0.3;
        forever begin
            if (!running) begin
                wait (running);
                #0.3;
            end
            if (fout || half_period == 0)
                half_period = count_of(model_base, model_step,
                                       $isunknown(trim) ? 32 : int'(trim)) * 0.3125;
            #(half_period);
            fout = ~fout;
            if (fout)
                last_rise = $realtime;
        end
    end

    // wrap of the code between 0 and 63
    int wraps = 0;
    logic [5:0] trim_last = 6'd32;

    always @(trim) begin
        if ((trim_last == 6'd63 && trim == 6'd0) || (trim_last == 6'd0 && trim == 6'd63))
            wraps++;
        trim_last = trim;
    end

    // unknown outputs after the first reset
    // Icarus 13 reads $isunknown of a concatenation as true in a condition, so the outputs
    // are gathered on a wire first.
    wire [8:0] outputs = {trim, busy, done, stalled};

    always @(negedge clk)
        if (watch_unknown && $isunknown(outputs))
            unknown_samples++;

    function automatic int expected_code(input int base, input int step);
        int best;
        int best_distance;
        int distance;
        best = 0;
        best_distance = 1 << 30;
        for (int code = 0; code < 64; code++) begin
            distance = count_of(base, step, code) - TARGET_COUNT;
            if (distance < 0)
                distance = -distance;
            if (distance < best_distance) begin
                best = code;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS  %-34s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %-34s %s", name, detail);
        end
    endtask

    task automatic pulse_start;
        @(posedge clk);
        #2 start = 1'b1;
        @(posedge clk);
        #2 start = 1'b0;
    endtask

    // clocks from now until done, or limit + 1 if it never comes
    // A start pulse reaches the search START_CLOCKS after it falls, so done can still show
    // the previous search until then.
    task automatic wait_done(input int limit, output int clocks, output bit misbehaved);
        clocks = 0;
        misbehaved = 1'b0;
        while ((clocks < START_CLOCKS || !(done === 1'b1 && busy === 1'b0))
               && clocks <= limit) begin
            @(posedge clk);
            #1;
            clocks++;
            if (clocks >= START_CLOCKS && !(done === 1'b1 && busy === 1'b0)
                && (busy !== 1'b1 || done !== 1'b0 || stalled !== 1'b0))
                misbehaved = 1'b1;
        end
    endtask

    task automatic set_model(input int base, input int step);
        model_base = base;
        model_step = step;
    endtask

    task automatic search_case(input string name, input int base, input int step,
                               output int clocks);
        int    expected;
        int    wraps_before;
        bit    misbehaved;
        bit    ok;
        string detail;
        set_model(base, step);
        expected = expected_code(base, step);
        wraps_before = wraps;
        pulse_start();
        wait_done(SEARCH_CLOCKS, clocks, misbehaved);
        ok = clocks <= SEARCH_CLOCKS && !misbehaved && trim === expected[5:0]
             && stalled === 1'b0 && wraps == wraps_before;
        detail = $sformatf("code %0d (expected %0d), %0d clocks", trim, expected, clocks);
        if (misbehaved)
            detail = {detail, ", flags wrong"};
        if (wraps != wraps_before)
            detail = {detail, ", code wrapped"};
        report(name, ok, detail);
    endtask

    initial begin
        int      clocks;
        int      code_before;
        int      since_edge;
        bit      misbehaved;
        bit      ok;
        realtime started;

        rst_n = 1'b0;
        start = 1'b0;

        // reset values
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        watch_unknown = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        ok = trim === 6'd32 && busy === 1'b0 && done === 1'b0 && stalled === 1'b0;
        report("reset values", ok, $sformatf("trim %0d busy %b done %b stalled %b", trim, busy,
                                             done, stalled));

        // searches
        search_case("1.00 MHz at every code", 1600, 0, clocks);
        search_case("middle of range", 1363, 12, reference_clocks);
        ok = done === 1'b1;
        repeat (200) @(posedge clk);
        report("done held after search", ok && done === 1'b1 && trim === 6'd20,
               $sformatf("done %b trim %0d 200 clocks on", done, trim));
        search_case("near bottom end", 1592, 12, clocks);
        search_case("near top end", 860, 12, clocks);
        search_case("beyond bottom end", 1700, 12, clocks);
        search_case("beyond top end", 500, 12, clocks);
        search_case("count equal to target", 1360, 12, clocks);
        search_case("tie after kept last bit", 1342, 12, clocks);
        search_case("tie after cleared last bit", 1354, 12, clocks);
        search_case("upper code nearer by one count", 1374, 11, clocks);

        // start 30 to 50 ns ahead of an fout edge, so that the search begins just after it and
        // the first edge seen after the code change passed the pin under the previous code
        search_case("search down to code 0", 1700, 12, clocks);
        set_model(1225, 12);
        @(posedge fout);
        #(2 * half_period - 50);
        search_case("search just after an fout edge", 1225, 12, clocks);

        // reset in the middle of a search
        set_model(1363, 12);
        pulse_start();
        repeat (5000) @(posedge clk);
        ok = busy === 1'b1;
        #7.3 rst_n = 1'b0;
        #1;
        ok = ok && trim === 6'd32 && busy === 1'b0 && done === 1'b0 && stalled === 1'b0;
        #53 rst_n = 1'b1;
        repeat (300) @(posedge clk);
        #1;
        ok = ok && trim === 6'd32 && busy === 1'b0 && done === 1'b0;
        report("reset during search", ok, $sformatf("trim %0d busy %b done %b after reset",
                                                    trim, busy, done));
        search_case("search after reset", 1363, 12, clocks);

        // start while busy
        set_model(1363, 12);
        pulse_start();
        started = $realtime;
        repeat (3000) @(posedge clk);
        code_before = trim;
        pulse_start();
        repeat (4) @(posedge clk);
        #1;
        ok = busy === 1'b1 && trim === code_before[5:0];
        wait_done(SEARCH_CLOCKS, clocks, misbehaved);
        clocks = int'(($realtime - started) / 20.0);
        ok = ok && !misbehaved && trim === 6'd20 && clocks <= reference_clocks + 100;
        report("start while busy", ok, $sformatf("code %0d, %0d clocks from first start", trim,
                                                 clocks));

        // fout stopping during a search
        set_model(1363, 12);
        pulse_start();
        repeat (4000) @(posedge clk);
        ok = busy === 1'b1;
        running = 1'b0;
        wait_done(STALL_CLOCKS + 200, clocks, misbehaved);
        since_edge = int'(($realtime - last_rise) / 20.0);
        ok = ok && done === 1'b1 && busy === 1'b0 && stalled === 1'b1 && trim === 6'd32
             && since_edge <= STALL_CLOCKS + 5;
        report("fout stops during search", ok,
               $sformatf("stalled %b done %b busy %b trim %0d, %0d clocks after last edge",
                         stalled, done, busy, trim, since_edge));

        // fout already stopped at start
        pulse_start();
        wait_done(STALL_CLOCKS + 200, clocks, misbehaved);
        ok = done === 1'b1 && busy === 1'b0 && stalled === 1'b1 && trim === 6'd32
             && clocks <= STALL_CLOCKS + 5;
        report("fout stopped before start", ok,
               $sformatf("stalled %b done %b busy %b trim %0d, %0d clocks after start",
                         stalled, done, busy, trim, clocks));

        @(posedge clk);
        #3 running = 1'b1;
        search_case("search after stall", 1363, 12, clocks);

        // start held high past the end of a search
        set_model(1363, 12);
        @(posedge clk);
        #2 start = 1'b1;
        @(posedge clk);
        #1;
        wait_done(SEARCH_CLOCKS, clocks, misbehaved);
        repeat (200) @(posedge clk);
        #1;
        ok = !misbehaved && busy === 1'b0 && done === 1'b1 && trim === 6'd20;
        start = 1'b0;
        report("start held high", ok, $sformatf("busy %b done %b trim %0d 200 clocks after done",
                                                busy, done, trim));

        report("no unknown outputs after reset", unknown_samples == 0,
               $sformatf("%0d unknown samples", unknown_samples));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "logic bench failed");
        $finish(0);
    end

endmodule
