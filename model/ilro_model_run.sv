`timescale 1ns/1fs

module ilro_model_run;

    parameter real i_up = 10e-6;
    parameter real i_dn = 10e-6;
    parameter real v_th_h = 1.2;
    parameter real v_th_l = 0.6;
    parameter real c = 1e-12;
    parameter real t_d_h = 3e-9;
    parameter real t_d_l = 3e-9;
    parameter real i_unit = 0.625e-6;
    parameter real q_half = 1.0;
    parameter real i_err = 0.0;
    parameter real tau_c_h = 0.0;
    parameter real tau_c_l = 0.0;
    parameter integer shape = 0;

    logic en = 1'b0;
    logic ref_in = 1'b0;
    logic [2:0] code = 3'd0;
    logic clk;

    ilro_model #(
        .i_up(i_up), .i_dn(i_dn), .v_th_h(v_th_h), .v_th_l(v_th_l), .c(c),
        .t_d_h(t_d_h), .t_d_l(t_d_l), .i_unit(i_unit), .q_half(q_half), .i_err(i_err),
        .tau_c_h(tau_c_h), .tau_c_l(tau_c_l), .shape(shape)
    ) dut (
        .en(en), .ref_in(ref_in), .code(code), .clk(clk)
    );

    // stimulus from plusargs, in seconds
    real f_in, t_en, t_inj, t_stop;
    integer code_on;
    string out_name;
    integer out;

    function automatic real now();
        return 1e-9 * $realtime;
    endfunction

    initial begin
        if (!$value$plusargs("f_in=%f", f_in) || !$value$plusargs("t_en=%f", t_en)
                || !$value$plusargs("t_inj=%f", t_inj) || !$value$plusargs("t_stop=%f", t_stop)
                || !$value$plusargs("code=%d", code_on) || !$value$plusargs("out=%s", out_name)) begin
            $display("ilro_model_run: needs +f_in +t_en +t_inj +t_stop +code +out");
            $fatal(1);
        end
        out = $fopen(out_name, "w");
        if (out == 0) begin
            $display("ilro_model_run: cannot write %s", out_name);
            $fatal(1);
        end
        $fdisplay(out, "t_nat %.15e", dut.T_nat);
    end

    // ref edges at absolute times, so that no rounding accumulates
    initial begin : reference
        integer k;
        #0;
        if (f_in > 0.0)
            for (k = 1; ; k = k + 1) begin
                #(1e9 * k / (2.0 * f_in) - $realtime);
                ref_in = ~ref_in;
            end
    end

    initial begin
        #0;
        #(1e9 * t_en);
        en = 1'b1;
        $fdisplay(out, "en %.15e", now());
        #(1e9 * t_inj - $realtime);
        code = code_on;
        $fdisplay(out, "inj %.15e", now());
        #(1e9 * t_stop - $realtime);
        $fdisplay(out, "end %.15e", now());
        $fclose(out);
        $finish(0);
    end

    always @(posedge ref_in)
        $fdisplay(out, "ref_rise %.15e", now());

    always @(posedge clk)
        $fdisplay(out, "clk_rise %.15e", now());

    always @(negedge clk)
        $fdisplay(out, "clk_fall %.15e", now());

endmodule
