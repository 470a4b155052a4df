module ilro_lockdet (
    input  logic       clk,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [1:0] harmonic,
    output logic       lock
);

    // harmonic 0, 1 and 2 select N = 1, 3 and 5, and 3 holds lock low
    localparam int COUNT_BITS = 8;
    localparam int ERROR_BITS = 10;

    // reset release, ref domain
    logic [1:0] ref_reset_sync;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    // ref edge count in gray code
    logic [COUNT_BITS-1:0] ref_edges;
    logic [COUNT_BITS-1:0] ref_edges_gray;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ref_edges      <= '0;
            ref_edges_gray <= '0;
        end else if (ref_reset_sync[1]) begin
            ref_edges      <= ref_edges + 1'b1;
            ref_edges_gray <= (ref_edges + 1'b1) ^ ((ref_edges + 1'b1) >> 1);
        end

    // reset release, clk domain
    logic [1:0] clk_reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) clk_reset_sync <= '0;
        else        clk_reset_sync <= {clk_reset_sync[0], 1'b1};
    wire clk_rst_n = clk_reset_sync[1];

    // gray count into the clk domain
    logic [COUNT_BITS-1:0] gray_meta, gray_sync;
    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= ref_edges_gray;
            gray_sync <= gray_meta;
        end

    logic [COUNT_BITS-1:0] edges_now;
    for (genvar bit_index = 0; bit_index < COUNT_BITS; bit_index++) begin : gray_to_binary
        assign edges_now[bit_index] = ^(gray_sync >> bit_index);
    end

    // ref edges per window of 8 clk cycles, windows to qualify
    logic [5:0] expected;
    logic [5:0] qualify;
    logic       valid_harmonic;
    always_comb begin
        valid_harmonic = 1'b1;
        case (harmonic)
            2'd0:    begin expected = 6'd8;  qualify = 6'd38; end
            2'd1:    begin expected = 6'd24; qualify = 6'd13; end
            2'd2:    begin expected = 6'd40; qualify = 6'd8;  end
            default: begin expected = 6'd0;  qualify = 6'd63; valid_harmonic = 1'b0; end
        endcase
    end

    // window timing
    logic [2:0] window_cycles;
    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) window_cycles <= '0;
        else            window_cycles <= window_cycles + 1'b1;
    wire window_end = window_cycles == 3'd7;

    // error accumulated over the qualification, restarted only when it leaves +-1
    logic [1:0]                   harmonic_seen;
    logic                         primed;
    logic [COUNT_BITS-1:0]        baseline;
    logic signed [ERROR_BITS-1:0] error_total;
    logic [5:0]                   good_windows;

    logic [COUNT_BITS-1:0]        window_edges;
    logic signed [ERROR_BITS-1:0] error_next;
    assign window_edges = edges_now - baseline;
    assign error_next = error_total + $signed({2'b00, window_edges}) - $signed({4'b0000, expected});

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            harmonic_seen <= 2'd3;
            primed        <= 1'b0;
            baseline      <= '0;
            error_total   <= '0;
            good_windows  <= '0;
            lock          <= 1'b0;
        end else if (harmonic != harmonic_seen || !valid_harmonic) begin
            // a new harmonic qualifies from a fresh baseline
            harmonic_seen <= harmonic;
            primed        <= 1'b0;
            error_total   <= '0;
            good_windows  <= '0;
            lock          <= 1'b0;
        end else if (window_end) begin
            baseline <= edges_now;
            primed   <= 1'b1;
            if (!primed) begin
                error_total  <= '0;
                good_windows <= '0;
            end else if (error_next > 1 || error_next < -1) begin
                error_total  <= '0;
                good_windows <= '0;
                lock         <= 1'b0;
            end else begin
                error_total <= error_next;
                if (good_windows != qualify)
                    good_windows <= good_windows + 1'b1;
                if (good_windows + 1'b1 >= qualify)
                    lock <= 1'b1;
            end
        end

endmodule
