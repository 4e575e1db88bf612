`timescale 1ns/1ps

module empico_cal_reset_tb;

    localparam int WATCH_CLOCKS = 5000;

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

    int unknown_outputs = 0;
    bit clock_running = 1'b0;
    bit fout_running = 1'b0;

    // 50 MHz clock, x while stopped
    always begin
        if (clock_running) begin
            #10 clk = ~clk;
        end else begin
            clk = 1'bx;
            @(clock_running);
            clk = 1'b0;
        end
    end

    // converter near 1 MHz, off the clock grid
    always begin
        if (fout_running)
            #500.15 fout = ~fout;
        else
            @(fout_running);
    end

    // An x or z bit makes the reduction x, which avoids $isunknown on a concatenation
    // (wrong in Icarus 13).
    function automatic int unknown(input logic [5:0] code, input logic b, input logic d,
                                   input logic s);
        return int'((^code) === 1'bx) + int'((^b) === 1'bx) + int'((^d) === 1'bx)
               + int'((^s) === 1'bx);
    endfunction

    task automatic trial(input logic start_value, input logic fout_value, input bit toggling);
        int counted;
        rst_n = 1'b0;
        clock_running = 1'b0;
        fout_running = 1'b0;
        start = 1'bx;
        fout = 1'bx;
        #200;

        start = start_value;
        fout = fout_value;
        clock_running = 1'b1;
        fout_running = toggling;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;

        counted = unknown_outputs;
        repeat (WATCH_CLOCKS) begin
            @(posedge clk);
            #1 unknown_outputs += unknown(trim, busy, done, stalled);
        end
        $display("start %b, fout %0s: %0d unknown samples, trim %0d busy %b done %b stalled %b",
                 start_value, toggling ? "running" : (fout_value ? "1" : "0"),
                 unknown_outputs - counted, trim, busy, done, stalled);
    endtask

    initial begin
        rst_n = 1'bx;
        start = 1'bx;
        fout = 1'bx;
        #1;
        for (int value = 0; value < 2; value++) begin
            trial(value[0], 1'b0, 1'b0);
            trial(value[0], 1'b1, 1'b0);
            trial(value[0], 1'b0, 1'b1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
