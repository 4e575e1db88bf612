`timescale 1ns/1ps

module empico_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       fout,
    output logic [5:0] trim,
    output logic       busy,
    output logic       done,
    output logic       stalled
);

    localparam logic [5:0]  CENTRE_CODE  = 6'd32;
    localparam logic [5:0]  TOP_CODE     = 6'd63;
    localparam logic [12:0] TARGET_COUNT = 13'd1600;
    localparam logic [12:0] COUNT_LIMIT  = 13'h1fff;
    localparam logic [5:0]  FIRST_EDGE   = 6'd1;
    localparam logic [5:0]  LAST_EDGE    = 6'd33;
    localparam logic [12:0] STALL_CLOCKS = 13'd4096;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        ROUND
    } state_t;

    state_t      state;
    logic        rst_meta_n;
    logic        rst_sync_n;
    logic        start_meta;
    logic        start_sync;
    logic        fout_meta;
    logic        fout_sync;
    logic        fout_last;
    logic        start_last;
    logic [2:0]  bit_index;
    logic [5:0]  edges;
    logic [12:0] clocks;
    logic [12:0] quiet;
    logic [12:0] held_count;
    logic        round_up;

    function automatic logic [12:0] distance(input logic [12:0] count);
        return (count >= TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
    endfunction

    // reset synchroniser
    // Every other flop is reset by rst_sync_n, which falls with rst_n and rises on a clock
    // edge, so the release of rst_n needs no timing of its own.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // start and fout synchronisers and edge detect
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            fout_meta  <= 1'b0;
            fout_sync  <= 1'b0;
            fout_last  <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
            fout_meta  <= fout;
            fout_sync  <= fout_meta;
            fout_last  <= fout_sync;
        end
    end

    logic        rising;
    logic        start_rising;
    logic        window_end;
    logic        stall;
    logic        keep_bit;
    logic [5:0]  decided;

    assign rising       = fout_sync & ~fout_last;
    assign start_rising = start_sync & ~start_last;
    assign window_end   = rising && edges == LAST_EDGE;
    assign stall        = !rising && quiet == STALL_CLOCKS - 13'd1;

    // search result with the bit under trial settled
    assign keep_bit = clocks < TARGET_COUNT;
    always_comb begin
        decided = trim;
        decided[bit_index] = keep_bit;
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= IDLE;
            trim       <= CENTRE_CODE;
            busy       <= 1'b0;
            done       <= 1'b0;
            stalled    <= 1'b0;
            bit_index  <= 3'd5;
            edges      <= 6'd0;
            clocks     <= 13'd0;
            quiet      <= 13'd0;
            held_count <= 13'd0;
            round_up   <= 1'b0;
        end else if (state == IDLE) begin
            if (start_rising) begin
                state     <= SEARCH;
                trim      <= CENTRE_CODE;
                busy      <= 1'b1;
                done      <= 1'b0;
                stalled   <= 1'b0;
                bit_index <= 3'd5;
                edges     <= 6'd0;
                clocks    <= 13'd0;
                quiet     <= 13'd0;
            end
        end else if (stall) begin
            // stopped fout
            state   <= IDLE;
            trim    <= CENTRE_CODE;
            busy    <= 1'b0;
            done    <= 1'b1;
            stalled <= 1'b1;
        end else begin
            // window timing
            // The count holds at its limit, so that a very slow fout reads as too slow
            // instead of wrapping to a small count.
            quiet <= rising ? 13'd0 : quiet + 13'd1;
            if (clocks != COUNT_LIMIT)
                clocks <= clocks + 13'd1;

            // open the window on the second edge after a code change, because the first one
            // can have reached the pin before the change and still be in the synchroniser
            if (rising) begin
                edges <= edges + 6'd1;
                if (edges == FIRST_EDGE)
                    clocks <= 13'd1;
            end

            // successive approximation
            if (window_end && state == SEARCH) begin
                edges <= 6'd0;
                if (bit_index != 3'd0) begin
                    trim                   <= decided;
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index              <= bit_index - 3'd1;
                end else if (decided == TOP_CODE) begin
                    state <= IDLE;
                    trim  <= TOP_CODE;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else begin
                    state      <= ROUND;
                    held_count <= clocks;
                    round_up   <= keep_bit;
                    trim       <= keep_bit ? decided + 6'd1 : decided;
                end
            end

            // rounding between k and k + 1, a tie keeps k
            if (window_end && state == ROUND) begin
                state <= IDLE;
                busy  <= 1'b0;
                done  <= 1'b1;
                if (round_up && distance(clocks) >= distance(held_count))
                    trim <= trim - 6'd1;
                else if (!round_up && distance(held_count) < distance(clocks))
                    trim <= trim + 6'd1;
            end
        end
    end

endmodule
