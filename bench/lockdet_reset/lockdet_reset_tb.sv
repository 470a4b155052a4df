`timescale 1ns/1ps

module lockdet_reset_tb;

    localparam real CLK_PERIOD_NS = 125.0;
    localparam real SAMPLE_NS = 5.0;
    localparam int  SAMPLE_CYCLES = 200;

    logic       clk = 1'b0;
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] harmonic = 2'd1;
    wire        lock;

    ilro_lockdet dut (.clk(clk), .ref_clk(ref_clk), .rst_n(rst_n), .harmonic(harmonic), .lock(lock));

    // clk at 8 MHz, ref at 3x and 1% fast, unless held
    bit  ref_running = 1'b1;
    real ref_period_ns = CLK_PERIOD_NS / 3.03;

    always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

    always begin
        #(ref_period_ns / 2.0);
        if (ref_running)
            ref_clk = ~ref_clk;
    end

    int sampled = 0;
    int unknown = 0;

    // outputs of the detector, every SAMPLE_NS from the release
    task automatic sample_after_release(input real hold_ns);
        #(hold_ns) rst_n = 1'b1;
        for (int step = 0; step < int'(SAMPLE_CYCLES * CLK_PERIOD_NS / SAMPLE_NS); step++) begin
            #(SAMPLE_NS);
            sampled++;
            unknown += $countbits({lock}, 1'bx, 1'bz);
        end
    endtask

    initial begin
        // from power-up, every flop unknown
        sample_after_release(3.7 * CLK_PERIOD_NS);

        // asserted in the middle of a window, each harmonic
        for (int select = 0; select < 4; select++) begin
            #(0.41 * CLK_PERIOD_NS) rst_n = 1'b0;
            harmonic = select;
            sample_after_release(2.3 * CLK_PERIOD_NS);
        end

        // released with ref held low, then ref restarted
        rst_n = 1'b0;
        harmonic = 2'd1;
        ref_running = 1'b0;
        ref_clk = 1'b0;
        sample_after_release(5.1 * CLK_PERIOD_NS);
        ref_running = 1'b1;
        #(0.13 * CLK_PERIOD_NS) rst_n = 1'b0;
        sample_after_release(1.9 * CLK_PERIOD_NS);

        $display("sampled %0d", sampled);
        $display("unknown %0d", unknown);
        $finish(0);
    end

endmodule
