`timescale 1ns/1ps

// d_cosim takes one input vector and one output vector, each mapped from its left bit
module empico_cal_watch (
    input  logic [3:0] in,
    output logic [8:0] out
);

    empico_cal cal (
        .clk     (in[3]),
        .rst_n   (in[2]),
        .start   (in[1]),
        .fout    (in[0]),
        .trim    (out[8:3]),
        .busy    (out[2]),
        .done    (out[1]),
        .stalled (out[0])
    );

    // The window is read before the clock edge updates it, so the line shows the code under
    // trial and the count that its decision uses.
    always @(posedge in[3])
        if (cal.window_end)
            $display("window %0.1f code %0d count %0d", $realtime, cal.trim, cal.clocks);

    // outputs at time 0 and after each change
    always begin
        $strobe("outputs %0.1f code %0d busy %b done %b stalled %b", $realtime, out[8:3], out[2],
                 out[1], out[0]);
        @(out);
    end

endmodule
